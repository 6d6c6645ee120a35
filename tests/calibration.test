# Bias trim calibration
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools process_params.tcl]
source [file join $root tools trim_report.tcl]
set ::env(PDK) ihp-sg13g2
set ::env(ROOT) $root
set standin [file join $root tests cases calibration standin.spice]
set scratch [exec mktemp -d -t winds-calibration.XXXXXX]
set pi [expr {acos(-1.0)}]
set cload 1e-12
set target 25e6
set correct {1 2 4 8}
set reversed {8 4 2 1}
set power [dict get [winds::sizing::calibration_law [file join $root xschem bench calibration.spice]] power]

# Write the stand-in bench for one case
#
# unit is g0/(2 pi C), the GBW that a correct part has at code 8.
proc deck {name unit weights} {
    global pi cload standin
    lassign $weights w0 w1 w2 w3
    return [join [list \
        "Calibration stand-in, $name" \
        ".param g0=[format %.17g [expr {2.0 * $pi * $cload * $unit}]] cload=$cload" \
        ".param w0=$w0 w1=$w1 w2=$w2 w3=$w3" \
        ".include $standin" \
        ".control" \
        "set num_threads=1" \
        ".include \$ROOT/xschem/bench/calibration.spice" \
        "ac dec 100 1k 1g" \
        "let loop_db = db(-v(out)/v(inn))" \
        "meas ac gbw_after when loop_db=0 fall=1" \
        "print cal_gbw8 cal_computed cal_code" \
        ".endc" \
        ".end"] \n]
}

# Run one case and read every name = number line of its log
proc run {name unit weights {home ""}} {
    global scratch root
    set folder [file join $scratch $name]
    set ::env(ROOT) [expr {$home eq "" ? $root : $home}]
    puts "calibration: simulating $name"
    set status [catch {winds::process::simulate $folder [deck $name $unit $weights]} message]
    set ::env(ROOT) $root
    set log ""
    if {![catch {open [file join $folder ngspice.log]} channel]} {
        set log [read $channel]
        close $channel
    }
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "$name: '$line' holds no number"
            }
            dict set figures $key $value
        }
    }
    return [dict create status $status message $message log $log figures $figures]
}

# Decode the code that a part with these weights sees
proc seen {code weights} {
    set total 0
    foreach weight $weights bit {0 1 2 3} {
        incr total [expr {$weight * (($code >> $bit) & 1)}]
    }
    return $total
}

# Predict GBW, the computed code and the applied code by hand
#
# The law raises the ratio to 1/power, while the stand-in's GBW follows 1/R,
# so a correct part lands off 25 MHz by (R(code)/R(8))^(power - 1).
proc hand {unit weights} {
    global target power
    set gbw8 [expr {$unit * 16.0 / (8 + [seen 8 $weights])}]
    set computed [expr {16.0 * pow($gbw8 / $target, 1.0 / $power) - 8}]
    set code [expr {max(0, min(15, int(floor($computed + 0.5))))}]
    set after [expr {$unit * 16.0 / (8 + [seen $code $weights])}]
    return [dict create gbw8 $gbw8 computed $computed code $code after $after]
}

# Check one good run against its hand values
proc judge {result unit weights} {
    set problems {}
    if {[dict get $result status]} {
        return [list "the run failed: [dict get $result message]"]
    }
    set figures [dict get $result figures]
    set names [lsort [dict keys $figures]]
    if {$names ne {cal_code cal_computed cal_gbw8 gbw_after}} {
        lappend problems "the log prints the figures {$names}, not exactly the bench's four"
        return $problems
    }
    set expected [hand $unit $weights]
    if {[dict get $figures cal_code] != [dict get $expected code]} {
        lappend problems "cal_code is [dict get $figures cal_code], not [dict get $expected code]"
    }
    if {abs([dict get $figures cal_computed] - [dict get $expected computed]) > 1e-3} {
        lappend problems "cal_computed is [dict get $figures cal_computed], not [format %.4f [dict get $expected computed]]"
    }
    if {abs([dict get $figures gbw_after] / [dict get $expected after] - 1.0) > 0.01} {
        lappend problems [format "GBW after the reset is %.4g MHz, not %.4g MHz" \
            [expr {[dict get $figures gbw_after] / 1e6}] [expr {[dict get $expected after] / 1e6}]]
    }
    return $problems
}

# Print the figures of a run
proc report {name result} {
    set figures [dict get $result figures]
    foreach key {cal_gbw8 cal_computed cal_code gbw_after} {
        if {![dict exists $figures $key]} {
            puts "calibration: $name printed no $key"
            return
        }
    }
    puts [format "calibration: %s GBW(8) = %.6g MHz, cal_computed = %.6f, cal_code = %d, GBW after = %.5g MHz" \
        $name [expr {[dict get $figures cal_gbw8] / 1e6}] [dict get $figures cal_computed] \
        [expr {int([dict get $figures cal_code])}] [expr {[dict get $figures gbw_after] / 1e6}]]
}

