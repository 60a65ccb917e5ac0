# khotile core

namespace eval khotile {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable leafdir [file join $root leaves]
    variable outdir [file join $root build layout]

    # Units: every length is in um, and the .mag grid is 5 nm
    variable grid 0.005
    variable scale 200

    # Straps
    #   track      metal2 strap width
    #   pitch      strap pitch, first strap one pitch past the gate pads
    #   stub       metal1 gate stub width
    #   via        via1 area in Magic, 5 nm around the 0.19 um cut
    #   clearance  row content to the inner edge of a ring
    #   iso_gap    p+ ring of an iso ring to the inner edge of its ntap ring
    #   least      shortest metal2 strap, for the 0.144 um2 least area (M2.d)
    variable strap {track 0.30 pitch 0.70 stub 0.31 via 0.20 clearance 1.0 nwell 0.62 iso_gap 1.5 least 0.50}
}

# Output folder
proc khotile::outdir {{path {}}} {
    variable outdir
    if {$path ne {}} {set outdir [file normalize $path]}
    return $outdir
}

# Report a bad parameter
proc khotile::fail {primitive parameter message} {
    return -code error -errorcode [list KHOTILE $primitive $parameter] "khotile $primitive: $parameter: $message"
}

# Parameter checks shared by the primitives
proc khotile::check_keys {primitive params defaults} {
    foreach key [dict keys $params] {
        if {![dict exists $defaults $key]} {
            khotile::fail $primitive $key "unknown parameter (known: [join [dict keys $defaults] {, }])"
        }
    }
}

proc khotile::check_count {primitive parameter value {least 1}} {
    if {![string is integer -strict $value] || $value < $least} {
        khotile::fail $primitive $parameter "must be a whole number of at least $least, not '$value'"
    }
}

proc khotile::check_name {primitive parameter value} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
        khotile::fail $primitive $parameter "'$value' is no valid cell or net name"
    }
}

proc khotile::check_type {primitive value} {
    if {$value ni {n p}} {
        khotile::fail $primitive type "must be n or p, not '$value'"
    }
}

# Nets of a row: valid and all different
proc khotile::check_nets {primitive nets} {
    foreach net $nets {
        khotile::check_name $primitive nets $net
    }
    if {[llength [lsort -unique $nets]] != [llength $nets]} {
        khotile::fail $primitive nets "every net must differ: $nets"
    }
}

# Ring kind of a row, and the leaves that it needs
proc khotile::check_row {primitive params} {
    set type [dict get $params type]
    set ring [dict get $params ring]
    if {$ring ni {p n iso none}} {
        khotile::fail $primitive ring "must be p, n, iso or none, not '$ring'"
    }
    if {($ring in {p iso} && $type eq "p") || ($ring eq "n" && $type eq "n")} {
        khotile::fail $primitive ring "[expr {$ring in {n iso} ? "an" : "a"}] $ring ring cannot hold $type-type devices"
    }
    foreach role {finger dummy} {
        set problem [khotile::leaf_problem [khotile::leafname $type $role [dict get $params w] [dict get $params l]]]
        if {$problem ne ""} {
            khotile::fail $primitive "w, l" $problem
        }
    }
}

# Leaves and strap sizes of a row
proc khotile::row {type w l} {
    variable strap
    set finger [khotile::leafname $type finger $w $l]
    set dummy [khotile::leafname $type dummy $w $l]
    set info [khotile::leaf $finger]
    set dummy_info [khotile::leaf $dummy]
    lassign [dict get $info gate] -> gate_bottom -> gate_top
    return [dict create finger $finger dummy $dummy \
        pitch [dict get $info width] pad [dict get $info pad] \
        gate_bottom $gate_bottom gate_top $gate_top \
        dummy_width [dict get $dummy_info width] dummy_gate [dict get $dummy_info gate] \
        half_stub [expr {[dict get $strap stub] / 2.0}] \
        via_pad [khotile::via_pad] track_pitch [dict get $strap pitch] \
        half_track [expr {[dict get $strap track] / 2.0}]]
}

