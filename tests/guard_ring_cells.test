# Guard rings of the built cells
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools guard_ring.tcl]

foreach cell {winds_pair_test winds_guardring_test winds_limits_test winds_mirror_test winds_latchup_test} {
    tcltest::test ring-cell-$cell "every gate of $cell sits in a closed ring of its kind, checked in under 10 s" -body {
        set path build/mag/$cell.mag
        set script cells/$cell.tcl
        if {![file exists [file join $root $path]]} {
            error "no $path; run make first"
        }
        if {[file exists [file join $root $script]] &&
                [file mtime [file join $root $path]] < [file mtime [file join $root $script]]} {
            error "$path is older than $script; run make again"
        }

        # Check the cell and time it
        set start [clock microseconds]
        set passed [winds::ring::run [file join $root $path]]
        set seconds [expr {([clock microseconds] - $start) / 1e6}]
        puts "  $cell: checked in [format %.2f $seconds] s"
        if {$seconds >= 10} {
            error "$cell took [format %.2f $seconds] s, above the limit of 10 s"
        }
        return $passed
    } -result 1
}

tcltest::cleanupTests
