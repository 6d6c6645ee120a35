# Hand sizing of the two-stage Miller op-amp

namespace eval winds::sizing {
    variable here [file dirname [file normalize [info script]]]
    variable pi [expr {acos(-1.0)}]

    # Device lengths of the own design, by sizing key
    variable groups {
        m1 {nmos {M1 M2}}
        m3 {pmos {M3 M4}}
        m5 {nmos {M5 M7 M9 M16 M17}}
        m6 {pmos {M6 M8 M10 M11}}
        m12 {pmos {M12 M13 M14 M15}}
    }
}

proc winds::sizing::fail {message} {
    return -code error -errorcode {WINDS SIZING} "winds::sizing: $message"
}

# Checked number of an input dictionary
proc winds::sizing::take {inputs key {rule positive}} {
    if {![dict exists $inputs $key]} {
        fail "missing input '$key'"
    }
    set text [string trim [dict get $inputs $key]]
    if {![string is double -strict $text] || [scan $text %g value] != 1 || !($value > -Inf && $value < Inf)} {
        fail "input '$key' is not a number: '[dict get $inputs $key]'"
    }
    if {$rule eq "positive" && !($value > 0)} {
        fail "input '$key' must be above zero, not $text"
    }
    return $value
}

proc winds::sizing::ceiling {value} {
    return [expr {ceil($value - 1e-9)}]
}

# Step 1: Miller capacitor for p2 at 2.2 GBW
proc winds::sizing::step1 {cl cc} {
    set least [expr {0.22 * $cl}]
    if {!($cc > $least)} {
        fail [format "step 1: Cc = %.4g pF must be above 0.22 CL = %.4g pF" [expr {$cc * 1e12}] [expr {$least * 1e12}]]
    }
    return $least
}

# Step 2: tail current from the slew rate
proc winds::sizing::step2 {sr cc} {
    return [expr {$sr * $cc}]
}

# Step 3: input pair from GBW
proc winds::sizing::step3 {gbw cc kn i5} {
    variable pi
    set gm1 [expr {2.0 * $pi * $gbw * $cc}]
    return [dict create gm1 $gm1 wl1 [expr {$gm1 * $gm1 / ($kn * $i5)}]]
}

# Step 4: mirror load from the largest input
proc winds::sizing::step4 {i5 kp vdd vin_max vtp_max vtn_min} {
    set headroom [expr {$vdd - $vin_max - $vtp_max + $vtn_min}]
    if {!($headroom > 0)} {
        fail [format "step 4: no overdrive is left for M3 at an input of %.4g V (VDD - Vin(max) - |Vtp|(max) + Vtn(min) = %.4g V)" $vin_max $headroom]
    }
    return [expr {$i5 / ($kp * $headroom * $headroom)}]
}

# Step 5: tail device from the smallest input
proc winds::sizing::step5 {i5 kn wl1 vin_min vss vtn_max} {
    set vov1 [expr {sqrt($i5 / ($kn * $wl1))}]
    set vds5 [expr {$vin_min - $vss - $vov1 - $vtn_max}]
    if {!($vds5 > 0)} {
        fail [format "step 5: no saturation voltage is left for M5 at an input of %.4g V (VDS5 = %.4g V)" $vin_min $vds5]
    }
    return [dict create vov1 $vov1 vds5 $vds5 wl5 [expr {2.0 * $i5 / ($kn * $vds5 * $vds5)}]]
}

# Step 6: second stage at VSG6 = VSG4
proc winds::sizing::step6 {gm1 ratio kp wl4 i5} {
    set gm6 [expr {$ratio * $gm1}]
    set gm4 [expr {sqrt($kp * $wl4 * $i5)}]
    return [dict create gm6 $gm6 gm4 $gm4 wl6 [expr {$wl4 * $gm6 / $gm4}]]
}

# Step 7: second-stage current
proc winds::sizing::step7 {gm6 kp wl6} {
    return [expr {$gm6 * $gm6 / (2.0 * $kp * $wl6)}]
}

# Step 8: current sink by the current ratio
proc winds::sizing::step8 {wl5 i6 i5} {
    return [expr {$wl5 * $i6 / $i5}]
}

# Step 9: nulling device at the overdrive of M6
proc winds::sizing::step9 {wl6 cl cc} {
    return [expr {$wl6 / (1.0 + $cl / $cc)}]
}

# Constant-gm factor 1 - sqrt((W/L)17 / (W/L)16)
proc winds::sizing::gm_factor {ratio} {
    if {!($ratio > 1)} {
        fail "bias: (W/L)16 must be wider than (W/L)17, not $ratio times"
    }
    return [expr {1.0 - 1.0 / sqrt($ratio)}]
}

