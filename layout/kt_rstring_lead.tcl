# kt_rstring_lead test cell: the lead resistor of C1 and C2, one strip
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] khotile]
package require khotile

khotile::rstring kt_rstring_lead leaf rppd_w2p00_l9p90 count 1 mode series \
    taps {0 node 1 top} rail vss ring p
