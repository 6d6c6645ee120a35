# winds_pair_test layout

set schematic [winds::netlist::read [file join $root cells winds_pair_test.spice]]
set margin 0.6
set ringwidth 0.35
set gap 3.0

# Pairs by schematic instance, rows chosen here
set pairs {
    N1 {device XN1A rows 2}
    N2 {device XN2A rows 1}
    P1 {device XP1A rows 2}
}

# Draw each pair in its own ring, left to right
set left 0.0
set drawn {}
foreach {name choice} $pairs {
    set size [winds::netlist::fingers $schematic [dict get $choice device]]
    set nets [dict create d1 ${name}_D1 d2 ${name}_D2 g1 ${name}_G1 g2 ${name}_G2 s ${name}_S]
    set both [winds::layout::ringed type [dict get $size model] w [dict get $size w] \
        l [dict get $size l] fingers [dict get $size fingers] rows [dict get $choice rows] \
        nets $nets left $left margin $margin width $ringwidth]
    dict set drawn $name $both
    set pair [dict get $both pair]
    puts "winds_pair_test: $name [dict get $pair patterns]"
    set left [expr {[lindex [dict get $both ring bbox] 2] + $gap}]

    foreach key {d1 d2 g1 g2 s} {
        set net [dict get $nets $key]
        winds::layout::pin $net m2 [winds::layout::find [dict get $pair terminals] $net m2]
    }
}

# Join the two substrate rings in Metal1
lassign [dict get $drawn N1 ring ring] - ay1 ax2 -
lassign [dict get $drawn N2 ring ring] bx1 by1 - -
set y1 [expr {max($ay1, $by1)}]
magic::box values ${ax2}um ${y1}um ${bx1}um [expr {$y1 + 1.0}]um
magic::paint m1

# Supply ports on the rings
winds::layout::pin VSS m1 [lindex [dict get $drawn N1 ring terminals] 0 2]
winds::layout::pin VDD m1 [lindex [dict get $drawn P1 ring terminals] 0 2]
