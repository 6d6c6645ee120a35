# winds_resistor_test layout

winds::layout::resistor_cell winds_resistor_test [file join $root cells winds_resistor_test.spice]
