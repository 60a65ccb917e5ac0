# khotile ring: closed tap ring

namespace eval khotile::ring {}

proc khotile::ring::defaults {} {
    return {kind p net vss well vdd clearance 1.0 enclose {}}
}

proc khotile::ring::check {name params} {
    khotile::check_name ring name $name
    khotile::check_keys ring $params [khotile::ring::defaults]
    set kind [dict get $params kind]
    if {$kind ni {p n iso}} {
        khotile::fail ring kind "must be p, n or iso, not '$kind'"
    }
    khotile::check_name ring net [dict get $params net]
    khotile::check_name ring well [dict get $params well]
    if {$kind eq "iso" && [dict get $params net] eq [dict get $params well]} {
        khotile::fail ring well "the n-well ring of an iso ring needs a net of its own, not '[dict get $params well]'"
    }
    set clearance [dict get $params clearance]
    if {![string is double -strict $clearance] || $clearance < 0.5} {
        khotile::fail ring clearance "must be at least 0.5 um, not '$clearance'"
    }
    foreach tile [dict get {p ptap n ntap iso {ptap ntap}} $kind] {
        set problem [khotile::leaf_problem $tile]
        if {$problem ne ""} {
            khotile::fail ring kind $problem
        }
    }
}

# Tile a ring around a box; returns {inner outer manifest-entry}
proc khotile::ring::tiles {cellvar kind box net clearance {fill 1}} {
    upvar 1 $cellvar cell
    variable ::khotile::strap
    set tile [expr {$kind eq "p" ? "ptap" : "ntap"}]
    set pitch [dict get [khotile::leaf $tile] width]

    # Snap the inner box to whole tiles, centred on the content
    lassign $box x1 y1 x2 y2
    set columns [expr {int(ceil(($x2 - $x1 + 2 * $clearance) / $pitch - 1e-9))}]
    set rows [expr {int(ceil(($y2 - $y1 + 2 * $clearance) / $pitch - 1e-9))}]
    set left [khotile::on_grid [expr {($x1 + $x2 - $columns * $pitch) / 2.0}]]
    set bottom [khotile::on_grid [expr {($y1 + $y2 - $rows * $pitch) / 2.0}]]
    set right [expr {$left + $columns * $pitch}]
    set top [expr {$bottom + $rows * $pitch}]

    # Bottom and top rows, corners included
    set count 0
    for {set column -1} {$column <= $columns} {incr column} {
        set x [expr {$left + $column * $pitch}]
        khotile::place cell $tile ${tile}_[incr count] $x [expr {$bottom - $pitch}]
        khotile::place cell $tile ${tile}_[incr count] $x $top
    }

    # Left and right columns
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$bottom + $row * $pitch}]
        khotile::place cell $tile ${tile}_[incr count] [expr {$left - $pitch}] $y
        khotile::place cell $tile ${tile}_[incr count] $right $y
    }

    set outer [list [expr {$left - $pitch}] [expr {$bottom - $pitch}] [expr {$right + $pitch}] [expr {$top + $pitch}]]
    # n-well under the whole ring, or under the tiles alone
    if {$kind eq "n"} {
        set margin [dict get $strap nwell]
        lassign $outer ox1 oy1 ox2 oy2
        set x1 [expr {$ox1 - $margin}]
        set y1 [expr {$oy1 - $margin}]
        set x2 [expr {$ox2 + $margin}]
        set y2 [expr {$oy2 + $margin}]
        if {$fill} {
            khotile::paint cell nwell $x1 $y1 $x2 $y2
        } else {
            set band [expr {$pitch + 2 * $margin}]
            khotile::paint cell nwell $x1 $y1 $x2 [expr {$y1 + $band}]
            khotile::paint cell nwell $x1 [expr {$y2 - $band}] $x2 $y2
            khotile::paint cell nwell $x1 $y1 [expr {$x1 + $band}] $y2
            khotile::paint cell nwell [expr {$x2 - $band}] $y1 $x2 $y2
        }
    }

    # Label the net on metal of this cell, over the first corner tile
    set corner [list {*}[lrange $outer 0 1] [expr {[lindex $outer 0] + $pitch}] [expr {[lindex $outer 1] + $pitch}]]
    khotile::paint cell metal1 {*}$corner
    khotile::label cell metal1 $net {*}$corner

    set inner [list $left $bottom $right $top]
    set entry [khotile::jobject kind [khotile::js $kind] net [khotile::js $net] tile [khotile::jn $pitch] \
        inner [khotile::jlist [lmap value $inner {khotile::jn $value}]] \
        outer [khotile::jlist [lmap value $outer {khotile::jn $value}]]]
    return [list $inner $outer $entry]
}

