# Trim and calibration report
#
# tclsh tools/trim_report.tcl ?FILE?
#
# Writes docs/trim.md from the segments of xschem/winds_opamp.sch, the law of
# xschem/bench/calibration.spice, the GBW window of signoff/opamp.limits.toml
# and the sign-off record docs/opamp_values.csv.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require winds
source [file join $root winds sizing.tcl]
source [file join $root tools opamp_record.tcl]

namespace eval winds::trim {
    variable lines {}
    variable corners {tt ss_hot ff_cold}
    variable record {}
    variable calibration {}
    variable limits {}
    variable law {}

    # A reversed part must land this far outside the GBW window, in MHz
    variable margin 1.0

    # Measured powers of R may lie this far either side of cal_power
    variable power_tolerance 0.05
}

proc winds::trim::line {args} {
    variable lines
    lappend lines [join $args ""]
}

proc winds::trim::show {value {digits 4}} {
    return [format "%.${digits}g" $value]
}

# Two decimals, or an empty cell for no value
proc winds::trim::fixed {value} {
    if {$value eq ""} {
        return ""
    }
    return [format %.2f $value]
}

# Law of the calibration file, read on first use
proc winds::trim::law {} {
    variable law
    variable calibration
    global root
    if {![llength $law]} {
        if {$calibration eq ""} {
            set calibration [file join $root xschem bench calibration.spice]
        }
        set law [winds::sizing::calibration_law $calibration]
    }
    return $law
}

# Compute the code from GBW at code 8, round half up, then clamp
proc winds::trim::code {gbw8} {
    set values [law]
    dict with values {}
    set computed [expr {($r0 + 8) * pow($gbw8 / $target, 1.0 / $power) - $r0}]
    set code [expr {int(floor($computed + 0.5))}]
    return [list $computed [expr {max(0, min(15, $code))}]]
}

proc winds::trim::reverse {code} {
    set result 0
    for {set bit 0} {$bit < 4} {incr bit} {
        if {$code & (1 << $bit)} {
            set result [expr {$result | (1 << (3 - $bit))}]
        }
    }
    return $result
}

# GBW with these segments inserted, under GBW ~ R^-power
proc winds::trim::landing {gbw8 segments} {
    set values [law]
    dict with values {}
    return [expr {$gbw8 * pow(($r0 + 8.0) / ($r0 + $segments), $power)}]
}

# Power of R between code 8 and these segments
proc winds::trim::exponent {gbw8 segments gbw} {
    set r0 [dict get [law] r0]
    if {$segments == 8} {
        return ""
    }
    return [expr {log($gbw / $gbw8) / log(($r0 + 8.0) / ($r0 + $segments))}]
}

# Hand figures of a part whose trim bits are reversed
proc winds::trim::reversed {gbw8} {
    set wrong8 [landing $gbw8 [reverse 8]]
    lassign [code $wrong8] computed chosen
    set read [reverse $chosen]
    return [dict create wrong8 $wrong8 computed $computed code $chosen read $read lands [landing $gbw8 $read]]
}

# Distance of a GBW outside the window, negative inside
proc winds::trim::outside {gbw window} {
    lassign $window low high
    return [expr {max($low - $gbw, $gbw - $high)}]
}

# GBW at code 8 where a correct part's computed code crosses each half step
proc winds::trim::steps {} {
    set values [law]
    dict with values {}
    set points {}
    for {set step 0} {$step < 15} {incr step} {
        lappend points [expr {$target * pow(($r0 + $step + 0.5) / ($r0 + 8.0), $power)}]
    }
    return $points
}

# Split a range of GBW at code 8 at these points
proc winds::trim::pieces {low high points} {
    set inside [lmap point $points {expr {$point > $low && $point < $high ? $point : [continue]}}]
    set edges [lsort -real -unique [list $low {*}$inside $high]]
    set result {}
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        lappend result [list $start $end]
    }
    return $result
}

# Least and greatest landing of a correct part over a range of GBW at code 8
#
# The code is fixed on each piece between half steps, where the landing grows
# with GBW at code 8, so the extremes lie at the ends of the pieces. Each
# extreme comes with the GBW at code 8 and the code where it is reached.
proc winds::trim::band {low high} {
    if {!([string is double -strict $low] && [string is double -strict $high] && $low > 0 && $high > $low)} {
        return -code error "trim_report: no range of GBW at code 8 from '$low' to '$high' MHz"
    }
    set least {Inf {} {}}
    set greatest {0.0 {} {}}
    foreach piece [pieces $low $high [steps]] {
        lassign $piece start end
        set chosen [lindex [code [expr {($start + $end) / 2.0}]] 1]
        set first [landing $start $chosen]
        set last [landing $end $chosen]
        if {$first < [lindex $least 0]} {
            set least [list $first $start $chosen]
        }
        if {$last > [lindex $greatest 0]} {
            set greatest [list $last $end $chosen]
        }
    }
    return [list {*}$least {*}$greatest]
}

