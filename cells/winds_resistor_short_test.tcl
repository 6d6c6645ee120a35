# winds_resistor_short_test layout

winds::layout::resistor_cell winds_resistor_short_test [file join $root cells winds_resistor_short_test.spice]
