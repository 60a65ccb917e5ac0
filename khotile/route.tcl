# khotile route: wiring between built cells

namespace eval khotile::route {
    # Least spacing of each routing metal, and the least area of a pad
    variable space {metal1 0.18 metal2 0.21 metal3 0.21 metal4 0.21}
    variable least_pad 0.40
}

# Rects and port labels of a cell already written to the output folder
proc khotile::route::built {name} {
    set path [file join [khotile::outdir] $name.mag]
    if {![file readable $path]} {
        return -code error "khotile route: no built cell $name in [khotile::outdir]"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set scale $::khotile::scale
    set rects {}
    set labels {}
    set layer {}
    foreach line $lines {
        if {[regexp {^<< (\w+) >>$} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value / double($scale)}}]
        } elseif {[regexp {^flabel (\w+) s (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> metal x1 y1 x2 y2 net]} {
            lappend labels [list $metal $net {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value / double($scale)}}]]
        }
    }
    return [dict create rects $rects labels $labels]
}

# Box of a built cell from its manifest fragment
proc khotile::route::bbox {name} {
    set path [file join [khotile::outdir] manifest.d $name.json]
    if {![file readable $path]} {
        return -code error "khotile route: no manifest entry for $name"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {"bbox": \[([^\]]*)\]} $text -> numbers]} {
        return -code error "khotile route: manifest entry of $name has no bbox"
    }
    return [split [string map {" " ""} $numbers] ,]
}

# Place a built cell with its lower left corner at x y; returns its offset
proc khotile::route::place {cellvar name instance x y} {
    upvar 1 $cellvar cell
    set box [khotile::route::bbox $name]
    lassign $box x1 y1
    set dx [khotile::on_grid [expr {$x - $x1}]]
    set dy [khotile::on_grid [expr {$y - $y1}]]
    khotile::place cell $name $instance $dx $dy 0 $box 1797984000
    dict set cell placed $instance [dict create name $name dx $dx dy $dy]
    return [list $dx $dy]
}

