# khotile pair: segmented ABBA differential pair

namespace eval khotile::pair {}

proc khotile::pair::defaults {} {
    return {
        type n w 0.15 l 2.30 fingers 2 segments {2 1 2 4}
        da da db db ga ga gb gb sources {s0 s1 s2 s3} bulk vss ring p well vdd
        strap_pitch 0.70
    }
}

proc khotile::pair::check {name params} {
    khotile::check_name pair name $name
    khotile::check_keys pair $params [khotile::pair::defaults]
    set type [dict get $params type]
    khotile::check_type pair $type

    # ABBA needs an even count per side, and an odd half so that A and B meet on a source
    set fingers [dict get $params fingers]
    khotile::check_count pair fingers $fingers 2
    set strap_pitch [dict get $params strap_pitch]
    if {![string is double -strict $strap_pitch] || $strap_pitch < 0.70 - 1e-9} {
        khotile::fail pair strap_pitch "must be at least 0.70 um, not '$strap_pitch'"
    }
    if {[catch {khotile::units $strap_pitch}]} {
        khotile::fail pair strap_pitch "$strap_pitch um is off the 5 nm grid"
    }
    if {$fingers % 2} {
        khotile::fail pair fingers "an ABBA quad needs an even finger count per side, not $fingers"
    }
    if {($fingers / 2) % 2 == 0} {
        khotile::fail pair fingers "$fingers fingers per side put a drain between A and B; use 2, 6, 10 and so on"
    }

    set segments [dict get $params segments]
    if {![llength $segments]} {
        khotile::fail pair segments "needs at least one segment"
    }
    foreach count $segments {
        khotile::check_count pair segments $count 1
    }
    set sources [dict get $params sources]
    if {[llength $sources] != [llength $segments]} {
        khotile::fail pair sources "needs one source net per segment ([llength $segments]), not [llength $sources]"
    }
    set keys [expr {[dict get $params ring] eq "iso" ? {da db ga gb bulk well} : {da db ga gb bulk}}]
    set nets [concat [lmap key $keys {dict get $params $key}] $sources]
    khotile::check_nets pair $nets
    khotile::check_row pair $params
}

