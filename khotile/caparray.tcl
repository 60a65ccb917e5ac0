# khotile caparray: common-centroid capacitor array

namespace eval khotile::caparray {
    # Tile of one unit, as cmim_unit draws it (um)
    #   pitch     tile pitch in x and y; the channel is the bottom 1.9 um
    #   stub      x of the top-plate strap's centre, which ends in the channel
    #   riser     x span of a riser over a tile, clear of its strap
    #   tab       x span of the bottom-plate tab
    #   track     y span of the channel track, with 0.6 um to each MIM
    #   rails_y   y centre of the first and second rail in the channel
    #   gap       track split between units of different nets (TM1.b)
    variable tile {
        pitch {11.8 13.1} plate {0.3 1.9 11.5 13.1} stub 5.9 riser {0.9 2.9}
        tab {9.4 10.0} track {0 1.9} rails_y {0.5 1.4} rail_half 0.2 gap 1.64
        strap_gap 2.0 strap_width 1.0
    }
}

proc khotile::caparray::defaults {} {
    return {caps {{bp 14 8} {lp 20 12}} rails {vdd vss} ring {vcm 17} columns auto}
}

# Core shape: odd rows and columns, one centre dummy
proc khotile::caparray::shape {total columns} {
    variable tile
    lassign [dict get $tile pitch] px py
    set slots [expr {$total + 1}]
    if {$columns ne "auto"} {
        khotile::check_count caparray columns $columns
        if {$columns % 2 == 0 || $slots % $columns || ($slots / $columns) % 2 == 0} {
            khotile::fail caparray columns "$columns columns do not hold $total units and one centre dummy in odd rows"
        }
        return [list [expr {$slots / $columns}] $columns]
    }
    set best {}
    for {set c 1} {$c <= $slots} {incr c 2} {
        if {$slots % $c || ($slots / $c) % 2 == 0} continue
        set r [expr {$slots / $c}]
        set skew [expr {abs(log(($c + 2) * $px / (($r + 2) * $py)))}]
        if {$best eq {} || $skew < [lindex $best 0] - 1e-9} {set best [list $skew $r $c]}
    }
    if {$best eq {}} {
        khotile::fail caparray caps "$total units and one centre dummy fill no core of odd rows and odd columns"
    }
    return [lrange $best 1 2]
}

proc khotile::caparray::check {name params} {
    khotile::check_name caparray name $name
    khotile::check_keys caparray $params [khotile::caparray::defaults]
    set caps [dict get $params caps]
    if {[llength $caps] < 1 || [llength $caps] > 2} {
        khotile::fail caparray caps "holds one or two capacitors, not [llength $caps]"
    }

    # Counts: whole, and even on each rail so that pairs centre them
    set nets {}
    set total 0
    foreach cap $caps {
        if {[llength $cap] != 3} {
            khotile::fail caparray caps "each capacitor is {net units first-rail-units}, not '$cap'"
        }
        lassign $cap net units first
        lappend nets $net
        khotile::check_count caparray caps $units
        khotile::check_count caparray caps $first 0
        if {$first > $units} {
            khotile::fail caparray caps "$net has $first of its $units units on the first rail"
        }
        foreach count [list $first [expr {$units - $first}]] {
            if {$count % 2} {
                khotile::fail caparray caps "$net cannot be centred: $count units on one rail is odd"
            }
        }
        incr total $units
    }
    set rails [dict get $params rails]
    if {[llength $rails] != 2} {
        khotile::fail caparray rails "needs two rail nets, not '$rails'"
    }
    set ring [dict get $params ring]
    if {[llength $ring] != 2} {
        khotile::fail caparray ring "is {net first-rail-units}, not '$ring'"
    }
    lassign $ring ring_net ring_first
    khotile::check_count caparray ring $ring_first 0
    khotile::check_nets caparray [concat $nets $rails $ring_net]

    # Shape, the centre row, and the ring's rail split
    lassign [khotile::caparray::shape $total [dict get $params columns]] rows columns
    set edge [lindex $caps end 1]
    if {[llength $caps] == 2 && $rows == 1} {
        khotile::fail caparray caps "two capacitors need at least three rows, not one"
    }
    if {$edge < $columns - 1} {
        khotile::fail caparray caps "[lindex $caps end 0] fills the centre row and needs at least [expr {$columns - 1}] units, not $edge"
    }
    set ring_units [expr {2 * ($rows + $columns) + 4}]
    set ring_second [expr {$ring_units - $ring_first}]
    if {$ring_second < 0 || ($ring_first % 2 && ($ring_first < 3 || $ring_second < 3))} {
        khotile::fail caparray ring "$ring_first of the $ring_units ring units on the first rail cannot be centred"
    }
    return [list $rows $columns]
}

