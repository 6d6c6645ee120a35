# Designed values of the resistor bench

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require winds

set bench [file join $root benches resistor.spice]
set schematic [file join $root cells winds_resistor_test.spice]
set first "* Designed values in ohm, written by tools/resistor_values.tcl from the generator's formula"
set last "* End of the designed values"

proc fail {message} {
    puts stderr "resistor_values: $message"
    exit 1
}

# Read the options
set check 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set option [lindex $argv $i]
    if {$option eq "-check"} {
        set check 1
    } elseif {$option in {-bench -schematic} && $i + 1 < [llength $argv]} {
        set [string range $option 1 end] [file normalize [lindex $argv [incr i]]]
    } else {
        puts stderr "usage: tclsh tools/resistor_values.tcl ?-check? ?-bench FILE? ?-schematic FILE?"
        exit 2
    }
}

# Plan the resistor as the cell's layout script does
puts "resistor_values: reading $schematic"
if {[catch {
    set params [winds::netlist::series $schematic winds_resistor_test rppd RA RB]
    set values [winds::layout::resistor_values [winds::layout::resistor_plan $params]]
} message]} {
    fail $message
}

# Value each section between neighbouring pins, then the whole
set pins [concat [dict get $params nets a] [dict get $params tapnets] [dict get $params nets b]]
set points [concat 0.0 [dict values [dict get $values taps]] [dict get $values value]]
set lines [list $first]
for {set i 1} {$i < [llength $pins]} {incr i} {
    set name [string tolower "design_[lindex $pins [expr {$i - 1}]]_[lindex $pins $i]"]
    set value [expr {[lindex $points $i] - [lindex $points [expr {$i - 1}]]}]
    lappend lines [format "let %s = %.4f" $name $value]
}
lappend lines [format "let %s = %.4f" [string tolower "design_[lindex $pins 0]_[lindex $pins end]"] \
    [dict get $values value]]
lappend lines $last

# Replace the block between its marker lines
if {[catch {open $bench} channel]} {
    fail "cannot read $bench"
}
set text [read $channel]
close $channel
set old [split [string trimright $text \n] \n]
set start [lsearch -exact $old $first]
set end [lsearch -exact $old $last]
if {$start < 0 || $end < $start} {
    fail "$bench has no block from '$first' to '$last'"
}
set new [concat [lrange $old 0 [expr {$start - 1}]] $lines [lrange $old [expr {$end + 1}] end]]
if {$new eq $old} {
    puts "resistor_values: $bench is up to date"
    exit 0
}
if {$check} {
    fail "$bench is out of date; run tclsh tools/resistor_values.tcl"
}
set channel [open $bench w]
puts $channel [join $new \n]
close $channel
puts "resistor_values: wrote [expr {[llength $lines] - 2}] designed values to $bench"
