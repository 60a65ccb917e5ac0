# khotile primitive tests
package require tcltest 2
namespace import tcltest::*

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

# Bad parameters: a clear message and no file
test pair-odd-fingers {an odd finger count stops the pair} -setup fresh -body {
    list [catch {khotile::pair bad fingers 3} message] $message [files_written]
} -result {1 {khotile pair: fingers: an ABBA quad needs an even finger count per side, not 3} {}}

test pair-even-half {four fingers per side would put a drain between A and B} -setup fresh -body {
    catch {khotile::pair bad fingers 4} message
    list [string match "*fingers:*use 2, 6, 10*" $message] [files_written]
} -result {1 {}}

test pair-fingers-below-least {one finger per side is under the least count} -setup fresh -body {
    catch {khotile::pair bad fingers 1} message
    list $message [files_written]
} -result {{khotile pair: fingers: must be a whole number of at least 2, not '1'} {}}

test pair-zero-segment {a segment of zero unit pairs stops the pair} -setup fresh -body {
    catch {khotile::pair bad segments {2 0} sources {s0 s1}} message
    list $message [files_written]
} -result {{khotile pair: segments: must be a whole number of at least 1, not '0'} {}}

test pair-sources-count {one source net per segment} -setup fresh -body {
    catch {khotile::pair bad segments {2 1} sources {s0}} message
    list $message [files_written]
} -result {{khotile pair: sources: needs one source net per segment (2), not 1} {}}

test pair-ring-kind {an unknown ring kind stops the pair} -setup fresh -body {
    catch {khotile::pair bad ring x} message
    list $message [files_written]
} -result {{khotile pair: ring: must be p, n, iso or none, not 'x'} {}}

test pair-ring-type {an n ring around NMOS is refused} -setup fresh -body {
    catch {khotile::pair bad ring n} message
    list $message [files_written]
} -result {{khotile pair: ring: an n ring cannot hold n-type devices} {}}

test pair-missing-leaf {a gate length with no leaf stops the pair} -setup fresh -body {
    catch {khotile::pair bad l 3.0} message
    list [string match "khotile pair: w, l: no leaf hvn_finger_w0p15_l3p00 is drawn*" $message] [files_written]
} -result {1 {}}

test pair-unknown-key {a misspelt parameter is named} -setup fresh -body {
    catch {khotile::pair bad finger 2} message
    list [string match "khotile pair: finger: unknown parameter*" $message] [files_written]
} -result {1 {}}

test mirror-zero-ratio {a zero ratio step stops the mirror} -setup fresh -body {
    catch {khotile::mirror bad ratio {2 0 2 4}} message
    list $message [files_written]
} -result {{khotile mirror: ratio: must be a whole number of at least 1, not '0'} {}}

test mirror-negative-ratio {a negative ratio step stops the mirror} -setup fresh -body {
    catch {khotile::mirror bad ratio {2 -1} drains {d0 d1}} message
    list $message [files_written]
} -result {{khotile mirror: ratio: must be a whole number of at least 1, not '-1'} {}}

test mirror-odd-fingers {a unit of three fingers stops the mirror} -setup fresh -body {
    catch {khotile::mirror bad fingers 3} message
    list $message [files_written]
} -result {{khotile mirror: fingers: a unit needs an even finger count, not 3} {}}

test mirror-two-odd {two outputs with an odd slot count cannot share the middle} -setup fresh -body {
    catch {khotile::mirror bad ratio {1 1} drains {d0 d1}} message
    list $message [files_written]
} -result {{khotile mirror: ratio: outputs 0 and 1 each have an odd number of drain slots, so one row cannot centre every output; double the fingers per unit} {}}

test mirror-one-odd {one output with an odd slot count takes the middle} -setup fresh -body {
    khotile::mirror kt ratio {1 2} drains {d0 d1}
    regexp {"order": "([^"]*)"} [read_text [file join [khotile::outdir] manifest.json]] -> order
    set order
} -result {*BBAABB*}