# Net of every core tile: the first capacitor in a block about the centre
# column of each row, the last one at the row ends and in the centre row
proc khotile::caparray::pattern {caps rows columns} {
    set mid_row [expr {($rows - 1) / 2}]
    set mid [expr {($columns - 1) / 2}]
    set edge [lindex $caps end 0]
    set grid {}
    for {set i 0} {$i < $rows} {incr i} {lappend grid [lrepeat $columns $edge]}
    lset grid $mid_row $mid *
    if {[llength $caps] == 2} {
        set half [expr {[lindex $caps 0 1] / 2}]
        set net [lindex $caps 0 0]
        for {set k 1} {$k <= $mid_row} {incr k} {
            set count [expr {$half / $mid_row + ($k > $mid_row - $half % $mid_row)}]
            set start [expr {$mid - ($count - 1) / 2 - (($count % 2 == 0) && ($k % 2 == 0))}]
            for {set j $start} {$j < $start + $count} {incr j} {
                lset grid [expr {$mid_row + $k}] $j $net
                lset grid [expr {$mid_row - $k}] [expr {$columns - 1 - $j}] $net
            }
        }
    }
    return $grid
}

# Spread count of n pairs evenly: 1 for the first rail
proc khotile::caparray::spread {count n} {
    set marks {}
    for {set p 0} {$p < $n} {incr p} {
        lappend marks [expr {($p + 1) * $count / $n > $p * $count / $n}]
    }
    return $marks
}

# Net and rail of every tile of the whole array, ring included
proc khotile::caparray::tiles {caps rails ring rows columns} {
    lassign $rails first second
    lassign $ring ring_net ring_first
    set core [khotile::caparray::pattern $caps $rows $columns]
    set height [expr {$rows + 2}]
    set width [expr {$columns + 2}]
    set net [lrepeat $height [lrepeat $width $ring_net]]
    set rail [lrepeat $height [lrepeat $width {}]]
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            lset net [expr {$i + 1}] [expr {$j + 1}] [lindex $core $i $j]
        }
    }

    # Pairs about the centre, upper half first
    set pairs {}
    for {set i [expr {$height - 1}]} {$i >= 0} {incr i -1} {
        for {set j 0} {$j < $width} {incr j} {
            set mi [expr {$height - 1 - $i}]
            set mj [expr {$width - 1 - $j}]
            if {$i > $mi || ($i == $mi && $j < $mj)} {
                dict lappend pairs [lindex $net $i $j] [list $i $j $mi $mj]
            }
        }
    }

    # Ring with an odd split: a triple and its mirror
    if {$ring_first % 2} {
        set triple [list [list [expr {$height / 2}] [expr {$width - 1}]] [list [expr {$height - 1}] 0] [list 0 [expr {$width / 2}]]]
        set kept {}
        foreach pair [dict get $pairs $ring_net] {
            lassign $pair i j mi mj
            set hit [expr {[list $i $j] in $triple ? 1 : ([list $mi $mj] in $triple ? 2 : 0)}]
            if {$hit == 1} {
                lset rail $i $j $first
                lset rail $mi $mj $second
            } elseif {$hit == 2} {
                lset rail $mi $mj $first
                lset rail $i $j $second
            } else {
                lappend kept $pair
            }
        }
        dict set pairs $ring_net $kept
        incr ring_first -3
    }

    # Rails of the pairs, spread evenly
    set firsts [dict create $ring_net $ring_first * 0]
    foreach cap $caps {dict set firsts [lindex $cap 0] [lindex $cap 2]}
    dict for {name list} $pairs {
        foreach pair $list mark [khotile::caparray::spread [expr {[dict get $firsts $name] / 2}] [llength $list]] {
            lassign $pair i j mi mj
            lset rail $i $j [expr {$mark ? $first : $second}]
            lset rail $mi $mj [expr {$mark ? $first : $second}]
        }
    }
    set centre [list [expr {$height / 2}] [expr {$width / 2}]]
    lset rail {*}$centre $second
    return [list $net $rail]
}

