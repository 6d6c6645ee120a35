# WINDS unit test driver
#
# Runs every tests/*.test file in its own tclsh and reads tcltest's verbose
# output. A failing case listed as winds:miss:NAME in signoff/pending is
# reported and does not fail the run; a listed case that passes does.

set here [file dirname [file normalize [info script]]]
set options [dict create -dir $here -pending [file join [file dirname $here] signoff pending]]
set files {}
foreach {key value} $argv {
    if {$key eq "-file"} {
        lappend files $value
    } elseif {[dict exists $options $key]} {
        dict set options $key $value
    } else {
        puts "usage: tclsh tests/all.tcl ?-dir DIR? ?-pending FILE? ?-file NAME.test ...?"
        exit 2
    }
}
set dir [dict get $options -dir]
set whole [expr {![llength $files]}]
if {$whole} {
    set files [lsort [glob -nocomplain -directory $dir *.test]]
}

set failed 0
set passed 0
set problems {}

proc problem {text} {
    global failed problems
    incr failed
    lappend problems $text
    puts "FAIL $text"
}

# Read the listed misses
set misses [dict create]
set pending [dict get $options -pending]
if {[catch {open $pending} channel]} {
    problem "cannot read the pending list $pending"
} else {
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        if {![string match winds:miss* [string trim $line]]} {
            continue
        }
        if {![regexp {^winds:miss:([A-Za-z0-9_.-]+)\s+(\S.*)$} [string trim $line] -> name reason]} {
            problem "$pending line $number is a garbled miss row: '$line' (winds:miss:NAME and a reason)"
            continue
        }
        if {[dict exists $misses $name]} {
            problem "$pending line $number lists $name twice"
        }
        dict set misses $name $reason
    }
    close $channel
}

if {![llength $files]} {
    problem "no test files in $dir"
}

# Run each file and collect its cases
set results [dict create]
foreach file $files {
    set path [expr {[file pathtype $file] eq "absolute" ? $file : [file join $dir [file tail $file]]}]
    set short [file tail $path]
    puts "running $short"
    set status [catch {exec [info nameofexecutable] $path -verbose {pass skip error} 2>@1} output]
    set counts [dict create pass 0 fail 0 skip 0]
    set total ""
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            set outcome pass
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            set outcome fail
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> name]} {
            set outcome skip
        } else {
            regexp {Total\s+(\d+)} $line -> total
            continue
        }
        if {[dict exists $results $name]} {
            problem "$short: case $name is named twice"
            continue
        }
        dict set results $name [list $outcome $short]
        dict incr counts $outcome
    }
    set seen [expr {[dict get $counts pass] + [dict get $counts fail] + [dict get $counts skip]}]
    if {$total eq "" || $total != $seen} {
        puts $output
        problem "$short did not finish: [expr {$total eq {} ? {no tcltest summary} : "$seen of $total cases read"}]"
    } elseif {$status && ![dict get $counts fail]} {
        puts $output
        problem "$short exited with an error"
    }
    puts "  $short: [dict get $counts pass] passed, [dict get $counts fail] failed, [dict get $counts skip] skipped"
}

# Judge each case against the list
set listed 0
dict for {name entry} $results {
    lassign $entry outcome short
    if {$outcome eq "pass"} {
        if {[dict exists $misses $name]} {
            problem "$name passes but is listed as winds:miss:$name; remove the row"
        } else {
            incr passed
        }
    } elseif {[dict exists $misses $name]} {
        incr listed
        puts "miss $name ($short): [dict get $misses $name]"
    } else {
        problem "$name ($short) [expr {$outcome eq "skip" ? "was skipped" : "failed"}]"
    }
}
if {$whole} {
    dict for {name reason} $misses {
        if {![dict exists $results $name]} {
            problem "winds:miss:$name names no case that ran; remove the row"
        }
    }
}

if {$listed} {
    puts "$listed listed miss(es)"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