test mirror-shared-net {two drains on one net stop the mirror} -setup fresh -body {
    catch {khotile::mirror bad ratio {2 2} drains {d0 d0}} message
    list [string match "khotile mirror: nets: every net must differ*" $message] [files_written]
} -result {1 {}}

test ring-unknown-kind {an unknown ring kind stops the ring} -setup fresh -body {
    catch {khotile::ring bad kind q enclose kt} message
    list $message [files_written]
} -result {{khotile ring: kind: must be p, n or iso, not 'q'} {}}

test ring-iso-same-net {an iso ring whose n-well ring shares the body net is refused} -setup fresh -body {
    catch {khotile::ring bad kind iso net vdd well vdd enclose kt} message
    list $message [files_written]
} -result {{khotile ring: well: the n-well ring of an iso ring needs a net of its own, not 'vdd'} {}}

test pair-iso-pmos {an iso ring cannot hold a pmos pair} -setup fresh -body {
    catch {khotile::pair bad type p ring iso} message
    list $message [files_written]
} -result {{khotile pair: ring: an iso ring cannot hold p-type devices} {}}

test pair-iso-build {the iso pair has nBuLay under a closed p+ ring inside an n-well ring} -setup fresh -body {
    khotile::pair kt_iso ring iso bulk pw well vdd
    set text [read_text [file join [khotile::outdir] kt_iso.mag]]
    set manifest [read_text [file join [khotile::outdir] manifest.json]]
    list [regexp -line {^<< dnwell >>$} $text] [expr {[regexp -all -line {^use ptap } $text] > 0}] \
        [expr {[regexp -all -line {^use ntap } $text] > 0}] [regexp {"kind": "iso"} $manifest]
} -result {1 1 1 1}

test ring-clearance-limit {a clearance just under 0.5 um is refused} -setup fresh -body {
    catch {khotile::ring bad clearance 0.495 enclose kt} message
    list $message [files_written]
} -result {{khotile ring: clearance: must be at least 0.5 um, not '0.495'} {}}

test ring-missing-cell {a ring around a cell never built is refused} -setup fresh -body {
    catch {khotile::ring bad enclose nothing_here} message
    list [string match "khotile ring: enclose: no khotile cell 'nothing_here'*" $message] [files_written]
} -result {1 {}}

test leaf-file-missing {a leaf in the table without its file is named} -setup {
    set saved $khotile::leafdir
    set khotile::leafdir [makeDirectory empty_leaves]
} -body {
    fresh
    catch {khotile::mirror bad} message
    list [string match "khotile mirror: w, l: leaf hvn_finger_w0p50_l1p00 is missing*" $message] [files_written]
} -cleanup {
    set khotile::leafdir $saved
} -result {1 {}}

test ring-tile-missing {a ring whose tap leaf is missing is refused} -setup {
    set saved $khotile::leafdir
    set khotile::leafdir [makeDirectory empty_leaves]
} -body {
    fresh
    catch {khotile::ring bad kind n enclose kt} message
    list [string match "khotile ring: kind: leaf ntap is missing*" $message] [files_written]
} -cleanup {
    set khotile::leafdir $saved
} -result {1 {}}

test leaf-garbled {a leaf file without its header stops the draw and writes nothing} -setup {
    set saved $khotile::leafdir
    set khotile::leafdir [makeDirectory garbled_leaves]
    foreach name [dict keys $khotile::leaves] {
        makeFile "rect 0 0 1 1" $name.mag $khotile::leafdir
    }
} -body {
    fresh
    list [catch {khotile::mirror bad} message] $message [files_written]
} -cleanup {
    set khotile::leafdir $saved
} -result {1 {khotile: leaf hvn_finger_w0p50_l1p00 has no timestamp line} {}}

test ring-clearance-least {a clearance of exactly 0.5 um is accepted} -setup fresh -body {
    khotile::mirror core ring none
    khotile::ring core_ring kind p clearance 0.5 enclose core
    files_written
} -result {core.mag core_ring.mag}

test off-grid {a length off the 5 nm grid is an error} -body {
    list [khotile::units 0.31] [catch {khotile::units 0.3125} message] $message
} -result {62 1 {khotile: 0.3125 um is off the 5 nm grid}}