# Constant-gm bias: current and gm17 for a resistor
proc winds::sizing::bias {kn wl17 resistance {ratio 4}} {
    set factor [gm_factor $ratio]
    set current [expr {2.0 * $factor * $factor / ($kn * $wl17 * $resistance * $resistance)}]
    return [dict create current $current gm17 [expr {sqrt(2.0 * $kn * $wl17 * $current)}]]
}

# Constant-gm bias: resistor for a current
proc winds::sizing::resistor {kn wl17 current {ratio 4}} {
    return [expr {[gm_factor $ratio] * sqrt(2.0 / ($kn * $wl17 * $current))}]
}

# Offset step: gate areas for a 3-sigma target
#
# The input and load terms share the variance so that the summed gate area
# is least. Mismatch coefficients are per device, in V um and um.
proc winds::sizing::offset {target gm_ratio vov1 mismatch} {
    lassign [offset_terms $gm_ratio $vov1 $mismatch] input load
    set sigma [expr {$target / 3.0}]
    set sum [expr {sqrt($input) + sqrt($load)}]
    return [dict create \
        area1 [expr {sqrt($input) * $sum / ($sigma * $sigma)}] \
        area3 [expr {sqrt($load) * $sum / ($sigma * $sigma)}]]
}

# Offset variance terms of the pair and of the load, in V2 um2
proc winds::sizing::offset_terms {gm_ratio vov1 mismatch} {
    foreach type {nmos pmos} {
        foreach key {vt beta} {
            if {![dict exists $mismatch $type $key]} {
                fail "missing mismatch coefficient $type $key"
            }
        }
    }
    set half [expr {$vov1 / 2.0}]
    set input [expr {2.0 * (pow([dict get $mismatch nmos vt], 2) + pow($half * [dict get $mismatch nmos beta], 2))}]
    set load [expr {2.0 * (pow($gm_ratio * [dict get $mismatch pmos vt], 2) + pow($half * [dict get $mismatch pmos beta], 2))}]
    return [list $input $load]
}

# Offset 3 sigma of drawn gate areas
proc winds::sizing::offset_sigma3 {gm_ratio vov1 mismatch area1 area3} {
    lassign [offset_terms $gm_ratio $vov1 $mismatch] input load
    return [expr {3.0 * sqrt($input / $area1 + $load / $area3)}]
}

