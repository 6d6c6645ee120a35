# Layout drawing tests in Magic
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests magic.tcl]
set work [file join $root build tmp layout_draw]
file delete -force $work
file mkdir $work

# Draw and extract the case once
set log [magic_run [file join $root tests cases draw_row.tcl] $work]
set terminals {}
foreach line [split $log \n] {
    if {[regexp {^terminal (.*)$} $line -> term]} {
        lappend terminals $term
    }
}

# Devices of the extracted netlist as gate, both diffusions in order, w and l
proc devices {} {
    global work
    set channel [open [file join $work draw_row.spice]]
    set text [read $channel]
    close $channel
    set found {}
    foreach {- d g s w l} [regexp -all -inline -line \
            {^X\S+ (\S+) (\S+) (\S+) \S+ sg13_hv_nmos.* w=(\S+) l=(\S+)} $text] {
        lappend found [list $g {*}[lsort [list $d $s]] $w $l]
    }
    return [lsort $found]
}

tcltest::test draw-terminals {every net has a track and each dummy a gate pad} -body {
    lsort [lmap term $terminals {lrange $term 0 1}]
} -result {{GA m2} {GB m2} {OUTA m2} {OUTB m2} {VSS m1} {VSS m1} {VSS m2}}

tcltest::test draw-rects {terminal rectangles are four numbers in um} -body {
    set bad {}
    foreach term $terminals {
        lassign [lindex $term 2] x1 y1 x2 y2
        if {!($x2 > $x1 && $y2 > $y1)} {
            lappend bad $term
        }
    }
    list [llength $terminals] $bad
} -result {7 {}}

tcltest::test draw-devices {extraction finds each finger on its nets} -body {
    set counts [dict create]
    foreach device [devices] {
        dict incr counts [join $device " "]
    }
    set counts
} -result {{GA OUTA VSS 1.5u 0.5u} 4 {GB OUTB VSS 1.5u 0.5u} 4 {SUB VSS VSS 1.5u 0.5u} 2}

tcltest::cleanupTests
