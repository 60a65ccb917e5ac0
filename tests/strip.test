# khotile tap strip tests
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Tile count and via count of a strip drawn into a new cell
proc strip_counts {count} {
    set cell [khotile::cell_new kt_strip]
    set rail [khotile::ring::strip cell p vss 0 0 $count]
    set tiles [llength [lsearch -all -index 0 [dict get $cell uses] ptap]]
    set vias [llength [dict get $cell rects via1]]
    return [list $tiles $vias $rail]
}

test strip-one {a strip of one tile has its via and a rail over it} -body {
    strip_counts 1
} -result {1 1 {0 0.25 1.0 0.75}}

test strip-odd {an odd strip has a via on every second tile} -body {
    lrange [strip_counts 5] 0 1
} -result {5 3}

test strip-even {an even strip has a via on its last tile too} -body {
    lrange [strip_counts 4] 0 1
} -result {4 3}

test strip-n {an n strip is of ntap tiles} -body {
    set cell [khotile::cell_new kt_strip]
    khotile::ring::strip cell n vdd 2.0 3.0 2
    lsort -unique [lmap use [dict get $cell uses] {lindex $use 0}]
} -result ntap

test strip-count-zero {a strip of no tiles is refused} -body {
    set cell [khotile::cell_new kt_strip]
    list [catch {khotile::ring::strip cell p vss 0 0 0} message] $message
} -result {1 {khotile strip: count: must be a whole number of at least 1, not '0'}}

test strip-kind {a strip of an unknown kind is refused} -body {
    set cell [khotile::cell_new kt_strip]
    list [catch {khotile::ring::strip cell iso vss 0 0 3} message] $message
} -result {1 {khotile strip: kind: must be p or n, not 'iso'}}

test strip-net {a strip needs a valid net name} -body {
    set cell [khotile::cell_new kt_strip]
    list [catch {khotile::ring::strip cell p {} 0 0 3} message] $message
} -result {1 {khotile strip: net: '' is no valid cell or net name}}

test strip-clash {a strip too close to a wire of another net fails the route check} -body {
    set cell [khotile::cell_new kt_strip]
    khotile::ring::strip cell p vss 0 0 3
    khotile::route::wire cell out metal2 0 0.90 3 1.20
    catch {khotile::route::check $cell}
} -result 1

test strip-clear {a wire of another net at the metal2 space from the rail passes} -body {
    set cell [khotile::cell_new kt_strip]
    khotile::ring::strip cell p vss 0 0 3
    khotile::route::wire cell out metal2 0 0.96 3 1.26
    catch {khotile::route::check $cell}
} -result 0

cleanupTests
