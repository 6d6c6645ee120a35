# Hand sizing tests
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root winds sizing.tcl]

set paper {
    kn 343.2e-6 kp 70.4e-6 cl 10e-12 cc 2.3e-12 sr 50e6 gbw 120e6
    vdd 1.65 vss -1.65 vin_max 1.3 vin_min -0.8
    vtp_max 0.42 vtn_min 0.42 vtn_max 0.57
}
set inputs [winds::sizing::inputs]
set process [winds::sizing::process]

# Relative distance, in percent
proc off {value reference} {
    return [expr {abs($value - $reference) / abs($reference) * 100.0}]
}

proc within {value reference percent} {
    set distance [off $value $reference]
    if {$distance <= $percent} {
        return ok
    }
    return [format "%.6g is %.2f%% from %.6g" $value $distance $reference]
}

# Error message of a call, or ok
proc refused {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# Copy of a dictionary with one nested value set
proc changed {dictionary args} {
    dict set dictionary {*}$args
    return $dictionary
}

# Process with one length entry copied under another
proc copy_length {process type from to} {
    foreach corner [dict keys $process] {
        if {$corner ne "mismatch"} {
            dict set process $corner $type $to [dict get $process $corner $type $from]
        }
    }
    return $process
}

puts "sizing: worked example"
set example [winds::sizing::example $paper]

tcltest::test sizing-example-i5 {the example gives I5 = 115 uA} -body {
    expr {abs([dict get $example i5] - 115e-6) < 1e-15}
} -result 1

tcltest::test sizing-example-i6 {the example gives I6 within 3% of 2.9 mA} -body {
    within [dict get $example i6] 2.9e-3 3
} -result ok

tcltest::test sizing-example-wl8 {the example gives (W/L)8 within 3% of 132} -body {
    within [dict get $example wl8] 132 3
} -result ok

tcltest::test sizing-example-printed {gm1, (W/L)3,4, gm6, gm4 and (W/L)6 lie within 3% of the print} -body {
    set result {}
    foreach {key printed} {gm1 1.7e-3 wl3 14 gm6 17e-3 gm4 0.337e-3 wl6 706.23} {
        lappend result $key [within [dict get $example $key] $printed 3]
    }
    set result
} -result {gm1 ok wl3 ok gm6 ok gm4 ok wl6 ok}

tcltest::test sizing-example-load-rounded {step 4 gives 13.33 and the load is rounded up to 14} -body {
    list [within [dict get $example wl3_exact] 13.335 0.1] [dict get $example wl3]
} -result {ok 14.0}

tcltest::test sizing-table-one {with Table I's 100 MHz the steps give I6 near 2.47 mA and (W/L)8 near 112} -body {
    set table [winds::sizing::example [dict replace $paper gbw 100e6]]
    list [within [dict get $table i6] 2.47e-3 3] [within [dict get $table wl8] 112 3]
} -result {ok ok}

puts "sizing: steps fed the printed inputs"

tcltest::test sizing-step3-printed {step 3 from the printed gm1 of 1.7 mS gives (W/L)1 = 73.22} -body {
    set gbw [expr {1.7e-3 / (2 * acos(-1) * 2.3e-12)}]
    within [dict get [winds::sizing::step3 $gbw 2.3e-12 343.2e-6 115e-6] wl1] 73.22 0.1
} -result ok

tcltest::test sizing-step5-hand {step 5 from the printed (W/L)1 matches a hand calculation} -body {
    # Vov1 = sqrt(115 / (343.2 x 73.22)) = 0.067649, VDS5 = 0.85 - 0.067649 - 0.57
    set step [winds::sizing::step5 115e-6 343.2e-6 73.22 -0.8 -1.65 0.57]
    list [within [dict get $step vds5] 0.212351 0.01] [within [dict get $step wl5] 14.8618 0.01]
} -result {ok ok}

tcltest::test sizing-step6-printed {step 6 from the printed gm1 and (W/L)4 gives (W/L)6 near 706.23} -body {
    within [dict get [winds::sizing::step6 1.7e-3 10 70.4e-6 14 115e-6] wl6] 706.23 3
} -result ok

tcltest::test sizing-step7-printed {step 7 from the printed gm6 and (W/L)6 gives 2.9 mA} -body {
    within [winds::sizing::step7 17e-3 70.4e-6 706.23] 2.9e-3 3
} -result ok

tcltest::test sizing-step8-printed {step 8 from the printed (W/L)5 and currents gives 484.67} -body {
    within [winds::sizing::step8 19.22 2.9e-3 115e-6] 484.67 3
} -result ok

tcltest::test sizing-step9-printed {step 9 from the printed (W/L)6 gives 132} -body {
    within [winds::sizing::step9 706.23 10e-12 2.3e-12] 132 3
} -result ok

puts "sizing: constant-gm bias"

tcltest::test sizing-bias-hand {gm17 = 1/R at 4:1, against a hand calculation} -body {
    # I = 2 (1 - 1/2)^2 / (100u x 5 x 10k^2) = 10 uA, and VGS17 - VGS16 = 0.2 - 0.1 V = I R
    set bias [winds::sizing::bias 100e-6 5 10e3]
    set current [dict get $bias current]
    set step [expr {sqrt(2 * $current / (100e-6 * 5)) - sqrt(2 * $current / (100e-6 * 20))}]
    list [within $current 10e-6 1e-6] [within [expr {[dict get $bias gm17] * 10e3}] 1 1e-6] \
        [within $step [expr {$current * 10e3}] 1e-6]
} -result {ok ok ok}

tcltest::test sizing-bias-ratio {another ratio gives gm17 = (2/R)(1 - 1/sqrt(ratio))} -body {
    set bias [winds::sizing::bias 100e-6 5 10e3 9]
    within [expr {[dict get $bias gm17] * 10e3}] [expr {4.0 / 3.0}] 1e-6
} -result ok

tcltest::test sizing-bias-resistor {the resistor for 10 uA is 10 kohm} -body {
    within [winds::sizing::resistor 100e-6 5 10e-6] 10e3 1e-6
} -result ok

tcltest::test sizing-bias-equal {equal sizes of M16 and M17 are refused} -body {
    refused {winds::sizing::bias 100e-6 5 10e3 1}
} -match glob -result {*must be wider*}

tcltest::test sizing-bias-just-wider {M16 just wider than M17 is taken} -body {
    refused {winds::sizing::bias 100e-6 5 10e3 1.0001}
} -result ok

puts "sizing: bad input"

tcltest::test sizing-missing {a missing input is named} -body {
    refused {winds::sizing::example [dict remove $paper kn]}
} -result {winds::sizing: missing input 'kn'}

foreach {name text} {suffix 2.3p letters abc comma 1,5 empty {} nan NaN infinite Inf} {
    tcltest::test sizing-garbled-$name "a garbled Cc ('$text') is refused" -body {
        refused {winds::sizing::example [dict replace $paper cc $text]}
    } -match glob -result {*input 'cc' is not a number*}
}

tcltest::test sizing-leading-zero {a leading zero is read as decimal, not octal} -body {
    within [dict get [winds::sizing::example [dict replace $paper sr 050e6]] i5] 115e-6 1e-9
} -result ok

tcltest::test sizing-zero-load {a zero load is refused} -body {
    refused {winds::sizing::example [dict replace $paper cl 0]}
} -result {winds::sizing: input 'cl' must be above zero, not 0}

tcltest::test sizing-negative-load {a negative load is refused} -body {
    refused {winds::sizing::example [dict replace $paper cl -10e-12]}
} -result {winds::sizing: input 'cl' must be above zero, not -10e-12}

tcltest::test sizing-own-zero-load {a zero load of the own design is refused} -body {
    refused {winds::sizing::design [dict replace $inputs cl 0] $process}
} -result {winds::sizing: input 'cl' must be above zero, not 0}

tcltest::test sizing-own-missing-length {a missing device length is named} -body {
    refused {winds::sizing::design [changed $inputs length [dict remove [dict get $inputs length] m6]] $process}
} -result {winds::sizing: missing input 'm6'}

tcltest::test sizing-own-no-length {a length without process parameters is refused} -body {
    refused {winds::sizing::design [changed $inputs length m6 0.7] $process}
} -match glob -result {*no pmos parameters at L = 0.7 um*}

tcltest::test sizing-own-no-tt {process parameters without tt are refused} -body {
    refused {winds::sizing::design $inputs [dict remove $process tt]}
} -match glob -result {*no tt corner*}

tcltest::test sizing-own-no-mismatch {process parameters without mismatch are refused} -body {
    refused {winds::sizing::design $inputs [dict remove $process mismatch]}
} -match glob -result {*no mismatch*}

tcltest::test sizing-own-garbled-process {a garbled K is refused} -body {
    refused {winds::sizing::design $inputs [changed $process ss_hot nmos 1 k 5.5e-5x]}
} -match glob -result {*input 'k' is not a number*}

tcltest::test sizing-own-leading-zero {a process value with a leading zero is read as decimal} -body {
    set decimal $process
    set zero $process
    foreach corner {tt ss_hot ff_cold} {
        dict set decimal $corner vdd 10
        dict set zero $corner vdd 010
    }
    set decimal [winds::sizing::design [dict replace $inputs idd 1] $decimal]
    set zero [winds::sizing::design [dict replace $inputs idd 1] $zero]
    expr {[dict get $zero wl3_min] == [dict get $decimal wl3_min]}
} -result 1

tcltest::test sizing-own-missing-parameter {a missing lambda is named} -body {
    refused {winds::sizing::design $inputs [changed $process ff_cold pmos 0.5 [dict remove [dict get $process ff_cold pmos 0.5] lambda]]}
} -match glob -result {*ff_cold have no lambda*}

tcltest::test sizing-process-missing {a missing process file is named} -body {
    set saved $winds::sizing::here
    set winds::sizing::here [file join $root nowhere]
    set result [refused {winds::sizing::process}]
    set winds::sizing::here $saved
    set result
} -match glob -result {*no */nowhere/process.tcl*}

puts "sizing: limits"

foreach {name cc expected} {below 2.1999e-12 refused at 2.2e-12 refused above 2.2001e-12 ok} {
    tcltest::test sizing-cc-$name "Cc $name 0.22 CL is $expected" -body {
        set result [refused {winds::sizing::example [dict replace $paper cc $cc]}]
        expr {$result eq "ok" ? "ok" : [string match "*step 1*must be above 0.22 CL*" $result] ? "refused" : $result}
    } -result $expected
}

foreach {name vin expected} {past 1.651 refused inside 1.649 ok} {
    tcltest::test sizing-headroom-$name "an input 1 mV $name the load's headroom is $expected" -body {
        set result [refused {winds::sizing::example [dict replace $paper vin_max $vin]}]
        expr {$result eq "ok" ? "ok" : [string match "*step 4: no overdrive*" $result] ? "refused" : $result}
    } -result $expected
}

foreach {name delta expected} {past -0.001 refused inside 0.001 ok} {
    tcltest::test sizing-tail-$name "an input 1 mV $name the tail's saturation is $expected" -body {
        set vin [expr {-1.65 + 0.57 + 0.0676489 + $delta}]
        set result [refused {winds::sizing::step5 115e-6 343.2e-6 73.22 $vin -1.65 0.57}]
        expr {$result eq "ok" ? "ok" : [string match "*step 5: no saturation*" $result] ? "refused" : $result}
    } -result $expected
}

puts "sizing: own design"
set start [clock microseconds]
set own [winds::sizing::design $inputs $process]
puts [format "sizing: own design sized in %.1f ms" [expr {([clock microseconds] - $start) / 1000.0}]]

tcltest::test sizing-own-corners {every corner holds slew, supply current, phase margin and gain} -body {
    set result {}
    foreach corner {tt ss_hot ff_cold} {
        set values [dict get $own corner $corner]
        lappend result $corner [expr {
            min([dict get $values sr_rise], [dict get $values sr_fall]) >= 20e6
            && [dict get $values idd] <= 600e-6
            && [dict get $values pm] >= 60
            && [dict get $values gain] >= 66}]
    }
    set result
} -result {tt 1 ss_hot 1 ff_cold 1}

tcltest::test sizing-own-scale-hand {the ss_hot scale is 1.1^2 Kn(tt)/Kn(ss_hot) from the process table} -body {
    set length [format %g [dict get $inputs length m1]]
    set hand [expr {1.21 * [dict get $process tt nmos $length k] / [dict get $process ss_hot nmos $length k]}]
    within [dict get $own corner ss_hot scale] $hand 1e-6
} -result ok

tcltest::test sizing-own-bias {gm17 R = 1 and the R(M8) gm6 = 1 + CL/Cc at tt} -body {
    list [within [expr {[dict get $own bias gm17] * [dict get $own bias r]}] 1 1e-6] \
        [within [expr {[dict get $own corner tt rz] * [dict get $own corner tt gm6]}] [expr {1 + 5.0 / 1.2}] 1e-6]
} -result {ok ok}

tcltest::test sizing-own-order {the worst corner is picked whatever the order of the corners} -body {
    set reordered [dict create]
    foreach corner [lreverse [dict keys $process]] {
        dict set reordered $corner [dict get $process $corner]
    }
    set again [winds::sizing::design $inputs $reordered]
    set result {}
    foreach key {i5 i6 wl3 wl5} {
        lappend result $key [expr {[dict get $again $key] == [dict get $own $key]}]
    }
    set result
} -result {i5 1 i6 1 wl3 1 wl5 1}

tcltest::test sizing-own-swapped-corners {swapping the two extreme corners' parameters moves the pick with them} -body {
    set swapped $process
    dict set swapped ss_hot [dict get $process ff_cold]
    dict set swapped ff_cold [dict get $process ss_hot]
    set again [winds::sizing::design [dict replace $inputs idd 1] $swapped]
    list [expr {[dict get $again i5] == [dict get $own i5]}] [expr {[dict get $again corner ss_hot scale] == [dict get $own corner ff_cold scale]}]
} -result {1 1}

tcltest::test sizing-phase-hand {the phase margin of one pole at 2.2 GBW is 65.56 deg} -body {
    within [winds::sizing::phase_margin 1.0 {2.2} {}] 65.556 0.01
} -result ok

tcltest::test sizing-phase-zero {a zero at the pole's frequency cancels it} -body {
    within [winds::sizing::phase_margin 1.0 {2.2 5.0} {5.0}] 65.556 0.01
} -result ok

tcltest::test sizing-second-pole-hand {the second pole matches a hand calculation} -body {
    # gm6 Cc / (C1 (CL + Cc) + CL Cc) = 1e-15 / 6.2e-24 rad/s = 25.67 MHz
    lassign [winds::sizing::singularities 1e-3 1e-12 5e-12 0.2e-12 2e3 1e-4 0.1e-12] poles zeros
    within [lindex $poles 0] 25.67e6 0.1
} -result ok

tcltest::test sizing-zero-sides {the nulling zero moves from the right to the left half-plane with R(M8)} -body {
    # gm6 / (2 pi Cc) = 159.15 MHz for R = 0 and for R = 2/gm6
    set result {}
    foreach resistance {0 1e3 2e3} {
        lassign [winds::sizing::singularities 1e-3 1e-12 5e-12 0.2e-12 $resistance 1e-4 0.1e-12] poles zeros
        lappend result [llength $poles] [llength $zeros]
        if {$resistance == 0} {
            lappend result [within [lindex $poles 3] 159.15e6 0.01]
        } elseif {$resistance == 2e3} {
            lappend result [within [lindex $zeros 1] 159.15e6 0.01]
        }
    }
    set result
} -result {4 1 ok 3 1 3 2 ok}

foreach {name factor expected} {past 0.999 refused inside 1.001 ok} {
    tcltest::test sizing-idd-$name "a supply limit just $name the ss_hot current is $expected" -body {
        set result [refused {winds::sizing::design [dict replace $inputs idd [expr {[dict get $own corner ss_hot idd] * $factor}]] $process}]
        expr {$result eq "ok" ? "ok" : [string match "*supply current*at ss_hot is above*" $result] ? "refused" : $result}
    } -result $expected
}

foreach {name margin expected} {past 0.999 refused at 1.0 ok} {
    tcltest::test sizing-slew-$name "a slew margin of $margin is $expected" -body {
        set result [refused {winds::sizing::design [dict replace $inputs sr_margin $margin] $process}]
        expr {$result eq "ok" ? "ok" : [string match "*slew rate*at ff_cold is below*" $result] ? "refused" : $result}
    } -result $expected
}

set least_pm 180.0
set least_gain 1000.0
foreach corner {tt ss_hot ff_cold} {
    set least_pm [expr {min($least_pm, [dict get $own corner $corner pm])}]
    set least_gain [expr {min($least_gain, [dict get $own corner $corner gain])}]
}

foreach {name delta expected} {past 0.01 refused inside -0.01 ok} {
    tcltest::test sizing-pm-$name "a phase-margin target just $name the least margin is $expected" -body {
        set result [refused {winds::sizing::design [dict replace $inputs pm [expr {$least_pm + $delta}]] $process}]
        expr {$result eq "ok" ? "ok" : [string match "*phase margin*is below*" $result] ? "refused" : $result}
    } -result $expected

    tcltest::test sizing-gain-$name "a gain target just $name the least gain is $expected" -body {
        set result [refused {winds::sizing::design [dict replace $inputs gain [expr {$least_gain + $delta}]] $process}]
        expr {$result eq "ok" ? "ok" : [string match "*DC gain*is below*" $result] ? "refused" : $result}
    } -result $expected
}

foreach {name factor expected} {short 0.999 refused long 1.001 ok} {
    tcltest::test sizing-offset-$name "an input pair just $name for its offset area is $expected" -body {
        set length [format %g [expr {sqrt([dict get $own offset area1] / [dict get $own wl1]) * $factor}]]
        set trial [copy_length $process nmos [format %g [dict get $inputs length m1]] $length]
        set result [refused {winds::sizing::design [changed $inputs length m1 $length] $trial}]
        expr {$result eq "ok" ? "ok" : [string match "*offset step: M1 needs*" $result] ? "refused" : $result}
    } -result $expected
}

tcltest::test sizing-offset-plan {60 um2 and 13 um2 at gm4/gm1 = 0.545 give a 3 sigma of 4.8 mV} -body {
    # 3 sqrt(2 x 7^2 / 60 + 2 x 0.545^2 x 4.5^2 / 13) = 3 x 1.5996 mV
    set mismatch {nmos {vt 0.007 beta 0} pmos {vt 0.0045 beta 0}}
    within [winds::sizing::offset_sigma3 0.545 0.2 $mismatch 60 13] 4.799e-3 0.1
} -result ok

tcltest::test sizing-offset-input-only {with no load term the pair takes the whole variance} -body {
    # 2 x 7^2 / 1.6^2 = 38.28 um2
    set mismatch {nmos {vt 0.007 beta 0} pmos {vt 0.0045 beta 0}}
    set areas [winds::sizing::offset 4.8e-3 0 0.2 $mismatch]
    list [within [dict get $areas area1] 38.28 0.1] [dict get $areas area3]
} -result {ok 0.0}

tcltest::test sizing-offset-missing {a missing mismatch coefficient is named} -body {
    refused {winds::sizing::offset 4.8e-3 0.5 0.2 {nmos {vt 0.007 beta 0.005} pmos {vt 0.0045}}}
} -result {winds::sizing: missing mismatch coefficient pmos beta}

tcltest::test sizing-gain-hand {the tt gain matches a hand calculation from the process table} -body {
    set length [dict get $inputs length]
    foreach {name type key} {lambda1 nmos m1 lambda3 pmos m3 lambda6 pmos m6 lambda7 nmos m5} {
        set $name [dict get $process tt $type [format %g [dict get $length $key]] lambda]
    }
    set first [expr {[dict get $own gm1] / ([dict get $own i5] / 2 * ($lambda1 + $lambda3))}]
    set second [expr {[dict get $own gm6] / ([dict get $own i6] * ($lambda6 + $lambda7))}]
    within [dict get $own corner tt gain] [expr {20 * log10($first * $second)}] 1e-6
} -result ok

tcltest::test sizing-own-cc {a Cc below 0.22 CL is refused in the own design too} -body {
    refused {winds::sizing::design [dict replace $inputs cc 1.0999e-12] $process}
} -match glob -result {*step 1*}

# Bias-matching step
set match_areas {m5 16 m7 64 m9 4 m6 100 m8 16 m10 4 m11 4}
set match_mismatch {nmos {vt 0.007 beta 0} pmos {vt 0.0045 beta 0}}
set match_bias {gm_id 10 vov6 0.2 slope 1.5 zero 0.3 step 0.0625 power 0.7}

tcltest::test sizing-match-hand {the edges' spreads match a hand calculation} -body {
    # replica 10 x 7 mV x sqrt(1/4 + 1/64) = 3.6077%
    # overdrive 4.5 mV x sqrt(1/4 + 1/4 + 1/16 + 1/100) / 0.2 V = 1.7024%
    # code 0.7 ln(1.0625)/sqrt(12) = 1.2251%, gm1 sqrt(1.2251^2 + (0.3 x 3.9892)^2) = 1.7126%
    # rise 1.5 x 1.7126 = 2.5689%, mirror 10 x 7 mV x sqrt(1/16 + 1/64) = 1.9566%
    # fall sqrt(2.5689^2 + 1.9566^2) = 3.2291%
    set result [winds::sizing::bias_matching $match_areas $match_mismatch $match_bias]
    list [within [dict get $result replica_current] 0.036077 0.01] [within [dict get $result resistor] 0.039892 0.01] \
        [within [dict get $result gm1] 0.017126 0.01] [within [dict get $result rise] 0.025689 0.01] \
        [within [dict get $result terms mirror] 0.019566 0.01] [within [dict get $result fall] 0.032291 0.01]
} -result {ok ok ok ok ok ok}

tcltest::test sizing-match-beta {a current-factor coefficient adds to the mirror term} -body {
    # sqrt((10 x 7 mV)^2 (1/16 + 1/64) + 0.5%^2 (1/16 + 1/64)) = 1.9616%
    set mismatch {nmos {vt 0.007 beta 0.005} pmos {vt 0.0045 beta 0}}
    within [dict get [winds::sizing::bias_matching $match_areas $mismatch $match_bias] terms mirror] 0.019616 0.01
} -result ok

tcltest::test sizing-match-missing-coefficient {a missing mismatch coefficient is named} -body {
    refused {winds::sizing::bias_matching $match_areas {nmos {vt 0.007 beta 0} pmos {vt 0.0045}} $match_bias}
} -result {winds::sizing: missing mismatch coefficient pmos beta}

tcltest::test sizing-match-missing-area {a missing gate area is named} -body {
    refused {winds::sizing::bias_matching [dict remove $match_areas m9] $match_mismatch $match_bias}
} -result {winds::sizing: bias matching: missing gate area of M9}

tcltest::test sizing-match-missing-bias {a missing sensitivity is named} -body {
    refused {winds::sizing::bias_matching $match_areas $match_mismatch [dict remove $match_bias zero]}
} -result {winds::sizing: bias matching: missing 'zero'}

tcltest::test sizing-match-garbled {a garbled gm/Id is refused} -body {
    refused {winds::sizing::bias_matching $match_areas $match_mismatch [dict replace $match_bias gm_id 1O]}
} -result {winds::sizing: input 'gm_id' is not a number: '1O'}

tcltest::test sizing-match-zero-area {a gate area of zero is refused} -body {
    refused {winds::sizing::bias_matching [dict replace $match_areas m10 0] $match_mismatch $match_bias}
} -match glob -result {*must be above zero*}

# Find the length at which M7 against M5 equals the code term
#
# At a fixed W/L both gate areas grow with L squared, so the mirror term
# falls as 1/L and the code term stays, and the least length that the pick
# may take is the largest over the corners of L times mirror over code.
set critical 0.0
set reference [dict get $inputs length m5]
foreach corner {tt ss_hot ff_cold} {
    set step [winds::sizing::corner_matching $own $process $corner [winds::sizing::trim_power] "" $reference]
    set critical [expr {max($critical, $reference * [dict get $step terms mirror] / [dict get $step terms code])}]
}
puts [format "sizing: M7 against M5 meets the code step at L = %.4f um" $critical]

foreach {name factor expected} {short 0.999 refused long 1.001 ok} {
    tcltest::test sizing-match-length-$name "a bias length just $name of the code step's is $expected" -body {
        set length [format %.6f [expr {$critical * $factor}]]
        set result [refused {winds::sizing::design [dict replace $inputs bias_lengths [list $length]] $process}]
        expr {$result eq "ok" ? "ok" : [string match "*no length of*keeps M7 against M5 within the code step*" $result] ? "refused" : $result}
    } -result $expected
}

tcltest::test sizing-match-gm-id {gm/I at 0.1 V of overdrive and 27 C is 2/(0.1 + 2.6 kT/q)} -body {
    # 2/(0.1 + 2.6 x 25.865 mV) = 11.958 /V
    within [winds::sizing::gm_over_id 0.1 27] 11.958 0.01
} -result ok

tcltest::test sizing-match-power-limits {I follows gm to the power 1 at the weak-inversion limit and towards 2} -body {
    # a = 2.6 x 25.865 mV = 67.249 mV, so I/gm = 33.63 mV gives 1
    list [within [winds::sizing::current_power 33.63e-6 1e-3 27] 1.0 0.01] \
        [within [winds::sizing::current_power 1 1 27] [expr {4.0 / (2.0 + 0.067249)}] 0.01]
} -result {ok ok}

tcltest::test sizing-match-power-below {I/gm below the weak-inversion limit is refused} -body {
    refused {winds::sizing::current_power 30e-6 1e-3 27}
} -match glob -result {*below the weak-inversion limit*}

tcltest::test sizing-match-design {the own design picks a replica and a bias length and reports the margin at ff_cold} -body {
    set matching [dict get $own matching]
    list [expr {[dict get $matching replica] in [dict get $inputs replicas]}] \
        [expr {[dict get $matching length] in [dict get $inputs bias_lengths]}] \
        [expr {[dict get $matching need] > 1.0}] \
        [expr {[dict get $matching corner ff_cold terms mirror] <= [dict get $matching corner ff_cold terms code]}]
} -result {1 1 1 1}

tcltest::test sizing-match-orders {the picks do not depend on the order of the candidates} -body {
    set reversed [winds::sizing::design [dict replace $inputs replicas [lreverse [dict get $inputs replicas]] \
        bias_lengths [lreverse [dict get $inputs bias_lengths]]] $process]
    list [expr {[dict get $reversed matching replica] == [dict get $own matching replica]}] \
        [expr {[dict get $reversed matching length] == [dict get $own matching length]}]
} -result {1 1}

tcltest::test sizing-match-no-length {a list of lengths that all miss is refused} -body {
    set short [expr {[tcl::mathfunc::min {*}[dict get $inputs bias_lengths]] / 2.0}]
    refused {winds::sizing::design [dict replace $inputs bias_lengths [list $short]] $process}
} -match glob -result {*no length of*keeps M7 against M5 within the code step*}

tcltest::test sizing-match-trim-power {a calibration without cal_power is refused} -body {
    close [file tempfile path calibration.spice]
    set channel [open $path w]
    puts $channel "let cal_target = 25e6"
    puts $channel "let cal_r0 = 8"
    close $channel
    set result [refused {winds::sizing::trim_power $path}]
    file delete $path
    set result
} -match glob -result {*sets no cal_power*}

puts "sizing: report"

tcltest::test sizing-report-current {docs/sizing.md is what tools/sizing_report.tcl writes} -body {
    close [file tempfile path sizing.md]
    exec tclsh [file join $root tools sizing_report.tcl] $path
    set channel [open $path]
    set fresh [read $channel]
    close $channel
    file delete $path
    set channel [open [file join $root docs sizing.md]]
    set committed [read $channel]
    close $channel
    expr {$fresh eq $committed}
} -result 1

tcltest::cleanupTests