# Centred mirror patterns
proc centroid {pattern output} {
    set sum 0.0
    set count 0
    foreach slot $pattern index [khotile::range [llength $pattern]] {
        if {$slot == $output} {set sum [expr {$sum + $index}]; incr count}
    }
    return [list $count [expr {$sum / $count}]]
}

test pattern-2124 {2:1:2:4 keeps every count and centres every output} -body {
    set pattern [khotile::mirror::pattern {2 1 2 4}]
    list $pattern [lmap output {0 1 2 3} {centroid $pattern $output}]
} -result {{3 2 0 3 1 3 0 2 3} {{2 4.0} {1 4.0} {2 4.0} {4 4.0}}}

test pattern-order {unequal counts in both orders give mirrored patterns} -body {
    list [khotile::mirror::pattern {4 2}] [khotile::mirror::pattern {2 4}]
} -result {{0 1 0 0 1 0} {1 0 1 1 0 1}}

# Drawn cells
test pair-build {the default pair is ABBA in every unit pair and writes its manifest} -setup fresh -body {
    khotile::pair kt_pair
    set manifest [read_text [file join [khotile::outdir] manifest.json]]
    regexp {"order": "([^"]*)"} $manifest -> order
    list [files_written] $order [regexp {"ring": \{"kind": "p"} $manifest]
} -result {kt_pair.mag *ABBAABBAABBAABBAABBAABBAABBAABBAABBA* 1}

test mirror-build {the 2:1:2:4 mirror has its dummies and a closed ring of tiles} -setup fresh -body {
    khotile::mirror kt_mirror
    set text [read_text [file join [khotile::outdir] kt_mirror.mag]]
    set tiles [regexp -all -line {^use ptap } $text]
    regexp {"inner": \[([^\]]*)\]} [read_text [file join [khotile::outdir] manifest.json]] -> inner
    lassign [split [string map {" " ""} $inner] ,] x1 y1 x2 y2
    set expected [expr {2 * round($x2 - $x1 + 2) + 2 * round($y2 - $y1)}]
    list [regexp -all -line {^use hvn_dummy_w0p50_l1p00 } $text] [expr {$tiles == $expected}]
} -result {2 1}

test ring-build {a standalone ring encloses a built cell} -setup fresh -body {
    khotile::mirror core ring none
    khotile::ring core_ring kind p enclose core
    set text [read_text [file join [khotile::outdir] core_ring.mag]]
    list [files_written] [regexp -line {^use core } $text]
} -result {{core.mag core_ring.mag} 1}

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

test ends-pair {the pair's row ends in a dummy at the finger pitch on both sides} -setup fresh -body {
    khotile::pair kt_pair
    row_ends [file join [khotile::outdir] kt_pair.mag]
} -result {}

test ends-mirror-n {the nmos mirror's row ends in a dummy at the finger pitch} -setup fresh -body {
    khotile::mirror kt_mirror
    row_ends [file join [khotile::outdir] kt_mirror.mag]
} -result {}

test ends-mirror-p {the pmos mirror's row ends in a dummy at the finger pitch} -setup fresh -body {
    khotile::mirror kt_mirror_p type p ratio {1 1} fingers 4 gate g source s drains {d0 d1} bulk vdd ring n
    row_ends [file join [khotile::outdir] kt_mirror_p.mag]
} -result {}

test ends-moved-dummy {a dummy moved by one grid step fails the end check} -setup fresh -body {
    khotile::pair kt_pair
    set path [file join [khotile::outdir] kt_pair.mag]
    set text [read_text $path]
    regexp {use hvn_dummy_w0p15_l2p30  dummy_right\ntimestamp \d+\ntransform -1 0 (\d+)} $text -> x
    set moved [string map [list "transform -1 0 $x " "transform -1 0 [expr {$x + 1}] "] $text]
    set handle [open $path w]
    puts -nonewline $handle $moved
    close $handle
    row_ends $path
} -result {{dummy_right starts 1 units from f35}}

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