# Range of GBW at code 8 around gbw8 where a reversed part lands outside
#
# The range is searched from half to twice gbw8 and is empty when gbw8 itself
# is not caught.
proc winds::trim::caught_range {gbw8 window margin} {
    lassign $window low high
    set factor [landing 1.0 [reverse 8]]
    set points [lmap point [steps] {expr {$point / $factor}}]
    for {set chosen 0} {$chosen < 16} {incr chosen} {
        set gain [landing 1.0 [reverse $chosen]]
        lappend points [expr {($low - $margin) / $gain}] [expr {($high + $margin) / $gain}]
    }
    set caught {}
    foreach piece [pieces [expr {$gbw8 / 2.0}] [expr {$gbw8 * 2.0}] $points] {
        lassign $piece start end
        set middle [expr {($start + $end) / 2.0}]
        lappend caught [list $start $end [expr {[outside [dict get [reversed $middle] lands] $window] >= $margin}]]
    }
    set result {}
    foreach piece $caught {
        lassign $piece start end hit
        if {$hit && [llength $result] && [lindex $result 1] == $start} {
            lset result 1 $end
        } elseif {$hit && $start <= $gbw8} {
            set result [list $start $end]
        } elseif {$start > $gbw8} {
            break
        } else {
            set result {}
        }
    }
    if {[llength $result] && [lindex $result 1] < $gbw8} {
        return {}
    }
    return $result
}

# Corners where the simulated reversed part lands far enough outside
proc winds::trim::caught {landings window margin} {
    set result {}
    foreach {corner gbw} $landings {
        if {![string is double -strict $gbw]} {
            return -code error "trim_report: the reversed landing '$gbw' at $corner is no number"
        }
        if {[outside $gbw $window] >= $margin} {
            lappend result $corner
        }
    }
    return $result
}

