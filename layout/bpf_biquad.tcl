# bpf_biquad: the biquad from its cells
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] khotile]
package require khotile

namespace eval top {
    # Units from the bottom up, and the nets of their inp, inn and out
    variable units {
        G4a {bp vcm lp} G2a {vcm lp bp} G2b {vcm lp bp} G1 {inp inn bp}
        G3 {vcm bp bp} G4b {bp vcm lp} G4c {bp vcm lp} G2c {vcm lp bp}
    }
    variable unit_y0 188.0
    variable unit_pitch 40.48

    # Unit pins in the unit's frame: stubs of inp and inn, landing on out
    variable pin_x 170.54
    variable pin_y {inp 33.11 inn 20.61 out 4.3}
    variable out_x 210.5

    # Unit and bias trunks in their own frames
    variable unit_trunks {vss 0.5 vdd 1.12 vbcn 1.9 vbcp 2.7 vbn 3.5 en0 9.9 en1 10.7 en2 11.5 pd_on 12.3}
    variable bias_trunks {vbcn 69.315 vbn 70.115 vbcp 70.915 vss 71.715 vdd 72.515 pd_off 77.815 pd_on 78.615}

    # Metal5 channel: x of each bus and its width
    variable logic_x 85.0
    variable logic_y 3.5
    variable channel {
        pd_on {86.17 1.0} pd_off {88.51 1.0} vbn {91.0 1.0} vbcp {93.0 1.0}
        vbcn {95.0 1.0} en0 {97.87 1.0} vdd {101.5 3.0} vss {106.0 3.0}
        en1 {109.57 1.0} en2 {121.27 1.0}
    }

    # Bias, the vcm cell and the array
    variable bias_y 12.5
    variable band_y 100.0
    variable array_x 124.5
    variable vcm_route_y 97.0

    # Array columns of the TopMetal2 risers, in the array's frame
    variable riser {vcm 4.9 lp 16.7 bp 75.7}

    # Leads, flipped so that the cap's end faces the array
    variable lead_y 168.0
    variable lead_pin_x 3.48

    # Park and the heights of its wires
    variable park_x 165.0
    variable park_y 172.0
    variable park_wires {
        vss {-1.6 -1.2 184.0} pd_off {-0.8 0.48 185.0} bp {0.15 1.2 180.73}
        vcm {1.17 1.2 185.0} lp {2.19 1.2 181.5} pd_on {3.14 1.92 185.8}
        vdd {3.9 3.7 186.6}
    }
}

