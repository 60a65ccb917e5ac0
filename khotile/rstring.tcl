# khotile rstring: rppd strips side by side, in series or in parallel

namespace eval khotile::rstring {}

proc khotile::rstring::defaults {} {
    return {leaf rppd_w0p50_l18p7 count 2 mode series taps {0 a 2 b} rail vss ring p spacing 0.48}
}

proc khotile::rstring::check {name params} {
    khotile::check_name rstring name $name
    khotile::check_keys rstring $params [khotile::rstring::defaults]
    set leaf [dict get $params leaf]
    set problem [khotile::leaf_problem $leaf]
    if {$problem ne ""} {
        khotile::fail rstring leaf $problem
    }
    if {[dict get [khotile::leaf $leaf] role] ne "res"} {
        khotile::fail rstring leaf "$leaf is no resistor leaf"
    }
    set count [dict get $params count]
    khotile::check_count rstring count $count
    set mode [dict get $params mode]
    if {$mode ni {series parallel}} {
        khotile::fail rstring mode "must be series or parallel, not '$mode'"
    }
    set ring [dict get $params ring]
    if {$ring ni {p none}} {
        khotile::fail rstring ring "must be p or none, not '$ring'"
    }
    set spacing [dict get $params spacing]
    if {![string is double -strict $spacing] || $spacing < 0.48} {
        khotile::fail rstring spacing "must be at least 0.48 um between strips, not '$spacing'"
    }

    # Taps: node index and net, both ends named, a net once
    set rail [dict get $params rail]
    khotile::check_name rstring rail $rail
    set last [expr {$mode eq "series" ? $count : 1}]
    set taps [dict get $params taps]
    if {[llength $taps] % 2} {
        khotile::fail rstring taps "is a list of node and net, not '$taps'"
    }
    set nets {}
    dict for {node net} $taps {
        if {![string is integer -strict $node] || $node < 0 || $node > $last} {
            khotile::fail rstring taps "node '$node' is not one of 0 to $last"
        }
        khotile::check_name rstring taps $net
        if {$net in $nets} {
            khotile::fail rstring taps "net $net is on two nodes"
        }
        lappend nets $net
    }
    foreach node [list 0 $last] {
        if {![dict exists $taps $node]} {
            khotile::fail rstring taps "end node $node needs a net"
        }
    }

    # A tap on the rail joins its dummy, so it must be an end node
    dict for {node net} $taps {
        if {$net eq $rail && $node != 0 && $node != $last} {
            khotile::fail rstring taps "node $node is on the rail $rail, which only an end node may be"
        }
    }
}

# Node of each end of a strip: {bottom top}, strips counted from 1
proc khotile::rstring::ends {mode strip} {
    if {$mode eq "parallel"} {return {0 1}}
    if {$strip % 2} {return [list [expr {$strip - 1}] $strip]}
    return [list $strip [expr {$strip - 1}]]
}

proc khotile::rstring::draw {name params} {
    dict with params {}
    set info [khotile::leaf $leaf]
    lassign [dict get $info box] -> -> width height
    lassign [dict get $info pad] pad_x1 pad_x2
    set pad_h [dict get $info pad_height]
    set pitch [expr {$width + $spacing}]
    set total [expr {$count + 2}]

    set cell [khotile::cell_new $name]

    # Strips, a dummy at each end
    for {set k 0} {$k < $total} {incr k} {
        khotile::place cell $leaf s$k [expr {$k * $pitch}] 0
    }

    # Pads of every node at each end: bottom y 0, top y height - pad
    set levels [list 0 [expr {$height - $pad_h}]]
    set node_pads {}
    for {set k 1} {$k <= $count} {incr k} {
        foreach node [khotile::rstring::ends $mode $k] level $levels {
            dict lappend node_pads $node [list [expr {$k * $pitch}] $level]
        }
    }

    # Dummies tied to the rail at both ends, and a rail tap to its dummy
    set dummy_pads {}
    foreach k [list 0 [expr {$total - 1}]] {
        foreach level $levels {lappend dummy_pads [list [expr {$k * $pitch}] $level]}
    }

    # Metal1 bars joining the pads of each node along its level
    set bars {}
    dict for {node pads} $node_pads {
        set net [expr {[dict exists $taps $node] ? [dict get $taps $node] : ""}]
        foreach level $levels {
            set xs [lmap pad $pads {expr {[lindex $pad 1] == $level ? [lindex $pad 0] : [continue]}}]
            if {![llength $xs]} continue
            if {$net eq $rail} {
                # reach the dummy on the nearer side
                set left [tcl::mathfunc::min {*}$xs]
                set right [tcl::mathfunc::max {*}$xs]
                if {$left <= ($total - 1) * $pitch - $right} {lappend xs 0} else {lappend xs [expr {($total - 1) * $pitch}]}
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] + $pad_x1}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + $pad_x2}]
            khotile::paint cell metal1 $x1 $level $x2 [expr {$level + $pad_h}]
            if {$net ne "" && $net ne $rail && ![dict exists $bars $node]} {
                dict set bars $node [list $x1 $level $x2 [expr {$level + $pad_h}]]
                khotile::label cell metal1 $net $x1 $level $x2 [expr {$level + $pad_h}]
            }
        }
    }

    # Ring, or a bar beside each dummy, for the rail
    set ring_entry null
    if {$ring eq "p"} {
        lassign [khotile::ring::tiles cell p [khotile::bbox $cell] $rail [dict get $::khotile::strap clearance]] inner outer ring_entry
        foreach pad $dummy_pads {
            lassign $pad x level
            set edge [expr {$x == 0 ? [lindex $inner 0] : [lindex $inner 2]}]
            khotile::paint cell metal1 [expr {min($edge, $x + $pad_x1)}] $level [expr {max($edge, $x + $pad_x2)}] [expr {$level + $pad_h}]
        }
    } else {
        foreach x [list 0 [expr {($total - 1) * $pitch}]] {
            khotile::paint cell metal1 [expr {$x + $pad_x1}] 0 [expr {$x + $pad_x2}] $height
        }
        khotile::label cell metal1 $rail $pad_x1 0 $pad_x2 $height
    }

    khotile::write $cell
    khotile::manifest_add $name [khotile::jobject \
        kind [khotile::js rstring] leaf [khotile::js $leaf] \
        bbox [khotile::jlist [lmap value [khotile::bbox $cell] {khotile::jn $value}]] \
        pitch [khotile::jn $pitch] count $count mode [khotile::js $mode] \
        x [khotile::jlist [lmap k [khotile::range $total] {khotile::jn [expr {$k * $pitch}]}]] \
        taps [khotile::jobject {*}[concat {*}[lmap {node net} $taps {list $node [khotile::js $net]}]]] \
        rail [khotile::js $rail] ring $ring_entry]
    return $name
}

proc khotile::rstring {name args} {
    set params [dict merge [khotile::rstring::defaults] $args]
    khotile::rstring::check $name $params
    return [khotile::rstring::draw $name $params]
}
