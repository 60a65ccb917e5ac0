# vcm_ref: common-mode reference
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] khotile]
package require khotile

# Build the divider and both switches
khotile::rstring vcm_ref_divider leaf rppd_w0p50_l40p0 count 10 mode series \
    taps {0 vt 4 vcm 10 vb} rail vss ring p
khotile::mirror vcm_ref_top_switch type p w 0.50 l 0.45 ratio {1} fingers 10 \
    gate pd_off source top_source drains {vt} bulk vdd ring n
khotile::mirror vcm_ref_bottom_switch type n w 0.50 l 0.45 ratio {1} fingers 4 \
    gate pd_on source bottom_source drains {vb} bulk vss ring p

namespace eval vcm {
    # Decoupling grid of cmim_unit tiles, and its bottom plates on vdd
    variable columns 7
    variable rows 4
    variable vdd_units 18

    # TopMetal2 strap of cmim_unit, from the channel up to its TopVia2
    variable stub {4.9 6.9}
    variable stub_top 5.8

    # Metal4 trunks under the bottom row of units, by height
    variable trunks {vcm 2.4 vt 3.2 vb 4.0 pd_on 11.7 pd_off 12.3}

    # Device rows under the grid. The divider's ring carries thick oxide
    # 0.27 um past its taps, so it stands 0.3 um inside the grid's edge.
    variable left 0.6
    variable gap 1.0
    variable divider_bottom 3.0
    variable middle 7.0

    # Hold diodes, each with its well and the tap above its finger
    variable hold_leaf hvp_finger_w0p50_l2p00
    variable well_margin 0.62

    # Space the wells past the 1.8 um of NW.b1 by hand, because the DRC as
    # run flags only NBL.b (1.5 um) between wells of different nets
    variable well_gap 2.0
    variable tap_rise 1.0

    # Half height of the metal1 bars over a finger's pads
    variable pad_half 0.15

    # Rail columns, by distance from the last well
    variable join {vss 0.6 vdd 1.4}

    # Rail ends, inside the grid's edge and clear of the vcm stack
    variable edge 0.3
    variable stack_clear 0.8

    # Half a TopVia1 area, one 0.42 um cut in Magic's 0.1 um border
    variable top_via 0.31
}

# Riser from a strap of a placed cell down or up to metal4
proc vcm::riser {cellvar instance strap net x y} {
    upvar 1 $cellvar cell
    set x [khotile::route::landing cell $instance $strap $x]
    khotile::route::riser cell $net $x [lindex [khotile::route::strap cell $instance $strap] 0] 2 $y 4
    return $x
}

# Outer box of the ring of a placed primitive
proc vcm::ring {cellvar instance} {
    upvar 1 $cellvar cell
    set placed [dict get $cell placed $instance]
    set handle [open [file join [khotile::outdir] manifest.d [dict get $placed name].json]]
    set text [read $handle]
    close $handle
    if {![regexp {"ring": \{"kind": "[pn]"[^\}]*"outer": \[([^\]]*)\]} $text -> numbers]} {
        return -code error "vcm_ref: no ring in [dict get $placed name]"
    }
    lassign [split [string map {" " ""} $numbers] ,] x1 y1 x2 y2
    set dx [dict get $placed dx]
    set dy [dict get $placed dy]
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Place a built cell with its box centred at a height
proc vcm::place {cellvar name instance x middle} {
    upvar 1 $cellvar cell
    lassign [khotile::route::bbox $name] x1 y1 x2 y2
    khotile::route::place cell $name $instance $x [khotile::on_grid [expr {$middle - ($y2 - $y1) / 2.0}]]
    return [expr {$x + $x2 - $x1}]
}