# Thermal voltage kT/q at a temperature in C
proc winds::sizing::thermal {temp} {
    return [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
}

# Transconductance over current across moderate inversion
#
# gm/I = 2/(Vov + 2 n UT) joins the square law to the weak-inversion limit
# 1/(n UT). The slope factor n is taken as 1.3 for the hv devices.
proc winds::sizing::gm_over_id {vov temp} {
    set thermal [thermal $temp]
    if {!($vov > -2.6 * $thermal)} {
        fail [format "bias matching: an overdrive of %.4g V lies below the weak-inversion limit" $vov]
    }
    return [expr {2.0 / ($vov + 2.6 * $thermal)}]
}

# Power of gm1 that the tail current follows
#
# With gm = 2I/(Vov + a), I follows gm to the power 4x/(2x + a), where x = I/gm
# and a = 2 n UT: 1 in weak and 2 in strong inversion.
proc winds::sizing::current_power {current gm temp} {
    set thermal [thermal $temp]
    set x [expr {$current / $gm}]
    set a [expr {2.6 * $thermal}]
    if {!($x >= $a / 2.0 * (1 - 1e-9))} {
        fail [format "bias matching: I/gm = %.4g V lies below the weak-inversion limit n UT = %.4g V" $x [expr {$a / 2.0}]]
    }
    return [expr {4.0 * $x / (2.0 * $x + $a)}]
}

# Crossing of the loop gain of the three-pole model
#
# The loop gain is gm1/(2 pi Cc f) with the poles and zeros above the
# dominant pole, and the crossing is found by bisection on a log scale.
proc winds::sizing::crossing {gbw poles zeros} {
    set low [expr {$gbw / 100.0}]
    set high [expr {$gbw * 100.0}]
    for {set step 0} {$step < 200} {incr step} {
        set frequency [expr {sqrt($low * $high)}]
        set gain [expr {$gbw / $frequency}]
        foreach pole $poles {
            set gain [expr {$gain / sqrt(1.0 + pow($frequency / $pole, 2))}]
        }
        foreach zero $zeros {
            set gain [expr {$gain * sqrt(1.0 + pow($frequency / $zero, 2))}]
        }
        if {$gain > 1.0} {
            set low $frequency
        } else {
            set high $frequency
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Gate-area spreads of one device
proc winds::sizing::device_spread {mismatch type area} {
    foreach key {vt beta} {
        if {![dict exists $mismatch $type $key]} {
            fail "missing mismatch coefficient $type $key"
        }
    }
    if {!($area > 0)} {
        fail "bias matching: a $type gate area must be above zero, not $area um2"
    }
    return [list [expr {[dict get $mismatch $type vt] / sqrt($area)}] [expr {[dict get $mismatch $type beta] / sqrt($area)}]]
}

# Relative spread of the current ratio of two devices on one gate
proc winds::sizing::ratio_spread {mismatch type gm_id area1 area2} {
    lassign [device_spread $mismatch $type $area1] vt1 beta1
    lassign [device_spread $mismatch $type $area2] vt2 beta2
    return [expr {sqrt($gm_id * $gm_id * ($vt1 * $vt1 + $vt2 * $vt2) + $beta1 * $beta1 + $beta2 * $beta2)}]
}

# Bias-matching step: spread of I5, I7 and both slew edges after the trim
#
# The trim sets gm1 to its target within half a code step, whatever the
# constant-gm pair, the PMOS bias or the mirrors to M17 did to GBW at code 8,
# because at every corner that spread is several code steps wide. What the
# trim cannot see stays in the edges:
# - the code step itself, spread evenly over one step of R, on GBW to the
#   trim's power;
# - GBW against gm1, moved by R(M8), whose overdrive is the replica's: I9
#   against I7 (M9 against M7) moves both Vov10 and Vov11 by half of it, and
#   the VT of M10, M11, M8 and M6 add to it directly;
# - I7 against I5, the mirror of M7 against M5 on one gate.
# The tail current follows gm1 to the power slope, so the rising edge spreads
# as slope times gm1, and the falling edge adds the mirror of M7 against M5.
# Areas are whole gate areas in um2; the result is in relative units.
proc winds::sizing::bias_matching {areas mismatch bias} {
    foreach key {m5 m7 m9 m6 m8 m10 m11} {
        if {![dict exists $areas $key]} {
            fail "bias matching: missing gate area of [string toupper $key]"
        }
        set $key [take $areas $key]
    }
    foreach key {gm_id vov6 slope zero step power} {
        if {![dict exists $bias $key]} {
            fail "bias matching: missing '$key'"
        }
        set $key [take $bias $key [expr {$key eq "zero" ? "any" : "positive"}]]
    }

    # Replica current and the overdrive of M8
    set replica [ratio_spread $mismatch nmos $gm_id $m9 $m7]
    set vt 0.0
    set beta 0.0
    foreach {area share} [list $m10 0.5 $m11 0.5 $m8 1.0 $m6 0.0] {
        lassign [device_spread $mismatch pmos $area] device_vt device_beta
        set vt [expr {$vt + $device_vt * $device_vt}]
        set beta [expr {$beta + pow($share * $device_beta, 2)}]
    }
    set pmos [expr {sqrt($vt / ($vov6 * $vov6) + $beta)}]
    set resistor [expr {sqrt($replica * $replica + $pmos * $pmos)}]

    # gm1 after the trim
    set code [expr {$power * log(1.0 + $step) / sqrt(12.0)}]
    set nulling [expr {abs($zero) * $resistor}]
    set gm1 [expr {sqrt($code * $code + $nulling * $nulling)}]

    # Both edges
    set mirror [ratio_spread $mismatch nmos $gm_id $m5 $m7]
    set i5 [expr {$slope * $gm1}]
    set i7 [expr {sqrt($i5 * $i5 + $mirror * $mirror)}]
    return [dict create \
        terms [dict create \
            code [expr {$slope * $code}] \
            replica [expr {$slope * abs($zero) * $replica}] \
            pmos [expr {$slope * abs($zero) * $pmos}] \
            mirror $mirror] \
        replica_current $replica resistor $resistor gm1 $gm1 \
        i5 $i5 i7 $i7 rise $i5 fall $i7]
}

# The worked example of section III
proc winds::sizing::example {inputs} {
    foreach key {kn kp cl cc sr gbw vdd vtp_max vtn_min vtn_max} {
        set $key [take $inputs $key]
    }
    foreach key {vss vin_max vin_min} {
        set $key [take $inputs $key any]
    }
    set ratio [expr {[dict exists $inputs gm6_ratio] ? [take $inputs gm6_ratio] : 10}]
    set result [dict create]
    dict set result cc_min [step1 $cl $cc]
    set i5 [step2 $sr $cc]
    dict set result i5 $i5
    set result [dict merge $result [step3 $gbw $cc $kn $i5]]
    set wl1 [dict get $result wl1]

    # The paper rounds the load up to a whole ratio
    dict set result wl3_exact [step4 $i5 $kp $vdd $vin_max $vtp_max $vtn_min]
    set wl3 [ceiling [dict get $result wl3_exact]]
    dict set result wl3 $wl3

    set result [dict merge $result [step5 $i5 $kn $wl1 $vin_min $vss $vtn_max]]
    set result [dict merge $result [step6 [dict get $result gm1] $ratio $kp $wl3 $i5]]
    set i6 [step7 [dict get $result gm6] $kp [dict get $result wl6]]
    dict set result i6 $i6
    dict set result wl7 [step8 [dict get $result wl5] $i6 $i5]
    dict set result wl8 [step9 [dict get $result wl6] $cl $cc]
    return $result
}

# Own design inputs
proc winds::sizing::inputs {} {
    variable here
    variable opamp
    source [file join $here opamp_inputs.tcl]
    return $opamp
}

# Process parameters that tools/process_params.tcl wrote
proc winds::sizing::process {} {
    variable here
    variable process
    set path [file join $here process.tcl]
    if {![file isfile $path]} {
        fail "no $path; run tclsh tools/process_params.tcl"
    }
    source $path
    return $process
}

# Lengths of the own design by device type
proc winds::sizing::lengths {inputs} {
    variable groups
    if {![dict exists $inputs length]} {
        fail "missing input 'length'"
    }
    set result [dict create nmos {} pmos {}]
    dict for {key group} $groups {
        set length [take [dict get $inputs length] $key]
        dict lappend result [lindex $group 0] [format %g $length]
    }
    dict for {type values} $result {
        dict set result $type [lsort -real -unique $values]
    }
    return $result
}

# Parameters of one device group at one corner
proc winds::sizing::device {process corner inputs key} {
    variable groups
    set type [lindex [dict get $groups $key] 0]
    set length [format %g [take [dict get $inputs length] $key]]
    if {![dict exists $process $corner $type $length]} {
        fail "no $type parameters at L = $length um for corner $corner; run tclsh tools/process_params.tcl"
    }
    set parameters [dict get $process $corner $type $length]
    foreach name {k vt cgg lambda} {
        if {![dict exists $parameters $name]} {
            fail "the $type parameters at L = $length um for corner $corner have no $name"
        }
        dict set parameters $name [take $parameters $name [expr {$name eq "vt" ? "any" : "positive"}]]
    }
    return $parameters
}

# Phase margin of the three-pole model with the nulling zero, in degrees
proc winds::sizing::phase_margin {frequency poles zeros} {
    set phase 90.0
    foreach pole $poles {
        set phase [expr {$phase - atan($frequency / $pole) * 180.0 / acos(-1.0)}]
    }
    foreach zero $zeros {
        set phase [expr {$phase + atan($frequency / $zero) * 180.0 / acos(-1.0)}]
    }
    return $phase
}

# Poles and zeros above the dominant pole, in Hz
#
# The poles come first: the second pole, the mirror pole and the pole of
# R(M8) with the gate of M6. A zero of Cc and R(M8) in the right half-plane
# lags like a pole, so it joins the poles after them.
proc winds::sizing::singularities {gm6 cc cl c1 rz gm3 c3} {
    variable pi
    set poles [list \
        [expr {$gm6 * $cc / ($c1 * ($cl + $cc) + $cl * $cc) / (2.0 * $pi)}] \
        [expr {$gm3 / $c3 / (2.0 * $pi)}] \
        [expr {$rz > 0 ? 1.0 / ($rz * $c1) / (2.0 * $pi) : Inf}]]
    set zeros [list [expr {2.0 * [lindex $poles 1]}]]
    set offset [expr {$rz - 1.0 / $gm6}]
    if {$offset > 0} {
        lappend zeros [expr {1.0 / ($cc * $offset) / (2.0 * $pi)}]
    } elseif {$offset < 0} {
        lappend poles [expr {1.0 / ($cc * -$offset) / (2.0 * $pi)}]
    }
    return [list $poles $zeros]
}

# The own design, sized from its corners
proc winds::sizing::design {inputs process} {
    variable pi
    foreach key {cl cc gbw sr idd pm gain vos_target vin_min vin_max gm6_ratio sr_margin idd_margin replica bias_ratio vov_bias} {
        set $key [take $inputs $key]
    }
    set corners [lsearch -all -inline -not -exact [dict keys $process] mismatch]
    if {"tt" ni $corners} {
        fail "the process parameters hold no tt corner"
    }
    if {![dict exists $process mismatch]} {
        fail "the process parameters hold no mismatch coefficients"
    }
    set mismatch [dict get $process mismatch]
    set parameter [dict create]
    foreach corner $corners {
        foreach key {vdd cap} {
            dict set parameter $corner $key [take [dict get $process $corner] $key]
        }
        foreach key {m1 m3 m5 m6 m12} {
            dict set parameter $corner $key [device $process $corner $inputs $key]
        }
    }
    set result [dict create inputs $inputs]

    # Step 1
    dict set result cc_min [step1 $cl $cc]

    # Trim holds GBW, so currents scale with Cc squared over Kn
    set gm1 [expr {2.0 * $pi * $gbw * $cc}]
    foreach corner $corners {
        set cap [dict get $parameter $corner cap]
        dict set scale $corner [expr {$cap * $cap * [dict get $parameter tt m1 k] / [dict get $parameter $corner m1 k]}]
    }

    # Step 2 at every corner, both slew edges
    set i5 0.0
    set i6 0.0
    foreach corner $corners {
        set capacitance [expr {$cc * [dict get $parameter $corner cap]}]
        set i5 [expr {max($i5, $sr * $sr_margin * $capacitance / [dict get $scale $corner])}]
        set i6 [expr {max($i6, $sr * $sr_margin * ($cl + $capacitance) / [dict get $scale $corner])}]
    }
    dict set result i5_paper [step2 $sr $cc]
    dict set result i5 $i5

    # Step 3
    set result [dict merge $result [step3 $gbw $cc [dict get $parameter tt m1 k] $i5]]
    set wl1 [dict get $result wl1]
    dict set result vov1 [expr {$i5 / $gm1}]

    # Steps 6 and 7 solved for the slew-rate current
    set gm6 [expr {$gm6_ratio * $gm1}]
    set vov6 [expr {2.0 * $i6 / $gm6}]
    set wl6 [expr {$gm6 * $gm6 / (2.0 * [dict get $parameter tt m6 k] * $i6)}]
    dict set result gm6 $gm6
    dict set result i6 $i6
    dict set result vov6 $vov6
    dict set result wl6 $wl6

    # Step 4 at every corner, then VSG4 = VSG6
    set wl3_min 0.0
    foreach corner $corners {
        set wl3_min [expr {max($wl3_min, [step4 [expr {$i5 * [dict get $scale $corner]}] \
            [dict get $parameter $corner m3 k] [dict get $parameter $corner vdd] $vin_max \
            [expr {abs([dict get $parameter $corner m3 vt])}] [dict get $parameter $corner m1 vt]])}]
    }
    dict set result wl3_min $wl3_min
    set wl3 [expr {max([ceiling $wl3_min], $i5 / ([dict get $parameter tt m3 k] * $vov6 * $vov6))}]
    dict set result wl3 $wl3
    dict set result gm4 [expr {sqrt([dict get $parameter tt m3 k] * $wl3 * $i5)}]
    dict set result vov4 [expr {$i5 / [dict get $result gm4]}]

    # Step 5 at every corner
    set wl5 0.0
    foreach corner $corners {
        set step [step5 [expr {$i5 * [dict get $scale $corner]}] [dict get $parameter $corner m1 k] $wl1 \
            $vin_min 0.0 [dict get $parameter $corner m1 vt]]
        set vds5 [dict get $step vds5]
        set wl5 [expr {max($wl5, 2.0 * $i5 * [dict get $scale $corner] / ([dict get $parameter $corner m5 k] * $vds5 * $vds5))}]
        dict set result vds5 $corner $vds5
    }
    set wl5 [ceiling $wl5]
    dict set result wl5 $wl5

    # Steps 8 and 9
    set wl7 [step8 $wl5 $i6 $i5]
    set wl8 [step9 $wl6 $cl $cc]
    dict set result wl7 $wl7
    dict set result wl8 $wl8

    # Replica branch for the gate of M8
    set irep [expr {$i6 / $replica}]
    dict set result replica [dict create current $irep wl9 [expr {$wl7 / $replica}] \
        wl10 [expr {$wl6 / $replica}] wl11 [expr {$wl6 / $replica}]]

    # Constant-gm bias, M5 mirroring M17
    set ib [expr {$i5 / $bias_ratio}]
    set wl17 [expr {$wl5 / $bias_ratio}]
    set r [resistor [dict get $parameter tt m5 k] $wl17 $ib]
    dict set result bias [dict create current $ib wl17 $wl17 wl16 [expr {4.0 * $wl17}] \
        r $r rlsb [expr {$r / 16.0}] gm17 [expr {1.0 / $r}] \
        wl12 [expr {2.0 * $ib / ([dict get $parameter tt m12 k] * $vov_bias * $vov_bias)}]]

    # Offset step
    set gm_ratio [expr {[dict get $result gm4] / $gm1}]
    set areas [offset $vos_target $gm_ratio [dict get $result vov1] $mismatch]
    dict set result offset $areas
    dict set result offset gm_ratio $gm_ratio
    foreach {key ratio area} [list m1 $wl1 area1 m3 $wl3 area3] {
        set length [take [dict get $inputs length] $key]
        set need [dict get $areas $area]
        if {$ratio * $length * $length < $need * (1 - 1e-9)} {
            fail [format "offset step: %s needs %.3g um2 of gate, so L at least %.3g um at W/L = %.4g, not %.3g um" \
                [lindex [dict get $winds::sizing::groups $key] 1 0] $need [expr {sqrt($need / $ratio)}] $ratio $length]
        }
        dict set result size $key [dict create w [expr {$ratio * $length}] l $length]
    }
    foreach {key ratio} [list m5 $wl5 m6 $wl6] {
        set length [take [dict get $inputs length] $key]
        dict set result size $key [dict create w [expr {$ratio * $length}] l $length]
    }
    dict set result offset sigma3 [offset_sigma3 $gm_ratio [dict get $result vov1] $mismatch \
        [expr {$wl1 * pow([dict get $result size m1 l], 2)}] [expr {$wl3 * pow([dict get $result size m3 l], 2)}]]

    # Every corner, trimmed to the GBW
    set area3 [expr {$wl3 * pow([dict get $result size m3 l], 2) * 1e-12}]
    set area6 [expr {$wl6 * pow([dict get $result size m6 l], 2) * 1e-12}]
    foreach corner $corners {
        set s [dict get $scale $corner]
        set capacitance [expr {$cc * [dict get $parameter $corner cap]}]
        set i5c [expr {$i5 * $s}]
        set i6c [expr {$i6 * $s}]
        set gm1c [expr {2.0 * $pi * $gbw * $capacitance}]
        set gm3c [expr {sqrt([dict get $parameter $corner m3 k] * $wl3 * $i5c)}]
        set gm6c [expr {sqrt(2.0 * [dict get $parameter $corner m6 k] * $wl6 * $i6c)}]
        set vov6c [expr {2.0 * $i6c / $gm6c}]
        set rz [expr {1.0 / ([dict get $parameter $corner m6 k] * $wl8 * $vov6c)}]
        set c1 [expr {[dict get $parameter $corner m6 cgg] * $area6}]
        set c3 [expr {2.0 * [dict get $parameter $corner m3 cgg] * $area3}]
        lassign [singularities $gm6c $capacitance $cl $c1 $rz $gm3c $c3] poles zeros
        lassign $poles p2 p3 p4
        set loop_gain [expr {20.0 * log10(
            $gm1c / ($i5c / 2.0 * ([dict get $parameter $corner m1 lambda] + [dict get $parameter $corner m3 lambda]))
            * $gm6c / ($i6c * ([dict get $parameter $corner m6 lambda] + [dict get $parameter $corner m5 lambda])))}]
        set ib_corner [expr {$ib * $s}]
        set vov17 [expr {sqrt(2.0 * $ib_corner / ([dict get $parameter $corner m5 k] * $wl17))}]
        set r_corner [expr {1.0 / sqrt(2.0 * [dict get $parameter $corner m5 k] * $wl17 * $ib_corner)}]
        dict set result corner $corner [dict create scale $s \
            vov17 $vov17 r $r_corner capacitance $capacitance poles $poles zeros $zeros \
            i5 $i5c i6 $i6c ib $ib_corner irep [expr {$irep * $s}] \
            idd [expr {$i5c + $i6c + 2.0 * $ib * $s + $irep * $s}] \
            sr_rise [expr {$i5c / $capacitance}] sr_fall [expr {$i6c / ($cl + $capacitance)}] \
            gm1 $gm1c gm6 $gm6c rz $rz rz_ideal [expr {(1.0 + $cl / $capacitance) / $gm6c}] \
            p2 $p2 p3 $p3 p4 $p4 \
            pm [phase_margin $gbw $poles $zeros] gain $loop_gain]
    }

    # Every limit at every corner
    foreach corner $corners {
        set values [dict get $result corner $corner]
        set sr_least [expr {min([dict get $values sr_rise], [dict get $values sr_fall])}]
        if {$sr_least < $sr * (1 - 1e-9)} {
            fail [format "slew rate %.4g V/us at %s is below %.4g V/us" [expr {$sr_least * 1e-6}] $corner [expr {$sr * 1e-6}]]
        }
        if {[dict get $values idd] > $idd * $idd_margin} {
            fail [format "supply current %.4g uA at %s is above %.4g uA" [expr {[dict get $values idd] * 1e6}] $corner [expr {$idd * $idd_margin * 1e6}]]
        }
        if {[dict get $values pm] < $pm} {
            fail [format "phase margin %.4g deg at %s is below %.4g deg" [dict get $values pm] $corner $pm]
        }
        if {[dict get $values gain] < $gain} {
            fail [format "DC gain %.4g dB at %s is below %.4g dB" [dict get $values gain] $corner $gain]
        }
    }

    # Bias-matching step
    set power [expr {[dict exists $inputs trim_power] ? [take $inputs trim_power] : [trim_power]}]
    dict set result matching [bias_sizing $result $process $power]
    return $result
}

# Read the target, R0 and power of the calibration file
#
# The form of the law is checked as well, because the sizing and the trim
# page repeat it and would describe a changed calibration wrongly.
proc winds::sizing::calibration_law {{path ""}} {
    variable here
    if {$path eq ""} {
        set path [file join [file dirname $here] xschem bench calibration.spice]
    }
    if {[catch {open $path} channel]} {
        fail "cannot read the calibration $path"
    }
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach name {cal_target cal_r0 cal_power} {
        set values [regexp -all -inline -line "^\\s*let\\s+$name\\s*=\\s*(.*?)\\s*$" $text]
        if {![llength $values]} {
            fail "$path sets no $name"
        }
        if {[llength $values] != 2} {
            fail "$path sets $name [expr {[llength $values] / 2}] times"
        }
        set value [lindex $values 1]
        if {![string is double -strict $value] || [string match -nocase *inf* $value] || [string match -nocase *nan* $value] || $value <= 0} {
            fail "$name = '$value' in $path is no positive number"
        }
        dict set found $name $value
    }
    set r0 [dict get $found cal_r0]
    if {![string is integer -strict $r0]} {
        fail "cal_r0 = '$r0' in $path is no whole number of RLSB"
    }
    if {![regexp -line {^\s*let\s+cal_computed\s*=\s*(.*?)\s*$} $text -> formula]} {
        fail "$path computes no cal_computed"
    }
    if {[string map {" " ""} $formula] ne "(cal_r0+8)*(cal_gbw8/cal_target)^(1/cal_power)-cal_r0"} {
        fail "$path computes cal_computed = $formula, not the law of this report"
    }
    return [dict create target [expr {[dict get $found cal_target] / 1e6}] r0 $r0 \
        power [dict get $found cal_power]]
}

# Power of R that the trim calibration assumes
proc winds::sizing::trim_power {{path ""}} {
    return [dict get [calibration_law $path] power]
}

# Bias-matching step of one corner of a design pass
#
# A replica divisor or an NMOS bias length may be given in place of the
# design's own, at the same W/L.
proc winds::sizing::corner_matching {result process corner power {replica ""} {length5 ""}} {
    variable pi
    set inputs [dict get $result inputs]
    set values [dict get $result corner $corner]
    set temp [take [dict get $process $corner] temp any]
    if {$length5 eq ""} {
        set length5 [take [dict get $inputs length] m5]
    }
    set length6 [take [dict get $inputs length] m6]
    if {$replica eq ""} {
        set replica [take $inputs replica]
    }
    set wl6 [dict get $result wl6]
    set areas [dict create \
        m5 [expr {[dict get $result wl5] * $length5 * $length5}] \
        m7 [expr {[dict get $result wl7] * $length5 * $length5}] \
        m9 [expr {[dict get $result wl7] / $replica * $length5 * $length5}] \
        m6 [expr {$wl6 * $length6 * $length6}] \
        m8 [expr {[dict get $result wl8] * $length6 * $length6}] \
        m10 [expr {$wl6 / $replica * $length6 * $length6}] \
        m11 [expr {$wl6 / $replica * $length6 * $length6}]]

    # Sensitivity of the crossing to R(M8)
    set gbw [expr {[dict get $values gm1] / (2.0 * $pi * [dict get $values capacitance])}]
    set first [crossing $gbw [dict get $values poles] [dict get $values zeros]]
    set parameters [dict get $process $corner]
    set c1 [expr {[dict get $parameters pmos [format %g $length6] cgg] * $wl6 * $length6 * $length6 * 1e-12}]
    set length3 [take [dict get $inputs length] m3]
    set c3 [expr {2.0 * [dict get $parameters pmos [format %g $length3] cgg] * [dict get $result wl3] * $length3 * $length3 * 1e-12}]
    set gm3 [expr {sqrt([dict get $parameters pmos [format %g $length3] k] * [dict get $result wl3] * [dict get $values i5])}]
    lassign [singularities [dict get $values gm6] [dict get $values capacitance] [dict get $inputs cl] \
        $c1 [expr {[dict get $values rz] * 1.01}] $gm3 $c3] poles zeros
    set second [crossing $gbw $poles $zeros]
    set zero [expr {log($second / $first) / log(1.01)}]

    # Sensitivity of the phase margin to R(M8), in degrees per unit of ln R
    set phase [expr {([phase_margin $second $poles $zeros] \
        - [phase_margin $first [dict get $values poles] [dict get $values zeros]]) / log(1.01)}]

    # Code step at the corner's trimmed code
    set code [expr {16.0 * [dict get $values r] / [dict get $result corner tt r] - 8.0}]
    set bias [dict create \
        gm_id [gm_over_id [dict get $values vov17] $temp] \
        vov6 [expr {2.0 * [dict get $values i6] / [dict get $values gm6]}] \
        slope [current_power [expr {[dict get $values i5] / 2.0}] [dict get $values gm1] $temp] \
        zero $zero step [expr {1.0 / (8.0 + max(0.0, min(15.0, $code)))}] power $power]
    set matching [bias_matching $areas [dict get $process mismatch] $bias]
    dict set matching phase [expr {abs($phase) * [dict get $matching resistor]}]
    return [dict merge $matching [dict create areas $areas bias $bias code $code]]
}

# Bias-matching step: size the bias devices against the code step
#
# The code step is the one spread that no size removes, so the replica and
# the NMOS mirror are sized to add no more than it to the falling edge: the
# replica takes the largest divisor of I6 (least current) whose term stays
# within the code's, and the NMOS bias family the least length (at its W/L)
# whose M7 against M5 term does. The slew margin that the currents then need,
# for the mean less 3 sigma to hold sr times sr_mismatch at each corner,
# is reported and not applied, because the square law overstates the supply
# current at ss_hot.
proc winds::sizing::bias_sizing {result process power} {
    set inputs [dict get $result inputs]
    foreach key {sr sr_mismatch} {
        set $key [take $inputs $key]
    }
    foreach key {replicas bias_lengths} {
        if {![dict exists $inputs $key] || ![llength [dict get $inputs $key]]} {
            fail "missing input '$key'"
        }
        foreach value [dict get $inputs $key] {
            take [dict create $key $value] $key
        }
    }
    set corners [dict keys [dict get $result corner]]

    # Replica: the largest divisor within the code term at every corner
    set replica ""
    foreach value [lsort -real -decreasing [dict get $inputs replicas]] {
        if {[within_code $result $process $power $corners replica $value ""]} {
            set replica $value
            break
        }
    }
    if {$replica eq ""} {
        fail "bias matching: no replica of [join [dict get $inputs replicas] {, }] keeps M9 within the code step"
    }

    # NMOS bias length: the least within the code term at every corner
    set length ""
    foreach value [lsort -real -increasing [dict get $inputs bias_lengths]] {
        if {[within_code $result $process $power $corners mirror $replica $value]} {
            set length $value
            break
        }
    }
    if {$length eq ""} {
        fail "bias matching: no length of [join [dict get $inputs bias_lengths] {, }] um keeps M7 against M5 within the code step"
    }

    # Slew margin that the currents need
    set plan [dict create replica $replica length $length]
    set need 0.0
    foreach corner $corners {
        set step [corner_matching $result $process $corner $power $replica $length]
        set values [dict get $result corner $corner]
        foreach {edge sigma} [list rise [dict get $step rise] fall [dict get $step fall]] {
            set floor [expr {1.0 - 3.0 * $sigma}]
            if {!($floor > 0)} {
                fail [format "bias matching: 3 sigma of the %s edge at %s is %.3g%%" $edge $corner [expr {300.0 * $sigma}]]
            }
            set margin [expr {$sr * $sr_mismatch / ([dict get $values sr_$edge] * $floor)}]
            dict set step need_$edge $margin
            set need [expr {max($need, $margin)}]
        }
        dict set plan corner $corner $step
    }
    dict set plan need $need
    return $plan
}

# Tell whether one term stays within the code term at every corner
proc winds::sizing::within_code {result process power corners term replica length} {
    foreach corner $corners {
        set step [corner_matching $result $process $corner $power $replica $length]
        if {[dict get $step terms $term] > [dict get $step terms code]} {
            return 0
        }
    }
    return 1
}
