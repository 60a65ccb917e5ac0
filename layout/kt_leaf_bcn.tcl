# kt_leaf_bcn test cell: the nmos cascode-bias diode finger, two fingers and two end dummies
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] khotile]
package require khotile

khotile::mirror kt_leaf_bcn type n w 0.50 l 8.00 ratio {1} fingers 2 \
    gate g source s drains {d0} bulk vss ring p