# Ring around one or more rows; both end dummies of each row are tied to
# it on both sides of the row, so the straps on either side see the same
# metal. A row is {y flip}, flip 1 for a row mirrored top to bottom.
# Keeps the ring's inner box in the cell as ring_inner, and returns the
# ring's manifest entry.
proc khotile::row_ring {cellvar row ring net end well {rows {{0 0}}}} {
    upvar 1 $cellvar cell
    variable strap
    if {$ring eq "none"} {return null}
    set content [khotile::bbox $cell]
    if {$ring eq "iso"} {
        lassign [khotile::ring::iso_tiles cell $content $net $well [dict get $strap clearance]] inner outer entry
    } else {
        lassign [khotile::ring::tiles cell $ring $content $net [dict get $strap clearance]] inner outer entry
    }
    dict set cell ring_inner $inner
    lassign [dict get $row dummy_gate] -> tie_bottom -> tie_top
    set pad [dict get $row pad]
    set far [expr {$end + [dict get $row dummy_width]}]
    foreach place $rows {
        lassign $place y flip
        set sign [expr {$flip ? -1 : 1}]
        foreach {x1 x2} [list [lindex $inner 0] $pad [expr {$far - $pad}] [lindex $inner 2]] {
            khotile::paint cell metal1 $x1 [expr {$y + $sign * $tie_bottom}] $x2 [expr {$y + $sign * $tie_top}]
            khotile::paint cell metal1 $x1 [expr {$y - $sign * $tie_top}] $x2 [expr {$y - $sign * $tie_bottom}]
        }
        foreach {x1 x2} [list 0 $pad [expr {$far - $pad}] $far] {
            khotile::paint cell metal1 $x1 [expr {$y - $sign * $tie_top}] $x2 $y
        }
    }
    return $entry
}

# Cell under construction
proc khotile::cell_new {name} {
    return [dict create name $name rects {} uses {} labels {}]
}

proc khotile::paint {cellvar layer x1 y1 x2 y2} {
    upvar 1 $cellvar cell
    if {$x2 < $x1} {lassign [list $x2 $x1] x1 x2}
    if {$y2 < $y1} {lassign [list $y2 $y1] y1 y2}
    dict update cell rects rects {
        dict lappend rects $layer [list $x1 $y1 $x2 $y2]
    }
}

# Place a leaf or a built cell: flip 1 mirrors it top to bottom, flip x
# mirrors it left to right about its own box, so it still spans x to
# x + width, and flip xy does both
proc khotile::place {cellvar child instance x y {flip 0} {box {}} {stamp {}}} {
    upvar 1 $cellvar cell
    if {$box eq {}} {set box [dict get [khotile::leaf $child] box]}
    if {$stamp eq {}} {set stamp [khotile::leaf_timestamp $child]}
    if {$flip in {x xy}} {
        lassign $box x1 -> x2
        set transform [list -1 0 [expr {$x + $x1 + $x2}] 0 [expr {$flip eq "xy" ? -1 : 1}] $y]
    } elseif {$flip} {
        set transform [list 1 0 $x 0 -1 $y]
    } else {
        set transform [list 1 0 $x 0 1 $y]
    }
    dict lappend cell uses [list $child $instance $transform $box $stamp]
}

proc khotile::label {cellvar layer text x1 y1 x2 y2} {
    upvar 1 $cellvar cell
    dict lappend cell labels [list $layer $text $x1 $y1 $x2 $y2]
}

# Half width of the metal pads around a via1
proc khotile::via_pad {} {
    variable strap
    return [expr {[dict get $strap via] / 2.0 + 0.055}]
}

# Via1 with both metal pads
proc khotile::via1 {cellvar x y} {
    upvar 1 $cellvar cell
    khotile::via cell via1 metal1 metal2 $x $y
}