# Via stack from metal lower to metal upper at one point
proc top::stack {cellvar net x y lower upper} {
    upvar 1 $cellvar cell
    set cut {1 0.20 2 0.20 3 0.20 4 0.20 5 0.62 6 1.90}
    for {set level $lower} {$level < $upper} {incr level} {
        set half [expr {[dict get $cut $level] / 2.0}]
        khotile::paint cell via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $lower} {$level <= $upper} {incr level} {
        if {$level == 7} {
            set half 1.0
        } elseif {$level == 6} {
            set half [expr {$upper == 7 ? 0.95 : 0.82}]
        } elseif {$level == 5} {
            set half 0.31
        } elseif {$level == $lower} {
            set half [khotile::via_pad]
        } else {
            set half 0.2
        }
        khotile::paint cell metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Straight wire on one metal, of the metal's usual width
proc top::wire {cellvar layer x1 y1 x2 y2 {width {}}} {
    upvar 1 $cellvar cell
    if {$width eq {}} {
        set width [dict get {metal3 0.31 metal4 0.31 metal5 1.0 metal6 1.64 metal7 2.0} $layer]
    }
    set half [expr {$width / 2.0}]
    khotile::paint cell $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Channel bus of a net: x and width
proc top::bus {net} {
    return [dict get $top::channel $net]
}

# Left end of a wire that leaves a bus to the right, past all its vias
proc top::bus_start {net} {
    lassign [top::bus $net] x width
    return [expr {$width > 2.0 ? $x - 1.0 : $x}]
}

# Metal5 bus from y1 to y2, with a via4 at each height given
proc top::bus_taps {cellvar net y1 y2 taps} {
    upvar 1 $cellvar cell
    lassign [top::bus $net] x width
    top::wire cell metal5 $x $y1 $x $y2 $width
    set offsets [expr {$width > 2.0 ? {-1.0 0.0 1.0} : {0.0}}]
    foreach y $taps {
        foreach offset $offsets {
            khotile::via cell via4 metal4 metal5 [expr {$x + $offset}] $y
        }
    }
}

proc top::build {} {
    variable units
    set cell [khotile::cell_new bpf_biquad]
    set taps [dict create]

    # Logic at the foot of the channel
    khotile::place cell logic logic $top::logic_x $top::logic_y 0 [khotile::route::bbox logic] 1797984000
    set lx $top::logic_x
    set ly $top::logic_y
    foreach net {pd_on pd_off en0 en1 en2} pin_x {1.17 3.51 12.87 24.57 36.27} pin_y {0.75 0.75 3.6 3.6 3.6} {
        top::stack cell $net [expr {$lx + $pin_x}] [expr {$ly + $pin_y}] 2 5
        dict lappend taps $net [list [expr {$ly + $pin_y}] stack]
    }
    foreach net {vdd vss} rail_y {5.05 -1.2} {
        lassign [top::bus $net] x
        foreach offset {-1.0 0.0 1.0} {
            top::stack cell $net [expr {$x + $offset}] [expr {$ly + $rail_y}] 2 5
        }
        dict lappend taps $net [list [expr {$ly + $rail_y}] stack]
    }

    # Logic inputs down to the foot of the block
    foreach net {pd code0 code1 code2} pin_x {0.585 5.265 16.965 28.665} {
        set x [expr {$lx + $pin_x}]
        top::stack cell $net $x [expr {$ly + 1.8}] 2 3
        top::wire cell metal3 $x 0.155 $x [expr {$ly + 1.8}]
        khotile::label cell metal3 $net [expr {$x - 0.155}] 0.0 [expr {$x + 0.155}] 0.5
    }

    # Bias, its trunks tapped by the channel
    khotile::route::place cell bias bias 0.0 $top::bias_y
    dict for {net y} $top::bias_trunks {
        dict lappend taps $net [list [expr {$top::bias_y + $y}] via]
    }

    # The vcm cell, its pins out to the channel
    khotile::route::place cell vcm_ref vcm_ref 0.0 $top::band_y
    set vx [dict get $cell placed vcm_ref dx]
    set edge [expr {$vx + 82.0}]
    foreach net {pd_on pd_off} y {11.7 12.3} {
        set y [expr {$top::band_y + $y}]
        top::wire cell metal4 $edge $y [lindex [top::bus $net] 0] $y
        dict lappend taps $net [list $y via]
    }

    # Array, rows fed from the channel; row 0 also from the vcm cell
    khotile::route::place cell kt_caparray array $top::array_x $top::band_y
    for {set row 0} {$row < 5} {incr row} {
        set y [expr {$top::band_y + 13.1 * $row}]
        set start_vdd [expr {$row == 0 ? $edge : [top::bus_start vdd]}]
        set start_vss [expr {$row == 0 ? $edge : [top::bus_start vss]}]
        top::wire cell metal4 $start_vdd [expr {$y + 0.5}] [expr {$top::array_x + 0.155}] [expr {$y + 0.5}] 0.4
        top::wire cell metal4 $start_vss [expr {$y + 1.4}] [expr {$top::array_x + 3.155}] [expr {$y + 1.4}] 0.4
        dict lappend taps vdd [list [expr {$y + 0.5}] via]
        dict lappend taps vss [list [expr {$y + 1.4}] via]
    }

    # vcm from the vcm cell under the band to the array's riser
    set vcm_x [expr {$top::array_x + [dict get $top::riser vcm]}]
    set pin_x [expr {$vx + 0.945}]
    set y [expr {$top::band_y + 2.4}]
    top::wire cell metal4 $pin_x $y $pin_x $top::vcm_route_y
    top::wire cell metal4 $pin_x $top::vcm_route_y $vcm_x $top::vcm_route_y
    top::stack cell vcm $vcm_x $top::vcm_route_y 4 7
    top::wire cell metal7 $vcm_x $top::vcm_route_y $vcm_x [expr {$top::band_y + 1.0}]

    # Leads of C1 and C2 over their risers
    set lead_box [khotile::route::bbox kt_rstring_lead]
    set lead_top [expr {$top::lead_y + [lindex $lead_box 3]}]
    set node_y [expr {$lead_top - 0.15}]
    set cap_y [expr {$lead_top - 10.61}]
    set ring_y [expr {$lead_top + 1.62}]
    foreach net {lp bp} name {lead_c2 lead_c1} {
        set x [expr {$top::array_x + [dict get $top::riser $net]}]
        set riser_top [expr {$top::band_y + 41.2}]
        khotile::place cell kt_rstring_lead $name [expr {$x - $top::lead_pin_x}] $lead_top 1 $lead_box 1797984000
        top::stack cell ${net}_cap $x $cap_y 1 7
        top::wire cell metal7 $x [expr {$riser_top - 1.0}] $x $cap_y
        top::stack cell $net $x $node_y 1 7
        set ring_x [expr {$x - $top::lead_pin_x - 1.52}]
        top::stack cell vss $ring_x $ring_y 1 4
        top::wire cell metal4 $ring_x $ring_y $ring_x [lindex [dict get $top::park_wires vss] 2]
        set bus_y($net) $node_y
        set ring_xs($net) $ring_x
    }

    # Park between the leads, each pin up to its own height
    khotile::place cell park park $top::park_x $top::park_y 0 [khotile::route::bbox park] 1797984000
    dict for {net wire} $top::park_wires {
        lassign $wire dx dy height
        set x [expr {$top::park_x + $dx}]
        top::stack cell $net $x [expr {$top::park_y + $dy}] 2 3
        top::wire cell metal3 $x [expr {$top::park_y + $dy}] $x $height
        if {$net eq "vcm"} {
            top::stack cell $net $x $height 3 6
        } else {
            top::stack cell $net $x $height 3 4
        }
    }
    set bp_x [expr {$top::array_x + [dict get $top::riser bp]}]
    set lp_x [expr {$top::array_x + [dict get $top::riser lp]}]
    top::wire cell metal4 [expr {$top::park_x + 0.15}] $bus_y(bp) $bp_x $bus_y(bp)
    set lp_y [lindex [dict get $top::park_wires lp] 2]
    top::wire cell metal4 [expr {$top::park_x + 2.19}] $lp_y $lp_x $lp_y
    top::wire cell metal4 $lp_x $lp_y $lp_x $bus_y(lp)
    set vcm_y [lindex [dict get $top::park_wires vcm] 2]
    top::wire cell metal6 [expr {$top::park_x + 1.17}] $vcm_y $vcm_x $vcm_y
    top::stack cell vcm $vcm_x $vcm_y 6 7

    # Park and lead supplies and controls out to the channel
    foreach net {vss pd_off pd_on vdd} {
        lassign [dict get $top::park_wires $net] dx dy height
        set end [expr {$net eq "vss" ? $ring_xs(bp) : $top::park_x + $dx}]
        top::wire cell metal4 [top::bus_start $net] $height $end $height
        dict lappend taps $net [list $height via]
    }

    # OTA units, their trunks tapped by the channel
    set index 0
    set reach [dict create]
    foreach {name nets} $units {
        set y [expr {$top::unit_y0 + $index * $top::unit_pitch}]
        khotile::route::place cell ota_unit x$name 0.0 $y
        dict for {net offset} $top::unit_trunks {
            dict lappend taps $net [list [expr {$y + $offset}] via]
        }

        # Pins to their buses, or to the block's edge
        foreach pin {inp inn out} net $nets {
            set py [expr {$y + [dict get $top::pin_y $pin]}]
            set px [expr {$pin eq "out" ? $top::out_x : $top::pin_x}]
            top::stack cell $net $px $py 4 6
            if {$net in {inp inn}} {
                top::wire cell metal6 $px $py 287.0 $py
                khotile::label cell metal6 $net 285.0 [expr {$py - 0.82}] 287.82 [expr {$py + 0.82}]
                continue
            }
            set bx [expr {$top::array_x + [dict get $top::riser $net]}]
            top::wire cell metal6 $px $py $bx $py
            top::stack cell $net $bx $py 6 7
            dict set reach $net $py
        }
        incr index
    }
    set top_y [expr {$top::unit_y0 + [llength $units] / 2 * $top::unit_pitch}]

    # TopMetal2 buses of bp, lp and vcm
    top::wire cell metal7 $bp_x $bus_y(bp) $bp_x [expr {$top_y - 1.0}]
    top::wire cell metal7 $lp_x $bus_y(lp) $lp_x [dict get $reach lp]
    top::wire cell metal7 $vcm_x [expr {$top::band_y + 54.0}] $vcm_x [expr {$top_y - 1.0}]
    foreach net {bp vcm} x [list $bp_x $vcm_x] {
        khotile::label cell metal7 $net [expr {$x - 1.0}] [expr {$top_y - 4.0}] [expr {$x + 1.0}] $top_y
    }

    # Channel buses over their taps
    dict for {net list} $taps {
        set heights [lmap tap $list {lindex $tap 0}]
        set vias [lmap tap $list {expr {[lindex $tap 1] eq "via" ? [lindex $tap 0] : [continue]}}]
        set heights [lsort -real $heights]
        top::bus_taps cell $net [expr {[lindex $heights 0] - 0.5}] [expr {[lindex $heights end] + 0.5}] $vias
    }
    foreach net {vdd vss} {
        lassign [top::bus $net] x width
        set low [lindex [lsort -real [lmap tap [dict get $taps $net] {lindex $tap 0}]] 0]
        khotile::label cell metal5 $net [expr {$x - $width / 2.0}] [expr {$low - 0.5}] [expr {$x + $width / 2.0}] [expr {$low + 1.5}]
    }

    khotile::write $cell
    khotile::manifest_add bpf_biquad [khotile::jobject kind [khotile::js unit] \
        bbox [khotile::jlist [lmap value [khotile::bbox $cell] {khotile::jn $value}]] \
        parts [khotile::jlist [lmap part [top::parts] {khotile::js $part}]]]
}

# Primitives of the placed cells, from their manifest entries
proc top::parts {} {
    set parts {}
    foreach name {ota_unit bias vcm_ref} {
        set handle [open [file join [khotile::outdir] manifest.d $name.json]]
        set text [read $handle]
        close $handle
        if {![regexp {"parts": \[([^\]]*)\]} $text -> list]} {
            return -code error "bpf_biquad: no parts in the manifest entry of $name"
        }
        foreach part [split $list ,] {lappend parts [string trim $part "\" "]}
    }
    return [concat $parts kt_caparray kt_rstring_lead]
}

top::build
