# kt_leaf_pair test cell: the pair finger of the biquad, one ABBA quad
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] khotile]
package require khotile

khotile::pair kt_leaf_pair type n w 0.15 l 5.00 fingers 2 segments {1} \
    da da db db ga ga gb gb sources {s0} bulk vss ring p
