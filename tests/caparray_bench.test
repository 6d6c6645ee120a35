# Capacitor array bench against a hand calculation
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools process_params.tcl]
set ::env(PDK) ihp-sg13g2
set scratch [exec mktemp -d -t winds-caparray.XXXXXX]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Run the bench on the schematic, with some lines of the cell changed
#
# The models, the temperature and vdd are added here as sign-off adds them.
proc bench {name edits} {
    global root scratch
    set cell [string map $edits [slurp [file join $root cells winds_caparray_test.spice]]]
    set body [join [lrange [split [slurp [file join $root benches caparray.spice]] \n] 1 end] \n]
    set deck [join [list "caparray bench check: $name" ".lib cornerCAP.lib cap_typ" ".temp 27" \
        ".param vdd=3.3" $cell $body] \n]
    set folder [file join $scratch $name]
    puts "caparray bench: $name"
    winds::process::simulate $folder $deck
    set figures {}
    foreach line [split [slurp [file join $folder ngspice.log]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# A cap_cmim unit holds 1.5 fF/um2 and 0.04 fF/um of edge at the typical
# corner, so 10 um by 10 um is 150 + 1.6 = 151.6 fF
proc unit {w l} {
    expr {1.5 * $w * $l + 0.04 * 2 * ($w + $l)}
}

tcltest::test caparray-bench-drawn {the drawn units read their hand value and no error} -body {
    set figures [bench drawn {}]
    puts "caparray bench: A [dict get $figures a_ff] fF (hand [unit 10 10]), B [dict get $figures b_ff] fF (hand [expr {4 * [unit 10 10]}])"
    list [expr {abs([dict get $figures a_ff] / [unit 10 10] - 1) < 1e-4}] \
        [expr {abs([dict get $figures b_ff] / (4 * [unit 10 10]) - 1) < 1e-4}] \
        [expr {[dict get $figures ratio_error_pct] < 1e-6}]
} -result {1 1 1}
tcltest::test caparray-bench-wide {group A's unit 1% wider} -body {
    set figures [bench wide {"XCA1 A_TOP A_BOT cap_cmim w=10u" "XCA1 A_TOP A_BOT cap_cmim w=10.1u"}]
    set hand [expr {abs(4 * [unit 10 10] / [unit 10.1 10] / 4 - 1) * 100}]
    set error [dict get $figures ratio_error_pct]
    puts "caparray bench: A at 10.1 um reads $error % (hand [format %.4f $hand] %)"
    expr {abs($error - $hand) < 0.005}
} -result 1
tcltest::test caparray-bench-short {group B short of one unit} -body {
    set figures [bench short {"XCB4 B_TOP B_BOT" "XCB4 VSS B_BOT"}]
    set error [dict get $figures ratio_error_pct]
    puts "caparray bench: B with three units reads $error % (hand 25 %)"
    expr {abs($error - 25.0) < 0.01}
} -result 1

# Coupling from the other group's bottom plate reaches only the cross figures
tcltest::test caparray-bench-coupling {a coupling onto each top plate shows where it enters} -body {
    set figures [bench coupling {".ends" "Cab A_TOP B_BOT 1f\nCba B_TOP A_BOT 2f\n.ends"}]
    puts "caparray bench: 1 fF into A from B reads [dict get $figures a_from_b_ff], 2 fF into B from A reads [dict get $figures b_from_a_ff]"
    list [expr {abs([dict get $figures a_from_b_ff] - 1.0) < 1e-3}] \
        [expr {abs([dict get $figures b_from_a_ff] - 2.0) < 1e-3}] \
        [expr {[dict get $figures ratio_error_pct] < 1e-6}]
} -result {1 1 1}
tcltest::test caparray-bench-no-cell {a deck without the cell fails} -body {
    catch {bench nocell {".subckt winds_caparray_test" ".subckt other_cell"}} message
    string match "*ngspice*" $message
} -result 1

file delete -force $scratch
tcltest::cleanupTests
