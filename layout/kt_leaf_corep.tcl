# kt_leaf_corep test cell: the core pmos mirror finger, two fingers and two end dummies
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] khotile]
package require khotile

khotile::mirror kt_leaf_corep type p w 1.00 l 8.00 ratio {1} fingers 2 \
    gate g source s drains {d0} bulk vdd ring n
