# khotile package index
package ifneeded khotile 0.1 [list apply {{dir} {
    foreach part {khotile leaves ring pair mirror cascode caparray rstring route} {
        uplevel #0 [list source [file join $dir $part.tcl]]
    }
    package provide khotile 0.1
}} $dir]
