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
