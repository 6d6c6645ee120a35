# Test driver tests
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases driver]

# Run the driver on one case folder and pending list
proc drive {folder pending} {
    global root cases
    set status [catch {exec [info nameofexecutable] [file join $root tests all.tcl] \
        -dir [file join $cases $folder] -pending [file join $cases $pending] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trim $output] \n] end] $output]
}

tcltest::test driver-unlisted {an unlisted failure fails the run} -body {
    lrange [drive mixed pending_none] 0 1
} -result {1 {1 passed, 1 failed}}

tcltest::test driver-listed {a listed failure is reported and passes the run} -body {
    lassign [drive mixed pending_listed] status last output
    list $status $last [regexp {miss sample-fail .*kept in on purpose} $output]
} -result {0 {1 passed, 0 failed} 1}

tcltest::test driver-stale {a listed case that passes fails the run} -body {
    lassign [drive mixed pending_stale] status last output
    list $status $last [regexp {sample-pass passes but is listed} $output]
} -result {1 {0 passed, 1 failed} 1}

tcltest::test driver-noreason {a miss row without a reason is garbled} -body {
    lassign [drive mixed pending_noreason] status last output
    list $status [regexp {line 1 is a garbled miss row} $output]
} -result {1 1}

tcltest::test driver-wildcard {a miss row must name one case} -body {
    lassign [drive mixed pending_wildcard] status last output
    list $status [regexp {garbled miss row: 'winds:miss:\*} $output]
} -result {1 1}

tcltest::test driver-unknown {a miss row naming no case fails the run} -body {
    lassign [drive mixed pending_unknown] status last output
    list $status [regexp {sample-gone names no case} $output]
} -result {1 1}

tcltest::test driver-nolist {a missing pending list fails the run} -body {
    lassign [drive mixed pending_absent] status last output
    list $status [regexp {cannot read the pending list} $output]
} -result {1 1}

tcltest::test driver-crash {a file that dies between cases fails the run} -body {
    lassign [drive crash pending_none] status last output
    list $status $last [regexp {crash.test did not finish} $output]
} -result {1 {1 passed, 1 failed} 1}

tcltest::test driver-skip {a skipped case is never a pass} -body {
    lassign [drive skip pending_none] status last output
    list $status $last [regexp {skip-never \(skip.test\) was skipped} $output]
} -result {1 {1 passed, 1 failed} 1}

tcltest::cleanupTests
