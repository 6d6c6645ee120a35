# winds_latchup_test layout

set schematic [winds::netlist::read [file join $root cells winds_latchup_test.spice]]
set gap 3.0

# Pair B
set size [winds::netlist::fingers $schematic XBA]
set nets {d1 B_D1 d2 B_D2 g1 B_G1 g2 B_G2 s B_S}
set both [winds::layout::ringed type [dict get $size model] w [dict get $size w] \
    l [dict get $size l] fingers [dict get $size fingers] rows 2 dummies 1 nets $nets \
    left 0 margin 4.865 width 1.5]
set pair [dict get $both pair]
puts "winds_latchup_test: B [dict get $pair patterns]"
foreach net [dict values $nets] {
    winds::layout::pin $net m2 [winds::layout::find [dict get $pair terminals] $net m2]
}
set left [expr {[lindex [dict get $both ring bbox] 2] + $gap}]
set first [dict get $both ring]

# Mirror M
set unit [winds::netlist::mirror $schematic XMR XMA]
set ratio [dict get $unit ratio]
set both [winds::layout::ringed_mirror type [dict get $unit model] w [dict get $unit w] \
    l [dict get $unit l] fingers [dict get $unit fingers] ratio $ratio rows 2 dummies 3 \
    nets {ref M_REF out M_OUT s M_S} left $left margin 6.915 width 0.695]
set mirror [dict get $both mirror]
puts "winds_latchup_test: M 1:$ratio [dict get $mirror patterns]"
foreach net {M_REF M_OUT M_S} {
    winds::layout::pin $net m2 [winds::layout::find [dict get $mirror terminals] $net m2]
}

# Join both substrate rings below them
lassign [dict get $first ring] ax1 ay1 - -
lassign [dict get $both ring ring] bx1 by1 - -
set y [expr {min($ay1, $by1) - 2.0}]
foreach rect [list [list $ax1 $y $bx1 [expr {$y + 0.5}]] \
        [list $ax1 $y [expr {$ax1 + 0.5}] $ay1] \
        [list $bx1 $y [expr {$bx1 + 0.5}] $by1]] {
    lassign $rect x1 y1 x2 y2
    magic::box values ${x1}um ${y1}um ${x2}um ${y2}um
    magic::paint m1
}
winds::layout::pin VSS m1 [lindex [dict get $first terminals] 0 2]
