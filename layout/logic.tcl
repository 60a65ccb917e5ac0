# logic: input buffers of bpf_biquad
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] khotile]
package require khotile

namespace eval logic {
    variable pmos hvp_finger_w0p50_l0p45
    variable nmos hvn_finger_w0p50_l0p45

    # Flip the pmos row so that its gates face the nmos row at 0
    variable pmos_y 3.6

    # Route between the rows on these tracks
    variable jog_y 1.2
    variable input_y 1.8
    variable pd_off_y 2.4

    # Join each nor's series node above the pmos row
    variable series_rise 0.6

    # Space the tap strips from the rows
    variable ntap_rise 0.95
    variable ptap_drop 0.7

    # Keep the right end of the pmos row, one diffusion from end to end
    variable row_end 0.0

    # List the gates from left to right: name, kind, inputs, output
    variable gates {
        pdon  inv {pd}          pd_on
        pdoff inv {pd_on}       pd_off
        b0    inv {code0}       c0b
        e0    nor {c0b pd_off}  en0
        b1    inv {code1}       c1b
        e1    nor {c1b pd_off}  en1
        b2    inv {code2}       c2b
        e2    nor {c2b pd_off}  en2
    }
}

# Draw a metal1 stub over a source or drain pad
proc logic::pad_stub {cellvar net x left right from to} {
    upvar 1 $cellvar cell
    variable pmos
    set half [expr {[dict get [khotile::leaf $pmos] pad] / 2.0}]
    set centre [expr {min(max($x, $left + $half), $right - $half)}]
    khotile::route::wire cell $net metal1 [expr {$centre - $half}] $from [expr {$centre + $half}] $to
}

# Put a via1 on a pad, centred on the pad's metal
proc logic::pad_via {cellvar net x left right y} {
    upvar 1 $cellvar cell
    variable pmos
    set half [expr {[dict get [khotile::leaf $pmos] pad] / 2.0}]
    set centre [expr {min(max($x, $left + $half), $right - $half)}]
    khotile::route::stack cell $net $centre $y 1 2
    return $centre
}

# Place a run of fingers and return the pad x of every diffusion
proc logic::fingers {cellvar leaf prefix x y count flip} {
    upvar 1 $cellvar cell
    set pitch [dict get [khotile::leaf $leaf] width]
    set pads {}
    for {set index 0} {$index < $count} {incr index} {
        khotile::place cell $leaf $prefix$index [expr {$x + $index * $pitch}] $y $flip
        lappend pads [expr {$x + $index * $pitch}]
    }
    lappend pads [expr {$x + $count * $pitch}]
    return $pads
}

# Join the gate contacts of a run of fingers
proc logic::gate_bar {cellvar net leaf x1 x2 y flip} {
    upvar 1 $cellvar cell
    lassign [dict get [khotile::leaf $leaf] gate] gx1 gy1 gx2 gy2
    set sign [expr {$flip ? -1 : 1}]
    khotile::route::wire cell $net metal1 [expr {$x1 + $gx1}] [expr {$y + $sign * $gy1}] \
        [expr {$x2 + $gx2}] [expr {$y + $sign * $gy2}]
}

# Run metal1 from an nmos gate contact up to the pmos gate contact
proc logic::gate_riser {cellvar net x} {
    upvar 1 $cellvar cell
    variable nmos
    variable pmos_y
    lassign [dict get [khotile::leaf $nmos] gate] gx1 gy1 gx2 gy2
    khotile::route::wire cell $net metal1 [expr {$x + $gx1}] $gy1 [expr {$x + $gx2}] [expr {$pmos_y - $gy1}]
    return [expr {$x + ($gx1 + $gx2) / 2.0}]
}

# Draw an inverter at x: two pmos fingers on vdd y vdd, one nmos on vss y
proc logic::inverter {cellvar name x input output} {
    upvar 1 $cellvar cell
    variable pmos
    variable nmos
    variable pmos_y
    variable row_end
    variable ntap_rise
    variable ptap_drop
    set pads [logic::fingers cell $pmos ${name}_p $x $pmos_y 2 1]
    lassign $pads vdd_left middle vdd_right
    logic::fingers cell $nmos ${name}_n $x 0 1 0

    # Join both pmos gates and drop to the nmos gate
    logic::gate_bar cell $input $pmos $x [lindex $pads 1] $pmos_y 1
    set gate_x [logic::gate_riser cell $input $x]

    # Tie the sources to the rails
    foreach pad [list $vdd_left $vdd_right] {
        logic::pad_stub cell vdd $pad 0 $row_end $pmos_y [expr {$pmos_y + $ntap_rise + 0.2}]
    }
    logic::pad_stub cell vss $x $x $middle [expr {-$ptap_drop - 0.2}] 0

    # Run the output straight up from the nmos drain to the pmos drain
    logic::pad_via cell $output $middle $x $middle 0
    logic::pad_via cell $output $middle 0 $row_end $pmos_y
    set half [khotile::via_pad]
    khotile::route::wire cell $output metal2 [expr {$middle - $half}] 0 [expr {$middle + $half}] $pmos_y
    return [dict create right $vdd_right gate $gate_x output $middle]
}

