# kt_rstring_div test cell: the vcm divider, 10 strips in series with vcm after the fourth
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] khotile]
package require khotile

khotile::rstring kt_rstring_div leaf rppd_w0p50_l40p0 count 10 mode series \
    taps {0 vt 4 vcm 10 vb} rail vss ring p
