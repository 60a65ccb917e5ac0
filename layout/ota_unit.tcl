# ota_unit: one OTA unit of bpf_biquad
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] khotile]
package require khotile

# Primitives of the unit
khotile::pair ota_unit_pair type n w 0.15 l 5.00 fingers 2 segments {2 1 2 4} \
    da dp db dm ga inp gb inn sources {s0 s1 s2 s3} bulk vss ring iso well vdd strap_pitch 1.40
khotile::mirror ota_unit_tail type n w 1.00 l 8.00 ratio {2 1 2 4} fingers 2 \
    gate vbn source ts drains {t0 t1 t2 t3} bulk vss ring p
khotile::mirror ota_unit_load_dp type p w 0.50 l 0.70 ratio {1 1} fingers 6 \
    gate dp source vdd drains {dp out} bulk vdd ring n cascode vbcp mids {dp1 op1}
khotile::mirror ota_unit_load_dm type p w 0.50 l 0.70 ratio {1 1} fingers 6 \
    gate dm source vdd drains {dm x} bulk vdd ring n cascode vbcp mids {dm1 xm1}
khotile::mirror ota_unit_load_x type n w 0.50 l 1.50 ratio {1 1} fingers 4 \
    gate x source vss drains {x out} bulk vss ring p cascode vbcn mids {x1 on1}

namespace eval ota {
    # Gaps between cells of a row, and between the two rows
    variable gap 2.0
    variable row_gap 3.0

    # Metal4 trunks over the lower row, by height
    variable trunks {vss 0.5 vdd 1.12 vbcn 1.9 vbcp 2.7 vbn 3.5 out 4.3 x 4.3
                     en0 9.9 en1 10.7 en2 11.5 pd_on 12.3 s3 16.5}

    # Switches: x of each leaf, and the height of the row
    variable switch_x {84.0 121.0 150.0 160.0}
    variable switch_y 14.5
    variable switch_gates {pd_on en0 en1 en2}
}

# Riser from a strap of a placed cell to a trunk
proc ota::to_trunk {cellvar instance net x {strap_net {}}} {
    upvar 1 $cellvar cell
    variable trunks
    if {$strap_net eq {}} {set strap_net $net}
    lassign [khotile::route::strap cell $instance $strap_net] y
    set x [khotile::route::landing cell $instance $strap_net $x]
    khotile::route::riser cell $net $x $y 2 [dict get $trunks $net] 4
    return $x
}

# Bottom tile row of a ring of a placed cell: {y x1 x2}
proc ota::ring_row {cellvar instance which} {
    upvar 1 $cellvar cell
    set placed [dict get $cell placed $instance]
    set path [file join [khotile::outdir] manifest.d [dict get $placed name].json]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set pattern [dict get {ring {"ring": \{"kind": "[pn]"[^\}]*"outer": \[([^\]]*)\]}
                           body {"body": \{[^\}]*"outer": \[([^\]]*)\]}
                           well {"well_ring": \{[^\}]*"outer": \[([^\]]*)\]}} $which]
    if {![regexp $pattern $text -> numbers]} {
        return -code error "ota_unit: no $which ring in [dict get $placed name]"
    }
    lassign [split [string map {" " ""} $numbers] ,] x1 y1 x2
    set dx [dict get $placed dx]
    set dy [dict get $placed dy]
    return [list [expr {$y1 + 0.5 + $dy}] [expr {$x1 + $dx}] [expr {$x2 + $dx}]]
}

