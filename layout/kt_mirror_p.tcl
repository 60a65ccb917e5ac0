# kt_mirror_p test cell
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] khotile]
package require khotile

khotile::mirror kt_mirror_p type p w 0.50 l 1.00 ratio {1 1} fingers 4 \
    gate g source s drains {d0 d1} bulk vdd ring n
