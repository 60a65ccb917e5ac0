# kt_caparray test cell: C1, C2 and the vcm decoupling of the biquad
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] khotile]
package require khotile

khotile::caparray kt_caparray caps {{bp 8 4} {lp 24 14}} rails {vdd vss} ring {vcm 19}
