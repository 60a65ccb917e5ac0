# kt_leaf_hold test cell: the pmos vcm hold diode finger, two fingers and two end dummies
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] khotile]
package require khotile

khotile::mirror kt_leaf_hold type p w 0.50 l 2.00 ratio {1} fingers 2 \
    gate g source s drains {d0} bulk vdd ring n
