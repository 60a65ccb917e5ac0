# khotile mirror: interdigitated ratioed mirror

namespace eval khotile::mirror {}

proc khotile::mirror::defaults {} {
    return {
        type n w 0.50 l 1.00 ratio {2 1 2 4} fingers 2
        gate g source s drains {d0 d1 d2 d3} bulk vss ring p well vdd
        cascode {} mids {}
    }
}

proc khotile::mirror::check {name params} {
    khotile::check_name mirror name $name
    khotile::check_keys mirror $params [khotile::mirror::defaults]
    set type [dict get $params type]
    khotile::check_type mirror $type

    # Two fingers share each drain, so a unit is an even finger count
    set fingers [dict get $params fingers]
    khotile::check_count mirror fingers $fingers 2
    if {$fingers % 2} {
        khotile::fail mirror fingers "a unit needs an even finger count, not $fingers"
    }

    set ratio [dict get $params ratio]
    if {![llength $ratio]} {
        khotile::fail mirror ratio "needs at least one output"
    }
    foreach step $ratio {
        khotile::check_count mirror ratio $step 1
    }

    # A cascode mirror centres its outputs with dummy gates between them
    set drains [dict get $params drains]
    if {[llength $drains] != [llength $ratio]} {
        khotile::fail mirror drains "needs one drain net per ratio step ([llength $ratio]), not [llength $drains]"
    }
    if {[dict get $params cascode] ne {}} {
        khotile::mirror::check_cascode $params
        khotile::check_row mirror $params
        return
    }
    if {[llength [dict get $params mids]]} {
        khotile::fail mirror mids "only a cascode mirror has nets between its rows"
    }

    # Only one output may have an odd slot count, which takes the middle
    set odd {}
    foreach step $ratio index [khotile::range [llength $ratio]] {
        if {($step * $fingers / 2) % 2} {lappend odd $index}
    }
    if {[llength $odd] > 1} {
        khotile::fail mirror ratio "outputs [join $odd { and }] each have an odd number of drain slots, so one row cannot centre every output; double the fingers per unit"
    }

    set keys [expr {[dict get $params ring] eq "iso" ? {gate source bulk well} : {gate source bulk}}]
    set nets [concat [lmap key $keys {dict get $params $key}] $drains]
    khotile::check_nets mirror $nets
    khotile::check_row mirror $params
}

# Centred order of drain slots: halves mirrored about the middle, odd slots in the middle
proc khotile::mirror::pattern {counts} {
    set half [lmap count $counts {expr {$count / 2}}]
    set full $half
    set middle {}
    foreach count $counts index [khotile::range [llength $counts]] {
        if {$count % 2} {lappend middle $index}
    }

    # Deal the half from the middle outwards: most left in proportion, then the larger output
    set outward {}
    while {[tcl::mathop::+ {*}$half] > 0} {
        set best -1
        foreach remaining $half total $full index [khotile::range [llength $half]] {
            if {$remaining == 0} continue
            set share [expr {double($remaining) / $total}]
            if {$best < 0 || $share > $best_share + 1e-9
                    || (abs($share - $best_share) < 1e-9 && $total > [lindex $full $best])} {
                set best $index
                set best_share $share
            }
        }
        lappend outward $best
        lset half $best [expr {[lindex $half $best] - 1}]
    }
    return [concat [lreverse $outward] $middle $outward]
}

# Metal2 track across the whole row, with vias at the points alone
proc khotile::mirror::track {cellvar y points first last} {
    upvar 1 $cellvar cell
    variable ::khotile::strap
    set half [expr {[dict get $strap track] / 2.0}]
    set box [khotile::strap cell $y $points]
    set box [list [expr {min([lindex $box 0], $first - $half)}] [lindex $box 1] \
                  [expr {max([lindex $box 2], $last + $half)}] [lindex $box 3]]
    khotile::paint cell metal2 {*}$box
    return $box
}