# Isolated ring: a p+ ring on the isolated p-well, an n-well ring of ntap
# tiles around it, and nBuLay under both up to the middle of the n-well
# ring; returns {inner outer manifest-entry}
proc khotile::ring::iso_tiles {cellvar box net well clearance} {
    upvar 1 $cellvar cell
    variable ::khotile::strap
    lassign [khotile::ring::tiles cell p $box $net $clearance] inner body body_entry
    lassign [khotile::ring::tiles cell n $body $well [dict get $strap iso_gap] 0] well_inner outer well_entry

    # nBuLay to the middle of the n-well ring
    set half [expr {[dict get [khotile::leaf ntap] width] / 2.0}]
    lassign $well_inner x1 y1 x2 y2
    set buried [list [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]]
    khotile::paint cell dnwell {*}$buried

    set entry [khotile::jobject kind [khotile::js iso] net [khotile::js $net] well [khotile::js $well] \
        tile [khotile::jn [dict get [khotile::leaf ptap] width]] \
        inner [khotile::jlist [lmap value $inner {khotile::jn $value}]] \
        outer [khotile::jlist [lmap value $outer {khotile::jn $value}]] \
        buried [khotile::jlist [lmap value $buried {khotile::jn $value}]] \
        body $body_entry well_ring $well_entry]
    return [list $inner $outer $entry]
}

# Ring around a cell already built by khotile
proc khotile::ring::draw {name params} {
    set enclosed [dict get $params enclose]
    set fragment [file join [khotile::outdir] manifest.d $enclosed.json]
    if {$enclosed eq {} || ![file readable $fragment]} {
        khotile::fail ring enclose "no khotile cell '$enclosed' has been built in [khotile::outdir]"
    }
    set box [khotile::route::bbox $enclosed]

    set cell [khotile::cell_new $name]
    set stamp 1797984000
    khotile::place cell $enclosed ${enclosed}_0 0 0 0 $box $stamp
    set kind [dict get $params kind]
    if {$kind eq "iso"} {
        lassign [khotile::ring::iso_tiles cell $box [dict get $params net] [dict get $params well] [dict get $params clearance]] inner outer entry
    } else {
        lassign [khotile::ring::tiles cell $kind $box [dict get $params net] [dict get $params clearance]] inner outer entry
    }
    khotile::write $cell $stamp
    khotile::manifest_add $name [khotile::jobject kind [khotile::js ring] \
        bbox [khotile::jlist [lmap value [khotile::bbox $cell] {khotile::jn $value}]] \
        enclose [khotile::js $enclosed] ring $entry]
    return $name
}

proc khotile::ring {name args} {
    set params [dict merge [khotile::ring::defaults] $args]
    khotile::ring::check $name $params
    return [khotile::ring::draw $name $params]
}

# Open row of tap tiles from x at y, with a metal2 rail along its middle
# and a via1 on every second tile and the last; returns the rail box
proc khotile::ring::strip {cellvar kind net x y count} {
    upvar 1 $cellvar cell
    if {$kind ni {p n}} {
        khotile::fail strip kind "must be p or n, not '$kind'"
    }
    khotile::check_name strip net $net
    khotile::check_count strip count $count
    set tile [expr {$kind eq "p" ? "ptap" : "ntap"}]
    set pitch [dict get [khotile::leaf $tile] width]

    # Tiles, their metal1 kept for the route check
    for {set index 0} {$index < $count} {incr index} {
        set left [expr {$x + $index * $pitch}]
        khotile::place cell $tile ${tile}_[llength [dict get $cell uses]] $left $y
        khotile::route::keep cell metal1 $net $left $y [expr {$left + $pitch}] [expr {$y + $pitch}]
        if {$index % 2 == 0 || $index == $count - 1} {
            khotile::route::stack cell $net [expr {$left + $pitch / 2.0}] [expr {$y + $pitch / 2.0}] 1 2
        }
    }

    # Rail of half a tile
    set rail [list $x [expr {$y + $pitch / 4.0}] [expr {$x + $count * $pitch}] [expr {$y + 3 * $pitch / 4.0}]]
    khotile::route::wire cell $net metal2 {*}$rail
    return $rail
}
