# khotile leaf tests
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Leaf table against the drawn leaves
test leaf-boxes {every leaf table box equals the box drawn in its .mag} -body {
    set wrong {}
    dict for {name info} $khotile::leaves {
        set text [read_text [file join $khotile::leafdir $name.mag]]
        set xs {}
        set ys {}
        foreach {-> x1 y1 x2 y2} [regexp -all -inline -line {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $text] {
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
        set drawn [lmap value [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] {expr {$value / 200.0}}]
        set table [dict get $info box]
        foreach a $drawn b $table {
            if {abs($a - $b) > 1e-9} {lappend wrong $name; break}
        }
    }
    set wrong
} -result {}

# Every finger and dummy leaf: placed, and its ports where the table says
proc leaf_ports {name} {
    set info [dict get $khotile::leaves $name]
    set width [dict get $info width]
    set pad [dict get $info pad]
    set type [dict get $info type]
    set metal [leaf_rects $name metal1]
    set cuts [leaf_rects $name hv${type}diffc]
    set problems {}

    # Source and drain pads at both edges, each over a contact
    foreach {x1 x2} [list 0 $pad [expr {$width - $pad}] $width] {
        if {![covers $metal $x1 -0.13 $x2 0.13]} {lappend problems "no pad at $x1"}
        set cut 0
        foreach rect $cuts {
            lassign $rect a b c d
            if {$a >= $x1 && $c <= $x2} {set cut 1}
        }
        if {!$cut} {lappend problems "no contact under the pad at $x1"}
    }

    # Gate pad over the poly contact; a dummy's bar from its outer pad
    lassign [dict get $info gate] g1 g2 g3 g4
    if {![covers $metal $g1 $g2 $g3 $g4]} {lappend problems "no gate pad at [dict get $info gate]"}
    lassign [lindex [leaf_rects $name polycont] 0] c1 c2 c3 c4
    if {![covers [list [dict get $info gate]] $c1 $c2 $c3 $c4]} {lappend problems "gate pad misses the poly contact"}
    if {[dict get $info role] eq "dummy" && ($g1 != 0 || ![covers $metal 0 -0.13 $pad $g4])} {
        lappend problems "dummy gate not tied to its outer pad"
    }

    return [concat $problems [placed $name]]
}

dict for {name info} $khotile::leaves {
    if {[dict get $info role] ni {finger dummy}} continue
    test leaf-ports-$name "the $name leaf places and has its ports where the table says" -body [list leaf_ports $name] -result {}
}

test leaf-ports-moved-gate {a gate pad one grid step off the table is found} -setup {
    set saved $khotile::leaves
    dict set khotile::leaves hvn_finger_w0p15_l5p00 gate {2.765 0.25 3.025 0.51}
} -body {
    leaf_ports hvn_finger_w0p15_l5p00
} -cleanup {
    set khotile::leaves $saved
} -result {{no gate pad at 2.765 0.25 3.025 0.51}}

test leaf-name-tag {a leaf name keeps three digits of each size} -body {
    list [khotile::leafname n finger 0.15 10.0] [khotile::leafname p dummy 1.0 8.0] [khotile::leafname n finger 0.5 0.7]
} -result {hvn_finger_w0p15_l10p0 hvp_dummy_w1p00_l8p00 hvn_finger_w0p50_l0p70}

# The unit leaf: a plate strap that ends in the channel, a via to its pad
test leaf-ports-cmim_unit {the unit's top-plate strap reaches the channel over its pad via} -body {
    set problems {}
    lassign [lindex [leaf_rects cmim_unit metal7] 0] x1 y1 x2 y2
    if {$y1 != 0 || abs(($x1 + $x2) / 2.0 - [dict get $khotile::caparray::tile stub]) > 1e-9} {lappend problems "strap at $x1 $y1 $x2 $y2"}
    lassign [lindex [leaf_rects cmim_unit via6] 0] v1 v2 v3 v4
    if {![covers [leaf_rects cmim_unit metal6] $v1 $v2 $v3 $v4] || ![covers [leaf_rects cmim_unit metal7] $v1 $v2 $v3 $v4]} {lappend problems "pad via off its metals"}
    lassign [lindex [leaf_rects cmim_unit mimcap] 0] m1 m2 m3 m4
    if {abs($m3 - $m1 - 10) > 1e-9 || abs($m4 - $m2 - 10) > 1e-9} {lappend problems "MIM not 10 x 10 um"}
    if {![covers [leaf_rects cmim_unit metal5] [expr {$m1 - 0.6}] [expr {$m2 - 0.6}] [expr {$m3 + 0.6}] [expr {$m4 + 0.6}]]} {lappend problems "plate under 0.6 um around the MIM"}
    concat $problems [placed cmim_unit]
} -result {}

# Resistor leaves: body of the named size, a pad over contacts at each end
proc rppd_ports {name} {
    set info [dict get $khotile::leaves $name]
    lassign [dict get $info box] -> -> width height
    lassign [dict get $info pad] p1 p2
    set pad_h [dict get $info pad_height]
    set problems {}
    lassign [lindex [leaf_rects $name pres] 0] b1 b2 b3 b4
    if {abs($b3 - $b1 - [dict get $info w]) > 1e-9 || abs($b4 - $b2 - [dict get $info l]) > 1e-9} {
        lappend problems "body [expr {$b3 - $b1}] x [expr {$b4 - $b2}] um"
    }
    foreach level [list 0 [expr {$height - $pad_h}]] {
        if {![covers [leaf_rects $name metal1] $p1 $level $p2 [expr {$level + $pad_h}]]} {lappend problems "no pad at y $level"}
        set cuts 0
        foreach rect [leaf_rects $name polycont] {
            lassign $rect c1 c2 c3 c4
            if {$c1 >= $p1 && $c3 <= $p2 && $c2 >= $level && $c4 <= $level + $pad_h} {incr cuts}
            # SalBlock is the body, and Rppd.c wants its contacts 0.2 um away
            set gap [expr {$c2 >= $b4 ? $c2 - $b4 : $b2 - $c4}]
            if {abs($gap - 0.2) > 1e-9} {lappend problems "contact $gap um from the body"}
        }
        if {!$cuts} {lappend problems "no contact under the pad at y $level"}
    }
    return [concat [lsort -unique $problems] [placed $name]]
}

dict for {name info} $khotile::leaves {
    if {[dict get $info role] ne "res"} continue
    test leaf-ports-$name "the $name leaf has its body and both pads where the table says" -body [list rppd_ports $name] -result {}
}

cleanupTests
