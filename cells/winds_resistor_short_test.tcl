# winds_resistor_short_test layout

# Read the segments from RA to RB; a port between two of them is a tap
set params [winds::netlist::series [file join $root cells winds_resistor_short_test.spice] \
    winds_resistor_short_test rppd RA RB]
set resistor [winds::layout::resistor $params]
puts "winds_resistor_short_test: [dict get $params segments] segments of [format %.2f [dict get $resistor segment]] ohm, taps [dict get $params taps]"

# Label the ends and taps on Metal2 and the ring on Metal1
set terminals [dict get $resistor terminals]
foreach net [concat RA RB [dict get $params tapnets]] {
    winds::layout::pin $net m2 [winds::layout::find $terminals $net m2]
}
set bulk [dict get $params nets bulk]
winds::layout::pin $bulk m1 [winds::layout::find $terminals $bulk m1]
