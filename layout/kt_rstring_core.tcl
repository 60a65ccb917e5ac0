# kt_rstring_core test cell: the core resistor of the bias, 11 strips in series
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] khotile]
package require khotile

khotile::rstring kt_rstring_core leaf rppd_w0p50_l18p7 count 11 mode series \
    taps {0 rs 11 vss} rail vss ring p
