# kt_leaf_core test cell: the core finger, two fingers and two end dummies
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] khotile]
package require khotile

khotile::mirror kt_leaf_core type n w 0.15 l 10.0 ratio {1} fingers 2 \
    gate g source s drains {d0} bulk vss ring p
