# kt_mirror_casc_n test cell: the OTA unit's nmos load mirror, x to out
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] khotile]
package require khotile

khotile::mirror kt_mirror_casc_n type n w 0.50 l 1.50 ratio {1 1} fingers 4 \
    gate x source vss drains {x out} bulk vss ring p \
    cascode vbcn mids {x1 on1}
