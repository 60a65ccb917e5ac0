# kt_leaf_pswitch test cell: the pmos switch finger, two fingers and two end dummies
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] khotile]
package require khotile

khotile::mirror kt_leaf_pswitch type p w 0.50 l 0.45 ratio {1} fingers 2 \
    gate g source s drains {d0} bulk vdd ring n
