# Cells for the EXTBlock step, one GDS each

lappend auto_path $env(WINDS_ROOT)
package require winds
drc off

# Write the open cell's views
proc finish {cell} {
    select top cell
    save $cell
    gds write $cell.gds
    puts "drawn $cell"
}

# Three minimum segments with a tap, as the generator draws them
load resistor -silent
set drawn [winds::layout::resistor w 0.5 l 0.5 segments 3 taps {1} nets {a RA b RB bulk VSS}]
foreach term [dict get $drawn terminals] {
    puts "terminal $term"
}
puts "bbox [dict get $drawn bbox]"
finish resistor

# Two resistors, each in its own ring
load two -silent
winds::layout::resistor w 1 l 2 segments 2
winds::layout::resistor w 1 l 2 segments 2 x 10
finish two

# A substrate ring and nothing else
load ring -silent
winds::layout::guardring type sg13_hv_nmos box {0 0 4 4}
finish ring

# Bare rhigh and rsil bodies with their poly heads
foreach {cell body} {rhigh xres rsil nres} {
    load $cell -silent
    winds::layout::paintabs $body 0 0 1000 2000
    winds::layout::paintabs poly 0 -500 1000 0
    winds::layout::paintabs poly 0 2000 1000 2500
    finish $cell
}
quit -noprompt
