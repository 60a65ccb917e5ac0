# Build every test cell in Magic
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top khotile]
package require khotile

set cells {kt_pair_n kt_mirror_n kt_mirror_p kt_pair_iso kt_leaf_pair kt_leaf_core kt_leaf_tail kt_leaf_corep kt_leaf_mirp kt_leaf_mirn kt_leaf_switch kt_caparray kt_rstring_core kt_rstring_div kt_rstring_lead kt_mirror_casc_p kt_mirror_casc_n kt_leaf_pswitch kt_leaf_hold kt_leaf_bcp kt_leaf_startp kt_leaf_bcn ota_unit bias vcm_ref logic park bpf_biquad}
if {[info exists ::env(CELLS)] && $::env(CELLS) ne ""} {set cells $::env(CELLS)}

drc off
addpath [file join $top leaves]
addpath [file join $top build layout]

foreach cell $cells {
    # Draw the cell from its script
    puts "layout: drawing $cell"
    source [file join $top layout $cell.tcl]

    # Read it back and write its GDS
    load [file join $top build layout $cell] -silent
    select top cell
    expand
    gds write [file join $top build layout $cell.gds]
    puts "layout: wrote build/layout/$cell.gds"
}
quit -noprompt
