# Op-amp bench measurements on stand-ins
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools process_params.tcl]
source [file join $root tools trim_report.tcl]
set ::env(PDK) ihp-sg13g2
set ::env(ROOT) $root
set benches [file join $root build benches]
set cases [file join $root tests cases opamp_benches]
set scratch [exec mktemp -d -t winds-opamp-benches.XXXXXX]
set pi [expr {acos(-1.0)}]
set vdd 3.3
set cload 5e-12

# Write a run deck the way sign-off does
#
# The bench's own title line gives way to a new title, the parameters and the
# stand-in. Every other line of the generated deck is kept as it is.
proc deck {path title standin parameters {models {}}} {
    if {![file isfile $path]} {
        error "$path is missing; run `make netlists` with PDK=ihp-sg13g2 first"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set header [list "* $title" {*}$models ".option seed=1" ".param vdd=$::vdd cload=$::cload"]
    foreach {name value} $parameters {
        lappend header ".param $name=[format %.12g $value]"
    }
    lappend header ".include $standin"
    return [join [concat $header [lrange $lines 1 end]] \n]
}

# Run a bench on a stand-in and read its name = value lines
#
# A line whose value is empty or no number goes to the list of unread lines,
# so a void figure can never pass as a number. A name printed more than once
# keeps its last value in figures and every value in order in every. ngspice
# only warns about an initial condition on a missing node, and sign-off voids
# such a run, so the warning stops the run here too.
proc run {name bench standin {parameters {}} {benchfolder ""} {models {}}} {
    global scratch benches cases
    if {$benchfolder eq ""} {
        set benchfolder $benches
    }
    if {[file pathtype $standin] ne "absolute"} {
        set standin [file join $cases $standin.spice]
    }
    set folder [file join $scratch $name]
    puts "opamp_benches: simulating $name ($bench bench, [file tail $standin])"
    set status [catch {
        set text [deck [file join $benchfolder $bench.spice] "$bench bench, $name" \
            $standin $parameters $models]
        winds::process::simulate $folder $text
    } message]
    set log ""
    if {![catch {open [file join $folder ngspice.log]} channel]} {
        set log [read $channel]
        close $channel
    }
    if {!$status && [regexp -line {^Warning : IC on non-existent node.*$} $log warning]} {
        set status 1
        set message "ngspice ignored an initial condition: $warning"
    }
    set figures [dict create]
    set every [dict create]
    set unread {}
    foreach line [split $log \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $line -> key value]} {
            continue
        }
        set value [string trim $value]
        if {[string is double -strict $value]} {
            dict set figures $key $value
            dict lappend every $key $value
        } else {
            lappend unread [string trim $line]
        }
    }
    if {$status} {
        puts "opamp_benches: $name stopped: $message"
    }
    return [dict create status $status message $message log $log figures $figures every $every unread $unread]
}

# Compare one figure of a good run with its hand value
proc near {name result key hand tolerance} {
    if {[dict get $result status]} {
        return "$name: the run failed: [dict get $result message]"
    }
    if {[llength [dict get $result unread]]} {
        return "$name: the log holds lines without a number: [join [dict get $result unread] {; }]"
    }
    if {![dict exists $result figures $key]} {
        return "$name: the log prints no $key"
    }
    set value [dict get $result figures $key]
    puts [format "opamp_benches: %s %s = %.6g, hand %.6g, allowed %g" $name $key $value $hand $tolerance]
    if {abs($value - $hand) > $tolerance} {
        return [format "%s: %s is %.6g, not %.6g within %g" $name $key $value $hand $tolerance]
    }
    return ""
}

# Compare every value printed under one name, in order, with its hand value
proc each {name result key hands tolerance} {
    if {[dict get $result status]} {
        return "$name: the run failed: [dict get $result message]"
    }
    if {[llength [dict get $result unread]]} {
        return "$name: the log holds lines without a number: [join [dict get $result unread] {; }]"
    }
    set values {}
    if {[dict exists $result every $key]} {
        set values [dict get $result every $key]
    }
    if {[llength $values] != [llength $hands]} {
        return "$name: the log prints $key [llength $values] times, not [llength $hands]"
    }
    set problems {}
    foreach value $values hand $hands {
        puts [format "opamp_benches: %s %s = %.6g, hand %.6g, allowed %g" $name $key $value $hand $tolerance]
        if {abs($value - $hand) > $tolerance} {
            lappend problems [format "%s: %s is %.6g, not %.6g within %g" $name $key $value $hand $tolerance]
        }
    }
    return [join $problems \n]
}

