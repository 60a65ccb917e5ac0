# khotile route and pair strap tests
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Port label centres of a built cell, by net
proc label_y {name} {
    set heights {}
    foreach label [dict get [khotile::route::built $name] labels] {
        lassign $label metal net x1 y1 x2 y2
        dict set heights $net [expr {($y1 + $y2) / 2.0}]
    }
    return $heights
}

test pair-strap-pitch-short {a strap pitch under the track pitch is refused} -setup fresh -body {
    list [catch {khotile::pair bad strap_pitch 0.5} message] $message [files_written]
} -result {1 {khotile pair: strap_pitch: must be at least 0.70 um, not '0.5'} {}}

test pair-strap-pitch-off-grid {a strap pitch off the 5 nm grid is refused} -setup fresh -body {
    list [catch {khotile::pair bad strap_pitch 0.702} message] $message [files_written]
} -result {1 {khotile pair: strap_pitch: 0.702 um is off the 5 nm grid} {}}

test pair-strap-order {the source strap lies between each gate and drain strap} -setup fresh -body {
    khotile::pair kt_order
    set y [label_y kt_order]
    list [expr {[dict get $y ga] < [dict get $y s0] && [dict get $y s0] < [dict get $y da]}] \
         [expr {[dict get $y gb] > -[dict get $y s0] && -[dict get $y s0] > [dict get $y db]}]
} -result {1 1}

test pair-strap-pitch {the strap pitch sets the distance from gate to source to drain} -setup fresh -body {
    khotile::pair kt_wide strap_pitch 1.40
    set y [label_y kt_wide]
    list [format %.3f [expr {[dict get $y s0] - [dict get $y ga]}]] \
         [format %.3f [expr {[dict get $y da] - [dict get $y s0]}]]
} -result {1.400 1.400}

# Two wires of other nets at a given distance on metal3
proc clash {gap {other b}} {
    set cell [khotile::cell_new kt_route]
    khotile::route::wire cell a metal3 0 0 0.31 5
    khotile::route::wire cell $other metal3 [expr {0.31 + $gap}] 0 [expr {0.62 + $gap}] 5
    return [catch {khotile::route::check $cell} message]
}

test route-clash-under {two nets just under the metal3 space are refused} -body {
    clash 0.205
} -result 1

test route-clash-at {two nets at the metal3 space pass} -body {
    clash 0.21
} -result 0

test route-clash-same-net {one net may touch itself} -body {
    clash 0.0 a
} -result 0

test route-clash-corner {a corner closer than the space is refused} -body {
    set cell [khotile::cell_new kt_route]
    khotile::route::wire cell a metal4 0 0 1 1
    khotile::route::wire cell b metal4 1.1 1.1 2 2
    list [catch {khotile::route::check $cell} message] [string match "*metal4 of * from *under 0.21*" $message]
} -result {1 1}

test route-keep-clear {wiring near a placed cell's own metal3 is refused} -setup fresh -body {
    khotile::mirror kt_casc type n w 0.50 l 1.50 ratio {1 1} fingers 4 \
        gate x source vss drains {x out} bulk vss ring p cascode vbcn mids {x1 on1}
    set cell [khotile::cell_new kt_route]
    khotile::route::place cell kt_casc casc 0 0
    khotile::route::keep_clear cell casc metal3
    set rect [lindex [dict get [khotile::route::built kt_casc] rects metal3] 0]
    lassign $rect x1 y1 x2 y2
    set dx [dict get $cell placed casc dx]
    set dy [dict get $cell placed casc dy]
    khotile::route::wire cell net metal3 [expr {$x2 + $dx + 0.1}] [expr {$y1 + $dy}] [expr {$x2 + $dx + 0.41}] [expr {$y2 + $dy}]
    list [catch {khotile::route::check $cell} message] [string match "*casc metal*" $message]
} -result {1 1}

test route-port-missing {a net that a placed cell does not label is named} -setup fresh -body {
    khotile::pair kt_ports
    set cell [khotile::cell_new kt_route]
    khotile::route::place cell kt_ports pair 0 0
    list [catch {khotile::route::port cell pair dq} message] $message
} -result {1 {khotile route: pair (kt_ports) has no port dq}}

test route-strap {a strap's centre height and span follow the placed cell} -setup fresh -body {
    khotile::pair kt_strap
    set cell [khotile::cell_new kt_route]
    khotile::route::place cell kt_strap near 0 0
    khotile::route::place cell kt_strap far 10 20
    lassign [khotile::route::port cell far da] metal x1 y1 x2 y2
    lassign [khotile::route::strap cell near da] y0 left0 right0
    lassign [khotile::route::strap cell far da] y left right
    list [expr {abs($y - ($y1 + $y2) / 2.0) < 1e-9}] [expr {$left == $x1 && $right == $x2}] \
        [expr {abs($y - $y0 - 20) < 1e-9 && abs($left - $left0 - 10) < 1e-9}]
} -result {1 1 1}

test route-strap-missing {a strap that the cell does not label is refused} -setup fresh -body {
    khotile::pair kt_strap
    set cell [khotile::cell_new kt_route]
    khotile::route::place cell kt_strap pair 0 0
    list [catch {khotile::route::strap cell pair dq} message] $message
} -result {1 {khotile route: pair (kt_strap) has no port dq}}

test route-not-built {placing a cell that was never built is refused} -setup fresh -body {
    set cell [khotile::cell_new kt_route]
    list [catch {khotile::route::place cell kt_none none 0 0} message] $message
} -result [list 1 "khotile route: no manifest entry for kt_none"]

test route-landing {a landing sits on one of the strap's own vias} -setup fresh -body {
    khotile::pair kt_land
    set cell [khotile::cell_new kt_route]
    khotile::route::place cell kt_land pair 10 20
    set x [khotile::route::landing cell pair da 40.0]
    set found 0
    set dx [dict get $cell placed pair dx]
    foreach rect [dict get [khotile::route::built kt_land] rects via1] {
        lassign $rect x1 y1 x2 y2
        if {abs(($x1 + $x2) / 2.0 + $dx - $x) < 1e-6} {set found 1}
    }
    list $found [expr {abs($x - 40.0) < 3.1}]
} -result {1 1}

test route-stack-pads {a via stack's inner pads meet the least metal area} -body {
    set cell [khotile::cell_new kt_route]
    khotile::route::stack cell n 0 0 1 4
    set areas {}
    foreach layer {metal2 metal3} {
        lassign [lindex [dict get $cell rects $layer] 0] x1 y1 x2 y2
        lappend areas [expr {($x2 - $x1) * ($y2 - $y1) >= 0.144}]
    }
    set areas
} -result {1 1}

cleanupTests
