# winds_resistor_test layout

set path [file join $root cells winds_resistor_test.spice]
set schematic [winds::netlist::read $path]
set ports [winds::netlist::ports $path winds_resistor_test]

# Walk the segments from RA to RB; a port on the way is a tap
lassign [winds::netlist::chain $schematic rppd RA RB] order nets
set taps {}
set tapnets {}
for {set k 1} {$k < [llength $order]} {incr k} {
    set net [lindex $nets $k]
    if {$net in $ports} {
        lappend taps $k
        lappend tapnets $net
    }
}

# Every segment alike, straight and on one substrate net
set size [winds::netlist::fingers $schematic [lindex $order 0]]
set bulk [lindex [dict get $schematic [lindex $order 0] pins] 2]
foreach name $order {
    set device [dict get $schematic $name]
    if {[winds::netlist::fingers $schematic $name] ne $size} {
        error "winds_resistor_test: $name differs in size from [lindex $order 0]"
    }
    if {![dict exists $device params b] || [dict get $device params b] ne "0"} {
        error "winds_resistor_test: $name must be a straight segment, b=0"
    }
    if {[lindex [dict get $device pins] 2] ne $bulk} {
        error "winds_resistor_test: $name has its substrate on another net than $bulk"
    }
}

set resistor [winds::layout::resistor w [dict get $size w] l [dict get $size l] \
    segments [llength $order] taps $taps tapnets $tapnets nets [list a RA b RB bulk $bulk]]
puts "winds_resistor_test: [llength $order] segments of [format %.2f [dict get $resistor segment]] ohm, taps $taps"

# Label the ends and taps on Metal2 and the ring on Metal1
foreach net [concat RA RB $tapnets] {
    winds::layout::pin $net m2 [winds::layout::find [dict get $resistor terminals] $net m2]
}
winds::layout::pin $bulk m1 [winds::layout::find [dict get $resistor terminals] $bulk m1]
