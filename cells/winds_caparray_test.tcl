# winds_caparray_test layout

set schematic [winds::netlist::read [file join $root cells winds_caparray_test.spice]]

# Units by group, from the instance names
set groups [dict create]
set size {}
set dummies 0
foreach name [lsort -dictionary [dict keys $schematic]] {
    set device [dict get $schematic $name]
    if {[dict get $device model] ne "cap_cmim" || ![regexp {^XC([A-Z])[0-9]+$} $name -> group]} {
        error "winds_caparray_test: $name is not a cap_cmim unit of a group"
    }
    set params [dict get $device params]
    set unit [lmap key {w l} {format %.3f [expr {[winds::netlist::value [dict get $params $key]] * 1e6}]}]
    if {$size eq ""} {
        set size $unit
    } elseif {$unit ne $size} {
        error "winds_caparray_test: $name is $unit, not $size like the other units"
    }
    if {$group eq "D"} {
        incr dummies
    } else {
        dict incr groups $group
    }
}

# Draw the array and label its buses
lassign $size w l
set array [winds::layout::caparray w $w l $l groups $groups shield VSS]
puts "winds_caparray_test: [dict get $array rows] row(s) [dict get $array pattern], [dict get $array dummies] dummies"
if {[dict get $array dummies] != $dummies} {
    error "winds_caparray_test: the array has [dict get $array dummies] dummies, the schematic $dummies"
}
foreach term [dict get $array terminals] {
    lassign $term net layer rect
    lassign $rect x1 y1 x2 y2
    winds::layout::pin $net $layer [list $x1 $y1 [format %.3f [expr {$x1 + 2.0}]] $y2]
}
