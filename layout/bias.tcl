# bias: core, cascode bias and start-up of bpf_biquad
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] khotile]
package require khotile

# Build the rows and the resistor. The diode drains (pgd, ngd, vbnd) and
# the sources on a rail (sp, sn, sr) get nets of their own, because a mirror
# refuses a strap on its gate's or bulk's net, and the cell joins them on
# metal3. The core drains are listed so that pgd takes the lowest strap,
# beside vbn only. A pgd strap beside ng couples the two nets that move
# apart at start-up, which cost about 0.4 us after extraction.
khotile::mirror bias_corep type p w 1.00 l 8.00 ratio {1 2 4 2} fingers 2 \
    gate pg source sp drains {vbcn ng vbn pgd} bulk vdd ring n
khotile::mirror bias_m2 type n w 0.15 l 10.0 ratio {8} fingers 2 \
    gate ng source rs drains {pg} bulk vss ring p
khotile::mirror bias_m1 type n w 0.15 l 10.0 ratio {4} fingers 2 \
    gate ng source sn drains {ngd} bulk vss ring p
khotile::mirror bias_ref type n w 1.00 l 8.00 ratio {4 1} fingers 2 \
    gate vbn source sr drains {vbnd vbcp} bulk vss ring p
khotile::rstring bias_res leaf rppd_w0p50_l18p7 count 11 mode series \
    taps {0 rs 11 vss} rail vss ring p

namespace eval bias {
    # Axis of the core rows and the tail reference, set by the M2 rows
    variable axis

    # Gaps and the pmos row pitch
    variable well_gap 1.5
    variable gap 2.5
    variable row_pitch 11.0

    # Trunks under and over the top row, nearest first
    variable trunk_pitch 0.8
    variable under {st sx vdd vss vbcp vbn vbcn ng pg}
    variable over {pd_off pd_on st ng pg}
    variable ports {vbn vbcp vbcn pd_on pd_off vdd vss}

    # Trunks cut at the axis, each half fed by its own spine
    variable split {pg}

    # Single devices: instance, leaf, fingers, diffusion nets, gate
    variable small_n {
        XBN hvn_finger_w0p50_l8p00 1 {vss vbcn} vbcn
        XS3 hvn_finger_w0p50_l1p00 1 {vss st} ng
        XS1 hvn_finger_w0p50_l1p00 4 {sx pg sx pg sx} st
        XS2 hvn_finger_w0p50_l0p45 1 {sx vss} pd_on
        XC1 hvn_finger_w0p50_l0p45 1 {ng vss} pd_off
        XC3 hvn_finger_w0p50_l0p45 1 {vbn vss} pd_off
        XC4 hvn_finger_w0p50_l0p45 1 {vbcn vss} pd_off
        XC5 hvn_finger_w0p50_l0p45 1 {vbcp vss} pd_off
    }
    variable small_p {
        XC2 hvp_finger_w0p50_l0p45 1 {pg vdd} pd_on
        XS4 hvp_finger_w0p50_l0p45 1 {vdd st} pd_on
        XS5 hvp_finger_w0p50_l8p00 1 {st vdd} pg
        XSP hvp_finger_w0p50_l0p45 1 {vdd pbp} pd_off
        XBP hvp_finger_w0p50_l6p00 1 {pbp vbcp} vbcp
    }

    # Group wiring
    variable local {pbp}
    variable device_gap 1.0
    variable pin_depth 1.0
}

# Read a row's finger pitch and gate middle from its manifest entry
proc bias::row {name} {
    set handle [open [file join [khotile::outdir] manifest.d $name.json]]
    set text [read $handle]
    close $handle
    regexp {"pitch": ([0-9.]+)} $text -> pitch
    regexp {"x": \[([^\]]*)\]} $text -> numbers
    set xs [split [string map {" " ""} $numbers] ,]
    return [list $pitch [expr {([lindex $xs 1] + [lindex $xs end]) / 2.0}]]
}

# Place a row with its gate middle on the axis
proc bias::place_row {cellvar name instance y} {
    upvar 1 $cellvar cell
    lassign [bias::row $name] pitch middle
    lassign [khotile::route::bbox $name] x1
    khotile::route::place cell $name $instance [expr {$bias::axis - $middle + $x1}] $y
}

# Run metal3 up through {y lower} points, lower 1, 2 or 4
proc bias::spine {cellvar net x points} {
    upvar 1 $cellvar cell
    set points [lsort -real -index 0 $points]
    foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
        khotile::route::riser cell $net $x {*}$from {*}$to
    }
}

