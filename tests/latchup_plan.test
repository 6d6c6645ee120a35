# Planned tie distances against the own measurement of drawn cells
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests magic.tcl]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set work [file join $root build tmp latchup_plan]
file delete -force $work
file mkdir $work

# Draw every set in Magic once
set log [magic_run [file join $root tests cases latchup_sets draw.tcl] $work]
set planned [dict create]
set errors [dict create]
foreach {- name reach count} [regexp -all -inline -line {^planned (\S+) ([0-9.]+), ([0-9]+) DRC errors$} $log] {
    dict set planned $name $reach
    dict set errors $name $count
}
if {![regexp -line {^sets done$} $log]} {
    puts [string range $log end-3000 end]
}

# Measure one drawn set, returning its distance in um
proc measured {name} {
    global python root work env
    set env(PDK) ihp-sg13g2
    if {[catch {exec $python [file join $root tools latchup.py] [file join $work $name.gds] 2>@1} output]} {
        return "measurement failed: $output"
    }
    puts "  $output"
    if {![regexp -line "^$name LU\\.\[ab\] distance_um = (\[0-9.\]+) at .* ok$" $output -> value]} {
        return "no distance in: $output"
    }
    return $value
}

# Each set within 5 nm of its plan
foreach name {pair_b mirror_m pair_one_row pair_pmos pair_short mirror_one_row pair_limit} {
    tcltest::test latchup-plan-$name "the planned distance of $name agrees with the measured one" -body {
        if {![dict exists $planned $name]} {
            return "not drawn: [regexp -inline -line "^failed $name: .*$" $log]"
        }
        set value [measured $name]
        puts "  $name: planned [dict get $planned $name] um, measured $value um"
        if {![string is double -strict $value]} {
            return $value
        }
        expr {abs($value - [dict get $planned $name]) <= 0.005 ? "agree" : "planned [dict get $planned $name], measured $value"}
    } -result agree
    tcltest::test latchup-plan-$name-drc "$name is clean in Magic's own DRC" -body {
        if {![dict exists $errors $name]} {
            return "not drawn"
        }
        dict get $errors $name
    } -result 0
}

file delete -force $work
tcltest::cleanupTests
