# khotile tests of the capacitor array and the resistor string
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Capacitor array: bad parameters stop it and write nothing
foreach {label args expected} {
    odd-rail {caps {{bp 13 7} {lp 21 13}}} {khotile caparray: caps: bp cannot be centred: 7 units on one rail is odd}
    zero-units {caps {{bp 0 0} {lp 20 12}}} {khotile caparray: caps: must be a whole number of at least 1, not '0'}
    over-rail {caps {{bp 14 16} {lp 20 12}}} {khotile caparray: caps: bp has 16 of its 14 units on the first rail}
    bad-net {caps {{9bp 14 8} {lp 20 12}}} {khotile caparray: nets: '9bp' is no valid cell or net name}
    same-net {caps {{bp 14 8} {bp 20 12}}} {khotile caparray: nets: every net must differ: bp bp vdd vss vcm}
    ring-net-rail {ring {vdd 17}} {khotile caparray: nets: every net must differ: bp lp vdd vss vdd}
    three-caps {caps {{a 2 2} {b 2 2} {c 2 2}}} {khotile caparray: caps: holds one or two capacitors, not 3}
    ring-odd-one {ring {vcm 1}} {khotile caparray: ring: 1 of the 28 ring units on the first rail cannot be centred}
    ring-over {ring {vcm 29}} {khotile caparray: ring: 29 of the 28 ring units on the first rail cannot be centred}
    even-columns {columns 6} {khotile caparray: columns: 6 columns do not hold 34 units and one centre dummy in odd rows}
    one-row {caps {{a 2 2} {b 4 2}}} {khotile caparray: caps: two capacitors need at least three rows, not one}
    short-edge {caps {{bp 30 16} {lp 4 2}}} {khotile caparray: caps: lp fills the centre row and needs at least 6 units, not 4}
    unknown-key {nets {bp lp}} {khotile caparray: nets: unknown parameter (known: caps, rails, ring, columns)}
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
    inner-rail {count 4 taps {0 a 2 vss 4 b}} {khotile rstring: taps: node 2 is on the rail vss, which only an end node may be}
} {
    test rstring-$label "rstring refuses $label" -setup fresh -body {
        catch {khotile::rstring bad {*}$args} message
        list [string match $expected $message] [files_written]
    } -result {1 {}}
}


# Labels and strips of built strings, and the node of each strip end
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