# Draw a metal4 trunk over a list of x
proc bias::trunk {cellvar net y xs} {
    upvar 1 $cellvar cell
    set xs [lsort -real $xs]
    return [khotile::route::trunk cell $net $y [lindex $xs 0] [lindex $xs end]]
}

# Build a group of single devices in a ring, and return its pins, {net sd
# x y} under the row or {net gate x y} on it
proc bias::group {name type devices} {
    variable device_gap
    variable pin_depth
    variable local
    set rail [expr {$type eq "n" ? "vss" : "vdd"}]
    set ring [expr {$type eq "n" ? "p" : "n"}]
    set cell [khotile::cell_new $name]
    set half 0.15
    set via_pad [khotile::via_pad]

    # Place the leaves
    set x 0.0
    set terminals {}
    set gates {}
    set diodes {}
    foreach {instance leaf fingers nets gate} $devices {
        set info [khotile::leaf $leaf]
        set width [dict get $info width]
        lassign [dict get $info gate] gx1 gy1 gx2 gy2
        set gate_y [expr {($gy1 + $gy2) / 2.0}]
        for {set index 0} {$index < $fingers} {incr index} {
            set left [expr {$x + $index * $width}]
            khotile::place cell $leaf $instance$index $left 0
            lappend gates [list $gate [expr {$left + ($gx1 + $gx2) / 2.0}] $gate_y $instance]
        }
        set right [expr {$x + $fingers * $width - $half}]
        foreach net $nets index [khotile::range [expr {$fingers + 1}]] {
            set edge [expr {$x + $index * $width}]
            if {$index == 0} {set edge [expr {$edge + $half}]}
            if {$index == $fingers} {set edge $right}
            lappend terminals [list $net $edge]
        }
        if {$gate eq [lindex $nets end]} {
            lappend diodes [list $instance $right [expr {$x + ($gx1 + $gx2) / 2.0}] $gy1 $gy2]
        }
        set x [expr {$right + $half + $device_gap}]
    }

    # Ring the leaves and their pins
    lassign [khotile::bbox $cell] x1 y1 x2 y2
    set box [list $x1 [expr {-$pin_depth - 0.25}] $x2 [expr {max($y2, 0.9)}]]
    lassign [khotile::ring::tiles cell $ring $box $rail [dict get $::khotile::strap clearance]] inner
    set floor [lindex $inner 1]

    # Drop rails into the ring, join neighbours of one net
    set pins {}
    set previous {}
    set bottom [expr {-$pin_depth - $via_pad}]
    foreach terminal $terminals {
        lassign $terminal net edge
        if {$net eq $rail} {
            khotile::paint cell metal1 [expr {$edge - $half}] $floor [expr {$edge + $half}] 0
            set previous {}
            continue
        }
        khotile::paint cell metal1 [expr {$edge - $half}] $bottom [expr {$edge + $half}] 0
        if {$previous ne {} && [lindex $previous 0] eq $net} {
            khotile::paint cell metal1 [lindex $previous 1] $bottom $edge [expr {-$pin_depth + $via_pad}]
        } elseif {$net ni $local} {
            lappend pins [list $net sd $edge [expr {-$pin_depth}]]
        }
        set previous $terminal
    }

    # Join each diode's gate to its drain
    set joined {}
    foreach diode $diodes {
        lassign $diode instance drain gate gy1 gy2
        khotile::paint cell metal1 $gate $gy1 [expr {$drain + $half}] $gy2
        khotile::paint cell metal1 [expr {$drain - $half}] 0 [expr {$drain + $half}] $gy2
        lappend joined $instance
    }

    # Bar the gates of one net side by side
    set runs {}
    foreach gate $gates {
        lassign $gate net x y instance
        if {$instance in $joined} continue
        if {[llength $runs] && [lindex $runs end 0] eq $net} {
            lset runs end [concat [lindex $runs end] $x]
        } else {
            lappend runs [list $net $y $x]
        }
    }
    foreach run $runs {
        set xs [lassign $run net y]
        if {[llength $xs] > 1} {
            khotile::paint cell metal1 [lindex $xs 0] [expr {$y - 0.13}] [lindex $xs end] [expr {$y + 0.13}]
        }
        lappend pins [list $net gate [lindex $xs [expr {[llength $xs] / 2}]] $y]
    }

    khotile::write $cell
    khotile::manifest_leaves $name $cell [lmap {instance leaf fingers nets gate} $devices {set leaf}]
    return $pins
}

