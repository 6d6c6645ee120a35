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
foreach term [dict get $array terminals] {
    lassign $term net layer rect
    lassign $rect x1 y1 x2 y2
    winds::layout::pin $net $layer [list $x1 $y1 [format %.3f [expr {$x1 + 2.0}]] $y2]
}
