# khotile cascode mirror tests
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Mean column of each output less the middle of the row
proc offsets {columns} {
    set middle [expr {([llength $columns] - 1) / 2.0}]
    set result {}
    foreach output [lsort -unique [lmap one $columns {expr {[string is integer $one] ? $one : [continue]}}]] {
        set places [lsearch -all -exact $columns $output]
        lappend result $output [expr {[tcl::mathop::+ {*}$places] / double([llength $places]) - $middle}]
    }
    return $result
}

test columns-centred {every output of every pattern has its centroid at the middle} -body {
    lmap counts {{3 3} {2 2} {1 2} {2 1 2 4} {3 5} {5 3} {3 2 3}} {offsets [khotile::mirror::columns $counts]}
} -result {{0 0.0 1 0.0} {0 0.0 1 0.0} {0 0.0 1 0.0} {0 0.0 1 0.0 2 0.0 3 0.0} {0 0.0 1 0.0} {0 0.0 1 0.0} {0 0.0 1 0.0 2 0.0}}

test columns-two-odd {two outputs of three slots share the core with a gap of four dummies} -body {
    khotile::mirror::columns {3 3}
} -result {0 0 s 1 1 1 1 x x x x 0 0 0 0 s 1 1}

test columns-separated {no two outputs meet without a dummy gate between them} -body {
    set bad {}
    foreach counts {{3 3} {2 2} {2 1 2 4} {3 5} {3 2 3}} {
        set columns [khotile::mirror::columns $counts]
        foreach one [lrange $columns 0 end-1] next [lrange $columns 1 end] {
            if {[string is integer $one] && [string is integer $next] && $one != $next} {lappend bad $counts}
        }
    }
    set bad
} -result {}

test boundaries-unseparated {outputs that meet without a dummy gate stop the drawing} -body {
    catch {khotile::mirror::boundaries {0 0 1 1} {m0 m1} {d0 d1} vss} message
    set message
} -result {khotile mirror: outputs 0 and 1 meet without a dummy gate}

test boundaries-nets {slot middles carry the mids below and the drains above} -body {
    lassign [khotile::mirror::boundaries {0 0 s 1 1} {m0 m1} {d0 d1} vss] lower upper
    list [lmap one $lower {lindex $one 2}] [lmap one $upper {lindex $one 2}]
} -result {{vss m0 vss vss m1 vss} {m0 d0 m0 m1 d1 m1}}

# Parameter checks
set pmos {type p w 0.50 l 0.70 ratio {1 1} fingers 6 gate dp source vdd drains {dp out} bulk vdd ring n cascode vbcp mids {dp1 op1}}

test cascode-three-odd {three outputs with an odd slot count stop the cascode mirror} -setup fresh -body {
    catch {khotile::mirror bad {*}$pmos ratio {1 1 1} drains {dp o1 o2} mids {m0 m1 m2}} message
    list $message [files_written]
} -result {{khotile mirror: ratio: 3 outputs have an odd number of drain slots; a cascode row centres at most two} {}}

test cascode-one-slot {two odd outputs of one slot each stop the cascode mirror} -setup fresh -body {
    catch {khotile::mirror bad {*}$pmos fingers 2} message
    list $message [files_written]
} -result {{khotile mirror: ratio: output 0 has one drain slot, and two odd outputs need at least three each} {}}

test cascode-source {a source apart from the bulk stops the cascode mirror} -setup fresh -body {
    catch {khotile::mirror bad {*}$pmos source s} message
    list $message [files_written]
} -result {{khotile mirror: source: a cascode mirror's source must be its bulk 'vdd', not 's', as its dummy gates share the source strap} {}}

test cascode-mids-count {one mid net short stops the cascode mirror} -setup fresh -body {
    catch {khotile::mirror bad {*}$pmos mids {dp1}} message
    list $message [files_written]
} -result {{khotile mirror: mids: needs one net between mirror and cascode per ratio step (2), not 1} {}}

test cascode-iso {an iso ring stops the cascode mirror} -setup fresh -body {
    catch {khotile::mirror bad {*}$pmos type n w 0.50 l 1.50 bulk vss source vss ring iso} message
    list $message [files_written]
} -result {{khotile mirror: ring: a cascode mirror takes a p or n ring, not iso} {}}

test cascode-mids-alone {mid nets without a cascode gate stop the mirror} -setup fresh -body {
    catch {khotile::mirror bad ratio {2 2} drains {d0 d1} mids {m0 m1}} message
    list $message [files_written]
} -result {{khotile mirror: mids: only a cascode mirror has nets between its rows} {}}

test cascode-shared-net {a mid on a drain's net stops the cascode mirror} -setup fresh -body {
    catch {khotile::mirror bad {*}$pmos mids {dp1 out}} message
    list [string match "khotile mirror: nets: every net must differ*" $message] [files_written]
} -result {1 {}}

# Built cells
test cascode-build {both rows of the pmos cascode mirror end in dummies at the finger pitch} -setup fresh -body {
    khotile::mirror kt_casc {*}$pmos
    row_ends [file join [khotile::outdir] kt_casc.mag]
} -result {}

test cascode-build-n {both rows of the nmos cascode mirror end in dummies at the finger pitch} -setup fresh -body {
    khotile::mirror kt_casc type n w 0.50 l 1.50 ratio {1 1} fingers 4 gate x source vss drains {x out} bulk vss ring p cascode vbcn mids {x1 on1}
    row_ends [file join [khotile::outdir] kt_casc.mag]
} -result {}

test cascode-gate-joined {a gate on the input drain is joined by metal3 at both ends, with no label of its own} -setup fresh -body {
    khotile::mirror kt_casc {*}$pmos
    set text [read_text [file join [khotile::outdir] kt_casc.mag]]
    list [regexp -all -line {^flabel metal2 .* dp$} $text] [regexp {<< metal3 >>\nrect [^\n]*\nrect } $text] [regexp -all -line {^flabel} $text]
} -result {1 1 6}

test cascode-gate-port {a gate apart from the drains is a port of its own, with no metal3} -setup fresh -body {
    khotile::mirror kt_casc {*}$pmos gate g
    set text [read_text [file join [khotile::outdir] kt_casc.mag]]
    list [regexp -all -line {^flabel metal2 .* g$} $text] [regexp {<< metal3 >>} $text]
} -result {1 0}

test cascode-manifest {the manifest holds both rows with one order} -setup fresh -body {
    khotile::mirror kt_casc {*}$pmos
    set text [read_text [file join [khotile::outdir] manifest.json]]
    regexp -all -inline {"order": "[^"]*"} $text
} -result {{"order": "*AA*BBBB****AAAA*BB*"} {"order": "*AA*BBBB****AAAA*BB*"}}

cleanupTests
