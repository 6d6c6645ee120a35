# Resistor formula and bench against hand calculations and the kit's model
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require winds
source [file join $root tools process_params.tcl]
set ::env(PDK) ihp-sg13g2
set scratch [exec mktemp -d -t winds-resistor.XXXXXX]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Figures printed as name = number, each name a list
proc figures {path} {
    set figures {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict lappend figures $key $value
        }
    }
    return $figures
}

# Run the bench on the schematic, with some instance lines changed
#
# The models and the temperature are added here as sign-off adds them.
proc bench {name edits} {
    global root scratch
    set cell [string map $edits [slurp [file join $root cells winds_resistor_test.spice]]]
    set body [join [lrange [split [slurp [file join $root benches resistor.spice]] \n] 1 end] \n]
    set deck [join [list "resistor bench check: $name" ".lib cornerRES.lib res_typ" ".temp 27" \
        $cell $body] \n]
    set folder [file join $scratch $name]
    puts "resistor bench: $name"
    winds::process::simulate $folder $deck
    return [figures [file join $folder ngspice.log]]
}

# Run the value tool, returning its exit status and output
proc values {args} {
    global root
    set status 0
    if {[catch {exec tclsh [file join $root tools resistor_values.tcl] {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
        set output [regsub {\nchild process exited abnormally$} $output ""]
    }
    puts "  $output"
    return [list $status [lindex [split $output \n] end]]
}

# The test cell's segment
set size [winds::netlist::series [file join $root cells winds_resistor_test.spice] \
    winds_resistor_test rppd RA RB]
set w [dict get $size w]
set l [dict get $size l]

# Hand calculation: 260 ohm a square over the drawn width, and 35 ohm um of
# end resistance at each end. The formula takes the model's width of
# w + 0.012 um, so it lies 0.6% below at 2 um; a factor of 2 in either term
# moves it by 48% or 3.7%.
tcltest::test resistor-hand {the formula against the sheet and end resistance by hand} -body {
    set body [expr {260.0 * $l / $w}]
    set ends [expr {2 * 35.0 / $w}]
    set hand [expr {$body + $ends}]
    set formula [winds::layout::rppd_value $w $l]
    set deviation [expr {($formula / $hand - 1) * 100}]
    puts [format "resistor hand: w %s l %s: body %.2f ohm, ends %.2f ohm, hand %.2f ohm, formula %.2f ohm (%+.3f %%)" \
        $w $l $body $ends $hand $formula $deviation]
    expr {$deviation > -1.0 && $deviation < 0.0}
} -result 1

# One segment of the kit's model at tt, at the cell's size and at both limits
tcltest::test resistor-model {the formula against one simulated segment of each size} -body {
    set sizes [list $w $l 0.5 0.5 10 50]
    set lines [list "rppd segments" ".lib cornerRES.lib res_typ" ".temp 27"]
    set index 0
    foreach {width length} $sizes {
        incr index
        lappend lines "X$index n$index 0 0 rppd w=${width}u l=${length}u b=0" "I$index 0 n$index 10u"
    }
    lappend lines ".control" "set num_threads=1" "op"
    for {set i 1} {$i <= $index} {incr i} {
        lappend lines "let r$i = v(n$i) / 10u" "echo \"r$i = \$&r$i\""
    }
    lappend lines ".endc" ".end"
    set folder [file join $scratch model]
    winds::process::simulate $folder [join $lines \n]
    set figures [figures [file join $folder ngspice.log]]
    set worst 0.0
    set index 0
    foreach {width length} $sizes {
        incr index
        set simulated [dict get $figures r$index]
        set formula [winds::layout::rppd_value $width $length]
        set deviation [expr {abs($formula / $simulated - 1) * 100}]
        puts [format "resistor model: w %s l %s: simulated %.3f ohm, formula %.3f ohm, %.5f %%" \
            $width $length $simulated $formula $deviation]
        set worst [expr {max($worst, $deviation)}]
    }
    expr {$worst < 0.01}
} -result 1

# The bench on the schematic
tcltest::test resistor-bench-drawn {the drawn sections read no error} -body {
    set figures [bench drawn {}]
    set errors [dict get $figures error_pct]
    list [llength $errors] [llength [lmap error $errors {if {$error < 1e-3} {set error} continue}]]
} -result {6 6}

# A segment 5% long in one section reads in that section and in the whole.
# Its body is 909.99 of the segment's 944.74 ohm, so it adds 45.50 ohm: 4.816%
# of the one-segment section T8 to T9, 0.602% of the eight-segment section T15
# to RB, and 0.209% of the whole.
foreach {case instance order count} {second XR9 1 1 last XR20 4 8} {
    tcltest::test resistor-bench-$case "a long segment in the $case section reads there and in the whole" -body {
        set long [format %.3f [expr {$l * 1.05}]]
        set text [slurp [file join $root cells winds_resistor_test.spice]]
        regexp -line "^$instance .*\$" $text line
        set figures [bench $case [list $line [string map [list "l=${l}u" "l=${long}u"] $line]]]
        set errors [dict get $figures error_pct]
        set section [expr {0.05 * 260.0 * $l / ($w + 0.012) / ($count * [winds::layout::rppd_value $w $l]) * 100}]
        set whole [expr {$section * $count / 23}]
        puts [format "resistor bench: %s at %s um: %s (hand %.3f %% in section %d, %.3f %% whole)" \
            $instance $long $errors $section [expr {$order + 1}] $whole]
        set result {}
        for {set i 0} {$i < 5} {incr i} {
            set want [expr {$i == $order ? $section : 0.0}]
            lappend result [expr {abs([lindex $errors $i] - $want) < 0.01}]
        }
        lappend result [expr {abs([lindex $errors 5] - $whole) < 0.005}]
    } -result {1 1 1 1 1 1}
}

tcltest::test resistor-bench-no-cell {a deck without the cell fails} -body {
    catch {bench nocell {".subckt winds_resistor_test" ".subckt other_cell"}} message
    string match "*ngspice*" $message
} -result 1

# Designed values in the bench
tcltest::test resistor-values-current {the bench holds the formula's values} -body {
    values -check
} -match glob -result {0 {resistor_values: *benches/resistor.spice is up to date}}

set stale [file join $scratch stale.spice]
tcltest::test resistor-values-stale {a changed value is found, then written back} -body {
    spit $stale [string map {"let design_t8_t9 = " "let design_t8_t9 = 1"} [slurp [file join $root benches resistor.spice]]]
    list [values -check -bench $stale] [values -bench $stale] [values -check -bench $stale] \
        [expr {[slurp $stale] eq [slurp [file join $root benches resistor.spice]]}]
} -match glob -result {{1 {*stale.spice is out of date; run tclsh tools/resistor_values.tcl}} {0 {*wrote 6 designed values*}} {0 {*up to date}} 1}

tcltest::test resistor-values-no-block {a bench without its block of values} -body {
    set bare [file join $scratch bare.spice]
    spit $bare [string map {"* End of the designed values" ""} [slurp [file join $root benches resistor.spice]]]
    values -bench $bare
} -match glob -result {1 {*bare.spice has no block from*}}

tcltest::test resistor-values-no-bench {a bench that is not there} -body {
    values -bench [file join $scratch absent.spice]
} -match glob -result {1 {resistor_values: cannot read *absent.spice}}

tcltest::test resistor-values-branch {a schematic whose segments branch} -body {
    values -check -schematic [file join $root tests cases resistor_values branch.spice]
} -match glob -result {1 {resistor_values: winds::netlist: net N1 joins 2 further rppd instance(s)*}}

tcltest::test resistor-values-option {an unknown option} -body {
    values -force
} -match glob -result {2 {usage: *}}

file delete -force $scratch
tcltest::cleanupTests
