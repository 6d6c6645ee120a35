# winds_mirror_test layout

set schematic [winds::netlist::read [file join $root cells winds_mirror_test.spice]]
set margin 0.6
set ringwidth 0.35
set gap 3.0

# Mirrors by schematic instance, rows chosen here
set mirrors {
    NM {reference XNMR output XNMA rows 2 supply VSS}
    PM {reference XPMR output XPMA rows 1 supply VDD}
}

# Draw each mirror in its own ring, left to right
set left 0.0
foreach {name choice} $mirrors {
    dict with choice {}
    set unit [winds::netlist::mirror $schematic $reference $output]
    set ratio [dict get $unit ratio]
    set prefix [string index $name 0]
    set nets [dict create ref ${prefix}REF out ${prefix}OUT s $supply]
    set both [winds::layout::ringed_mirror type [dict get $unit model] w [dict get $unit w] \
        l [dict get $unit l] fingers [dict get $unit fingers] ratio $ratio rows $rows \
        nets $nets left $left margin $margin width $ringwidth]
    set mirror [dict get $both mirror]
    puts "winds_mirror_test: $name 1:$ratio [dict get $mirror patterns]"
    set left [expr {[lindex [dict get $both ring bbox] 2] + $gap}]

    foreach net [list ${prefix}REF ${prefix}OUT] {
        winds::layout::pin $net m2 [winds::layout::find [dict get $mirror terminals] $net m2]
    }
    winds::layout::pin $supply m1 [lindex [dict get $both ring terminals] 0 2]
}
