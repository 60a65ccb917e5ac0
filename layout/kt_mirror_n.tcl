# kt_mirror_n test cell
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] khotile]
package require khotile

khotile::mirror kt_mirror_n type n w 0.50 l 1.00 ratio {2 1 2 4} fingers 2 \
    gate g source s drains {d0 d1 d2 d3} bulk vss ring p