proc khotile::mirror::draw {name params} {
    dict with params {}
    set row [khotile::row $type $w $l]
    dict with row {}

    # Drain slots of two fingers each
    set slots [khotile::mirror::pattern [lmap step $ratio {expr {$step * $fingers / 2}}]]
    set total [expr {2 * [llength $slots]}]

    # Straps: gate above, source then drains below
    set gate_track [expr {$gate_top + $track_pitch}]
    set source_track [expr {-$gate_track}]
    set drain_tracks [lmap index [khotile::range [llength $ratio]] {expr {$source_track - ($index + 1) * $track_pitch}}]

    set cell [khotile::cell_new $name]
    set start $dummy_width

    # Fingers and gate stubs
    set gates {}
    for {set index 0} {$index < $total} {incr index} {
        set x [expr {$start + $index * $pitch}]
        khotile::place cell $finger f$index $x 0
        set centre [expr {$x + $pitch / 2.0}]
        lappend gates $centre
        khotile::paint cell metal1 [expr {$centre - $half_stub}] $gate_bottom [expr {$centre + $half_stub}] [expr {$gate_track + $via_pad}]
    }

    # End dummies on the row's own end diffusion, the right one mirrored
    set end [expr {$start + $total * $pitch}]
    khotile::place cell $dummy dummy_left 0 0
    khotile::place cell $dummy dummy_right $end 0 x

    # Source and drain stubs, all downwards
    set source_points {}
    set drain_points [lrepeat [llength $ratio] {}]
    for {set index 0} {$index <= $total} {incr index} {
        set x [expr {$start + $index * $pitch}]
        set left [expr {$x - $pad}]
        set right [expr {$x + $pad}]
        set centre [expr {($left + $right) / 2.0}]
        if {$index % 2 == 0} {
            khotile::paint cell metal1 $left [expr {$pad / 2.0}] $right [expr {$source_track - $via_pad}]
            lappend source_points $centre
        } else {
            set output [lindex $slots [expr {$index / 2}]]
            khotile::paint cell metal1 $left [expr {$pad / 2.0}] $right [expr {[lindex $drain_tracks $output] - $via_pad}]
            lset drain_points $output [concat [lindex $drain_points $output] $centre]
        }
    }

    # Metal2 straps, each drain strap across the whole row
    set first [lindex $source_points 0]
    set last [lindex $source_points end]
    khotile::label cell metal2 $gate {*}[khotile::strap cell $gate_track $gates]
    khotile::label cell metal2 $source {*}[khotile::strap cell $source_track $source_points]
    foreach net $drains points $drain_points y $drain_tracks {
        khotile::label cell metal2 $net {*}[khotile::mirror::track cell $y $points $first $last]
    }

    # Ring, with both dummies tied to it
    set ring_entry [khotile::row_ring cell $row $ring $bulk $end $well]

    khotile::write $cell
    set letters [lmap slot $slots {format %c [expr {65 + $slot}]}]
    set order [concat * [lmap letter $letters {list $letter $letter}] *]
    set xs [concat 0 [lmap index [khotile::range $total] {expr {$start + $index * $pitch}}] $end]
    khotile::manifest_add $name [khotile::jobject \
        kind [khotile::js mirror] type [khotile::js $type] \
        bbox [khotile::jlist [lmap value [khotile::bbox $cell] {khotile::jn $value}]] \
        finger [khotile::js $finger] dummy [khotile::js $dummy] pitch [khotile::jn $pitch] \
        ratio [khotile::jlist $ratio] \
        rows [khotile::jlist [list [khotile::jobject y [khotile::jn 0] order [khotile::js [join [join $order] ""]] \
            x [khotile::jlist [lmap value $xs {khotile::jn $value}]] \
            flipped [khotile::jlist [lrepeat [llength $xs] 0]]]]] \
        nets [khotile::jobject gate [khotile::js $gate] source [khotile::js $source] bulk [khotile::js $bulk] \
            drains [khotile::jlist [lmap net $drains {khotile::js $net}]]] \
        ring $ring_entry]
    return $name
}

proc khotile::mirror {name args} {
    set params [dict merge [khotile::mirror::defaults] $args]
    khotile::mirror::check $name $params
    if {[dict get $params cascode] ne {}} {
        return [khotile::mirror::draw_cascode $name $params]
    }
    return [khotile::mirror::draw $name $params]
}