test strap-least-area {a strap through one via grows to the least metal2 length} -body {
    set cell [khotile::cell_new one]
    lassign [khotile::strap cell 0 {1.0}] x1 y1 x2 y2
    format %.3f [expr {$x2 - $x1}]
} -result 0.500

# Capacitor array: bad parameters stop it and write nothing
foreach {label args expected} {
    odd-rail {caps {{bp 13 7} {lp 21 13}}} {khotile caparray: caps: bp cannot be centred: 7 units on one rail is odd}
    zero-units {caps {{bp 0 0} {lp 20 12}}} {khotile caparray: caps: must be a whole number of at least 1, not '0'}
    over-rail {caps {{bp 14 16} {lp 20 12}}} {khotile caparray: caps: bp has 16 of its 14 units on the first rail}
    bad-net {caps {{9bp 14 8} {lp 20 12}}} {khotile caparray: nets: '9bp' is no valid cell or net name}
    same-net {caps {{bp 14 8} {bp 20 12}}} {khotile caparray: nets: every net must differ: bp bp vdd vss vcm dmy}
    ring-net-rail {ring {vdd 17}} {khotile caparray: nets: every net must differ: bp lp vdd vss vdd dmy}
    three-caps {caps {{a 2 2} {b 2 2} {c 2 2}}} {khotile caparray: caps: holds one or two capacitors, not 3}
    ring-odd-one {ring {vcm 1}} {khotile caparray: ring: 1 of the 28 ring units on the first rail cannot be centred}
    ring-over {ring {vcm 29}} {khotile caparray: ring: 29 of the 28 ring units on the first rail cannot be centred}
    even-columns {columns 6} {khotile caparray: columns: 6 columns do not hold 34 units and one centre dummy in odd rows}
    one-row {caps {{a 2 2} {b 4 2}}} {khotile caparray: caps: two capacitors need at least three rows, not one}
    short-edge {caps {{bp 30 16} {lp 4 2}}} {khotile caparray: caps: lp fills the centre row and needs at least 6 units, not 4}
    unknown-key {nets {bp lp}} {khotile caparray: nets: unknown parameter (known: caps, rails, ring, columns, dummy)}
} {
    test caparray-$label "caparray refuses $label" -setup fresh -body {
        catch {khotile::caparray bad {*}$args} message
        list $message [files_written]
    } -result [list $expected {}]
}

test caparray-ring-odd-three {three units of the ring on one rail is the least odd split} -setup fresh -body {
    khotile::caparray ok ring {vcm 3}
    files_written
} -result {ok.mag}

# Centroid of every capacitor and of its units on each rail, in tiles
proc array_centroids {caps ring {columns auto}} {
    lassign [khotile::caparray::shape [tcl::mathop::+ {*}[lmap cap $caps {lindex $cap 1}]] $columns] rows cols
    lassign [khotile::caparray::tiles $caps {vdd vss} $ring $rows $cols] net rail
    set sums {}
    for {set i 0} {$i < $rows + 2} {incr i} {
        for {set j 0} {$j < $cols + 2} {incr j} {
            foreach key [list [lindex $net $i $j] "[lindex $net $i $j]/[lindex $rail $i $j]"] {
                dict incr sums $key/n
                foreach axis {i j} value [list [expr {$i - ($rows + 1) / 2.0}] [expr {$j - ($cols + 1) / 2.0}]] {
                    if {![dict exists $sums $key/$axis]} {dict set sums $key/$axis 0}
                    dict set sums $key/$axis [expr {[dict get $sums $key/$axis] + $value}]
                }
            }
        }
    }
    set off {}
    set counts {}
    foreach key [lsort [dict keys $sums */n]] {
        set name [string range $key 0 end-2]
        lappend counts $name [dict get $sums $key]
        if {abs([dict get $sums $name/i]) > 1e-9 || abs([dict get $sums $name/j]) > 1e-9} {lappend off $name}
    }
    return [list $counts $off]
}