# Unit: placement, supply, signal and switch wiring
proc ota::build {} {
    set cell [khotile::cell_new ota_unit]

    # Lower row: tail, then the loads of dp, out and dm
    set x 0.0
    foreach instance {tail load_dp load_x load_dm} {
        khotile::route::place cell ota_unit_$instance $instance $x 0.0
        lassign [khotile::route::bbox ota_unit_$instance] x1 y1 x2 y2
        set x [expr {$x + $x2 - $x1 + $ota::gap}]
        set height($instance) [expr {$y2 - $y1}]
    }
    set width [expr {$x - $ota::gap}]

    # Upper row: the pair, flush with the right edge
    lassign [khotile::route::bbox ota_unit_pair] x1 y1 x2 y2
    set pair_bottom [expr {max($height(load_dp), $height(load_dm)) + $ota::row_gap}]
    khotile::route::place cell ota_unit_pair pair [expr {$width - ($x2 - $x1)}] $pair_bottom
    foreach instance {load_dp load_dm load_x} {
        khotile::route::keep_clear cell $instance metal3
    }

    # Supply trunks, tapped on every ring
    foreach net {vss vdd} {
        khotile::route::trunk cell $net [dict get $ota::trunks $net] 0.5 [expr {$width - 0.5}]
    }
    foreach instance {tail load_x} {
        lassign [ota::ring_row cell $instance ring] y x1 x2
        for {set tap [expr {$x1 + 12.0}]} {$tap < $x2 - 1.0} {set tap [expr {$tap + 20.0}]} {
            khotile::route::stack cell vss $tap $y 1 4
        }
    }
    foreach instance {load_dp load_dm} {
        lassign [ota::ring_row cell $instance ring] y x1 x2
        foreach tap [list [expr {$x1 + 1.2}] [expr {($x1 + $x2) / 2.0}] [expr {$x2 - 1.2}]] {
            khotile::route::stack cell vdd $tap $y 1 4
        }
    }

    # Pair body and well rings, at both ends
    lassign [ota::ring_row cell pair body] body_y body_x1 body_x2
    lassign [ota::ring_row cell pair well] well_y well_x1 well_x2
    foreach x [list [expr {$body_x1 + 2.5}] [expr {$body_x2 - 0.5}]] {
        khotile::route::riser cell vss $x $body_y 1 [dict get $ota::trunks vss] 4
    }
    foreach x [list [expr {$well_x1 + 2.5}] [expr {$well_x2 - 0.5}]] {
        khotile::route::riser cell vdd $x $well_y 1 [dict get $ota::trunks vdd] 4
    }

    # Tail source on vss, gate on vbn
    set tail_dx [dict get $cell placed tail dx]
    foreach offset {20.0 100.0 165.0} {
        ota::to_trunk cell tail vss [expr {$tail_dx + $offset}] ts
    }
    ota::to_trunk cell tail vbn [expr {$tail_dx + 40.0}]

    # Loads: cascode gates, output and the nmos mirror input
    set dp_dx [dict get $cell placed load_dp dx]
    set dm_dx [dict get $cell placed load_dm dx]
    set x_dx [dict get $cell placed load_x dx]
    set out_x [list [ota::to_trunk cell load_dp out [expr {$dp_dx + 24.0}]] \
                    [ota::to_trunk cell load_x out [expr {$x_dx + 4.0}]]]
    set x_x [list [ota::to_trunk cell load_x x [expr {$x_dx + 20.0}]] \
                  [ota::to_trunk cell load_dm x [expr {$dm_dx + 12.0}]]]
    ota::to_trunk cell load_dp vbcp [expr {$dp_dx + 8.0}]
    ota::to_trunk cell load_dm vbcp [expr {$dm_dx + 8.0}]
    ota::to_trunk cell load_x vbcn [expr {$x_dx + 12.0}]
    khotile::label cell metal4 out {*}[khotile::route::trunk cell out [dict get $ota::trunks out] {*}$out_x]
    khotile::route::trunk cell x [dict get $ota::trunks x] {*}$x_x

    # Pair drains straight down to their loads; dm runs on to the dp strap so
    # that both drains carry the same metal3 over the same straps
    lassign [khotile::route::strap cell pair dp] dp_y
    lassign [khotile::route::strap cell pair dm] dm_y
    lassign [khotile::route::strap cell load_dp dp] load_y
    khotile::route::riser cell dp [expr {$dp_dx + 4.0}] $dp_y 2 $load_y 2
    lassign [khotile::route::strap cell load_dm dm] load_y
    khotile::route::riser cell dm [expr {$dm_dx + 4.0}] $dm_y 2 $load_y 2
    khotile::route::riser cell dm [expr {$dm_dx + 4.0}] $dm_y 2 $dp_y 3

    # Inputs, up and down from the middle of the pair
    set pair_dx [dict get $cell placed pair dx]
    set pair_dy [dict get $cell placed pair dy]
    set middle [expr {$pair_dx + 110.0}]
    foreach net {inp inn} sign {1 -1} {
        lassign [khotile::route::strap cell pair $net] y
        set end [expr {$pair_dy + $sign * 6.25}]
        khotile::route::riser cell $net $middle $y 2 $end 4
        khotile::label cell metal4 $net {*}[khotile::route::trunk cell $net $end $middle [expr {$middle + 2.0}]]
    }

    # Segment switches between the pair's sources and the tail's drains
    set leaf hvn_finger_w0p50_l0p45
    set info [khotile::leaf $leaf]
    set pad [dict get $info pad]
    lassign [dict get $info gate] gx1 gy1 gx2 gy2
    foreach x $ota::switch_x gate $ota::switch_gates index {0 1 2 3} {
        set y $ota::switch_y
        khotile::place cell $leaf switch$index $x $y
        set drain [expr {$x + $pad / 2.0}]
        set source [expr {$x + [dict get $info width] - $pad / 2.0}]

        # Drain to the pair's source strap, below the pair
        khotile::route::wire cell s$index metal1 [expr {$drain - $pad / 2.0}] [expr {$y - 1.0}] [expr {$drain + $pad / 2.0}] $y
        lassign [khotile::route::strap cell pair s$index] strap_y strap_x1 strap_x2
        set strap_y [expr {2 * $pair_dy - $strap_y}]
        if {$drain > $strap_x1 + 0.5 && $drain < $strap_x2 - 0.5} {
            khotile::route::riser cell s$index $drain [expr {$y - 1.0}] 1 $strap_y 2
        } else {
            set jog [dict get $ota::trunks s$index]
            set over [expr {$strap_x1 + 3.5}]
            khotile::route::riser cell s$index $drain [expr {$y - 1.0}] 1 $jog 4
            khotile::route::trunk cell s$index $jog $drain $over
            khotile::route::riser cell s$index $over $jog 4 $strap_y 2
        }

        # Source down to the tail's drain strap
        khotile::route::wire cell t$index metal1 [expr {$source - $pad / 2.0}] [expr {$y - 1.8}] [expr {$source + $pad / 2.0}] $y
        lassign [khotile::route::strap cell tail t$index] strap_y
        khotile::route::riser cell t$index $source [expr {$y - 1.8}] 1 $strap_y 2

        # Gate along metal2, then down to its trunk
        set gate_x [expr {$x + ($gx1 + $gx2) / 2.0}]
        set gate_y [expr {$y + ($gy1 + $gy2) / 2.0}]
        set via_pad [khotile::via_pad]
        khotile::route::stack cell $gate $gate_x $gate_y 1 2
        khotile::route::wire cell $gate metal2 $gate_x [expr {$gate_y - $via_pad}] [expr {$x + 2.2}] [expr {$gate_y + $via_pad}]
        khotile::route::riser cell $gate [expr {$x + 2.2}] $gate_y 2 [dict get $ota::trunks $gate] 4
    }

    # Bias and code trunks across the whole unit, each labelled
    foreach net {vbn vbcp vbcn en0 en1 en2 pd_on} {
        khotile::label cell metal4 $net {*}[khotile::route::trunk cell $net [dict get $ota::trunks $net] 0.5 [expr {$width - 0.5}]]
    }
    foreach net {vdd vss} {
        set y [dict get $ota::trunks $net]
        set half [khotile::via_pad]
        khotile::label cell metal4 $net 0.5 [expr {$y - $half}] 2.5 [expr {$y + $half}]
    }

    khotile::route::check $cell
    khotile::write $cell
    khotile::manifest_add ota_unit [khotile::jobject kind [khotile::js unit] \
        bbox [khotile::jlist [lmap value [khotile::bbox $cell] {khotile::jn $value}]] \
        parts [khotile::jlist [lmap part {pair tail load_dp load_dm load_x} {khotile::js ota_unit_$part}]]]
}

ota::build