# Place, wire and write the cell
proc bias::build {} {
    variable axis
    variable gap
    variable well_gap
    variable trunk_pitch
    variable ports
    set cell [khotile::cell_new bias]
    set nwell [dict get $::khotile::strap nwell]

    # Stack M1 between the M2 rows, the M2 rows from x 0
    lassign [khotile::route::bbox bias_m2] m2_x1 m2_y1 m2_x2 m2_y2
    set axis [expr {[lindex [bias::row bias_m2] 1] - $m2_x1}]
    set n_height [expr {$m2_y2 - $m2_y1}]
    foreach instance {m2a m1 m2b} name {bias_m2 bias_m1 bias_m2} row {0 1 2} {
        bias::place_row cell $name $instance [expr {$row * $n_height}]
    }

    # Stack the pmos rows, rings abutting
    lassign [khotile::route::bbox bias_corep] p_x1 p_y1 p_x2 p_y2
    set p_bottom [expr {3 * $n_height + $well_gap}]
    foreach row {0 1 2 3} {
        bias::place_row cell bias_corep p$row [expr {$p_bottom + $row * $bias::row_pitch}]
    }
    set p_right [expr {[dict get $cell placed p0 dx] + $p_x2}]
    set p_top [expr {[dict get $cell placed p3 dy] + $p_y2}]

    # Put the resistor beside the lowest pmos row
    lassign [khotile::route::bbox bias_res] r_x1 r_y1 r_x2 r_y2
    khotile::route::place cell bias_res res [expr {$p_right + $gap}] $p_bottom
    set width [expr {[dict get $cell placed res dx] + $r_x2}]

    # Place the tail reference at the top edge, with a small group on each
    # side. That edge faces the OTA units' tail mirrors, which vbn feeds.
    set top_bottom [expr {$p_top + $well_gap}]
    lassign [khotile::route::bbox bias_ref] f_x1 f_y1 f_x2 f_y2
    bias::place_row cell bias_ref ref $top_bottom
    set ref_left [expr {[dict get $cell placed ref dx] + $f_x1}]
    set ref_right [expr {[dict get $cell placed ref dx] + $f_x2}]
    set pins_n [bias::group bias_small_n n $bias::small_n]
    lassign [khotile::route::bbox bias_small_n] n_x1 n_y1 n_x2
    khotile::route::place cell bias_small_n small_n [expr {$ref_left - $gap - ($n_x2 - $n_x1)}] $top_bottom
    set pins_p [bias::group bias_small_p p $bias::small_p]
    lassign [khotile::route::bbox bias_small_p] s_x1 s_y1 s_x2
    khotile::route::place cell bias_small_p small_p [expr {$ref_right + $gap}] $top_bottom

    # Move the groups' pins into the cell's frame
    set pins {}
    foreach instance {small_n small_p} group [list $pins_n $pins_p] {
        set dx [dict get $cell placed $instance dx]
        set dy [dict get $cell placed $instance dy]
        foreach pin $group {
            lassign $pin net kind x y
            lappend pins [list $net $kind [expr {$x + $dx}] [expr {$y + $dy}]]
        }
    }

    # Stack the trunks under and over the top row
    set sd_ys [lmap pin $pins {expr {[lindex $pin 1] eq "sd" ? [lindex $pin 3] : [continue]}}]
    set gate_ys [lmap pin $pins {expr {[lindex $pin 1] eq "gate" ? [lindex $pin 3] : [continue]}}]
    set y [tcl::mathfunc::min {*}$sd_ys]
    foreach net $bias::under {
        set y [expr {$y - $trunk_pitch}]
        dict set under $net $y
    }
    set y [tcl::mathfunc::max {*}$gate_ys]
    foreach net $bias::over {
        set y [expr {$y + $trunk_pitch}]
        dict set over $net $y
    }

    # Put the supply trunks on the lowest ring bands
    set vss_low [expr {[dict get $cell placed m2a dy] + $m2_y1 + 0.5}]
    set vdd_low [expr {[dict get $cell placed p0 dy] + $p_y1 + $nwell + 0.5}]

    # Look up the strap heights
    foreach instance {p0 p1 p2 p3} {
        foreach net {pg sp ng pgd vbn vbcn} {dict set at $instance $net [lindex [khotile::route::strap cell $instance $net] 0]}
    }
    foreach instance {m2a m2b} {
        foreach net {ng rs pg} {dict set at $instance $net [lindex [khotile::route::strap cell $instance $net] 0]}
    }
    foreach net {ng sn ngd} {dict set at m1 $net [lindex [khotile::route::strap cell m1 $net] 0]}
    foreach net {vbn sr vbnd vbcp} {dict set at ref $net [lindex [khotile::route::strap cell ref $net] 0]}

    # Set each spine's offset from the axis in finger pitches. Each lands on
    # a via1 of its own strap, except vbcp, which keeps half a pitch from
    # its strap's one via1 at the middle.
    set p_pitch [lindex [bias::row bias_corep] 0]
    set n_pitch [lindex [bias::row bias_m2] 0]
    set f_pitch [lindex [bias::row bias_ref] 0]
    set offset(pg) [expr {6 * $p_pitch}]
    set offset(ng) [expr {4 * $p_pitch}]
    set offset(vbn) [expr {2 * $p_pitch}]
    set offset(sp) [expr {9 * $p_pitch}]
    set offset(rs) [expr {8 * $n_pitch}]
    set offset(sn) [expr {2 * $n_pitch}]
    set offset(sr) [expr {3 * $f_pitch}]
    set offset(vbcp) [expr {0.5 * $f_pitch}]

    set reach {}
    set reach_over {}
    foreach side {-1 1} {
        # Join pg, pgd and the M2 drains
        set x [expr {$axis + $side * $offset(pg)}]
        set points [list [list [dict get $at m2a pg] 2] [list [dict get $at m2b pg] 2] [list [dict get $under pg] 4]]
        foreach instance {p0 p1 p2 p3} {
            lappend points [list [dict get $at $instance pg] 2] [list [dict get $at $instance pgd] 2]
        }
        bias::spine cell pg $x $points
        dict lappend reach pg $x

        # Join ng, ngd and the nmos gates
        set x [expr {$axis + $side * $offset(ng)}]
        set points [list [list [dict get $at m2a ng] 2] [list [dict get $at m2b ng] 2] \
            [list [dict get $at m1 ng] 2] [list [dict get $at m1 ngd] 2]]
        foreach instance {p0 p1 p2 p3} {lappend points [list [dict get $at $instance ng] 2]}
        if {$side < 0} {
            lappend points [list [dict get $under ng] 4] [list [dict get $over ng] 4]
            dict lappend reach ng $x
            dict lappend reach_over ng $x
        }
        bias::spine cell ng $x $points

        # Join vbn to the reference's gate and drain
        set x [expr {$axis + $side * $offset(vbn)}]
        set points [list [list [dict get $at ref vbnd] 2] [list [dict get $at ref vbn] 2]]
        foreach instance {p0 p1 p2 p3} {lappend points [list [dict get $at $instance vbn] 2]}
        if {$side < 0} {
            lappend points [list [dict get $under vbn] 4]
            dict lappend reach vbn $x
        }
        bias::spine cell vbn $x $points

        # Tie the pmos sources to vdd
        set x [expr {$axis + $side * $offset(sp)}]
        set points [list [list $vdd_low 4] [list [dict get $under vdd] 4]]
        foreach instance {p0 p1 p2 p3} {lappend points [list [dict get $at $instance sp] 2]}
        bias::spine cell vdd $x $points
        dict lappend reach vdd $x

        # Join the M2 sources
        set x [expr {$axis + $side * $offset(rs)}]
        bias::spine cell rs $x [list [list [dict get $at m2a rs] 2] [list [dict get $at m2b rs] 2]]
        khotile::route::stack cell rs $x [dict get $at m2a rs] 3 4
        lappend rs_spines $x

        # Tie the M1 sources to vss
        set x [expr {$axis + $side * $offset(sn)}]
        bias::spine cell vss $x [list [list [dict get $at m1 sn] 2] [list $vss_low 4]]

        # Tie the reference's sources, take vbcp to its trunk
        set x [expr {$axis + $side * $offset(sr)}]
        bias::spine cell vss $x [list [list [dict get $at ref sr] 2] [list [dict get $under vss] 4]]
        set x [expr {$axis + $side * $offset(vbcp)}]
        bias::spine cell vbcp $x [list [list [dict get $at ref vbcp] 2] [list [dict get $under vbcp] 4]]
    }

    # Take vbcn from the middle
    set points [list [list [dict get $under vbcn] 4]]
    foreach instance {p0 p1 p2 p3} {lappend points [list [dict get $at $instance vbcn] 2]}
    bias::spine cell vbcn $axis $points

    # Run rs to the resistor's head
    set rs_low [dict get $at m2a rs]
    bias::trunk cell rs $rs_low $rs_spines
    lassign [khotile::route::port cell res rs] metal hx1 hy1 hx2 hy2
    set head_x [expr {($hx1 + $hx2) / 2.0}]
    set head_y [expr {($hy1 + $hy2) / 2.0}]
    set rs_high [expr {$head_y + $trunk_pitch}]
    set x [lindex $rs_spines end]
    khotile::route::riser cell rs $x [dict get $at m2b rs] 2 $rs_high 4
    khotile::route::riser cell rs $head_x $head_y 1 $rs_high 4
    bias::trunk cell rs $rs_high [list $x $head_x]

    # Take the groups' pins to their trunks
    foreach pin $pins {
        lassign $pin net kind x y
        if {$kind eq "sd"} {
            khotile::route::riser cell $net $x $y 1 [dict get $under $net] 4
            dict lappend reach $net $x
        } else {
            khotile::route::riser cell $net $x $y 1 [dict get $over $net] 4
            dict lappend reach_over $net $x
        }
    }

    # Join st and pg under and over the top row, beside the reference
    foreach net {st pg} x [list [expr {$ref_left - $gap / 2.0}] [expr {$ref_right + $gap / 2.0}]] {
        bias::spine cell $net $x [list [list [dict get $under $net] 4] [list [dict get $over $net] 4]]
        dict lappend reach $net $x
        dict lappend reach_over $net $x
    }

    # Tie the top row's rings to their rails
    set ring_y [expr {$top_bottom + 0.5}]
    foreach x [list [expr {$ref_left + 5.0}] [expr {$ref_right - 5.0}] \
                    [expr {[dict get $cell placed small_n dx] + $n_x1 + 0.5}]] {
        khotile::route::riser cell vss $x $ring_y 1 [dict get $under vss] 4
    }
    set ring_y [expr {$top_bottom + $nwell + 0.5}]
    set small_left [expr {[dict get $cell placed small_p dx] + $s_x1}]
    set small_right [expr {[dict get $cell placed small_p dx] + $s_x2}]
    foreach x [list [expr {$small_left + $nwell + 0.5}] [expr {$small_right - $nwell - 0.5}]] {
        khotile::route::riser cell vdd $x $ring_y 1 [dict get $under vdd] 4
    }

    # Run vss up both sides of the pmos rows, clear of the resistor
    set x [expr {$p_right + $gap / 2.0}]
    foreach x [list [expr {2 * $axis - $x}] $x] {
        bias::spine cell vss $x [list [list $vss_low 4] [list [dict get $under vss] 4]]
    }
    set x [expr {[dict get $cell placed res dx] + $r_x1 + 0.5}]
    set y [expr {[dict get $cell placed res dy] + $r_y1 + 0.5}]
    khotile::route::riser cell vss $x $y 1 $vss_low 4

    # Tap the lowest rings
    foreach step {0.0 24.5 49.5 74.5 98.0} {
        foreach x [lsort -unique [list [expr {$axis - $step}] [expr {$axis + $step}]]] {
            khotile::route::stack cell vss $x $vss_low 1 4
        }
    }
    foreach step {9.5 37.5 69.5 87.5} {
        foreach x [list [expr {$axis - $step}] [expr {$axis + $step}]] {
            khotile::route::stack cell vdd $x $vdd_low 1 4
        }
    }
    khotile::route::trunk cell vss $vss_low 0.5 [expr {2 * $axis - 0.5}]
    khotile::route::trunk cell vdd $vdd_low [expr {$axis - 87.5}] [expr {$axis + 87.5}]

    # Draw the top row's trunks and label the ports
    foreach side [list $under $over] spans [list $reach $reach_over] {
        dict for {net y} $side {
            if {$net in $ports} {
                khotile::label cell metal4 $net {*}[khotile::route::trunk cell $net $y 0.5 [expr {$width - 0.5}]]
            } elseif {$net in $bias::split} {
                set xs [dict get $spans $net]
                foreach half [list [lmap x $xs {expr {$x < $axis ? $x : [continue]}}] \
                                   [lmap x $xs {expr {$x > $axis ? $x : [continue]}}]] {
                    if {[llength $half]} {bias::trunk cell $net $y $half}
                }
            } else {
                bias::trunk cell $net $y [dict get $spans $net]
            }
        }
    }

    khotile::route::check $cell
    khotile::write $cell
    khotile::manifest_add bias [khotile::jobject kind [khotile::js unit] \
        bbox [khotile::jlist [lmap value [khotile::bbox $cell] {khotile::jn $value}]] \
        parts [khotile::jlist [lmap part {corep m2 m1 ref res small_n small_p} {khotile::js bias_$part}]]]
}

bias::build
