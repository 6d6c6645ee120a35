# Designed values of the resistor bench

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require winds

set bench [file join $root benches resistor.spice]
set folder [file join $root cells]
set blocks {
    values {"* Designed values in ohm, written by tools/resistor_values.tcl from the generator's formula"
        "* End of the designed values"}
    sections {"* Sections between neighbouring ports and the whole, written by tools/resistor_values.tcl"
        "* End of the sections"}
}

# Cells of the bench, with the prefix of their nodes
set cells {winds_resistor_test {} winds_resistor_short_test s}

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
    } elseif {$option in {-bench -cells} && $i + 1 < [llength $argv]} {
        set [expr {$option eq "-bench" ? "bench" : "folder"}] [file normalize [lindex $argv [incr i]]]
    } else {
        puts stderr "usage: tclsh tools/resistor_values.tcl ?-check? ?-bench FILE? ?-cells DIR?"
        exit 2
    }
}

# Plan each resistor as its cell's layout script does
set lines [dict create values {} sections {}]
set count 0
foreach {cell prefix} $cells {
    set schematic [file join $folder $cell.spice]
    puts "resistor_values: reading $schematic"
    if {[catch {
        set plan [winds::layout::resistor_plan [winds::netlist::series $schematic $cell rppd RA RB]]
        set values [winds::layout::resistor_values $plan]
    } message]} {
        fail $message
    }

    # Value each section between neighbouring pins, then the whole
    foreach section [winds::layout::resistor_sections $plan $values] {
        lassign $section from to value
        set from [string tolower $prefix$from]
        set to [string tolower $prefix$to]
        set name ${from}_$to
        dict lappend lines values [format "let design_%s = %.4f" $name $value]
        dict lappend lines sections "let r_$name = (v($from) - v($to)) / 10u" \
            "let e_$name = abs(r_$name / design_$name - 1) * 100" \
            "echo \"r_$name = \$&r_$name\"" "echo \"error_pct = \$&e_$name\""
        incr count
    }
}

# Replace each block between its marker lines
if {[catch {open $bench} channel]} {
    fail "cannot read $bench"
}
set text [read $channel]
close $channel
set old [split [string trimright $text \n] \n]
set new $old
dict for {block markers} $blocks {
    lassign $markers first last
    set start [lsearch -exact $new $first]
    set end [lsearch -exact $new $last]
    if {$start < 0 || $end < $start} {
        fail "$bench has no block from '$first' to '$last'"
    }
    set new [concat [lrange $new 0 $start] [dict get $lines $block] [lrange $new $end end]]
}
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
puts "resistor_values: wrote $count designed values to $bench"