proc khotile::pair::draw {name params} {
    dict with params {}
    set row [khotile::row $type $w $l]
    dict with row {}

    # Finger order: A half, B, A half for every unit pair
    set order {}
    set segment_of {}
    foreach count $segments index [khotile::range [llength $segments]] {
        for {set unit 0} {$unit < $count} {incr unit} {
            foreach side [concat [lrepeat [expr {$fingers / 2}] A] [lrepeat $fingers B] [lrepeat [expr {$fingers / 2}] A]] {
                lappend order $side
                lappend segment_of $index
            }
        }
    }
    set total [llength $order]

    # Nets at the diffusion boundaries
    set nodes [list $da]
    foreach side $order index $segment_of {
        set drain [expr {$side eq "A" ? $da : $db}]
        set here [lindex $nodes end]
        if {$here eq $drain} {
            lappend nodes [lindex $sources $index]
        } elseif {$here eq [lindex $sources $index]} {
            lappend nodes $drain
        } else {
            return -code error "khotile pair: finger order breaks shared diffusion at $here"
        }
    }

    # Straps: gates nearest the row, sources next, drains outermost, so
    # that the source strap screens each drain from its gate
    set gate_track [expr {$gate_top + $track_pitch}]
    set source_track [expr {$gate_track + $strap_pitch}]
    set drain_track [expr {$source_track + $strap_pitch}]

    set cell [khotile::cell_new $name]
    set start $dummy_width

    # Fingers, B mirrored so that its gate faces its own strap
    set gates_a {}
    set gates_b {}
    foreach side $order index [khotile::range $total] {
        set x [expr {$start + $index * $pitch}]
        set flip [expr {$side eq "B"}]
        khotile::place cell $finger f$index $x 0 $flip
        set centre [expr {$x + $pitch / 2.0}]
        if {$flip} {
            lappend gates_b $centre
            khotile::paint cell metal1 [expr {$centre - $half_stub}] [expr {-$gate_bottom}] [expr {$centre + $half_stub}] [expr {-$gate_track - $via_pad}]
        } else {
            lappend gates_a $centre
            khotile::paint cell metal1 [expr {$centre - $half_stub}] $gate_bottom [expr {$centre + $half_stub}] [expr {$gate_track + $via_pad}]
        }
    }

    # End dummies on the row's own end diffusion, the right one mirrored
    set end [expr {$start + $total * $pitch}]
    khotile::place cell $dummy dummy_left 0 0
    khotile::place cell $dummy dummy_right $end 0 x

    # Source and drain stubs
    set drains_a {}
    set drains_b {}
    set source_points [lrepeat [llength $segments] {}]
    foreach net $nodes index [khotile::range [expr {$total + 1}]] {
        set x [expr {$start + $index * $pitch}]
        set left [expr {$x - $pad}]
        set right [expr {$x + $pad}]
        set centre [expr {($left + $right) / 2.0}]
        if {$net eq $da} {
            khotile::paint cell metal1 $left [expr {-$pad / 2.0}] $right [expr {$drain_track + $via_pad}]
            lappend drains_a $centre
        } elseif {$net eq $db} {
            khotile::paint cell metal1 $left [expr {$pad / 2.0}] $right [expr {-$drain_track - $via_pad}]
            lappend drains_b $centre
        } else {
            khotile::paint cell metal1 $left [expr {-$source_track - $via_pad}] $right [expr {$source_track + $via_pad}]
            set segment [lsearch -exact $sources $net]
            lset source_points $segment [concat [lindex $source_points $segment] $centre]
        }
    }

    # Metal2 straps with their port labels
    khotile::label cell metal2 $ga {*}[khotile::strap cell $gate_track $gates_a]
    khotile::label cell metal2 $gb {*}[khotile::strap cell [expr {-$gate_track}] $gates_b]
    khotile::label cell metal2 $da {*}[khotile::strap cell $drain_track $drains_a]
    khotile::label cell metal2 $db {*}[khotile::strap cell [expr {-$drain_track}] $drains_b]
    foreach net $sources points $source_points {
        khotile::label cell metal2 $net {*}[khotile::strap cell $source_track $points]
        khotile::strap cell [expr {-$source_track}] $points
    }

    # Ring, with both dummies tied to it
    set ring_entry [khotile::row_ring cell $row $ring $bulk $end $well]

    khotile::write $cell
    set box [khotile::bbox $cell]
    set xs [concat 0 [lmap index [khotile::range $total] {expr {$start + $index * $pitch}}] $end]
    set roles [concat * $order *]
    set flips [concat 0 [lmap side $order {expr {$side eq "B"}}] 0]
    set segment_list [concat -1 $segment_of -1]
    khotile::manifest_add $name [khotile::jobject \
        kind [khotile::js pair] type [khotile::js $type] \
        bbox [khotile::jlist [lmap value $box {khotile::jn $value}]] \
        finger [khotile::js $finger] dummy [khotile::js $dummy] pitch [khotile::jn $pitch] \
        rows [khotile::jlist [list [khotile::jobject y [khotile::jn 0] order [khotile::js [join $roles ""]] \
            x [khotile::jlist [lmap value $xs {khotile::jn $value}]] \
            flipped [khotile::jlist $flips] segment [khotile::jlist $segment_list]]]] \
        nets [khotile::jobject da [khotile::js $da] db [khotile::js $db] ga [khotile::js $ga] gb [khotile::js $gb] \
            bulk [khotile::js $bulk] sources [khotile::jlist [lmap net $sources {khotile::js $net}]]] \
        ring $ring_entry]
    return $name
}

proc khotile::pair {name args} {
    set params [dict merge [khotile::pair::defaults] $args]
    khotile::pair::check $name $params
    return [khotile::pair::draw $name $params]
}
