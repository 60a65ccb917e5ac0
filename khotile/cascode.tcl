# khotile cascode mirror: a mirror row and a cascode row in one centred pattern

namespace eval khotile::mirror {}

# Parameters of a cascode mirror, on top of those of the mirror
proc khotile::mirror::check_cascode {params} {
    dict with params {}
    if {![llength $mids] || [llength $mids] != [llength $ratio]} {
        khotile::fail mirror mids "needs one net between mirror and cascode per ratio step ([llength $ratio]), not [llength $mids]"
    }
    if {$source ne $bulk} {
        khotile::fail mirror source "a cascode mirror's source must be its bulk '$bulk', not '$source', as its dummy gates share the source strap"
    }
    if {$ring eq "iso"} {
        khotile::fail mirror ring "a cascode mirror takes a p or n ring, not iso"
    }

    # The gate may be a drain, the input of a diode-connected mirror
    set nets [concat [list $cascode $bulk] $drains $mids]
    if {$gate ni $drains} {lappend nets $gate}
    khotile::check_nets mirror $nets

    # Two outputs with an odd slot count share a centred core of three slots each
    set odd {}
    foreach step $ratio index [khotile::range [llength $ratio]] {
        set count [expr {$step * $fingers / 2}]
        if {$count % 2} {lappend odd [list $index $count]}
    }
    if {[llength $odd] > 2} {
        khotile::fail mirror ratio "[llength $odd] outputs have an odd number of drain slots; a cascode row centres at most two"
    }
    if {[llength $odd] == 2} {
        foreach pair $odd {
            lassign $pair index count
            if {$count < 3} {
                khotile::fail mirror ratio "output $index has one drain slot, and two odd outputs need at least three each"
            }
        }
    }
}

# Columns of both rows: an output index per finger, s for a dummy gate
# between two outputs, x for a dummy of the centre gap. Each slot is two
# fingers around its drain. Two odd outputs p and q take three slots each
# in the core p p s q q q q x x x x p p p p s q q, whose p and q centroids
# meet at its middle.
proc khotile::mirror::columns {counts} {
    set odd {}
    foreach count $counts index [khotile::range [llength $counts]] {
        if {$count % 2} {lappend odd $index}
    }
    if {[llength $odd] == 2} {
        lassign $odd p q
        set rest $counts
        lset rest $p [expr {[lindex $counts $p] - 3}]
        lset rest $q [expr {[lindex $counts $q] - 3}]
        set outer [khotile::mirror::pattern $rest]
        set half [expr {[llength $outer] / 2}]
        set slots [concat [lrange $outer 0 [expr {$half - 1}]] core [lrange $outer $half end]]
    } else {
        set slots [khotile::mirror::pattern $counts]
    }

    # Fingers, with a dummy gate wherever two outputs meet
    set columns {}
    set previous {}
    foreach slot $slots {
        if {$slot eq "core"} {
            if {$previous ne {}} {lappend columns s}
            lappend columns $p $p s $q $q $q $q x x x x $p $p $p $p s $q $q
            set previous core
            continue
        }
        if {$previous ne {} && $previous ne $slot} {lappend columns s}
        lappend columns $slot $slot
        set previous $slot
    }
    return $columns
}

# Net of every diffusion boundary in each row: slot middles carry the
# mirror's mids and the cascode's drains, slot edges the source and the
# mids, and the edges of dummies the bulk
proc khotile::mirror::boundaries {columns mids drains bulk} {
    set lower {}
    set upper {}
    set total [llength $columns]
    set in_slot 0
    for {set index 0} {$index <= $total} {incr index} {
        set left [expr {$index > 0 ? [lindex $columns [expr {$index - 1}]] : "end"}]
        set right [expr {$index < $total ? [lindex $columns $index] : "end"}]
        if {[string is integer -strict $left] && $left eq $right && $in_slot} {
            lappend lower [list middle $left [lindex $mids $left]]
            lappend upper [list middle $left [lindex $drains $left]]
            set in_slot 0
            continue
        }
        if {[string is integer -strict $left] && [string is integer -strict $right] && $left ne $right} {
            return -code error "khotile mirror: outputs $left and $right meet without a dummy gate"
        }
        set output [expr {[string is integer -strict $left] ? $left : $right}]
        lappend lower [list edge {} $bulk]
        if {[string is integer -strict $output]} {
            lappend upper [list edge $output [lindex $mids $output]]
        } else {
            lappend upper [list edge {} $bulk]
        }
        set in_slot [string is integer -strict $right]
    }
    return [list $lower $upper]
}