# Hold diode in an n-well of its own, from x at the well's left edge.
# The gate is tied to the right pad and the left pad to the well's tap.
proc vcm::hold {cellvar index x y} {
    upvar 1 $cellvar cell
    variable hold_leaf
    variable well_margin
    variable tap_rise
    variable pad_half
    set info [khotile::leaf $hold_leaf]
    set width [dict get $info width]
    set pad [dict get $info pad]
    lassign [dict get $info gate] gx1 gy1 gx2 gy2
    set tap [dict get [khotile::leaf ntap] width]
    set finger [expr {$x + $well_margin}]

    # Place the finger and its tap
    khotile::place cell $hold_leaf hold$index $finger $y
    khotile::place cell ntap hold_tap$index $finger [expr {$y + $tap_rise}]
    khotile::paint cell nwell $x [expr {$y + [lindex [dict get $info box] 1]}] \
        [expr {$finger + $width + $well_margin}] [expr {$y + $tap_rise + $tap + $well_margin}]

    # Tie the source to the tap
    khotile::paint cell metal1 $finger [expr {$y - $pad_half}] [expr {$finger + $pad}] [expr {$y + $tap_rise}]

    # Tie the gate to the drain
    set right [expr {$finger + $width}]
    khotile::paint cell metal1 [expr {$finger + $gx1}] [expr {$y + $gy1}] $right [expr {$y + $gy2}]
    khotile::paint cell metal1 [expr {$right - $pad}] [expr {$y - $pad_half}] $right [expr {$y + $gy2}]
    return [list $finger $right]
}

# Metal3 column through a list of metal4 heights, with a via3 at each
proc vcm::column {cellvar net x heights} {
    upvar 1 $cellvar cell
    set heights [lsort -real $heights]
    foreach y $heights {
        khotile::route::stack cell $net $x $y 3 4
    }
    set pad [khotile::via_pad]
    khotile::route::wire cell $net metal3 [expr {$x - $pad}] [expr {[lindex $heights 0] - $pad}] \
        [expr {$x + $pad}] [expr {[lindex $heights end] + $pad}]
}

# Stack from metal4 to TopMetal1, with a metal4 pad of the least area
proc vcm::top_stack {cellvar net x y} {
    upvar 1 $cellvar cell
    variable top_via
    set least [expr {$khotile::route::least_pad / 2.0}]
    khotile::route::wire cell $net metal4 [expr {$x - $least}] [expr {$y - $least}] [expr {$x + $least}] [expr {$y + $least}]
    khotile::via cell via4 metal4 metal5 $x $y
    foreach layer {metal5 via5} {
        khotile::paint cell $layer [expr {$x - $top_via}] [expr {$y - $top_via}] [expr {$x + $top_via}] [expr {$y + $top_via}]
    }
}

