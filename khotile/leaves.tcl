# khotile leaves: the leaf table and its lookup

namespace eval khotile {
    # Leaf geometry, as drawn in leaves/
    #   width     abutment pitch along the row
    #   box       drawn bounding box {x1 y1 x2 y2}
    #   pad       metal1 source/drain pad width at each edge
    #   gate      metal1 gate pad {x1 y1 x2 y2}, gate contact at the top; for a
    #             dummy the bar from its outer pad to its gate contact
    #   pad       for a resistor, the x span of the metal1 pad at each end,
    #             pad_height high, at the bottom and at the top of the strip
    variable leaves {
        hvn_finger_w0p15_l2p30 {type n w 0.15 l 2.30 role finger width 3.08 box {0 -0.255 3.08 0.53} pad 0.30 gate {1.41 0.25 1.67 0.51}}
        hvn_dummy_w0p15_l2p30  {type n w 0.15 l 2.30 role dummy  width 3.08 box {0 -0.255 3.08 0.53} pad 0.30 gate {0 0.25 1.67 0.51}}
        hvn_finger_w0p50_l1p00 {type n w 0.50 l 1.00 role finger width 1.72 box {0 -0.43 1.72 0.63} pad 0.30 gate {0.73 0.35 0.99 0.61}}
        hvn_dummy_w0p50_l1p00  {type n w 0.50 l 1.00 role dummy  width 1.72 box {0 -0.43 1.72 0.63} pad 0.30 gate {0 0.35 0.99 0.61}}
        hvp_finger_w0p50_l1p00 {type p w 0.50 l 1.00 role finger width 1.72 box {0 -0.87 1.72 0.87} pad 0.30 gate {0.73 0.35 0.99 0.61}}
        hvp_dummy_w0p50_l1p00  {type p w 0.50 l 1.00 role dummy  width 1.72 box {0 -0.87 1.72 0.87} pad 0.30 gate {0 0.35 0.99 0.61}}
        hvn_finger_w0p15_l5p00 {type n w 0.15 l 5.00 role finger width 5.78 box {0 -0.255 5.78 0.53} pad 0.30 gate {2.76 0.25 3.02 0.51}}
        hvn_dummy_w0p15_l5p00  {type n w 0.15 l 5.00 role dummy  width 5.78 box {0 -0.255 5.78 0.53} pad 0.30 gate {0 0.25 3.02 0.51}}
        hvn_finger_w0p15_l10p0 {type n w 0.15 l 10.0 role finger width 10.78 box {0 -0.255 10.78 0.53} pad 0.30 gate {5.26 0.25 5.52 0.51}}
        hvn_dummy_w0p15_l10p0  {type n w 0.15 l 10.0 role dummy  width 10.78 box {0 -0.255 10.78 0.53} pad 0.30 gate {0 0.25 5.52 0.51}}
        hvn_finger_w0p50_l1p50 {type n w 0.50 l 1.50 role finger width 2.22 box {0 -0.43 2.22 0.63} pad 0.30 gate {0.98 0.35 1.24 0.61}}
        hvn_dummy_w0p50_l1p50  {type n w 0.50 l 1.50 role dummy  width 2.22 box {0 -0.43 2.22 0.63} pad 0.30 gate {0 0.35 1.24 0.61}}
        hvn_finger_w0p50_l0p45 {type n w 0.50 l 0.45 role finger width 1.17 box {0 -0.43 1.17 0.63} pad 0.30 gate {0.455 0.35 0.715 0.61}}
        hvn_dummy_w0p50_l0p45  {type n w 0.50 l 0.45 role dummy  width 1.17 box {0 -0.43 1.17 0.63} pad 0.30 gate {0 0.35 0.715 0.61}}
        hvn_finger_w1p00_l8p00 {type n w 1.00 l 8.00 role finger width 8.72 box {0 -0.68 8.72 0.88} pad 0.30 gate {4.23 0.60 4.49 0.86}}
        hvn_dummy_w1p00_l8p00  {type n w 1.00 l 8.00 role dummy  width 8.72 box {0 -0.68 8.72 0.88} pad 0.30 gate {0 0.60 4.49 0.86}}
        hvp_finger_w0p50_l0p70 {type p w 0.50 l 0.70 role finger width 1.42 box {0 -0.87 1.42 0.87} pad 0.30 gate {0.58 0.35 0.84 0.61}}
        hvp_dummy_w0p50_l0p70  {type p w 0.50 l 0.70 role dummy  width 1.42 box {0 -0.87 1.42 0.87} pad 0.30 gate {0 0.35 0.84 0.61}}
        hvp_finger_w1p00_l8p00 {type p w 1.00 l 8.00 role finger width 8.72 box {0 -1.12 8.72 1.12} pad 0.30 gate {4.23 0.60 4.49 0.86}}
        hvp_dummy_w1p00_l8p00  {type p w 1.00 l 8.00 role dummy  width 8.72 box {0 -1.12 8.72 1.12} pad 0.30 gate {0 0.60 4.49 0.86}}
        hvp_finger_w0p50_l0p45 {type p w 0.50 l 0.45 role finger width 1.17 box {0 -0.87 1.17 0.87} pad 0.30 gate {0.455 0.35 0.715 0.61}}
        hvp_dummy_w0p50_l0p45  {type p w 0.50 l 0.45 role dummy  width 1.17 box {0 -0.87 1.17 0.87} pad 0.30 gate {0 0.35 0.715 0.61}}
        hvp_finger_w0p50_l2p00 {type p w 0.50 l 2.00 role finger width 2.72 box {0 -0.87 2.72 0.87} pad 0.30 gate {1.23 0.35 1.49 0.61}}
        hvp_dummy_w0p50_l2p00  {type p w 0.50 l 2.00 role dummy  width 2.72 box {0 -0.87 2.72 0.87} pad 0.30 gate {0 0.35 1.49 0.61}}
        hvp_finger_w0p50_l6p00 {type p w 0.50 l 6.00 role finger width 6.72 box {0 -0.87 6.72 0.87} pad 0.30 gate {3.23 0.35 3.49 0.61}}
        hvp_dummy_w0p50_l6p00  {type p w 0.50 l 6.00 role dummy  width 6.72 box {0 -0.87 6.72 0.87} pad 0.30 gate {0 0.35 3.49 0.61}}
        hvp_finger_w0p50_l8p00 {type p w 0.50 l 8.00 role finger width 8.72 box {0 -0.87 8.72 0.87} pad 0.30 gate {4.23 0.35 4.49 0.61}}
        hvp_dummy_w0p50_l8p00  {type p w 0.50 l 8.00 role dummy  width 8.72 box {0 -0.87 8.72 0.87} pad 0.30 gate {0 0.35 4.49 0.61}}
        hvn_finger_w0p50_l8p00 {type n w 0.50 l 8.00 role finger width 8.72 box {0 -0.43 8.72 0.63} pad 0.30 gate {4.23 0.35 4.49 0.61}}
        hvn_dummy_w0p50_l8p00  {type n w 0.50 l 8.00 role dummy  width 8.72 box {0 -0.43 8.72 0.63} pad 0.30 gate {0 0.35 4.49 0.61}}
        ptap                   {type p role tap width 1.0 box {0 0 1.0 1.0}}
        ntap                   {type n role tap width 1.0 box {0 0 1.0 1.0}}
        cmim_unit              {role cap width 11.8 box {0.3 0 11.5 13.1}}
        rppd_w0p50_l18p7       {role res w 0.50 l 18.7 width 0.50 box {0 0 0.50 19.56} pad {0.10 0.40} pad_height 0.30}
        rppd_w0p50_l40p0       {role res w 0.50 l 40.0 width 0.50 box {0 0 0.50 40.86} pad {0.10 0.40} pad_height 0.30}
        rppd_w2p00_l9p90       {role res w 2.00 l 9.9 width 2.00 box {0 0 2.00 10.76} pad {0.02 1.98} pad_height 0.30}
    }
}

