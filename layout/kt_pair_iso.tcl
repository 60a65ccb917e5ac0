# kt_pair_iso test cell
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] khotile]
package require khotile

khotile::pair kt_pair_iso type n w 0.15 l 2.30 fingers 2 segments {2 1 2 4} \
    da da db db ga ga gb gb sources {s0 s1 s2 s3} bulk pw ring iso well vdd
