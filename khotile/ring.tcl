# khotile ring: closed tap ring

namespace eval khotile::ring {}

proc khotile::ring::defaults {} {
    return {kind p net vss clearance 1.0 enclose {}}
}

proc khotile::ring::check {name params} {
    khotile::check_name ring name $name
    khotile::check_keys ring $params [khotile::ring::defaults]
    set kind [dict get $params kind]
    if {$kind eq "iso"} {
        khotile::fail ring kind "the iso ring (nBuLay under an n-well ring) is not drawn yet"
    }
    if {$kind ni {p n}} {
        khotile::fail ring kind "must be p or n, not '$kind'"
    }
    khotile::check_name ring net [dict get $params net]
    set clearance [dict get $params clearance]
    if {![string is double -strict $clearance] || $clearance < 0.5} {
        khotile::fail ring clearance "must be at least 0.5 um, not '$clearance'"
    }
    set problem [khotile::leaf_problem [expr {$kind eq "p" ? "ptap" : "ntap"}]]
    if {$problem ne ""} {
        khotile::fail ring kind $problem
    }
}

# Tile a ring around a box; returns {inner outer manifest-entry}
proc khotile::ring::tiles {cellvar kind box net clearance} {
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
        khotile::place cell $tile ring_[incr count] $x [expr {$bottom - $pitch}]
        khotile::place cell $tile ring_[incr count] $x $top
    }

    # Left and right columns
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$bottom + $row * $pitch}]
        khotile::place cell $tile ring_[incr count] [expr {$left - $pitch}] $y
        khotile::place cell $tile ring_[incr count] $right $y
    }

    set outer [list [expr {$left - $pitch}] [expr {$bottom - $pitch}] [expr {$right + $pitch}] [expr {$top + $pitch}]]
    if {$kind eq "n"} {
        set margin [dict get $strap nwell]
        lassign $outer ox1 oy1 ox2 oy2
        khotile::paint cell nwell [expr {$ox1 - $margin}] [expr {$oy1 - $margin}] [expr {$ox2 + $margin}] [expr {$oy2 + $margin}]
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

# Ring around a cell already built by khotile
proc khotile::ring::draw {name params} {
    set enclosed [dict get $params enclose]
    set fragment [file join [khotile::outdir] manifest.d $enclosed.json]
    if {$enclosed eq {} || ![file readable $fragment]} {
        khotile::fail ring enclose "no khotile cell '$enclosed' has been built in [khotile::outdir]"
    }
    set handle [open $fragment]
    set text [read $handle]
    close $handle
    regexp {"bbox": \[([^\]]*)\]} $text -> numbers
    set box [split [string map {" " ""} $numbers] ,]

    set cell [khotile::cell_new $name]
    set stamp 1797984000
    khotile::place cell $enclosed ${enclosed}_0 0 0 0 $box $stamp
    set kind [dict get $params kind]
    lassign [khotile::ring::tiles cell $kind $box [dict get $params net] [dict get $params clearance]] inner outer entry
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
