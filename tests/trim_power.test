# Power of R in the op-amp's GBW
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools process_params.tcl]
source [file join $root tools trim_report.tcl]
set ::env(PDK) ihp-sg13g2
set netlist [file join $root build netlist winds_opamp.spice]
set cases [file join $root tests cases trim_power]
set corners [winds::process::corners [file join $root signoff opamp.limits.toml]]
set record [file join $root docs opamp_values.csv]
set scratch [exec mktemp -d -t winds-trim-power.XXXXXX]
set cload 5e-12
set codes {0 1 4 8 12 15}
set pairs {{0 4} {4 8} {8 12} {12 15} {1 8} {0 15}}
set law [winds::sizing::calibration_law [file join $root xschem bench calibration.spice]]
set power [dict get $law power]
set tolerance $winds::trim::power_tolerance

# Allowed difference between the record's landing and the hand landing
#
# The hand landing takes GBW as a power of R between the two measured codes
# around the law's code, so it misses the bend of log GBW against log R
# between them. One code moves GBW by at least 3% (from code 14 to 15), so 1%
# still fails a landing on a neighbouring code.
set landing_tolerance 0.01

# Models as sign-off loads them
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
        ".option seed=1" \
        ".temp [dict get $corner temp]"]
}

# Loop gain through the probe at one fixed code
#
# The crossing is refined over 2% as the calibration does, so both read GBW
# the same way.
proc deck {name corner code path} {
    global cload
    if {![file isfile $path]} {
        error "trim_power: no netlist $path; run make netlists with PDK=ihp-sg13g2 first"
    }
    set vdd [dict get $corner vdd]
    set lines [list "* Loop gain of winds_opamp at $name, code $code" {*}[models $corner] \
        ".include $path" \
        "xdut vdd 0 inp inn out trim0 trim1 trim2 trim3 winds_opamp" \
        "Vdd vdd 0 $vdd" "Vcm inp 0 [expr {$vdd / 2.0}]" \
        "Vprobe inn out dc 0 ac 1" "Cload out 0 $cload"]
    foreach bit {0 1 2 3} {
        lappend lines "Vtrim$bit trim$bit 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    lappend lines ".control" "set num_threads=1" \
        "ac dec 100 1k 1g" \
        "let loop_db = db(-v(out)/v(inn))" \
        "meas ac coarse when loop_db=0 fall=1" \
        "let low = 0.99*coarse" \
        "let high = 1.01*coarse" \
        "ac lin 201 \$&low \$&high" \
        "let loop_db = db(-v(out)/v(inn))" \
        "meas ac fine when loop_db=0 fall=1" \
        "echo \$&fine > gbw.txt" ".endc" ".end"
    return [join $lines \n]
}

# Read one positive crossing in Hz from a run's file
proc crossing {path} {
    set values [winds::process::columns $path 1]
    if {[llength $values] != 1} {
        error "trim_power: $path holds [llength $values] values, not one crossing"
    }
    set value [lindex $values 0]
    if {!($value > 0)} {
        error "trim_power: $path holds the crossing '$value', not a positive frequency"
    }
    return $value
}

# Power of R between two codes, from the drawn ratio
proc power_between {code_a gbw_a code_b gbw_b} {
    foreach value [list $code_a $gbw_a $code_b $gbw_b] {
        if {![string is double -strict $value] || !($value == $value)} {
            error "trim_power: '$value' is no number"
        }
    }
    if {$code_a == $code_b} {
        error "trim_power: the codes of a pair must differ, not both $code_a"
    }
    if {!($gbw_a > 0 && $gbw_b > 0)} {
        error "trim_power: GBW $gbw_a and $gbw_b must both be positive"
    }
    set r0 [dict get $::law r0]
    return [expr {log($gbw_a / $gbw_b) / log(($r0 + $code_b) / double($r0 + $code_a))}]
}

# Check cal_power against the least and greatest measured power
proc judge_power {powers power tolerance} {
    if {![llength $powers]} {
        return "no measured power"
    }
    foreach value $powers {
        if {![string is double -strict $value] || !($value == $value)} {
            return "the measured power '$value' is no number"
        }
    }
    set least [tcl::mathfunc::min {*}$powers]
    set greatest [tcl::mathfunc::max {*}$powers]
    if {$power < $least - $tolerance || $power > $greatest + $tolerance} {
        return [format "cal_power %g lies outside the measured powers %.3f to %.3f by more than %g" \
            $power $least $greatest $tolerance]
    }
    return ""
}

# Landing error that a power off by the tolerance leaves
#
# The law picks R(code)/R(8) = (GBW(8)/target)^(1/p), and a part whose GBW
# follows R^-q then lands at target (GBW(8)/target)^(1 - q/p). The largest
# error over a range of GBW(8) lies at one of its ends.
proc allowance {power tolerance low high target} {
    set worst 0.0
    foreach gbw8 [list $low $high] {
        foreach true [list [expr {$power - $tolerance}] [expr {$power + $tolerance}]] {
            set error [expr {abs(pow(double($gbw8) / $target, 1.0 - $true / $power) - 1.0)}]
            set worst [expr {max($worst, $error)}]
        }
    }
    return $worst
}

# GBW at a code by the measured power of the two codes around it
proc interpolate {gbws code} {
    set below ""
    set above ""
    foreach measured [lsort -integer [dict keys $gbws]] {
        if {$measured <= $code} {
            set below $measured
        }
        if {$measured >= $code && $above eq ""} {
            set above $measured
        }
    }
    if {$below eq "" || $above eq ""} {
        error "trim_power: code $code lies outside the measured codes [dict keys $gbws]"
    }
    if {$below == $above} {
        return [dict get $gbws $below]
    }
    set measured_power [power_between $below [dict get $gbws $below] $above [dict get $gbws $above]]
    set r0 [dict get $::law r0]
    return [expr {[dict get $gbws $below] * pow(($r0 + $below) / double($r0 + $code), $measured_power)}]
}

proc judge_landing {recorded hand tolerance} {
    foreach value [list $recorded $hand] {
        if {![string is double -strict $value] || !($value > 0)} {
            return "the landing '$value' is no positive number"
        }
    }
    set error [expr {$recorded / $hand - 1.0}]
    if {abs($error) > $tolerance} {
        return [format "the record lands at %.4g MHz, %+.2f%% from the hand landing %.4g MHz" \
            $recorded [expr {$error * 100}] $hand]
    }
    return ""
}

tcltest::test trim-power-pair-hand {the power of a GBW that follows R^-0.7 is 0.7 in both orders of a pair} -body {
    set gbw4 [expr {100.0 * pow(12, -0.7)}]
    set gbw12 [expr {100.0 * pow(20, -0.7)}]
    list [format %.6f [power_between 4 $gbw4 12 $gbw12]] [format %.6f [power_between 12 $gbw12 4 $gbw4]]
} -result {0.700000 0.700000}

tcltest::test trim-power-pair-factor {a GBW that halves from code 0 to code 8 gives a power of 1} -body {
    format %.6f [power_between 0 50e6 8 25e6]
} -result 1.000000

tcltest::test trim-power-pair-bad {a pair of equal codes, a garbled GBW and a negative GBW are refused} -body {
    list [catch {power_between 8 25 8 24}] [catch {power_between 4 2x5 8 24}] [catch {power_between 4 -25 8 24}]
} -result {1 1 1}

tcltest::test trim-power-judge-inside {a power inside the measured range passes in both orders of the measured powers} -body {
    list [judge_power {0.65 0.70} 0.68 0.05] [judge_power {0.70 0.65} 0.68 0.05]
} -result {{} {}}

tcltest::test trim-power-judge-edges {a power just past the tolerance on either side fails, and just inside passes} -body {
    lmap candidate {0.7501 0.7499 0.5999 0.6001} {expr {[judge_power {0.70 0.65} $candidate 0.05] eq ""}}
} -result {0 1 0 1}

tcltest::test trim-power-judge-linear {the old law of 1 fails against the measured powers} -body {
    string match "*cal_power 1 lies outside*" [judge_power {0.62 0.71} 1 0.05]
} -result 1

tcltest::test trim-power-judge-bad {no measured power, a garbled power and NaN fail} -body {
    list [judge_power {} 0.68 0.05] [judge_power {0.65 x0.7} 0.68 0.05] [judge_power {0.65 NaN} 0.68 0.05]
} -result {{no measured power} {the measured power 'x0.7' is no number} {the measured power 'NaN' is no number}}

tcltest::test trim-power-allowance {a power 0.05 off 0.68 moves the landing by 3.3% at 16 MHz, by hand (16/25)^(-0.05/0.68)} -body {
    list [format %.4f [allowance 0.68 0.05 16 33 25]] [format %.4f [expr {pow(16 / 25.0, -0.05 / 0.68) - 1}]]
} -result {0.0334 0.0334}

tcltest::test trim-power-interpolate {GBW between measured codes follows their power, and a measured code is returned as it is} -body {
    set gbws [dict create 4 [expr {100.0 * pow(12, -0.7)}] 8 [expr {100.0 * pow(16, -0.7)}]]
    list [format %.6f [interpolate $gbws 6]] [format %.6f [expr {100.0 * pow(14, -0.7)}]] \
        [expr {[interpolate $gbws 8] == [dict get $gbws 8]}] [catch {interpolate $gbws 12}]
} -result {15.765595 15.765595 1 1}

tcltest::test trim-power-landing-edges {a landing just past 1% on either side fails, and just inside passes} -body {
    lmap candidate {25.2526 25.2474 24.7474 24.7526} {expr {[judge_landing $candidate 25.0 0.01] eq ""}}
} -result {0 1 0 1}

tcltest::test trim-power-landing-bad {a garbled or missing landing fails} -body {
    list [judge_landing 25.x 25.0 0.01] [judge_landing 25.0 "" 0.01]
} -result {{the landing '25.x' is no positive number} {the landing '' is no positive number}}

tcltest::test trim-power-read-garbled {a crossing file with a word fails} -body {
    crossing [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*holds no values*}

tcltest::test trim-power-read-two {a crossing file with two values fails} -body {
    crossing [file join $cases two.txt]
} -returnCodes error -match glob -result {*columns, not 1*}

tcltest::test trim-power-read-negative {a crossing file with a negative value fails} -body {
    crossing [file join $cases negative.txt]
} -returnCodes error -match glob -result {*not a positive frequency*}

tcltest::test trim-power-read-missing {a missing crossing file fails} -body {
    crossing [file join $cases nothing.txt]
} -returnCodes error -match glob -result {*wrote no*}

tcltest::test trim-power-no-netlist {a missing netlist fails the run} -body {
    deck tt [dict get $corners tt] 8 [file join $scratch missing.spice]
} -returnCodes error -match glob -result {*no netlist*make netlists*}

# Simulate every corner at the fixed codes
#
# A run that fails keeps its message, and every case of its corner raises it.
foreach name [dict keys $corners] {
    set corner [dict get $corners $name]
    foreach code $codes {
        puts "trim_power: simulating $name at code $code"
        set folder [file join $scratch $name-$code]
        if {[catch {
            winds::process::simulate $folder [deck $name $corner $code $netlist]
            dict set gbw $name $code [expr {[crossing [file join $folder gbw.txt]] / 1e6}]
        } message]} {
            puts "trim_power: $name at code $code failed: $message"
            set failure($name) $message
            break
        }
    }
    if {[info exists failure($name)]} {
        continue
    }
    puts "trim_power: $name GBW in MHz [join [lmap code $codes {format "%d: %.4f" $code [dict get $gbw $name $code]}] {, }]"
    foreach pair $pairs {
        lassign $pair a b
        dict set found $name $pair [power_between $a [dict get $gbw $name $a] $b [dict get $gbw $name $b]]
    }
    puts "trim_power: $name power of R [join [lmap pair $pairs {format "%s: %.3f" [join $pair -] [dict get $found $name $pair]}] {, }]"
}

proc gbws {name} {
    if {[info exists ::failure($name)]} {
        error $::failure($name)
    }
    return [dict get $::gbw $name]
}

# Nominal figures of the record, and every GBW at code 8 with the samples
set figures [dict create]
set every {}
foreach row [winds::record::read_values $record] {
    lassign $row row_name where value
    if {$row_name eq "gbw8_mhz"} {
        lappend every $value
    }
    if {![string match *_sample_* $where]} {
        dict set figures $row_name [lindex $where 0] $value
    }
}
set from [expr {floor([tcl::mathfunc::min {*}$every])}]
set to [expr {ceil([tcl::mathfunc::max {*}$every])}]

proc recorded {name corner} {
    if {![dict exists $::figures $name $corner]} {
        error "trim_power: the record has no $name at $corner"
    }
    return [dict get $::figures $name $corner]
}

# Compare a run with the record within a share
proc near {value reference share} {
    puts [format "trim_power: %.6g MHz against the record's %.6g MHz (%+.4f%%)" $value $reference \
        [expr {($value / $reference - 1.0) * 100}]]
    expr {abs($value / $reference - 1.0) < $share}
}

puts [format "trim_power: cal_power %g, tolerance %g, landing error allowed %.1f%% over GBW(8) from %g to %g MHz" \
    $power $tolerance [expr {100 * [allowance $power $tolerance $from $to [dict get $law target]]}] $from $to]

foreach name [dict keys $corners] {
    tcltest::test trim-power-$name "cal_power lies within $tolerance of the powers measured between fixed codes at $name" -body {
        gbws $name
        judge_power [dict values [dict get $found $name]] $power $tolerance
    } -result ""

    tcltest::test trim-power-linear-$name "the old law of 1 fails against the powers measured at $name" -body {
        gbws $name
        expr {[judge_power [dict values [dict get $found $name]] 1.0 $tolerance] ne ""}
    } -result 1

    # Check the runs at code 8 and 1 against the record
    #
    # A part with reversed bits inserts only the 1 RLSB segment at code 8, as a
    # correct part does at code 1.
    tcltest::test trim-power-gbw8-$name "the run at code 8 reads the record's GBW at code 8 at $name within 0.05%" -body {
        near [dict get [gbws $name] 8] [recorded gbw8_mhz $name] 5e-4
    } -result 1

    tcltest::test trim-power-reversed8-$name "the run at code 1 reads the reversed part's GBW at code 8 of the record at $name within 0.05%" -body {
        near [dict get [gbws $name] 1] [recorded reversed_gbw8_mhz $name] 5e-4
    } -result 1

    # Check the calibration's landing against the measured power
    tcltest::test trim-power-landing-$name "the record's landing at $name lies within 1% of the hand landing at the law's code" -body {
        set gbws [gbws $name]
        set chosen [lindex [winds::trim::code [dict get $gbws 8]] 1]
        if {$chosen != [recorded trim_code $name]} {
            return "the law gives code $chosen from the run's GBW(8), the record holds [recorded trim_code $name]"
        }
        set hand [interpolate $gbws $chosen]
        puts [format "trim_power: %s code %d, hand landing %.4f MHz, record %.4f MHz" $name $chosen $hand [recorded gbw $name]]
        judge_landing [recorded gbw $name] $hand $landing_tolerance
    } -result ""
}

# Check the reversed part's landing where it reads code 15
foreach name [dict keys $corners] {
    if {[recorded reversed_trim_code $name] != 15} {
        continue
    }
    tcltest::test trim-power-reversed15-$name "the run at code 15 reads the reversed part's landing of the record at $name within 0.05%" -body {
        near [dict get [gbws $name] 15] [recorded reversed_gbw_mhz $name] 5e-4
    } -result 1
}

file delete -force $scratch
tcltest::cleanupTests
