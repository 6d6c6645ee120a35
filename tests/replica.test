# Replica bias of the nulling device
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root winds sizing.tcl]
source [file join $root tools process_params.tcl]
set ::env(PDK) ihp-sg13g2
set inputs [winds::sizing::inputs]
set process [winds::sizing::process]
set own [winds::sizing::design $inputs $process]
set scratch [exec mktemp -d -t winds-replica.XXXXXX]

# Deck of M6, the replica M10 and M11, and M8 at one corner
#
# Ideal current sources stand in for M7 and M9, because the bench asks only
# whether M8 follows M6, not how the sinks are made.
proc deck {corner probe} {
    global own process inputs
    set entry [dict get $process $corner]
    set length [format %g [dict get $inputs length m6]]
    set lines [list \
        "M8 replica bias at $corner" \
        ".lib cornerMOShv.lib mos_[dict get $entry process]" \
        ".temp [dict get $entry temp]" \
        "Vdd vdd 0 [dict get $entry vdd]" \
        "X6 n1 n1 vdd vdd sg13_hv_pmos w=[format %.4f [expr {[dict get $own wl6] * $length}]]u l=${length}u ng=1" \
        "I6 n1 0 [dict get $own corner $corner i6]" \
        "X10 g10 g10 vdd vdd sg13_hv_pmos w=[format %.4f [expr {[dict get $own replica wl10] * $length}]]u l=${length}u ng=1" \
        "X11 g11 g11 g10 vdd sg13_hv_pmos w=[format %.4f [expr {[dict get $own replica wl11] * $length}]]u l=${length}u ng=1" \
        "I9 g11 0 [dict get $own corner $corner irep]"]
    if {$probe ne ""} {
        lappend lines \
            "X8 n1 g11 p vdd sg13_hv_pmos w=[format %.4f [expr {[dict get $own wl8] * $length}]]u l=${length}u ng=1" \
            "Vp p 0 $probe"
    }
    lappend lines ".control" "set num_threads=1" "op" \
        "let node = v(n1)" "let current = abs([expr {$probe eq "" ? "0" : "i(Vp)"}])" \
        "set first = \"\$&node \$&current\"" \
        "alter I6 dc = [expr {[dict get $own corner $corner i6] * 1.01}]" "op" \
        "let moved = v(n1)" "echo \$first \$&moved > values.txt" ".endc" ".end"
    return [join $lines \n]
}

# Run a deck and read its three numbers
proc simulate {name text} {
    set folder [file join $::scratch $name]
    winds::process::simulate $folder $text
    return [winds::process::columns [file join $folder values.txt] 3]
}

# R(M8) and gm6 at one corner
#
# The first run finds the gate node of M6 without M8. The second holds the
# far end of M8 2 mV below it and reads the triode resistance, and a 1% step
# of I6 gives gm6 of the diode.
proc measure {corner} {
    lassign [simulate $corner-open [deck $corner ""]] node
    lassign [simulate $corner [deck $corner [expr {$node - 0.002}]]] loaded current moved
    set resistance [expr {($loaded - ($node - 0.002)) / $current}]
    set gm6 [expr {0.01 * [dict get $::own corner $corner i6] / abs($loaded - $moved)}]
    return [list $resistance $gm6]
}

set target [expr {1.0 + [dict get $inputs cl] / [dict get $inputs cc]}]
set products {}
foreach corner {tt ss_hot ff_cold} {
    puts "replica: simulating $corner"
    lassign [measure $corner] resistance gm6
    dict set measured $corner [list $resistance $gm6]
    lappend products [expr {$resistance * $gm6}]
    puts [format "replica: %s R(M8) = %.0f ohm (hand %.0f), gm6 = %.4g mS (hand %.4g), R(M8) gm6 = %.3f against %.3f" \
        $corner $resistance [dict get $own corner $corner rz] [expr {$gm6 * 1e3}] \
        [expr {[dict get $own corner $corner gm6] * 1e3}] [expr {$resistance * $gm6}] $target]
}

foreach corner {tt ss_hot ff_cold} {
    tcltest::test replica-track-$corner "R(M8) gm6 lies within 25% of 1 + CL/Cc at $corner" -body {
        lassign [dict get $measured $corner] resistance gm6
        expr {abs($resistance * $gm6 / $target - 1.0) < 0.25}
    } -result 1

    tcltest::test replica-hand-$corner "the simulated R(M8) lies within 35% of the hand value at $corner" -body {
        lassign [dict get $measured $corner] resistance gm6
        expr {abs($resistance / [dict get $own corner $corner rz] - 1.0) < 0.35}
    } -result 1
}

tcltest::test replica-spread {R(M8) gm6 changes by less than 25% over the corners} -body {
    expr {[tcl::mathfunc::max {*}$products] / [tcl::mathfunc::min {*}$products] < 1.25}
} -result 1

file delete -force $scratch
tcltest::cleanupTests
