# winds_caparray_test layout

set schematic [winds::netlist::read [file join $root cells winds_caparray_test.spice]]
set units [winds::netlist::capunits $schematic C]

# Draw the array and label each bus at its left end
set array [winds::layout::caparray w [dict get $units w] l [dict get $units l] \
    groups [dict get $units groups] nets [dict get $units nets] shield [dict get $units shield]]
puts "winds_caparray_test: [dict get $array rows] row(s) [dict get $array pattern], [dict get $array dummies] dummies"
if {[dict get $array dummies] != [dict get $units dummies]} {
    error "winds_caparray_test: the array has [dict get $array dummies] dummies, the schematic [dict get $units dummies]"
}
winds::layout::caparray_pins $array