# Draw a nor at x. The pmos diffusions run vdd ym vdd ym y ym y ym vdd, so
# that both ends share vdd with the next gate, with a on fingers 0 to 2 and
# 7 and b on fingers 3 to 6.
proc logic::nor {cellvar name x inputs output} {
    upvar 1 $cellvar cell
    variable pmos
    variable nmos
    variable pmos_y
    variable row_end
    variable jog_y
    variable input_y
    variable series_rise
    variable ntap_rise
    variable ptap_drop
    lassign $inputs input_a input_b
    set pads [logic::fingers cell $pmos ${name}_p $x $pmos_y 8 1]
    set series ${name}_ym
    set half [khotile::via_pad]

    # Join the pmos gates of each input
    logic::gate_bar cell $input_a $pmos [lindex $pads 0] [lindex $pads 2] $pmos_y 1
    logic::gate_bar cell $input_b $pmos [lindex $pads 3] [lindex $pads 6] $pmos_y 1

    # Place the nmos under pmos fingers 2 and 3, each gate straight below
    set nmos_pads [logic::fingers cell $nmos ${name}_n [lindex $pads 2] 0 2 0]
    set gate_a [logic::gate_riser cell $input_a [lindex $pads 2]]
    set gate_b [logic::gate_riser cell $input_b [lindex $pads 3]]

    # Bring the last a finger across to the others on metal3
    lassign [dict get [khotile::leaf $pmos] gate] gx1 gy1 gx2 gy2
    set last [lindex $pads 7]
    set last_x [expr {$last + ($gx1 + $gx2) / 2.0}]
    khotile::route::wire cell $input_a metal1 [expr {$last + $gx1}] $input_y [expr {$last + $gx2}] [expr {$pmos_y - $gy1}]
    khotile::route::stack cell $input_a $last_x $input_y 1 3
    khotile::route::stack cell $input_a $gate_a $input_y 1 3
    khotile::route::wire cell $input_a metal3 [expr {$gate_a - $half}] [expr {$input_y - $half}] \
        [expr {$last_x + $half}] [expr {$input_y + $half}]

    # Strap the pmos diffusions
    set series_y [expr {$pmos_y + $series_rise}]
    set series_points {}
    foreach pad $pads net {vdd ym vdd ym y ym y ym vdd} {
        if {$net eq "vdd"} {
            logic::pad_stub cell vdd $pad 0 $row_end $pmos_y [expr {$pmos_y + $ntap_rise + 0.2}]
        } elseif {$net eq "ym"} {
            logic::pad_stub cell $series $pad 0 $row_end $pmos_y $series_y
            lappend series_points [logic::pad_via cell $series $pad 0 $row_end $series_y]
        }
    }
    khotile::route::wire cell $series metal2 [lindex $series_points 0] [expr {$series_y - $half}] \
        [lindex $series_points end] [expr {$series_y + $half}]

    # Tie the nmos sources to vss
    foreach pad [list [lindex $nmos_pads 0] [lindex $nmos_pads 2]] {
        logic::pad_stub cell vss $pad [lindex $nmos_pads 0] [lindex $nmos_pads 2] [expr {-$ptap_drop - 0.2}] 0
    }

    # Run the output up to the jog track, across to pmos pad 4 and on to pad 6
    set drain [lindex $nmos_pads 1]
    set top_left [lindex $pads 4]
    set top_right [lindex $pads 6]
    logic::pad_via cell $output $drain 0 $row_end 0
    logic::pad_via cell $output $top_left 0 $row_end $pmos_y
    logic::pad_via cell $output $top_right 0 $row_end $pmos_y
    khotile::route::wire cell $output metal2 [expr {$drain - $half}] 0 [expr {$drain + $half}] $jog_y
    khotile::route::wire cell $output metal2 [expr {$drain - $half}] [expr {$jog_y - $half}] \
        [expr {$top_left + $half}] [expr {$jog_y + $half}]
    khotile::route::wire cell $output metal2 [expr {$top_left - $half}] $jog_y [expr {$top_left + $half}] $pmos_y
    set bar [list [expr {$top_left - $half}] [expr {$pmos_y - $half}] [expr {$top_right + $half}] [expr {$pmos_y + $half}]]
    khotile::route::wire cell $output metal2 {*}$bar
    return [dict create right [lindex $pads end] gate_a $gate_a gate_b $gate_b output $top_left output_bar $bar]
}