# Labelled strap of a placed cell, in the parent's frame
proc khotile::route::port {cellvar instance net} {
    upvar 1 $cellvar cell
    set placed [dict get $cell placed $instance]
    dict with placed {}
    foreach label [dict get [khotile::route::built $name] labels] {
        lassign $label metal text x1 y1 x2 y2
        if {$text eq $net} {
            return [list $metal [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    return -code error "khotile route: $instance ($name) has no port $net"
}

# Centre height of a labelled strap of a placed cell, and its x span
proc khotile::route::strap {cellvar instance net} {
    upvar 1 $cellvar cell
    lassign [khotile::route::port cell $instance $net] metal x1 y1 x2 y2
    return [list [expr {($y1 + $y2) / 2.0}] $x1 $x2]
}

# Via1 of a labelled strap nearest to x, where a via2 can stand on it
# without a notch in the strap
proc khotile::route::landing {cellvar instance net x} {
    upvar 1 $cellvar cell
    lassign [khotile::route::port cell $instance $net] metal x1 y1 x2 y2
    set placed [dict get $cell placed $instance]
    set dx [dict get $placed dx]
    set dy [dict get $placed dy]
    set best {}
    foreach rect [dict get [khotile::route::built [dict get $placed name]] rects via1] {
        lassign $rect u1 v1 u2 v2
        set u [expr {($u1 + $u2) / 2.0 + $dx}]
        set v [expr {($v1 + $v2) / 2.0 + $dy}]
        if {$v < $y1 || $v > $y2 || $u < $x1 || $u > $x2} continue
        if {$best eq {} || abs($u - $x) < abs($best - $x)} {set best $u}
    }
    if {$best eq {}} {
        return -code error "khotile route: strap $net of $instance has no via1"
    }
    return $best
}

# Metal of a placed cell that wiring must keep clear of
proc khotile::route::keep_clear {cellvar instance layer} {
    upvar 1 $cellvar cell
    set placed [dict get $cell placed $instance]
    dict with placed {}
    set rects [dict get [khotile::route::built $name] rects]
    if {![dict exists $rects $layer]} return
    foreach rect [dict get $rects $layer] {
        lassign $rect x1 y1 x2 y2
        khotile::route::keep cell $layer "$instance metal" [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }
}

# Metal of one net, painted and kept for the spacing check
proc khotile::route::wire {cellvar net layer x1 y1 x2 y2} {
    upvar 1 $cellvar cell
    if {$x2 < $x1} {lassign [list $x2 $x1] x1 x2}
    if {$y2 < $y1} {lassign [list $y2 $y1] y1 y2}
    khotile::paint cell $layer $x1 $y1 $x2 $y2
    khotile::route::keep cell $layer $net $x1 $y1 $x2 $y2
}

proc khotile::route::keep {cellvar layer net x1 y1 x2 y2} {
    upvar 1 $cellvar cell
    if {![dict exists $cell wires]} {dict set cell wires {}}
    dict update cell wires wires {
        dict lappend wires $layer [list $net $x1 $y1 $x2 $y2]
    }
}

# Via stack from metal lower to metal upper, pads of the least area between
proc khotile::route::stack {cellvar net x y lower upper} {
    upvar 1 $cellvar cell
    variable least_pad
    set half [expr {[dict get $::khotile::strap via] / 2.0}]
    set pad [khotile::via_pad]
    for {set level $lower} {$level < $upper} {incr level} {
        khotile::paint cell via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $lower} {$level <= $upper} {incr level} {
        set size [expr {$level == $lower || $level == $upper ? $pad : $least_pad / 2.0}]
        set high $size

        # A pad on a metal2 strap keeps to the strap's width, to avoid a notch
        # beside the strap's own vias
        if {$level == 2 && $level == $lower} {
            set high [expr {[dict get $::khotile::strap track] / 2.0}]
        }
        khotile::route::wire cell $net metal$level [expr {$x - $size}] [expr {$y - $high}] [expr {$x + $size}] [expr {$y + $high}]
    }
}

# Vertical metal3 from y1 to y2 with a via at each end, into the given metals
proc khotile::route::riser {cellvar net x y1 lower1 y2 lower2} {
    upvar 1 $cellvar cell
    set pad [khotile::via_pad]
    foreach y [list $y1 $y2] lower [list $lower1 $lower2] {
        if {$lower < 3} {
            khotile::route::stack cell $net $x $y $lower 3
        } elseif {$lower == 4} {
            khotile::route::stack cell $net $x $y 3 4
        }
    }
    khotile::route::wire cell $net metal3 [expr {$x - $pad}] [expr {min($y1, $y2) - $pad}] [expr {$x + $pad}] [expr {max($y1, $y2) + $pad}]
}

# Horizontal metal4 trunk
proc khotile::route::trunk {cellvar net y x1 x2} {
    upvar 1 $cellvar cell
    set pad [khotile::via_pad]
    khotile::route::wire cell $net metal4 [expr {min($x1, $x2) - $pad}] [expr {$y - $pad}] [expr {max($x1, $x2) + $pad}] [expr {$y + $pad}]
    return [list [expr {min($x1, $x2) - $pad}] [expr {$y - $pad}] [expr {max($x1, $x2) + $pad}] [expr {$y + $pad}]]
}

# Fail on two nets closer than the metal's spacing
proc khotile::route::check {cell} {
    variable space
    if {![dict exists $cell wires]} return
    dict for {layer wires} [dict get $cell wires] {
        set gap [dict get $space $layer]
        set count [llength $wires]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $wires $i] net x1 y1 x2 y2
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $wires $j] other u1 v1 u2 v2
                if {$net eq $other} continue
                if {[string match "* metal" $net] && [string match "* metal" $other]} continue
                set dx [expr {max($u1 - $x2, $x1 - $u2, 0)}]
                set dy [expr {max($v1 - $y2, $y1 - $v2, 0)}]
                if {hypot($dx, $dy) < $gap - 1e-6} {
                    return -code error [format "khotile route: %s of %s at %.3f %.3f is %.3f um from %s, under %.2f" \
                        $layer $net $x1 $y1 [expr {hypot($dx, $dy)}] $other $gap]
                }
            }
        }
    }
}
