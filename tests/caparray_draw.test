# Capacitor arrays drawn in Magic over unit sizes and groups
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests magic.tcl]

# Draw every array in Magic
set work [file join $root build tmp caparray_sizes]
file delete -force $work
file mkdir $work
set log [magic_run [file join $root tests cases caparray_sizes.tcl] $work]
puts "magic: [regexp -all -line {^drew } $log] drawn"

tcltest::test caparray-draw {nine unit sizes by five group sets draw} -body {
    if {![regexp -line {^swept ([0-9]+)$} $log -> swept]} {
        error "the sweep did not finish:\n[string range $log end-2000 end]"
    }
    set failed [regexp -all -inline -line {^failed .*$} $log]
    foreach line [lrange $failed 0 4] {
        puts "  $line"
    }
    list $swept [regexp -all -line {^drew } $log] [llength $failed]
} -result {45 45 0}

tcltest::test caparray-draw-drc {every drawn array is clean in Magic's own DRC} -body {
    set dirty {}
    foreach {line count} [regexp -all -inline -line {^drew .*: ([0-9]+) DRC errors$} $log] {
        if {$count != 0} {
            lappend dirty $line
        }
    }
    list [regexp -all -line {^drew .*: [0-9]+ DRC errors$} $log] [lrange $dirty 0 4]
} -result {45 {}}

tcltest::test caparray-draw-control {two units below the MIM space show DRC errors} -body {
    if {![regexp -line {^control: ([0-9]+) DRC errors$} $log -> errors]} {
        error "the control did not run:\n[string range $log end-2000 end]"
    }
    puts "magic: control case, $errors DRC errors"
    expr {$errors > 0}
} -result 1

file delete -force $work
tcltest::cleanupTests