# Cell with its devices under the decoupling grid and its rails in the channels
proc vcm::build {} {
    variable columns
    variable rows
    variable trunks
    variable pad_half
    set tile $khotile::caparray::tile
    lassign [dict get $tile pitch] px py
    lassign [dict get $tile track] -> channel
    set rail_half [dict get $tile rail_half]
    set rails [dict create vdd [lindex [dict get $tile rails_y] 0] vss [lindex [dict get $tile rails_y] 1]]
    lassign [dict get [khotile::leaf cmim_unit] box] unit_left -> unit_right
    set right [expr {($columns - 1) * $px + $unit_right}]
    set rail_end [expr {$right - $vcm::edge}]
    set pad4 [khotile::via_pad]
    set cell [khotile::cell_new vcm_ref]

    # Place the divider, then the switches beside it
    khotile::route::place cell vcm_ref_divider divider $vcm::left $vcm::divider_bottom
    set x [expr {[lindex [vcm::ring cell divider] 2] + $vcm::gap}]
    set x [expr {[vcm::place cell vcm_ref_top_switch top $x $vcm::middle] + $vcm::gap}]
    set x [expr {[vcm::place cell vcm_ref_bottom_switch bottom $x $vcm::middle] + $vcm::gap}]

    # Place the hold diodes in a row, their wells apart
    set info [khotile::leaf $vcm::hold_leaf]
    set pad [dict get $info pad]
    set well [expr {[dict get $info width] + 2 * $vcm::well_margin}]
    set tap [dict get [khotile::leaf ntap] width]
    set well_top [expr {$vcm::tap_rise + $tap + $vcm::well_margin}]
    set hold_y [khotile::on_grid [expr {$vcm::middle - ($well_top + [lindex [dict get $info box] 1]) / 2.0}]]
    set holds {}
    for {set index 0} {$index < 5} {incr index} {
        lappend holds [vcm::hold cell $index [expr {$x + $index * ($well + $vcm::well_gap)}] $hold_y]
    }

    # Chain each drain to the next source
    for {set index 0} {$index < 4} {incr index} {
        set drain [lindex $holds $index 1]
        set source [lindex $holds [expr {$index + 1}] 0]
        khotile::paint cell metal1 [expr {$drain - $pad}] [expr {$hold_y - $pad_half}] [expr {$source + $pad}] [expr {$hold_y + $pad_half}]
    }

    # Lay the grid, the bottom plates spread over both rails
    lassign [dict get $tile tab] tab1 tab2
    set marks [khotile::caparray::spread $vcm::vdd_units [expr {$rows * $columns}]]
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            set tx [expr {$j * $px}]
            set ty [expr {$i * $py}]
            khotile::place cell cmim_unit unit${i}_$j $tx $ty
            set net [expr {[lindex $marks [expr {$i * $columns + $j}]] ? "vdd" : "vss"}]
            set level [expr {$ty + [dict get $rails $net]}]
            khotile::paint cell metal5 [expr {$tx + $tab1}] [expr {$level - $pad4}] [expr {$tx + $tab2}] [expr {$ty + $channel}]
            khotile::via cell via4 metal4 metal5 [expr {$tx + ($tab1 + $tab2) / 2.0}] $level
        }
    }

    # Find the divider's taps, all on its bottom row
    foreach net {vt vcm vb} {
        lassign [khotile::route::port cell divider $net] -> x1 y1 x2 y2
        dict set taps $net [expr {($x1 + $x2) / 2.0}]
        set tap_y [expr {($y1 + $y2) / 2.0}]
    }
    set vcm_x [dict get $taps vcm]

    # Draw the rails of every channel
    for {set i 0} {$i < $rows} {incr i} {
        set start [expr {$i ? $unit_left + $vcm::edge : $vcm_x + $vcm::stack_clear}]
        dict for {net level} $rails {
            set y [expr {$i * $py + $level}]
            khotile::route::wire cell $net metal4 $start [expr {$y - $rail_half}] $rail_end [expr {$y + $rail_half}]
        }
    }

    # Join the rails of all channels right of the hold row
    set well_end [expr {[lindex $holds end 1] + $vcm::well_margin}]
    set join [dict map {net offset} $vcm::join {expr {$well_end + $offset}}]
    if {[dict get $join vdd] + $pad4 > $rail_end} {
        return -code error "vcm_ref: the hold row ends at $well_end um, too near the edge for the rail columns"
    }
    dict for {net x} $join {
        vcm::column cell $net $x [lmap i [khotile::range $rows] {expr {$i * $py + [dict get $rails $net]}}]
    }

    # Join the top plates by a TopMetal1 track in the bottom channel and TopMetal2 up each column
    lassign $vcm::stub stub1 stub2
    set half [expr {$channel / 2.0}]
    khotile::paint cell metal6 $unit_left 0 $right $channel
    for {set j 0} {$j < $columns} {incr j} {
        set centre [expr {$j * $px + ($stub1 + $stub2) / 2.0}]
        khotile::paint cell via6 [expr {$centre - $half}] 0 [expr {$centre + $half}] $channel
        khotile::paint cell metal7 [expr {$j * $px + $stub1}] 0 [expr {$j * $px + $stub2}] [expr {($rows - 1) * $py + $vcm::stub_top}]
    }

    # Tie the divider's ring to vss where it crosses a channel
    lassign [vcm::ring cell divider] rx1 ry1 rx2 ry2
    for {set i 1} {$i < $rows} {incr i} {
        set y [expr {$i * $py + [dict get $rails vss]}]
        if {$y > $ry1 + 0.5 && $y < $ry2 - 0.5} {
            foreach rx [list [expr {$rx1 + 0.5}] [expr {$rx2 - 0.5}]] {
                khotile::route::stack cell vss $rx $y 1 4
            }
        }
    }

    # Tie its bottom row down to the bottom channel, between the taps
    set vb_x [dict get $taps vb]
    foreach rx [list [expr {($vcm_x + $vb_x) / 2.0}] [expr {($vb_x + $rx2 - 1.0) / 2.0}]] {
        khotile::route::riser cell vss [khotile::on_grid $rx] [expr {$ry1 + 0.5}] 1 [dict get $rails vss] 4
    }

    # Bring vcm down from its tap to the TopMetal1 track
    khotile::route::riser cell vcm $vcm_x $tap_y 1 [dict get $trunks vcm] 4
    khotile::route::riser cell vcm $vcm_x [dict get $trunks vcm] 4 $half 4
    vcm::top_stack cell vcm $vcm_x $half

    # Run vt and vb from their taps to the switch drains
    foreach net {vt vb} instance {top bottom} {
        set y [dict get $trunks $net]
        khotile::route::riser cell $net [dict get $taps $net] $tap_y 1 $y 4
        lassign [khotile::route::port cell $instance $net] -> x1
        set drain_x [vcm::riser cell $instance $net $net [expr {$x1 + 1.0}] $y]
        khotile::route::trunk cell $net $y [dict get $taps $net] $drain_x
    }

    # Tie the switch sources and rings to their rails
    foreach instance {top bottom} net {vdd vss} source {top_source bottom_source} {
        set level [dict get $rails $net]
        lassign [khotile::route::port cell $instance $source] -> x1 -> x2
        set landings [lmap x [list [expr {$x1 + 2.5}] [expr {$x2 - 2.5}]] {khotile::route::landing cell $instance $source $x}]
        foreach x [lsort -unique -real $landings] {
            vcm::riser cell $instance $source $net $x $level
        }
        lassign [vcm::ring cell $instance] ox1 oy1 ox2 oy2
        foreach x [list [expr {$ox1 + 1.5}] [expr {$ox2 - 1.5}]] {
            khotile::route::riser cell $net $x [expr {$oy1 + 0.5}] 1 $level 4
        }
    }

    # Run the gates up to their trunks and out to the right edge
    foreach instance {top bottom} net {pd_off pd_on} {
        lassign [khotile::route::port cell $instance $net] -> x1 -> x2
        set y [dict get $trunks $net]
        set gate_x [vcm::riser cell $instance $net $net [expr {($x1 + $x2) / 2.0}] $y]
        khotile::label cell metal4 $net {*}[khotile::route::trunk cell $net $y $gate_x $rail_end]
    }

    # Tie the first source and its well to vdd
    set source [lindex $holds 0 0]
    khotile::route::riser cell vdd [expr {$source + $tap / 2.0}] [expr {$hold_y + $vcm::tap_rise + $tap / 2.0}] 1 [dict get $rails vdd] 4

    # Tie the middle of the chain to the vcm trunk
    set middle_x [khotile::on_grid [expr {([lindex $holds 1 1] + [lindex $holds 2 0]) / 2.0}]]
    khotile::route::riser cell vcm $middle_x $hold_y 1 [dict get $trunks vcm] 4
    set vcm_trunk [khotile::route::trunk cell vcm [dict get $trunks vcm] [expr {$unit_left + $vcm::edge}] $middle_x]

    # Tie the last drain to the vss column
    set vss_x [dict get $join vss]
    set drain [lindex $holds end 1]
    khotile::paint cell metal1 [expr {$drain - $pad}] [expr {$hold_y - $pad_half}] [expr {$vss_x + $pad4}] [expr {$hold_y + $pad_half}]
    khotile::route::stack cell vss $vss_x $hold_y 1 3

    # Label the supplies at the right edge and vcm at the left
    foreach net {vdd vss} {
        set y [dict get $rails $net]
        khotile::label cell metal4 $net [expr {$rail_end - 1.0}] [expr {$y - $rail_half}] $rail_end [expr {$y + $rail_half}]
    }
    lassign $vcm_trunk x1 y1 x2 y2
    khotile::label cell metal4 vcm $x1 $y1 [expr {$x1 + 1.0}] $y2

    khotile::route::check $cell
    khotile::write $cell
    khotile::manifest_add vcm_ref [khotile::jobject kind [khotile::js unit] \
        bbox [khotile::jlist [lmap value [khotile::bbox $cell] {khotile::jn $value}]] \
        parts [khotile::jlist [lmap part {divider top_switch bottom_switch} {khotile::js vcm_ref_$part}]]]
}

vcm::build
