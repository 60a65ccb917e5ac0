# Shared set-up of the khotile tests
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root khotile]
package require khotile

set scratch [makeDirectory khotile_out]
khotile::outdir $scratch

proc files_written {} {
    return [lsort [glob -nocomplain -directory [khotile::outdir] -tails *.mag]]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc fresh {} {
    file delete -force [khotile::outdir]
    file mkdir [khotile::outdir]
}

# Rectangles of one layer of a leaf, in um
proc leaf_rects {name layer} {
    set text [read_text [file join $khotile::leafdir $name.mag]]
    set rects {}
    set current {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> current]} continue
        if {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend rects [lmap value [list $x1 $y1 $x2 $y2] {expr {$value / 200.0}}]
        }
    }
    return $rects
}

proc covers {rects x1 y1 x2 y2} {
    foreach rect $rects {
        lassign $rect a b c d
        if {$a <= $x1 + 1e-9 && $b <= $y1 + 1e-9 && $c >= $x2 - 1e-9 && $d >= $y2 - 1e-9} {return 1}
    }
    return 0
}

# Placed mirrored, a leaf still spans its own width
proc placed {name} {
    set width [dict get $khotile::leaves $name width]
    set stamp [khotile::leaf_timestamp $name]
    fresh
    set cell [khotile::cell_new leaf_placed]
    khotile::place cell $name one $width 0 x
    set text [read_text [khotile::write $cell]]
    set expected "use $name  one\ntimestamp $stamp\ntransform -1 0 [khotile::units [expr {2 * $width}]] 0 1 0"
    if {[string first $expected $text] < 0} {
        return [list "placed without [string map [list \n " / "] $expected]"]
    }
    return {}
}

# Port labels of a written cell
proc mag_labels {path} {
    set found {}
    foreach {-> text} [regexp -all -inline -line {^flabel \S+ \S+ (?:-?\d+ ){4}0 FreeSans 80 0 0 0 (\S+)$} [read_text $path]] {
        lappend found $text
    }
    return $found
}

# End dummies: every row begins and ends in a dummy that abuts it at the
# finger pitch, and no instance of the row leaves a gap or overlaps
proc row_ends {path} {
    set text [read_text $path]
    set uses [regexp -all -inline -line {^use (\S+) +(\S+)\ntimestamp \d+\ntransform (-?\d+) 0 (-?\d+) 0 (-?\d+) (-?\d+)\nbox (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $text]
    set rows {}
    foreach {-> child instance a c e f x1 y1 x2 y2} $uses {
        if {![regexp {_(finger|dummy)_} $child -> role]} continue
        set span [expr {$a > 0 ? [list [expr {$c + $x1}] [expr {$c + $x2}]] : [list [expr {$c - $x2}] [expr {$c - $x1}]]}]
        dict lappend rows $f [list {*}$span $role $instance [expr {$x2 - $x1}]]
    }
    set problems {}
    dict for {y members} $rows {
        set members [lsort -integer -index 0 $members]
        set first [lindex $members 0]
        set last [lindex $members end]
        if {[lindex $first 2] ne "dummy"} {lappend problems "row $y starts with [lindex $first 3]"}
        if {[lindex $last 2] ne "dummy"} {lappend problems "row $y ends with [lindex $last 3]"}
        if {[llength [lsearch -all -index 2 $members finger]] < 1} {lappend problems "row $y has no active finger"}
        foreach one [lrange $members 0 end-1] next [lrange $members 1 end] {
            if {[lindex $next 0] != [lindex $one 1]} {
                lappend problems "[lindex $next 3] starts [expr {[lindex $next 0] - [lindex $one 1]}] units from [lindex $one 3]"
            }
        }
        foreach one $members {
            if {[lindex $one 4] != [lindex $first 4]} {lappend problems "[lindex $one 3] is not one pitch wide"}
        }
    }
    return $problems
}
