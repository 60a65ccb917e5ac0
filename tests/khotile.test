# khotile primitive tests: pair, mirror and ring
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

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

# Straps
test strap-least-area {a strap through one via grows to the least metal2 length} -body {
    set cell [khotile::cell_new one]
    lassign [khotile::strap cell 0 {1.0}] x1 y1 x2 y2
    format %.3f [expr {$x2 - $x1}]
} -result 0.500

cleanupTests