proc logic::build {} {
    variable gates
    variable row_end
    variable pmos
    variable nmos
    variable pmos_y
    variable jog_y
    variable input_y
    variable pd_off_y
    variable ntap_rise
    variable ptap_drop
    set cell [khotile::cell_new logic]
    set half [khotile::via_pad]

    # Place the gates, each sharing its end vdd diffusions with its neighbours
    set pitch [dict get [khotile::leaf $pmos] width]
    set fingers 0
    foreach {name kind inputs output} $gates {
        incr fingers [dict get {inv 2 nor 8} $kind]
    }
    set row_end [expr {$fingers * $pitch}]
    set x 0.0
    foreach {name kind inputs output} $gates {
        if {$kind eq "inv"} {
            set placed($name) [logic::inverter cell $name $x [lindex $inputs 0] $output]
        } else {
            set placed($name) [logic::nor cell $name $x $inputs $output]
        }
        set x [dict get $placed($name) right]
    }
    set width $x

    # Feed pd_on into pdoff and each code bit into its nor
    foreach {source target key} {pdon pdoff gate b0 e0 gate_a b1 e1 gate_a b2 e2 gate_a} {
        set from [dict get $placed($source) output]
        set to [dict get $placed($target) $key]
        set net [dict get {pdon pd_on b0 c0b b1 c1b b2 c2b} $source]
        khotile::route::stack cell $net $to $input_y 1 2
        khotile::route::wire cell $net metal2 [expr {$from - $half}] [expr {$input_y - $half}] \
            [expr {$to + $half}] [expr {$input_y + $half}]
    }

    # Run pd_off along metal3 to the b input of every nor
    set from [dict get $placed(pdoff) output]
    khotile::route::stack cell pd_off $from $pd_off_y 2 3
    set last $from
    foreach name {e0 e1 e2} {
        set last [dict get $placed($name) gate_b]
        khotile::route::stack cell pd_off $last $pd_off_y 1 3
    }
    khotile::route::wire cell pd_off metal3 [expr {$from - $half}] [expr {$pd_off_y - $half}] \
        [expr {$last + $half}] [expr {$pd_off_y + $half}]

    # Add the tap strips with their rails, and the n-well over the pmos row
    set ntap_y [expr {$pmos_y + $ntap_rise}]
    set tiles [expr {int(ceil($width - 1e-9))}]
    set vdd_rail [khotile::ring::strip cell n vdd 0 $ntap_y $tiles]
    set vss_rail [khotile::ring::strip cell p vss 0 [expr {-$ptap_drop - 1.0}] $tiles]
    set margin [dict get $khotile::strap nwell]
    set well_bottom [expr {$pmos_y - [lindex [dict get [khotile::leaf $pmos] box] 3]}]
    khotile::paint cell nwell -$margin $well_bottom [expr {[lindex $vdd_rail 2] + $margin}] \
        [expr {$ntap_y + 1.0 + $margin}]

    # Label the ports, each input on a metal2 pad of the least area
    foreach {name net} {pdon pd b0 code0 b1 code1 b2 code2} {
        set x [dict get $placed($name) gate]
        khotile::route::stack cell $net $x $input_y 1 2
        set pad [list [expr {$x - $half}] [expr {$input_y - 0.26}] [expr {$x + $half}] [expr {$input_y + 0.26}]]
        khotile::route::wire cell $net metal2 {*}$pad
        khotile::label cell metal2 $net {*}$pad
    }
    foreach {name net} {pdon pd_on pdoff pd_off} {
        set x [dict get $placed($name) output]
        khotile::label cell metal2 $net [expr {$x - $half}] 0.6 [expr {$x + $half}] 0.9
    }
    foreach {name net} {e0 en0 e1 en1 e2 en2} {
        khotile::label cell metal2 $net {*}[dict get $placed($name) output_bar]
    }
    khotile::label cell metal2 vdd {*}$vdd_rail
    khotile::label cell metal2 vss {*}$vss_rail

    khotile::route::check $cell
    khotile::write $cell

    # Enter the cell with its leaves, since it holds no khotile primitive
    khotile::manifest_leaves logic $cell [list $pmos $nmos ntap ptap]
}

logic::build