proc khotile::mirror::draw_cascode {name params} {
    dict with params {}
    set row [khotile::row $type $w $l]
    dict with row {}
    set outputs [llength $ratio]

    set columns [khotile::mirror::columns [lmap step $ratio {expr {$step * $fingers / 2}}]]
    lassign [khotile::mirror::boundaries $columns $mids $drains $bulk] lower upper
    set total [llength $columns]

    # Tracks between the rows, from the mirror row up
    set gate_track [expr {$gate_top + $track_pitch}]
    set off_track [expr {$gate_track + $track_pitch}]
    set mid_tracks [lmap index [khotile::range $outputs] {expr {$off_track + ($index + 1) * $track_pitch}}]
    set drain_tracks [lmap index [khotile::range $outputs] {expr {[lindex $mid_tracks end] + ($index + 1) * $track_pitch}}]
    set cascode_track [expr {[lindex $drain_tracks end] + $track_pitch}]
    set top [expr {$cascode_track + $track_pitch + $gate_top}]

    set cell [khotile::cell_new $name]
    set start $dummy_width
    set end [expr {$start + $total * $pitch}]

    # Fingers of both rows, the cascode row mirrored to face the tracks
    set gates_lower {}
    set gates_upper {}
    set off_points {}
    foreach column $columns index [khotile::range $total] {
        set x [expr {$start + $index * $pitch}]
        set centre [expr {$x + $pitch / 2.0}]
        khotile::place cell $finger m$index $x 0
        khotile::place cell $finger c$index $x $top 1
        if {[string is integer -strict $column]} {
            set lower_end [expr {$gate_track + $via_pad}]
            set upper_end [expr {$cascode_track - $via_pad}]
            lappend gates_lower $centre
            lappend gates_upper $centre
        } else {
            set lower_end [expr {$off_track + $via_pad}]
            set upper_end [expr {$off_track - $via_pad}]
            lappend off_points $centre
        }
        khotile::paint cell metal1 [expr {$centre - $half_stub}] $gate_bottom [expr {$centre + $half_stub}] $lower_end
        khotile::paint cell metal1 [expr {$centre - $half_stub}] [expr {$top - $gate_bottom}] [expr {$centre + $half_stub}] $upper_end
    }

    # End dummies of both rows, the right ones mirrored
    khotile::place cell $dummy dummy_m_left 0 0
    khotile::place cell $dummy dummy_m_right $end 0 x
    khotile::place cell $dummy dummy_c_left 0 $top 1
    khotile::place cell $dummy dummy_c_right $end $top xy

    # Diffusion stubs: the mirror row's up, the cascode row's down
    set mid_points [lrepeat $outputs {}]
    set drain_points [lrepeat $outputs {}]
    foreach low $lower up $upper index [khotile::range [expr {$total + 1}]] {
        set x [expr {$start + $index * $pitch}]
        lassign $low kind output
        if {$kind eq "middle"} {
            set y [lindex $mid_tracks $output]
            lset mid_points $output [concat [lindex $mid_points $output] $x]
        } else {
            set y $off_track
            lappend off_points $x
        }
        khotile::paint cell metal1 [expr {$x - $pad}] [expr {-$pad / 2.0}] [expr {$x + $pad}] [expr {$y + $via_pad}]
        lassign $up kind output
        if {$kind eq "middle"} {
            set y [lindex $drain_tracks $output]
            lset drain_points $output [concat [lindex $drain_points $output] $x]
        } elseif {$output ne {}} {
            set y [lindex $mid_tracks $output]
            lset mid_points $output [concat [lindex $mid_points $output] $x]
        } else {
            set y $off_track
            if {$x ni $off_points} {lappend off_points $x}
        }
        khotile::paint cell metal1 [expr {$x - $pad}] [expr {$top + $pad / 2.0}] [expr {$x + $pad}] [expr {$y - $via_pad}]
    }

    # Metal2 tracks, each across the whole row
    set gate_box [khotile::mirror::track cell $gate_track $gates_lower $start $end]
    foreach net $mids points $mid_points y $mid_tracks {
        khotile::label cell metal2 $net {*}[khotile::mirror::track cell $y $points $start $end]
    }
    foreach net $drains points $drain_points y $drain_tracks {
        khotile::label cell metal2 $net {*}[khotile::mirror::track cell $y $points $start $end]
    }
    khotile::label cell metal2 $cascode {*}[khotile::mirror::track cell $cascode_track $gates_upper $start $end]

    # Gate joined to its drain by metal3 at both ends, or a port of its own
    set input [lsearch -exact $drains $gate]
    if {$input < 0} {
        khotile::label cell metal2 $gate {*}$gate_box
    } else {
        set drain_y [lindex $drain_tracks $input]
        foreach x [list $start $end] {
            khotile::via cell via2 metal2 metal3 $x $gate_track
            khotile::via cell via2 metal2 metal3 $x $drain_y
            khotile::paint cell metal3 [expr {$x - $via_pad}] $gate_track [expr {$x + $via_pad}] $drain_y
        }
    }

    # Ring with the dummies of both rows tied to it, and the source track
    # joined to it through its last tile on each side
    set ring_entry [khotile::row_ring cell $row $ring $bulk $end $well [list {0 0} [list $top 1]]]
    khotile::strap cell $off_track $off_points
    lassign [dict get $cell ring_inner] x1 -> x2
    set tile [dict get [khotile::leaf [expr {$type eq "n" ? "ptap" : "ntap"}]] width]
    khotile::mirror::track cell $off_track [list [expr {$x1 - $tile / 2.0}] [expr {$x2 + $tile / 2.0}]] $x1 $x2

    khotile::write $cell
    set order {}
    foreach column $columns {
        lappend order [expr {[string is integer -strict $column] ? [format %c [expr {65 + $column}]] : "*"}]
    }
    set order [join [concat * $order *] ""]
    set xs [concat 0 [lmap index [khotile::range $total] {expr {$start + $index * $pitch}}] $end]
    set jxs [khotile::jlist [lmap value $xs {khotile::jn $value}]]
    khotile::manifest_add $name [khotile::jobject \
        kind [khotile::js mirror] type [khotile::js $type] \
        bbox [khotile::jlist [lmap value [khotile::bbox $cell] {khotile::jn $value}]] \
        finger [khotile::js $finger] dummy [khotile::js $dummy] pitch [khotile::jn $pitch] \
        ratio [khotile::jlist $ratio] \
        rows [khotile::jlist [list \
            [khotile::jobject y [khotile::jn 0] order [khotile::js $order] x $jxs \
                flipped [khotile::jlist [lrepeat [llength $xs] 0]] role [khotile::js mirror]] \
            [khotile::jobject y [khotile::jn $top] order [khotile::js $order] x $jxs \
                flipped [khotile::jlist [lrepeat [llength $xs] 1]] role [khotile::js cascode]]]] \
        nets [khotile::jobject gate [khotile::js $gate] source [khotile::js $source] bulk [khotile::js $bulk] \
            cascode [khotile::js $cascode] \
            mids [khotile::jlist [lmap net $mids {khotile::js $net}]] \
            drains [khotile::jlist [lmap net $drains {khotile::js $net}]]] \
        ring $ring_entry]
    return $name
}
