# park: power-down switches of bp and lp
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] khotile]
package require khotile

namespace eval park {
    variable pmos hvp_finger_w0p50_l0p45
    variable nmos hvn_finger_w0p50_l0p45

    # Flip the pmos row so that its gates face the nmos row at 0
    variable pmos_y 2.4

    # Space the tap strips, and run each gate bar past the row
    variable ntap_rise 0.8
    variable ptap_drop 0.7
    variable overhang 1.2
}

# Draw two fingers on bp, vcm and lp, gates on one bar past both ends
proc park::row {cellvar leaf prefix y flip gate} {
    upvar 1 $cellvar cell
    variable overhang
    set pitch [dict get [khotile::leaf $leaf] width]
    khotile::place cell $leaf ${prefix}1 0 $y $flip
    khotile::place cell $leaf ${prefix}2 $pitch $y $flip

    # Join both gate contacts
    lassign [dict get [khotile::leaf $leaf] gate] gx1 gy1 gx2 gy2
    set sign [expr {$flip ? -1 : 1}]
    set bar_y [expr {$y + $sign * ($gy1 + $gy2) / 2.0}]
    khotile::route::wire cell $gate metal1 -$overhang [expr {$y + $sign * $gy1}] \
        [expr {2 * $pitch + $overhang}] [expr {$y + $sign * $gy2}]

    # Put vias on the three diffusions, end pads at their own centres
    set half [expr {[dict get [khotile::leaf $leaf] pad] / 2.0}]
    foreach net {bp vcm lp} x [list $half $pitch [expr {2 * $pitch - $half}]] {
        khotile::route::stack cell $net $x $y 1 2
    }
    return $bar_y
}

# Bring a gate bar up to a labelled metal2 pad of the least area
proc park::port {cellvar net x y} {
    upvar 1 $cellvar cell
    set half [khotile::via_pad]
    khotile::route::stack cell $net $x $y 1 2
    set pad [list [expr {$x - $half}] [expr {$y - 0.26}] [expr {$x + $half}] [expr {$y + 0.26}]]
    khotile::route::wire cell $net metal2 {*}$pad
    khotile::label cell metal2 $net {*}$pad
}

proc park::build {} {
    variable pmos
    variable nmos
    variable pmos_y
    variable ntap_rise
    variable ptap_drop
    variable overhang
    set cell [khotile::cell_new park]
    set half [khotile::via_pad]
    set pitch [dict get [khotile::leaf $nmos] width]
    set pad [dict get [khotile::leaf $nmos] pad]

    # Draw the switch rows
    set pd_off_y [park::row cell $nmos n 0 0 pd_off]
    set pd_on_y [park::row cell $pmos p $pmos_y 1 pd_on]

    # Strap bp and lp alike at the two ends, vcm between them
    foreach net {bp vcm lp} x [list [expr {$pad / 2.0}] $pitch [expr {2 * $pitch - $pad / 2.0}]] {
        khotile::route::wire cell $net metal2 [expr {$x - $half}] 0 [expr {$x + $half}] $pmos_y
        khotile::label cell metal2 $net [expr {$x - $half}] 0.9 [expr {$x + $half}] 1.5
    }

    # Bring pd_off out at the bp end and pd_on at the lp end
    park::port cell pd_off [expr {0.4 - $overhang}] $pd_off_y
    park::port cell pd_on [expr {2 * $pitch + $overhang - 0.4}] $pd_on_y

    # Centre a tap strip with its rail on each row
    set count 6
    set left [expr {$pitch - $count / 2.0}]
    foreach kind {n p} net {vdd vss} y [list [expr {$pmos_y + $ntap_rise}] [expr {-$ptap_drop - 1.0}]] {
        set rail [khotile::ring::strip cell $kind $net $left $y $count]
        khotile::label cell metal2 $net {*}$rail
    }

    # Cover the pmos row and its strip with n-well
    set margin [dict get $khotile::strap nwell]
    set well_bottom [expr {$pmos_y - [lindex [dict get [khotile::leaf $pmos] box] 3]}]
    khotile::paint cell nwell [expr {$left - $margin}] $well_bottom \
        [expr {$left + $count + $margin}] [expr {$pmos_y + $ntap_rise + 1.0 + $margin}]

    khotile::route::check $cell
    khotile::write $cell

    # Enter the cell with its leaves, since it holds no khotile primitive
    khotile::manifest_leaves park $cell [list $pmos $nmos ntap ptap]
}

park::build