# Find the 0 dB crossing of two poles by hand
proc crossing {gain pole1 pole2} {
    set a [expr {1.0 / ($pole1 * $pole1 * $pole2 * $pole2)}]
    set b [expr {1.0 / ($pole1 * $pole1) + 1.0 / ($pole2 * $pole2)}]
    set c [expr {1.0 - $gain * $gain}]
    return [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
}

# Work out the loop figures of the two-pole stand-in
#
# gm is 16 gm8/(8 + code) into R1 || C1, and the buffer drives the load through
# Rout, so the poles sit at 1/(2 pi R1 C1) and 1/(2 pi Rout Cload). The code is
# 16 (GBW(8)/25 MHz)^(1/p) - 8 with p = cal_power of the calibration file.
set loop {rbias 16.5e3 gm8 250e-6 r1 50e6 c1 1e-12 rout 800}
set power [dict get [winds::sizing::calibration_law [file join $root xschem bench calibration.spice]] power]
dict with loop {
    set pole1 [expr {1.0 / (2.0 * $pi * $r1 * $c1)}]
    set pole2 [expr {1.0 / (2.0 * $pi * $rout * $cload)}]
    set gbw8 [crossing [expr {$gm8 * $r1}] $pole1 $pole2]
    set computed [expr {16.0 * pow($gbw8 / 25e6, 1.0 / $power) - 8}]
    set code [expr {max(0, min(15, int(floor($computed + 0.5))))}]
    set gain [expr {16.0 * $gm8 / (8 + $code) * $r1}]
    set gbw [crossing $gain $pole1 $pole2]
    set hand [dict create \
        idd_ua [expr {$vdd / $rbias * 1e6}] \
        gain_db [expr {20.0 * log10($gain) - 10.0 * log10((1.0 + pow(1.0 / $pole1, 2)) * (1.0 + pow(1.0 / $pole2, 2)))}] \
        gbw_mhz [expr {$gbw / 1e6}] \
        pm_deg [expr {180.0 - 180.0 / $pi * (atan($gbw / $pole1) + atan($gbw / $pole2))}] \
        trim_code $code \
        gbw8_mhz [expr {$gbw8 / 1e6}]]
}
puts [format "opamp_benches: loop by hand: poles %.5g kHz and %.5g MHz, GBW(8) %.5g MHz, computed code %.3f, code %d" \
    [expr {$pole1 / 1e3}] [expr {$pole2 / 1e6}] [expr {$gbw8 / 1e6}] $computed $code]
set results(loop) [run loop loop loop $loop]

foreach {key tolerance about} {
    idd_ua 0.01 "the bias resistor's current"
    gain_db 0.1 "the loop gain at 1 Hz within 0.1 dB"
    gbw_mhz 1% "the 0 dB crossing within 1%"
    pm_deg 1.0 "the phase margin within 1 degree"
    trim_code 0 "the code that the calibration must pick"
    gbw8_mhz 1% "the crossing at code 8 within 1%"
} {
    set value [dict get $hand $key]
    if {[string match *% $tolerance]} {
        set tolerance [expr {[string trimright $tolerance %] / 100.0 * $value}]
    }
    tcltest::test opamp_benches-loop-$key "loop prints $about" -body {
        near loop $results(loop) $key $value $tolerance
    } -result ""
}

# Slew a clamped output current into Cint + Cload, in both orders
foreach {name up down} {
    slew-rise-faster 180e-6 120e-6
    slew-fall-faster 120e-6 180e-6
} {
    set cint 1e-12
    set results($name) [run $name slew slew [list slew_up $up slew_down $down slew_cint $cint]]
    set rise [expr {$up / ($cint + $cload) / 1e6}]
    set fall [expr {$down / ($cint + $cload) / 1e6}]
    puts [format "opamp_benches: %s by hand: %g uA and %g uA into %g pF give %.5g and %.5g V/us" \
        $name [expr {$up * 1e6}] [expr {$down * 1e6}] [expr {($cint + $cload) * 1e12}] $rise $fall]

    tcltest::test opamp_benches-$name-rise "$name prints the rising rate I/C within 2%" -body {
        near $name $results($name) sr_rise_vus $rise [expr {0.02 * $rise}]
    } -result ""

    tcltest::test opamp_benches-$name-fall "$name prints the falling rate I/C within 2%" -body {
        near $name $results($name) sr_fall_vus $fall [expr {0.02 * $fall}]
    } -result ""

    tcltest::test opamp_benches-$name-smaller "$name reports the smaller rate as sr_vus" -body {
        set smaller [expr {min($rise, $fall)}]
        set problem [near $name $results($name) sr_vus $smaller [expr {0.02 * $smaller}]]
        if {$problem eq ""} {
            set figures [dict get $results($name) figures]
            set least [expr {min([dict get $figures sr_rise_vus], [dict get $figures sr_fall_vus])}]
            if {[dict get $figures sr_vus] != $least} {
                set problem "$name: sr_vus is [dict get $figures sr_vus], not the smaller printed rate $least"
            }
        }
        set problem
    } -result ""

    # Check the clamp to code 15, because gm/(2 pi C) lies far above 25 MHz
    tcltest::test opamp_benches-$name-trim "$name applies the clamped code 15" -body {
        near $name $results($name) trim_code 15 0
    } -result ""
}

# Read the offset in unity gain
#
# The hand value keeps the follower's gain error of -Vcm/(1 + A), which is
# 1.65 uV here.
foreach {name offset} {offset-positive 2.5e-3 offset-negative -2.5e-3} {
    set gain 1e6
    set results($name) [run $name offset offset [list offset $offset offset_gain $gain]]
    set vos [expr {1000.0 * ($gain * $offset - $vdd / 2.0) / (1.0 + $gain)}]

    tcltest::test opamp_benches-$name "$name prints [format %g [expr {$offset * 1e3}]] mV within 0.01 mV" -body {
        set problem [near $name $results($name) vos_mv $vos 0.01]
        if {$problem eq "" && [dict get $results($name) figures vos_mv] * $offset <= 0} {
            set problem "$name: vos_mv has the wrong sign"
        }
        set problem
    } -result ""
}

# Settle the supply current with the time constant tau after the ramp
#
# Each tau is chosen for a shortfall just inside or just outside the row's 5%,
# and the hand value is 100 exp(-20 us/tau). The stand-in charges with the
# same tau from the end of the ramp and from the release at full VDD, so the
# bench prints settle_error_pct twice with one hand value, the ramp first.
set bias 200e-6
foreach tramp {1e-6 100e-6} {
    set label [format %gu [expr {$tramp * 1e6}]]
    foreach percent {4.9 5.1} {
        set name startup-$percent-$label
        set tau [expr {20e-6 / log(100.0 / $percent)}]
        set settle [expr {100.0 * exp(-20e-6 / $tau)}]
        set results($name) [run $name startup startup [list tramp $tramp bias_current $bias settle_tau $tau]]

        tcltest::test opamp_benches-$name-op "$name reads the operating point of [format %g [expr {$bias * 1e6}]] uA" -body {
            near $name $results($name) idd_op_ua [expr {$bias * 1e6}] 0.01
        } -result ""

        tcltest::test opamp_benches-$name "$name prints [format %.4f $settle]% within 0.05 points for the ramp and the release" -body {
            set problem [each $name $results($name) settle_error_pct [list $settle $settle] 0.05]
            if {$problem eq ""} {
                foreach value [dict get $results($name) every settle_error_pct] {
                    if {($value > 5) != ($settle > 5)} {
                        set problem "$name: settle_error_pct $value lands on the wrong side of 5%"
                    }
                }
            }
            set problem
        } -result ""

        tcltest::test opamp_benches-$name-release "$name prints the release's own error and current" -body {
            set problem [near $name $results($name) release_error_pct $settle 0.05]
            if {$problem eq ""} {
                set problem [near $name $results($name) idd_release_ua [expr {$bias * 1e6 * (1.0 - $settle / 100.0)}] 0.1]
            }
            set problem
        } -result ""
    }

    # Check that a bias which never starts reads 100% in both cases
    set name startup-dead-$label
    set results($name) [run $name startup startup_dead [list tramp $tramp]]

    tcltest::test opamp_benches-$name "a bias that never starts prints 100% after the $label ramp and after the release" -body {
        set problem [near $name $results($name) idd_op_ua 200 0.01]
        if {$problem eq ""} {
            set problem [each $name $results($name) settle_error_pct {100 100} 0.05]
        }
        if {$problem eq ""} {
            set problem [near $name $results($name) release_error_pct 100 0.05]
        }
        set problem
    } -result ""

    # Check that a bias which starts only during the ramp fails the release
    set name startup-cut-$label
    set results($name) [run $name startup startup_cut [list tramp $tramp]]

    tcltest::test opamp_benches-$name "a bias that starts only while VDD ramps prints 0% after the $label ramp and 100% after the release" -body {
        set problem [near $name $results($name) idd_op_ua 200 0.01]
        if {$problem eq ""} {
            set problem [each $name $results($name) settle_error_pct {0 100} 0.05]
        }
        if {$problem eq ""} {
            set problem [near $name $results($name) idd_release_ua 0 0.01]
        }
        set problem
    } -result ""
}

# Release the gates from 0 V, a deliberate test bug applied to a copy
#
# A PMOS gate 1.5 V below VDD starts the dead stand-in, so it tells whether
# the bench holds p1 and p2 at VDD.
set name startup-gates-low
set planted [file join $scratch planted]
file mkdir $planted
set results($name) [dict create status 1 message "the planted bug did not apply" log "" figures {} every {} unread {}]
if {[catch {
    file copy -force [file join $benches startup.spice] [file join $planted startup.spice]
    exec patch -s [file join $planted startup.spice] [file join $cases startup_gates_low.patch]
} message]} {
    puts "opamp_benches: $name: the planted bug did not apply: $message"
} else {
    set results($name) [run $name startup startup_dead {tramp 1e-6} $planted]
}

tcltest::test opamp_benches-$name "gates released from 0 V start the dead stand-in, so the release reads 0%" -body {
    set problem [near $name $results($name) release_error_pct 0 0.05]
    if {$problem eq ""} {
        set problem [each $name $results($name) settle_error_pct {100 0} 0.05]
    }
    set problem
} -result ""

# Compare the release on the schematic with a second deck's operating point
#
# The bench runs at tt with the kit's models as sign-off loads them. The
# second deck holds the same sources and finds only the operating point.
proc models {corner} {
    set folder [file join [winds::process::kit] libs.tech ngspice models]
    set process [dict get $corner process]
    return [list \
        ".lib [file join $folder cornerMOSlv.lib] mos_$process" \
        ".lib [file join $folder cornerMOShv.lib] mos_$process" \
        ".lib [file join $folder cornerRES.lib] res_[dict get $corner res]" \
        ".lib [file join $folder cornerCAP.lib] cap_[dict get $corner cap]" \
        ".lib [file join $folder cornerHBT.lib] hbt_typ" \
        ".lib [file join $folder cornerDIO.lib] dio_$process" \
        ".include [file join $folder sg13g2_bondpad.lib]" \
        ".temp [dict get $corner temp]"]
}

proc operating_point {folder corner netlist} {
    set lines [list "* Operating point of winds_opamp in the start-up bench's sources" \
        {*}[models $corner] ".include $netlist" \
        "xdut vdd 0 inp inn out 0 0 0 vdd winds_opamp" \
        "Vdd vdd 0 [dict get $corner vdd]" \
        "Ecm inp 0 vdd 0 0.5" \
        "Vfeedback inn out 0" \
        "Cload out 0 $::cload" \
        ".control" "set num_threads=1" "op" \
        "let idd_ua = -i(vdd)*1e6" \
        "echo \$&idd_ua > op.txt" ".endc" ".end"]
    winds::process::simulate $folder [join $lines \n]
    return [winds::process::columns [file join $folder op.txt] 1]
}

set netlist [file join $root build netlist winds_opamp.spice]
set tt [dict get [winds::process::corners [file join $root signoff opamp.limits.toml]] tt]
set name startup-schematic
if {![file isfile $netlist]} {
    set results($name) [dict create status 1 message "no netlist $netlist; run make netlists" log "" figures {} every {} unread {}]
} elseif {[dict get $tt vdd] != $vdd} {
    set results($name) [dict create status 1 message "tt runs at [dict get $tt vdd] V, not $vdd V" log "" figures {} every {} unread {}]
} else {
    set results($name) [run $name startup $netlist {tramp 1e-6} "" [models $tt]]
}
puts "opamp_benches: simulating the operating point of the schematic at tt"
set status [catch {operating_point [file join $scratch operating-point] $tt $netlist} idd_op2]
if {$status} {
    puts "opamp_benches: the operating point stopped: $idd_op2"
} else {
    puts [format "opamp_benches: second deck's operating point %.6g uA" $idd_op2]
}

tcltest::test opamp_benches-$name-op "the bench's operating point on the schematic matches a second deck within 0.01%" -body {
    if {$status} {
        return "the second deck failed: $idd_op2"
    }
    near $name $results($name) idd_op_ua $idd_op2 [expr {1e-4 * $idd_op2}]
} -result ""

tcltest::test opamp_benches-$name-release "the schematic settles 20 us after the release to a second deck's operating point within 0.1%" -body {
    if {$status} {
        return "the second deck failed: $idd_op2"
    }
    set problem [near $name $results($name) idd_release_ua $idd_op2 [expr {1e-3 * $idd_op2}]]
    if {$problem eq ""} {
        set hand [expr {abs([dict get $results($name) figures idd_release_ua] / $idd_op2 - 1.0) * 100.0}]
        set problem [near $name $results($name) release_error_pct $hand 0.01]
    }
    set problem
} -result ""

# Check that a run stopped and printed none of the named figures
proc void {name result pattern keys} {
    set problems {}
    set lines [split [dict get $result log] \n]
    set reason [lsearch -inline -regexp $lines $pattern]
    puts "opamp_benches: $name log: [expr {$reason eq "" ? "no line matching '$pattern'" : [string trim $reason]}]"
    if {![dict get $result status]} {
        lappend problems "$name: the run finished without an error"
    }
    if {$reason eq ""} {
        lappend problems "$name: the log holds no line matching '$pattern'"
    }
    foreach key $keys {
        if {[dict exists $result figures $key]} {
            lappend problems "$name: the log still prints $key = [dict get $result figures $key]"
        }
    }
    return [join $problems \n]
}

# Run a stand-in whose loop gain stays below 0 dB
set results(loop-flat) [run loop-flat loop loop_flat]

tcltest::test opamp_benches-loop-flat "a loop gain below 0 dB stops the loop bench in the calibration" -body {
    void loop-flat $results(loop-flat) {^Error: calibration: } {gain_db gbw_hz gbw_mhz pm_deg trim_code}
} -result ""

# Run a stand-in whose output stops short of the slew thresholds
set results(slew-clipped) [run slew-clipped slew slew_clipped]

tcltest::test opamp_benches-slew-clipped "a clipped output fails the edge measures and prints no slew rate" -body {
    void slew-clipped $results(slew-clipped) {meas tran rise_start .* failed} {sr_rise_vus sr_fall_vus sr_vus}
} -result ""

# Run a stand-in whose bias runs while its gates are held off
set results(startup-unheld) [run startup-unheld startup startup_unheld {tramp 1e-6}]

tcltest::test opamp_benches-startup-unheld "a bias that runs at the release stops the start-up bench" -body {
    void startup-unheld $results(startup-unheld) {^Error: startup: } {idd_held_ua idd_release_ua release_error_pct}
} -result ""

# Run a stand-in without node nb
set results(startup-no-nb) [run startup-no-nb startup startup_no_nb {tramp 1e-6}]

tcltest::test opamp_benches-startup-no-nb "an initial condition on a missing node stops the start-up bench" -body {
    void startup-no-nb $results(startup-no-nb) {IC on non-existent node - xdut.nb} {idd_held_ua idd_release_ua release_error_pct}
} -result ""

# Run against a bench folder without decks
set empty [file join $scratch empty]
file mkdir $empty
set results(missing) [run missing loop loop $loop $empty]

tcltest::test opamp_benches-missing "a missing bench deck stops the runner and names make netlists" -body {
    set result $results(missing)
    expr {[dict get $result status] && [string match "*loop.spice is missing*make netlists*" [dict get $result message]]}
} -result 1

file delete -force $scratch
tcltest::cleanupTests
