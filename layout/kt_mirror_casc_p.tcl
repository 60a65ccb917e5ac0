# kt_mirror_casc_p test cell: the OTA unit's pmos load mirror, dp to out
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] khotile]
package require khotile

khotile::mirror kt_mirror_casc_p type p w 0.50 l 0.70 ratio {1 1} fingers 6 \
    gate dp source vdd drains {dp out} bulk vdd ring n \
    cascode vbcp mids {dp1 op1}
