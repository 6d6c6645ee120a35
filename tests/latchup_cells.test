# Latch-up distances of every built cell
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set env(PDK) ihp-sg13g2

# Measure one layout, returning the verdict of each rule
proc latchup {cell} {
    global root python
    set gds [file join $root build gds $cell.gds]
    if {![file exists $gds]} {
        return "no layout $gds; run make first"
    }
    set status 0
    if {[catch {exec $python [file join $root tools latchup.py] $gds 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
        set output [regsub {\nchild process exited abnormally$} $output ""]
    }
    set verdicts {}
    foreach line [split $output \n] {
        puts "  $line"
        if {[regexp "^$cell (LU\\.\[ab\]) distance_um = \[0-9.\]+ at .* (ok|FAIL)$" $line -> rule verdict]} {
            dict set verdicts $rule $verdict
        } elseif {[regexp "^$cell (LU\\.\[ab\]) none \\(" $line -> rule]} {
            dict set verdicts $rule none
        } elseif {[regexp "^$cell (LU\\.\[ab\]) FAIL" $line -> rule]} {
            dict set verdicts $rule FAIL
        } elseif {![string match "latchup: measuring *" $line]} {
            return "unread line '$line' (exit $status)"
        }
    }
    foreach rule {LU.a LU.b} {
        if {![dict exists $verdicts $rule]} {
            return "no $rule result (exit $status)"
        }
    }
    return [list $status [dict get $verdicts LU.a] [dict get $verdicts LU.b]]
}

# One case a cell that make builds
set cells [lsort [lmap path [glob -directory [file join $root cells] *.tcl] {file rootname [file tail $path]}]]
foreach cell $cells {
    puts "latchup: $cell"
    tcltest::test latchup-$cell "every part of the active in $cell lies within 20 um of a tie (LU.a, LU.b)" -body {
        set result [latchup $cell]
        if {[llength $result] != 3} {
            return $result
        }
        lassign $result status a b
        expr {$status == 0 && $a in {ok none} && $b in {ok none} ? "ok" : "exit $status, LU.a $a, LU.b $b"}
    } -result ok
}

tcltest::cleanupTests