test caparray-centroids {every capacitor and its units on each rail sit about the centre} -body {
    array_centroids {{bp 14 8} {lp 20 12}} {vcm 17}
} -result {{* 1 */vss 1 bp 14 bp/vdd 8 bp/vss 6 lp 20 lp/vdd 12 lp/vss 8 vcm 28 vcm/vdd 17 vcm/vss 11} {}}

test caparray-centroids-swapped {the capacitors in the other order are centred too} -body {
    array_centroids {{lp 20 12} {bp 14 8}} {vcm 16}
} -result {{* 1 */vss 1 bp 14 bp/vdd 8 bp/vss 6 lp 20 lp/vdd 12 lp/vss 8 vcm 28 vcm/vdd 16 vcm/vss 12} {}}

test caparray-centroids-one {one capacitor fills the core about the centre} -body {
    array_centroids {{c 24 10}} {ring 3}
} -result {{* 1 */vss 1 c 24 c/vdd 10 c/vss 14 ring 24 ring/vdd 3 ring/vss 21} {}}

test caparray-build {the test cell writes its manifest with every tile} -setup fresh -body {
    khotile::caparray kt_caparray
    set text [read_text [file join [khotile::outdir] manifest.json]]
    list [files_written] [regexp -all {"net": "bp", "rail"} $text] [regexp -all {"net": "lp", "rail"} $text] [regexp -all {"net": "vcm", "rail"} $text] [regexp -all {"net": "\*", "rail"} $text]
} -result {kt_caparray.mag 14 20 28 1}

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

# Resistor strings: bad parameters stop them and write nothing
foreach {label args expected} {
    zero-count {count 0} {khotile rstring: count: must be a whole number of at least 1, not '0'}
    mode {mode ladder} {khotile rstring: mode: must be series or parallel, not 'ladder'}
    no-end {count 3 taps {0 a}} {khotile rstring: taps: end node 3 needs a net}
    past-end {count 2 taps {0 a 2 b 3 c}} {khotile rstring: taps: node '3' is not one of 0 to 2}
    net-twice {count 2 taps {0 a 1 a 2 b}} {khotile rstring: taps: net a is on two nodes}
    bad-net {taps {0 a 2 2b}} {khotile rstring: taps: '2b' is no valid cell or net name}
    not-res {leaf cmim_unit} {khotile rstring: leaf: cmim_unit is no resistor leaf}
    no-leaf {leaf rppd_w0p50_l9p00} {khotile rstring: leaf: no leaf rppd_w0p50_l9p00 is drawn*}
    close {spacing 0.47} {khotile rstring: spacing: must be at least 0.48 um between strips, not '0.47'}
    parallel-node {mode parallel count 3 taps {0 a 2 b}} {khotile rstring: taps: node '2' is not one of 0 to 1}
} {
    test rstring-$label "rstring refuses $label" -setup fresh -body {
        catch {khotile::rstring bad {*}$args} message
        list [string match $expected $message] [files_written]
    } -result {1 {}}
}

# Labels of a built string, and the node of each strip end
proc mag_labels {path} {
    set found {}
    foreach {-> text} [regexp -all -inline -line {^flabel \S+ \S+ (?:-?\d+ ){4}0 FreeSans 80 0 0 0 (\S+)$} [read_text $path]] {
        lappend found $text
    }
    return $found
}

test rstring-series-build {the core string labels its taps and ties its last node to the rail} -setup fresh -body {
    set path [file join [khotile::outdir] [khotile::rstring s leaf rppd_w0p50_l18p7 count 11 taps {0 rs 11 vss} rail vss].mag]
    list [mag_labels $path] [regexp -all {use rppd_w0p50_l18p7 } [read_text $path]]
} -result {{rs vss} 13}

test rstring-ends {strip ends alternate so that each link joins two neighbours} -body {
    lmap strip {1 2 3 4} {khotile::rstring::ends series $strip}
} -result {{0 1} {2 1} {2 3} {4 3}}

test rstring-parallel-build {a parallel string labels both of its nodes} -setup fresh -body {
    set path [file join [khotile::outdir] [khotile::rstring p mode parallel count 3 taps {0 a 1 b} ring none].mag]
    mag_labels $path
} -result {a b vss}

cleanupTests
