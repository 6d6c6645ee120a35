# Build set-up tests
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

# Run one make target and keep its output
proc build {args} {
    global root
    set status [catch {exec make --no-print-directory -C $root {*}$args 2>@1} output]
    return [list $status $output]
}

tcltest::test build-nokit {a wrong kit name stops the build with a message} -body {
    lassign [build PDK=nokit kit] status output
    list $status [string match "*nokit*PDK_ROOT or PDK is wrong*" $output]
} -result {1 1}

tcltest::test build-noroot {an empty PDK_ROOT stops the build with a message} -body {
    lassign [build PDK_ROOT= kit] status output
    list $status [string match "*PDK_ROOT is not set*" $output]
} -result {1 1}

tcltest::test build-python {a Python without KLayout stops the build with a message} -body {
    lassign [build PYTHON_EXE=false kit] status output
    list $status [string match "*PYTHON_EXE='false' cannot import klayout.db*" $output]
} -result {1 1}

tcltest::test build-kit {the kit named by the Makefile is found} -body {
    lindex [build kit] 0
} -result 0

tcltest::cleanupTests