# Leaf lookup
proc khotile::leaf_problem {name} {
    variable leaves
    variable leafdir
    if {![dict exists $leaves $name]} {
        return "no leaf $name is drawn (leaves: [join [dict keys $leaves] {, }])"
    }
    set path [file join $leafdir $name.mag]
    if {![file readable $path]} {
        return "leaf $name is missing, no file $path"
    }
    return ""
}

proc khotile::leaf {name} {
    variable leaves
    set problem [khotile::leaf_problem $name]
    if {$problem ne ""} {
        return -code error -errorcode [list KHOTILE leaf $name] "khotile: $problem"
    }
    return [dict get $leaves $name]
}

proc khotile::leafname {type role w l} {
    return hv${type}_${role}_w[khotile::size_tag $w]_l[khotile::size_tag $l]
}

# Size in a leaf name: three digits, p for the point (0p15, 5p00, 10p0)
proc khotile::size_tag {value} {
    set hundredths [expr {round($value * 100)}]
    if {$hundredths >= 1000} {
        return [format %dp%d [expr {$hundredths / 100}] [expr {($hundredths % 100) / 10}]]
    }
    return [format %dp%02d [expr {$hundredths / 100}] [expr {$hundredths % 100}]]
}

proc khotile::leaf_timestamp {name} {
    variable leafdir
    set handle [open [file join $leafdir $name.mag]]
    set text [read $handle]
    close $handle
    if {![regexp -line {^timestamp (\d+)$} $text -> stamp]} {
        return -code error "khotile: leaf $name has no timestamp line"
    }
    return $stamp
}