# Run the correct parts, each at the unit that puts its computed code here
#
# meas keeps seven digits of GBW(8), which moves the computed code by up to
# about 2e-5, so a part exactly on a half step may round either way. The cases
# 1e-4 either side of 3.5 hold the rounding apart from that.
set codes {
    nominal 8
    above-just 15.2
    above-far 20.4
    below-just -0.2
    below-far -3
    half-step 3.5
    half-step-above 3.5001
    half-step-below 3.4999
    under-half-step 3.49
    half-below-zero -0.5
    half-top 14.5
}
foreach {name computed} $codes {
    set unit [expr {$target * pow((8 + $computed) / 16.0, $power)}]
    set results($name) [run $name $unit $correct]
    report $name $results($name)
    set expected [hand $unit $correct]
    tcltest::test calibration-$name "computed [format %g $computed] is applied as code [dict get $expected code]" -body {
        join [judge $results($name) $unit $correct] \n
    } -result ""
}

tcltest::test calibration-hand-gbw {the stand-in's GBW at code 8 lies within 1% of g0/(2 pi C)} -body {
    set figures [dict get $results(nominal) figures]
    set measured [expr {[dict exists $figures cal_gbw8] ? [dict get $figures cal_gbw8] : 0.0}]
    set g0 [expr {2.0 * $pi * $cload * $target}]
    set hand [expr {$g0 / (2.0 * $pi * $cload)}]
    puts [format "calibration: GBW(8) = %.6g MHz, g0 = %.5g uS and C = %g pF give %.6g MHz" \
        [expr {$measured / 1e6}] [expr {$g0 * 1e6}] [expr {$cload * 1e12}] [expr {$hand / 1e6}]]
    expr {abs($measured / $hand - 1.0) < 0.01}
} -result 1

tcltest::test calibration-power {the calibration reads cal_power 0.68, the power that the hand law below uses} -body {
    set power
} -result 0.68

tcltest::test calibration-nominal-window {the nominal part lands at 25 MHz within 1%} -body {
    set figures [dict get $results(nominal) figures]
    expr {[dict exists $figures gbw_after] && abs([dict get $figures gbw_after] / $target - 1.0) < 0.01}
} -result 1

# Run a part with its trim bits reversed at the unit of the nominal part
#
# By hand: GBW(8) = 25 x 16/9 = 44.4 MHz, the computed code is
# 16 (44.44/25)^(1/0.68) - 8 = 29.29 and is clamped to 15 (1111b, the same in
# either bit order), so R = 8 + 15 = 23 RLSB and the stand-in, whose GBW
# follows 1/R, lands at 25 x 16/23 = 17.4 MHz.
set results(reversed) [run reversed $target $reversed]
report reversed $results(reversed)

tcltest::test calibration-reversed {a part with reversed trim bits follows the hand calculation} -body {
    join [judge $results(reversed) $target $reversed] \n
} -result ""

tcltest::test calibration-reversed-window {a part with reversed trim bits lands outside 20 to 30 MHz} -body {
    set figures [dict get $results(reversed) figures]
    set after [expr {[dict exists $figures gbw_after] ? [dict get $figures gbw_after] : $target}]
    expr {abs($after / ($target * 16.0 / 23) - 1.0) < 0.01 && ($after < 20e6 || $after > 30e6)}
} -result 1

# Check that a run stopped with the reason and printed no figure
proc refused {name result pattern} {
    set problems {}
    set lines [split [dict get $result log] \n]
    set reason [lsearch -inline -regexp $lines $pattern]
    if {$reason eq ""} {
        set reason [lsearch -inline -regexp $lines {^\s*Error}]
    }
    puts "calibration: $name stopped: [expr {$reason eq "" ? "no error in the log" : [string trim $reason]}]"
    if {![dict get $result status]} {
        lappend problems "ngspice finished without an error"
    } elseif {![string match "*ngspice failed*" [dict get $result message]]} {
        lappend problems "ngspice exited cleanly but logged an error: [dict get $result message]"
    }
    if {![regexp -line $pattern [dict get $result log]]} {
        lappend problems "the log holds no line matching '$pattern'"
    }
    set names [dict keys [dict get $result figures]]
    if {[llength $names]} {
        lappend problems "the log still prints {$names}"
    }
    return $problems
}

# Run parts whose loop gain never crosses 0 dB in the sweep
foreach {name unit} {crossing-above 5e9 crossing-below 100} {
    set results($name) [run $name $unit $correct]
    tcltest::test calibration-$name "a loop gain that stays [lindex [split $name -] 1] 0 dB stops the run" -body {
        join [refused $name $results($name) {^Error: calibration: }] \n
    } -result ""
}

# Run with a ROOT that holds no calibration file
set empty [file join $scratch empty]
file mkdir $empty
set results(missing) [run missing $target $correct $empty]

tcltest::test calibration-missing {a missing calibration file stops ngspice} -body {
    join [refused missing $results(missing) {include file .*xschem/bench/calibration\.spice}] \n
} -result ""

file delete -force $scratch
tcltest::cleanupTests