proc khotile::caparray::draw {name params shape} {
    variable tile
    dict with params {}
    dict with tile {}
    lassign $shape rows columns
    lassign $pitch px py
    lassign $track t1 t2
    lassign $riser r1 r2
    lassign $tab b1 b2
    lassign [khotile::caparray::tiles $caps $rails $ring $rows $columns] net rail
    set height [expr {$rows + 2}]
    set width [expr {$columns + 2}]
    set edge [lindex $caps end 0]
    set ring_net [lindex $ring 0]
    set x0 [expr {$strap_width + $strap_gap}]
    set x_end [expr {$x0 + $width * $px}]
    set land [expr {([lindex $track 1] - [lindex $track 0]) / 2.0}]
    set pad4 [khotile::via_pad]

    set cell [khotile::cell_new $name]

    # Units, their landing vias and bottom-plate tabs
    for {set i 0} {$i < $height} {incr i} {
        for {set j 0} {$j < $width} {incr j} {
            set x [expr {$x0 + $j * $px}]
            set y [expr {$i * $py}]
            khotile::place cell cmim_unit u${i}_$j $x $y
            if {[lindex $net $i $j] ne "*"} {
                khotile::paint cell via6 [expr {$x + $stub - $land}] [expr {$y + $t1}] [expr {$x + $stub + $land}] [expr {$y + $t2}]
            }
            set level [lindex $rails_y [expr {[lindex $rail $i $j] eq [lindex $rails 0] ? 0 : 1}]]
            set tab_x [expr {$x + ($b1 + $b2) / 2.0}]
            khotile::paint cell metal5 [expr {$x + $b1}] [expr {$y + $level - $pad4}] [expr {$x + $b2}] [expr {$y + [lindex $plate 1]}]
            khotile::via cell via4 metal4 metal5 $tab_x [expr {$y + $level}]
        }
    }

    # Channel tracks, split between nets; the centre dummy's is its row's
    for {set i 0} {$i < $height} {incr i} {
        set y [expr {$i * $py}]
        set runs {}
        for {set j 0} {$j < $width} {incr j} {
            set here [lindex $net $i $j]
            if {$here eq "*"} {set here $edge}
            if {[llength $runs] && [lindex $runs end 0] eq $here} {
                lset runs end 2 $j
            } else {
                lappend runs [list $here $j $j]
            }
        }
        foreach run $runs {
            lassign $run -> first last
            khotile::paint cell metal6 [expr {$x0 + $first * $px + $gap / 2.0}] [expr {$y + $t1}] \
                [expr {$x0 + ($last + 1) * $px - $gap / 2.0}] [expr {$y + $t2}]
        }
        dict set track_nets $i [lmap value [lindex $net $i] {expr {$value eq "*" ? $edge : $value}}]
    }

    # Risers over whole columns, a via where their net's track crosses
    set risers [list [list $ring_net 0] [list $ring_net [expr {$width - 1}]] [list $edge 1] [list $edge $columns]]
    if {[llength $caps] == 2} {lappend risers [list [lindex $caps 0 0] [expr {$width / 2}]]}
    set riser_boxes {}
    foreach entry $risers {
        lassign $entry riser_net j
        set x [expr {$x0 + $j * $px}]
        set hits {}
        for {set i 0} {$i < $height} {incr i} {
            if {[lindex [dict get $track_nets $i] $j] eq $riser_net} {lappend hits $i}
        }
        set low [expr {[lindex $hits 0] * $py + $t1}]
        set high [expr {[lindex $hits end] * $py + $t2}]
        khotile::paint cell metal7 [expr {$x + $r1}] $low [expr {$x + $r2}] $high
        foreach i $hits {
            set centre [expr {($r1 + $r2) / 2.0}]
            khotile::paint cell via6 [expr {$x + $centre - $land}] [expr {$i * $py + $t1}] [expr {$x + $centre + $land}] [expr {$i * $py + $t2}]
        }
        if {![dict exists $riser_boxes $riser_net]} {
            dict set riser_boxes $riser_net [list [expr {$x + $r1}] $low [expr {$x + $r2}] $high]
        }
    }

    # Rails: the first to the left strap, the second to the right one
    set top [expr {$height * $py}]
    set left [list 0 0 $strap_width $top]
    set right [list [expr {$x_end + $strap_gap}] 0 [expr {$x_end + $strap_gap + $strap_width}] $top]
    khotile::paint cell metal5 {*}$left
    khotile::paint cell metal5 {*}$right
    for {set i 0} {$i < $height} {incr i} {
        set y [expr {$i * $py}]
        foreach level $rails_y x1 [list 0 $x0] x2 [list $x_end [lindex $right 2]] strap_x [list [expr {$strap_width / 2.0}] [expr {[lindex $right 0] + $strap_width / 2.0}]] {
            khotile::paint cell metal4 $x1 [expr {$y + $level - $rail_half}] $x2 [expr {$y + $level + $rail_half}]
            khotile::via cell via4 metal4 metal5 $strap_x [expr {$y + $level}]
        }
    }

    # Port labels
    foreach cap $caps {
        set capnet [lindex $cap 0]
        khotile::label cell metal7 $capnet {*}[dict get $riser_boxes $capnet]
    }
    khotile::label cell metal7 $ring_net {*}[dict get $riser_boxes $ring_net]
    khotile::label cell metal5 [lindex $rails 0] {*}$left
    khotile::label cell metal5 [lindex $rails 1] {*}$right

    khotile::write $cell
    set tiles {}
    for {set i 0} {$i < $height} {incr i} {
        for {set j 0} {$j < $width} {incr j} {
            lappend tiles [khotile::jobject i $i j $j net [khotile::js [lindex $net $i $j]] rail [khotile::js [lindex $rail $i $j]] \
                x [khotile::jn [expr {$x0 + $j * $px}]] y [khotile::jn [expr {$i * $py}]]]
        }
    }
    khotile::manifest_add $name [khotile::jobject \
        kind [khotile::js caparray] \
        bbox [khotile::jlist [lmap value [khotile::bbox $cell] {khotile::jn $value}]] \
        pitch [khotile::jlist [list [khotile::jn $px] [khotile::jn $py]]] \
        rows [khotile::jn $height] columns [khotile::jn $width] \
        caps [khotile::jlist [lmap cap $caps {khotile::jobject net [khotile::js [lindex $cap 0]] units [lindex $cap 1] first [lindex $cap 2]}]] \
        ring [khotile::jobject net [khotile::js $ring_net] first [lindex $ring 1]] \
        rails [khotile::jlist [lmap value $rails {khotile::js $value}]] \
        tiles [khotile::jlist $tiles]]
    return $name
}

proc khotile::caparray {name args} {
    set params [dict merge [khotile::caparray::defaults] $args]
    lassign [khotile::caparray::check $name $params] rows columns
    set problem [khotile::leaf_problem cmim_unit]
    if {$problem ne ""} {
        khotile::fail caparray leaf $problem
    }
    return [khotile::caparray::draw $name $params [list $rows $columns]]
}