# Any thin-metal via, same size as via1, with both metal pads
proc khotile::via {cellvar cut lower upper x y} {
    upvar 1 $cellvar cell
    variable strap
    set half [expr {[dict get $strap via] / 2.0}]
    set pad [khotile::via_pad]
    foreach layer [list $lower $upper] {
        khotile::paint cell $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    khotile::paint cell $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Horizontal metal2 strap through a list of via points
proc khotile::strap {cellvar y xs} {
    upvar 1 $cellvar cell
    variable strap
    set half [expr {[dict get $strap track] / 2.0}]
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - $half}]
    set x2 [expr {[lindex $xs end] + $half}]

    # Short strap grown to the least metal2 area
    set short [expr {[dict get $strap least] - ($x2 - $x1)}]
    if {$short > 0} {
        set x1 [khotile::on_grid [expr {$x1 - $short / 2.0}]]
        set x2 [khotile::on_grid [expr {$x2 + $short / 2.0}]]
    }
    khotile::paint cell metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    foreach x $xs {khotile::via1 cell $x $y}
    return [list $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
}

# Bounding box of everything drawn
proc khotile::bbox {cell} {
    set xs {}
    set ys {}
    dict for {layer rects} [dict get $cell rects] {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    foreach use [dict get $cell uses] {
        lassign $use child instance transform box
        lassign $transform a b c d e f
        lassign $box x1 y1 x2 y2
        foreach {x y} [list $x1 $y1 $x2 $y2] {
            lappend xs [expr {$a * $x + $b * $y + $c}]
            lappend ys [expr {$d * $x + $e * $y + $f}]
        }
    }
    if {![llength $xs]} {return {0 0 0 0}}
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
}

# Nearest grid point
proc khotile::on_grid {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

# Length in grid units; an off-grid length is an error
proc khotile::units {value} {
    variable scale
    set units [expr {$value * $scale}]
    set rounded [expr {round($units)}]
    if {abs($units - $rounded) > 1e-6} {
        return -code error "khotile: $value um is off the 5 nm grid"
    }
    return $rounded
}

# Write the cell as NAME.mag
proc khotile::write {cell {stamp 1797984000}} {
    variable outdir
    file mkdir $outdir
    set name [dict get $cell name]
    set lines [list magic "tech ihp-sg13g2" "magscale 1 2" "timestamp $stamp"]

    # Paint sections, contacts last so that they cut through their metals
    set order {dnwell nwell hvndiff hvpdiff poly metal1 metal2 metal3 metal4 metal5 mimcap metal6 metal7 via1 via2 via3 via4 via5 mimcc via6}
    set layers [dict keys [dict get $cell rects]]
    foreach layer [concat [lmap one $order {expr {$one in $layers ? $one : [continue]}}] \
                          [lmap one $layers {expr {$one in $order ? [continue] : $one}}]] {
        lappend lines "<< $layer >>"
        foreach rect [dict get $cell rects $layer] {
            lappend lines "rect [join [lmap value $rect {khotile::units $value}]]"
        }
    }

    # Instances
    foreach use [dict get $cell uses] {
        lassign $use child instance transform box childstamp
        lassign $transform a b c d e f
        lappend lines "use $child  $instance" "timestamp $childstamp" \
            "transform $a $b [khotile::units $c] $d $e [khotile::units $f]" \
            "box [join [lmap value $box {khotile::units $value}]]"
    }

    # Port labels in the order given
    if {[llength [dict get $cell labels]]} {
        lappend lines "<< labels >>"
        set index 0
        foreach label [dict get $cell labels] {
            lassign $label layer text x1 y1 x2 y2
            incr index
            lappend lines "flabel $layer s [khotile::units $x1] [khotile::units $y1] [khotile::units $x2] [khotile::units $y2] 0 FreeSans 80 0 0 0 $text"
            lappend lines "port $index nsew signal bidirectional"
        }
    }
    lappend lines "<< end >>"

    set path [file join $outdir $name.mag]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Manifest of every primitive built, one entry per cell
proc khotile::manifest_add {name entry} {
    variable outdir
    set folder [file join $outdir manifest.d]
    file mkdir $folder
    set handle [open [file join $folder $name.json] w]
    puts $handle $entry
    close $handle

    set parts {}
    foreach path [lsort [glob -directory $folder *.json]] {
        set handle [open $path]
        lappend parts "[khotile::js [file rootname [file tail $path]]]: [string trim [read $handle]]"
        close $handle
    }
    set handle [open [file join $outdir manifest.json] w]
    puts $handle "\{\n[join $parts ",\n"]\n\}"
    close $handle
}

# Manifest entry of a cell of bare leaves, which holds no primitive
proc khotile::manifest_leaves {name cell leaves} {
    khotile::manifest_add $name [khotile::jobject kind [khotile::js cell] \
        bbox [khotile::jlist [lmap value [khotile::bbox $cell] {khotile::jn $value}]] \
        leaves [khotile::jlist [lmap leaf [lsort -unique $leaves] {khotile::js $leaf}]]]
}

# JSON writers
proc khotile::js {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc khotile::jn {value} {
    return [format %.6g $value]
}

proc khotile::jlist {items} {
    return "\[[join $items {, }]\]"
}

proc khotile::jobject {args} {
    set parts {}
    foreach {key value} $args {lappend parts "[khotile::js $key]: $value"}
    return "\{[join $parts {, }]\}"
}

# Integers from 0 to count - 1
proc khotile::range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {lappend values $index}
    return $values
}