# Segments of the trim resistor in the schematic
proc winds::trim::segments {path} {
    if {[catch {open $path} channel]} {
        return -code error "trim_report: cannot read $path"
    }
    set text [read $channel]
    close $channel
    set found [regexp -all -inline {\{name=R(\d+) w=([0-9.]+)u l=([0-9.]+)u model=rppd} $text]
    if {[llength $found] != 4 * 23} {
        return -code error "trim_report: $path holds [expr {[llength $found] / 4}] rppd segments R1 to R23 in the expected form, not 23"
    }
    set sizes [lsort -unique [lmap {-> name w l} $found {list $w $l}]]
    if {[llength $sizes] != 1} {
        return -code error "trim_report: the segments of $path differ in size: $sizes"
    }
    return [lindex $sizes 0]
}

# Bounds of the gbw row of the locked limits
proc winds::trim::window {path} {
    if {[catch {open $path} channel]} {
        return -code error "trim_report: cannot read the limits $path"
    }
    set text [read $channel]
    close $channel
    foreach block [lrange [split [regsub -all {\[\[spec\]\]} $text \x01] \x01] 1 end] {
        set block [lindex [split [regsub -all {\n\[} $block \x01] \x01] 0]
        if {![regexp -line {^name\s*=\s*"gbw"\s*$} $block]} {
            continue
        }
        set bounds {}
        foreach key {min max} {
            if {![regexp -line "^$key\\s*=\\s*(\\S+)\\s*$" $block -> value] || ![string is double -strict $value]} {
                return -code error "trim_report: the gbw row of $path has no number as its $key"
            }
            lappend bounds $value
        }
        return $bounds
    }
    return -code error "trim_report: $path has no gbw row"
}

proc winds::trim::value {figures name corner} {
    if {![dict exists $figures [list $name $corner]]} {
        return -code error "trim_report: the record has no $name at $corner"
    }
    set values [dict get $figures [list $name $corner]]
    if {[llength $values] != 1} {
        return -code error "trim_report: the record holds [llength $values] values of $name at $corner"
    }
    return [lindex $values 0]
}

proc winds::trim::build {} {
    variable corners
    variable record
    variable calibration
    variable limits
    variable law
    variable margin
    variable power_tolerance
    global root
    if {$record eq ""} {
        set record [file join $root docs opamp_values.csv]
    }
    if {$calibration eq ""} {
        set calibration [file join $root xschem bench calibration.spice]
    }
    if {$limits eq ""} {
        set limits [file join $root signoff opamp.limits.toml]
    }
    set law [winds::sizing::calibration_law $calibration]
    dict with law {}
    set target_words "[show $target] MHz"
    set gbw_window [window $limits]
    lassign $gbw_window low high
    set window_words "[show $low] to [show $high] MHz"
    lassign [segments [file join $root xschem winds_opamp.sch]] w l
    set rlsb [winds::layout::rppd_value $w $l]

    # Sort the record into nominal figures and samples
    set figures [dict create]
    set samples {}
    foreach row [winds::record::read_values $record] {
        lassign $row name where number
        if {[string match *_sample_* $where]} {
            if {$name eq "gbw8_mhz"} {
                lappend samples [lindex $where 0] $number
            }
        } else {
            dict lappend figures [list $name [lindex $where 0]] $number
        }
    }
    if {![llength $samples]} {
        return -code error "trim_report: the record holds no GBW at code 8 of a mismatch sample"
    }

    line "# Bias trim and calibration"
    line ""
    line "The constant-gm bias of the op-amp sets gm of M17 to 1/R, so in the square-law model every transconductance and the unity-gain frequency follow 1/(R Cc). The kit moves the rppd sheet resistance and the MIM capacitance between its corners, so R is trimmed. R(code) = R0 + code RLSB, with R0 = $r0 RLSB and binary segments of 1, 2, 4 and 8 RLSB, so R(8) = [expr {$r0 + 8}] RLSB and the range runs from [show [expr {$r0 / ($r0 + 8.0)}] 3] to [show [expr {($r0 + 15.0) / ($r0 + 8)}] 3] times R(8). A high TRIMk turns off the switch across its segment through an inverter, which inserts the segment, so GBW falls as the code rises."
    line ""
    set powers {}
    foreach corner $corners {
        set gbw8 [value $figures gbw8_mhz $corner]
        lappend powers [exponent $gbw8 [value $figures trim_code $corner] [value $figures gbw $corner]] \
            [exponent $gbw8 [reverse 8] [value $figures reversed_gbw8_mhz $corner]] \
            [exponent $gbw8 [reverse [value $figures reversed_trim_code $corner]] [value $figures reversed_gbw_mhz $corner]]
    }
    set powers [lsearch -all -inline -not $powers {}]
    line "In the sign-off run kept in `docs/opamp_values.csv`, GBW follows R to powers from -[fixed [tcl::mathfunc::min {*}$powers]] to -[fixed [tcl::mathfunc::max {*}$powers]] (see the tables below) rather than -1, because the input pair sits in moderate inversion and the nulling zero lifts the crossing. The calibration takes the power as p = [show $power] (`cal_power`)."
    line ""
    line "This page is generated by `tclsh tools/trim_report.tcl` from the segments of `xschem/winds_opamp.sch`, the law in `xschem/bench/calibration.spice`, the GBW row of `signoff/opamp.limits.toml` and the sign-off record `docs/opamp_values.csv`. `tests/trim_report.test` fails when it is out of date."
    line ""
    line "## Segments"
    line ""
    line "Every segment is one rppd of $w um by $l um, [show $rlsb] ohm at the typical corner by the formula of `winds::layout::rppd_value`."
    line ""
    line "| Section | Segments | RLSB | Switch | Input |"
    line "|---|---|---|---|---|"
    line "| R0, from the source of M16 to T8 | R1 to R8 | 8 | none | |"
    line "| bit 0, T8 to T9 | R9 | 1 | MT0 | TRIM0 |"
    line "| bit 1, T9 to T11 | R10, R11 | 2 | MT1 | TRIM1 |"
    line "| bit 2, T11 to T15 | R12 to R15 | 4 | MT2 | TRIM2 |"
    line "| bit 3, T15 to VSS | R16 to R23 | 8 | MT3 | TRIM3 |"
    line ""
    line "`tests/opamp_trim.test` holds the summed on-resistance of the four switches, all on, below half an RLSB at ss_hot and 3.0 V, and the ratio R(15)/R(0) of the drawn chain."
    line ""
    line "## The calibration"
    line ""
    line "The calibration (`xschem/bench/calibration.spice`) measures GBW once at code 8 and computes"
    line ""
    line "code = (R0 + 8) (GBW(8) / $target_words)^(1/p) - R0 = [expr {$r0 + 8}] (GBW(8) / $target_words)^(1/[show $power]) - $r0"
    line ""
    line "with p = `cal_power`. The law inverts GBW ~ R^-p with the drawn ratio R(code)/R(8) = ($r0 + code)/[expr {$r0 + 8}]. It rounds the result to the nearest whole code (a half step rounds up), clamps it to 0 to 15, applies it with `alterparam` and `reset`, and the bench measures again. It never searches the codes, because a search would hide a wrong bit order. The `loop` and `slew` benches include it. `tests/trim_power.test` measures the power of R between fixed codes at every corner and fails when p lies more than [show $power_tolerance] outside the measured powers."
    line ""
    line "| Corner | GBW at code 8, MHz | Computed code | Code | GBW, MHz | GBW by R^-p, MHz | Power of R |"
    line "|---|---|---|---|---|---|---|"
    foreach corner $corners {
        set gbw8 [value $figures gbw8_mhz $corner]
        lassign [code $gbw8] computed chosen
        set recorded [value $figures trim_code $corner]
        if {$recorded != $chosen} {
            return -code error "trim_report: the calibration applied code $recorded at $corner, but the law gives $chosen from GBW(8) = $gbw8 MHz"
        }
        set gbw [value $figures gbw $corner]
        set power_found [exponent $gbw8 $chosen $gbw]
        line "| $corner | [show $gbw8] | [format %.2f $computed] | $chosen | [show $gbw] | [show [landing $gbw8 $chosen]] | [fixed $power_found] |"
    }
    line ""
    line "The GBW column is the `loop` bench after the calibration in the sign-off run kept in `docs/opamp_values.csv`. The next column is where the law lands the part if GBW follows R^-p exactly, and the last is the power of R that the simulated part follows from code 8 to its code."
    line ""
    set every [lmap {corner gbw8} $samples {set gbw8}]
    foreach corner $corners {
        lappend every [value $figures gbw8_mhz $corner]
    }
    set least [tcl::mathfunc::min {*}$every]
    set greatest [tcl::mathfunc::max {*}$every]
    set from [expr {floor($least)}]
    set to [expr {ceil($greatest)}]
    lassign [band $from $to] band_low low_at low_code band_high high_at high_code
    line "Under this law a correct part with any GBW at code 8 from [show $from] to [show $to] MHz, which holds every GBW at code 8 of the record ([show $least] to [show $greatest] MHz, mismatch samples included), lands between [show $band_low] MHz (GBW at code 8 of [show $low_at] MHz, code $low_code) and [show $band_high] MHz (just below [show $high_at] MHz, code $high_code). The rounding moves the landing the most where the codes are low, because there one code is the largest share of R."
    line ""
    line "## Hand check of the bit order"
    line ""
    line "A part whose trim bits are reversed reads every code backwards. At code 8 (1000) it inserts only the 1 RLSB segment, so R = [expr {$r0 + 1}] RLSB, and it measures GBW(8) x ([expr {$r0 + 8}]/[expr {$r0 + 1}])^p. The calibration then computes a code from that figure and applies it, and the part reads the applied code backwards again. The reversed part must land at least [show $margin] MHz outside $window_words at one corner at least, so that `spec:gbw/schematic` fails by a clear margin. With the design's own GBW at code 8 and GBW ~ R^-p, p = [show $power], the hand calculation gives:"
    line ""
    line "| Corner | GBW(8) of a correct part, MHz | Reversed part at code 8, MHz | Computed code | Code | Read as | Lands at, MHz | Outside the window, MHz |"
    line "|---|---|---|---|---|---|---|---|"
    set hand [dict create]
    set hand_landings {}
    foreach corner $corners {
        set gbw8 [value $figures gbw8_mhz $corner]
        set part [reversed $gbw8]
        dict set hand $corner $part
        dict with part {}
        lappend hand_landings $corner $lands
        set distance [outside $lands $gbw_window]
        line "| $corner | [show $gbw8] | [show $wrong8] | [format %.2f $computed] | $code | $read | [show $lands] | [expr {$distance > 0 ? [fixed $distance] : "inside"}] |"
    }
    line ""
    set hand_caught [caught $hand_landings $gbw_window $margin]
    if {[llength $hand_caught]} {
        set words "By hand the reversed part lands at least [show $margin] MHz outside the window at [join $hand_caught {, }]."
    } else {
        set words "By hand the reversed part lands less than [show $margin] MHz outside the window at every corner."
    }
    set tt_gbw8 [value $figures gbw8_mhz tt]
    set range [caught_range $tt_gbw8 $gbw_window $margin]
    if {[llength $range]} {
        lassign $range range_low range_high
        append words " At tt this holds for any GBW at code 8 from [format %.2f $range_low] to [format %.2f $range_high] MHz around the design's own [show $tt_gbw8] MHz."
        foreach {edge side} [list $range_low below $range_high above] {
            if {$edge > $tt_gbw8 / 2.0 && $edge < $tt_gbw8 * 2.0} {
                set beyond [reversed [expr {$side eq "below" ? $edge * (1 - 1e-9) : $edge * (1 + 1e-9)}]]
                append words " Just $side that range the reversed part takes code [dict get $beyond code], reads it as [dict get $beyond read] and lands at [show [dict get $beyond lands]] MHz."
            }
        }
        set tt_samples [lmap {corner gbw8} $samples {expr {$corner eq "tt" ? $gbw8 : [continue]}}]
        set inside 0
        set near 0
        foreach gbw8 $tt_samples {
            set distance [outside [dict get [reversed $gbw8] lands] $gbw_window]
            if {$distance < 0} {
                incr inside
            } elseif {$distance < $margin} {
                incr near
            }
        }
        append words " Of the [llength $tt_samples] calibrated mismatch samples at tt in the record, $inside would land inside the window by hand with reversed bits and $near less than [show $margin] MHz outside it. The fault is planted on the nominal part only."
    } else {
        append words " At tt the design's own GBW at code 8 of [show $tt_gbw8] MHz is not caught by this margin."
    }
    line $words
    line ""
    line "The `trim_reversed` fault, planted by sign-off, gives the simulated part beside the hand figures:"
    line ""
    line "| Corner | Reversed part at code 8, MHz | Power of R at code 8 | Code | Read as | Lands at, MHz | Hand, MHz | Power of R at the landing | Outside the window, MHz |"
    line "|---|---|---|---|---|---|---|---|---|"
    set landings {}
    foreach corner $corners {
        set gbw8 [value $figures gbw8_mhz $corner]
        set wrong8 [value $figures reversed_gbw8_mhz $corner]
        set recorded [value $figures reversed_trim_code $corner]
        set chosen [lindex [code $wrong8] 1]
        if {$recorded != $chosen} {
            return -code error "trim_report: the reversed part applied code $recorded at $corner, but the law gives $chosen from its GBW(8) = $wrong8 MHz"
        }
        set read [reverse $chosen]
        set landed [value $figures reversed_gbw_mhz $corner]
        lappend landings $corner $landed
        set at8 [exponent $gbw8 [reverse 8] $wrong8]
        set atlanding [exponent $gbw8 $read $landed]
        set distance [outside $landed $gbw_window]
        line "| $corner | [show $wrong8] | [fixed $at8] | $chosen | $read | [show $landed] | [show [dict get $hand $corner lands]] | [fixed $atlanding] | [expr {$distance > 0 ? [fixed $distance] : "inside"}] |"
    }
    line ""
    set found [caught $landings $gbw_window $margin]
    set words "Each power is log(GBW / GBW(8)) / log(R(8) / R), with R = [expr {$r0 + 1}] RLSB for the reading at code 8 and R of the code read backwards for the landing. "
    if {[llength $found]} {
        set details [lmap corner $found {format "%s (%.2f MHz %s it)" $corner \
            [expr {abs([outside [dict get $landings $corner] $gbw_window])}] \
            [expr {[dict get $landings $corner] < $low ? "below" : "above"}]}]
        append words "In the sign-off run the reversed part lands at least [show $margin] MHz outside the window at [join $details { and }], so `spec:gbw/schematic` catches the fault and the requirement is met."
        set inside [lmap corner $corners {expr {[outside [dict get $landings $corner] $gbw_window] < 0 ? $corner : [continue]}}]
        if {[llength $inside]} {
            append words " At [join $inside { and }] it lands inside the window."
        }
    } else {
        append words "In the sign-off run the reversed part lands less than [show $margin] MHz outside the window at every corner, so the requirement is not met."
    }
    append words " The bit order is also checked code by code by the `trim` sweep, which is not built yet."
    line $words
    line ""
}

proc winds::trim::main {arguments} {
    variable lines
    global root
    set path [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $root docs trim.md]}]
    build
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    puts "trim_report: wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {winds::trim::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
