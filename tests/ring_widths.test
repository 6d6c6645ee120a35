# Ring widths of ringed pairs and mirrors
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests magic.tcl]
lappend auto_path $root
package require winds

# Via centres, against a hand calculation
tcltest::test ring-vias-even {a width of an even number of grid steps puts the vias in the middle} -body {
    list [winds::layout::ring_vias 0 10000 320] [winds::layout::ring_vias 0 10000 870]
} -result {{160 9840} {435 9565}}
tcltest::test ring-vias-odd {an odd width rounds both vias towards the inside} -body {
    list [winds::layout::ring_vias 0 10000 325] [winds::layout::ring_vias 0 10000 875]
} -result {{165 9835} {440 9560}}

# Every width the ring takes, 0.32 to 5 um
tcltest::test ring-vias-all {every via lies on the grid, inside its side and opposite its twin} -body {
    set bad {}
    for {set width 320} {$width <= 5000} {incr width 5} {
        set ox1 -1235
        set ox2 [expr {$ox1 + 20000}]
        lassign [winds::layout::ring_vias $ox1 $ox2 $width] xl xr
        set left [expr {$xl - $ox1}]
        set right [expr {$ox2 - $xr}]

        # The 0.19 um cut keeps 0.05 um of Metal1 and the 0.3 um pad stays on the side
        set cut [expr {min($left - 95, $width - $left - 95)}]
        set pad [expr {min($left - 150, $width - $left - 150)}]
        if {$xl % 5 || $xr % 5 || $left != $right || 2 * $left < $width || $cut < 50 || $pad < 0} {
            lappend bad "$width: $xl $xr"
        }
    }
    set bad
} -result {}

# Draw every width in Magic
set work [file join $root build tmp ring_widths]
file delete -force $work
file mkdir $work
set log [magic_run [file join $root tests cases ring_widths.tcl] $work]
puts "magic: [regexp -all -line {^drew } $log] drawn"

tcltest::test ring-widths-draw {ringed and ringed_mirror draw every width from 0.320 to 1.000 um, NMOS and PMOS, one and two rows} -body {
    if {![regexp -line {^swept ([0-9]+)$} $log -> swept]} {
        error "the sweep did not finish:\n[string range $log end-2000 end]"
    }
    set failed [regexp -all -inline -line {^failed .*$} $log]
    foreach line [lrange $failed 0 4] {
        puts "  $line"
    }
    list $swept [regexp -all -line {^drew } $log] [llength $failed]
} -result {1096 1096 0}

tcltest::test ring-widths-drc {every drawn width is clean in Magic's own DRC} -body {
    set dirty {}
    foreach {line count} [regexp -all -inline -line {^drew .*: ([0-9]+) DRC errors$} $log] {
        if {$count != 0} {
            lappend dirty $line
        }
    }
    list [regexp -all -line {^drew .*: [0-9]+ DRC errors$} $log] [lrange $dirty 0 4]
} -result {1096 {}}

file delete -force $work
tcltest::cleanupTests
