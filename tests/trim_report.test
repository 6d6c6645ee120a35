# Trim and calibration report
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases trim_report]
source [file join $root tools trim_report.tcl]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a copy of a file with one pattern replaced
#
# The copy is refused when the pattern matches nothing, so a case cannot pass
# on an unchanged file.
proc planted {path pattern replacement} {
    set text [slurp $path]
    if {![regsub -line $pattern $text $replacement changed]} {
        error "the pattern '$pattern' matches nothing in $path"
    }
    close [file tempfile copy [file tail $path]]
    set channel [open $copy w]
    puts -nonewline $channel $changed
    close $channel
    return $copy
}

# Build the page from copies and return the status and message
proc build_with {name path} {
    set winds::trim::$name $path
    set winds::trim::lines {}
    set status [catch {winds::trim::build} message]
    set winds::trim::$name {}
    set winds::trim::lines {}
    set winds::trim::law {}
    return [list $status $message]
}

# GBW at code 8 that puts the computed code here, by hand with p = 0.68
proc unit {computed} {
    expr {25.0 * pow((8 + $computed) / 16.0, 0.68)}
}

set calibration [file join $root xschem bench calibration.spice]
set limits [file join $root signoff opamp.limits.toml]
set record [file join $root docs opamp_values.csv]

tcltest::test trim-law-read {the law is read from the calibration file} -body {
    winds::sizing::calibration_law $calibration
} -result {target 25.0 r0 8 power 0.68}

tcltest::test trim-law-nominal {a part at 25 MHz keeps code 8} -body {
    lindex [winds::trim::code 25.0] 1
} -result 8

tcltest::test trim-law-tt {the tt part of the record computes 5.89 and takes code 6, by hand 16 (22.709/25)^(1/0.68) - 8} -body {
    lassign [winds::trim::code 22.709] computed code
    list [format %.4f $computed] $code
} -result {5.8910 6}

tcltest::test trim-law-half {just past a half step rounds up, and just below it rounds down} -body {
    lmap computed {4.500001 4.499999 0.500001 0.499999} {lindex [winds::trim::code [unit $computed]] 1}
} -result {5 4 1 0}

tcltest::test trim-law-clamp {codes past 15 and below 0 are clamped, and those just inside are not} -body {
    lmap computed {15.6 -0.6 15.500001 -0.500001 14.499999 -0.499999 15.4 -0.4} {lindex [winds::trim::code [unit $computed]] 1}
} -result {15 0 15 0 14 0 15 0}

tcltest::test trim-reverse {bit order reversed} -body {
    lmap code {8 1 12 3 15 0 5 10} {winds::trim::reverse $code}
} -result {1 8 3 12 15 0 10 5}

tcltest::test trim-hand-tt {a reversed part at tt is clamped to 15 and lands at (16/23)^0.68 of its GBW at code 8, by hand} -body {
    set part [winds::trim::reversed 22.709]
    dict with part {}
    list [format %.2f $wrong8] [format %.2f $computed] $code $read [format %.2f $lands]
} -result {33.58 16.70 15 15 17.74}

tcltest::test trim-hand-ss {a reversed part at ss_hot takes code 10, reads it as 5 and lands at (16/13)^0.68 of its GBW at code 8, by hand} -body {
    set part [winds::trim::reversed 18.0531]
    dict with part {}
    list [format %.2f $wrong8] [format %.2f $computed] $code $read [format %.2f $lands]
} -result {26.70 9.62 10 5 20.79}

tcltest::test trim-exponent {the power between R(8) and 9 RLSB of the tt record, by hand log(34.1045/22.709)/log(16/9)} -body {
    list [format %.4f [winds::trim::exponent 22.709 1 34.1045]] [winds::trim::exponent 22.709 8 22.709]
} -result {0.7068 {}}

# Scan a range of GBW at code 8 in fine steps
proc scan_band {low high step} {
    set least Inf
    set greatest 0.0
    for {set gbw8 $low} {$gbw8 <= $high} {set gbw8 [expr {$gbw8 + $step}]} {
        set landed [winds::trim::landing $gbw8 [lindex [winds::trim::code $gbw8] 1]]
        set least [expr {min($least, $landed)}]
        set greatest [expr {max($greatest, $landed)}]
    }
    return [list $least $greatest]
}

tcltest::test trim-band-scan {the landing band from 16 to 33 MHz agrees with a scan in steps of 0.5 kHz} -body {
    lassign [winds::trim::band 16 33] least at_least code_least greatest at_greatest code_greatest
    lassign [scan_band 16 33 0.0005] scan_least scan_greatest
    puts [format "trim_report: band %.4f to %.4f MHz, scan %.4f to %.4f MHz" $least $greatest $scan_least $scan_greatest]
    list [expr {abs($least - $scan_least) < 1e-3}] [expr {abs($greatest - $scan_greatest) < 1e-3}] \
        [format %.2f $least] [format %.2f $greatest] $code_least $code_greatest
} -result {1 1 24.05 26.05 1 0}

tcltest::test trim-band-clamped {a range wholly above code 15.5 gives the clamped landings at its ends} -body {
    lassign [winds::trim::band 34 36] least at_least code_least greatest at_greatest code_greatest
    list [format %.4f $least] [format %.4f [expr {34 * pow(16 / 23.0, 0.68)}]] \
        [format %.4f $greatest] [format %.4f [expr {36 * pow(16 / 23.0, 0.68)}]] $code_least $code_greatest
} -result {26.5647 26.5647 28.1274 28.1274 15 15}

tcltest::test trim-band-bad {a reversed or garbled range is refused} -body {
    list [catch {winds::trim::band 33 16}] [catch {winds::trim::band 16 abc}] [catch {winds::trim::band 0 16}]
} -result {1 1 1}

tcltest::test trim-outside {the distance outside the window on either side, and inside} -body {
    lmap gbw {19 31 25 20 30} {winds::trim::outside $gbw {20 30}}
} -result {1 1 -5 0 0}

tcltest::test trim-caught-edges {a landing 1 MHz outside is caught, one 0.01 MHz nearer is not} -body {
    list [winds::trim::caught {a 19.0 b 19.01 c 31.0 d 30.99 e 25} {20 30} 1.0]
} -result {{a c}}

tcltest::test trim-caught-orders {unequal landings are judged alike in both orders} -body {
    list [winds::trim::caught {tt 18.5 ss_hot 21} {20 30} 1.0] [winds::trim::caught {tt 21 ss_hot 18.5} {20 30} 1.0]
} -result {tt ss_hot}

tcltest::test trim-caught-garbled {a landing that is no number is refused} -body {
    winds::trim::caught {tt 18.5 ss_hot x21} {20 30} 1.0
} -returnCodes error -match glob -result {*'x21' at ss_hot is no number*}

tcltest::test trim-caught-range {the caught range around 22.709 MHz at tt agrees with a scan in steps of 0.5 kHz} -body {
    lassign [winds::trim::caught_range 22.709 {20 30} 1.0] low high
    set scan {}
    for {set gbw8 18.0} {$gbw8 <= 28.0} {set gbw8 [expr {$gbw8 + 0.0005}]} {
        set hit [expr {[winds::trim::outside [dict get [winds::trim::reversed $gbw8] lands] {20 30}] >= 1.0}]
        if {$hit && ![llength $scan] && $gbw8 < 22.709} {
            set scan [list $gbw8 $gbw8]
        } elseif {$hit && [llength $scan]} {
            lset scan 1 $gbw8
        } elseif {!$hit && $gbw8 < 22.709} {
            set scan {}
        } elseif {!$hit} {
            break
        }
    }
    lassign $scan scan_low scan_high
    puts [format "trim_report: caught from %.4f to %.4f MHz, scan %.4f to %.4f MHz" $low $high $scan_low $scan_high]
    list [expr {abs($low - $scan_low) < 1e-3}] [expr {abs($high - $scan_high) < 1e-3}] [format %.2f $low] [format %.2f $high]
} -result {1 1 21.32 24.32}

tcltest::test trim-caught-range-none {a GBW at code 8 whose reversed part lands inside gives no range} -body {
    winds::trim::caught_range 21.0 {20 30} 1.0
} -result {}

tcltest::test trim-record-caught {the reversed part of the record lands at least 1 MHz outside 20 to 30 MHz at one corner at least} -body {
    set landings {}
    foreach row [winds::record::read_values $record] {
        lassign $row name where value
        if {$name eq "reversed_gbw_mhz"} {
            lappend landings [lindex $where 0] $value
        }
    }
    puts "trim_report: reversed landings $landings"
    winds::trim::caught $landings [winds::trim::window $limits] $winds::trim::margin
} -result tt

tcltest::test trim-law-no-power {a calibration copy without cal_power is refused} -body {
    set copy [planted $calibration {^let cal_power = .*$} {}]
    set result [build_with calibration $copy]
    file delete $copy
    list [lindex $result 0] [string match {*sets no cal_power*} [lindex $result 1]]
} -result {1 1}

tcltest::test trim-law-garbled-power {a calibration copy with a garbled cal_power is refused} -body {
    set copy [planted $calibration {^let cal_power = .*$} {let cal_power = 0.6.8}]
    set result [build_with calibration $copy]
    file delete $copy
    list [lindex $result 0] [string match {*cal_power = '0.6.8'*no positive number*} [lindex $result 1]]
} -result {1 1}

tcltest::test trim-law-negative-power {a calibration copy with a power below zero is refused} -body {
    set copy [planted $calibration {^let cal_power = .*$} {let cal_power = -0.68}]
    set status [catch {winds::sizing::calibration_law $copy} message]
    file delete $copy
    list $status [string match {*no positive number*} $message]
} -result {1 1}

tcltest::test trim-law-twice {a calibration copy that sets cal_power twice is refused} -body {
    set copy [planted $calibration {^(let cal_power = .*)$} "\\1\nlet cal_power = 1"]
    set status [catch {winds::sizing::calibration_law $copy} message]
    file delete $copy
    list $status [string match {*sets cal_power 2 times*} $message]
} -result {1 1}

tcltest::test trim-law-garbled-target {a calibration copy with a garbled target is refused} -body {
    set copy [planted $calibration {^let cal_target = .*$} {let cal_target = 25 MHz}]
    set status [catch {winds::sizing::calibration_law $copy} message]
    file delete $copy
    list $status [string match {*cal_target = '25 MHz'*} $message]
} -result {1 1}

tcltest::test trim-law-form {a calibration copy with the old linear law is refused} -body {
    set copy [planted $calibration {^let cal_computed = .*$} {let cal_computed = (cal_r0 + 8)*cal_gbw8/cal_target - cal_r0}]
    set status [catch {winds::sizing::calibration_law $copy} message]
    file delete $copy
    list $status [string match {*not the law of this report*} $message]
} -result {1 1}

tcltest::test trim-law-missing {a missing calibration file is refused} -body {
    winds::sizing::calibration_law [file join $cases nothing.spice]
} -returnCodes error -match glob -result {*cannot read the calibration*}

tcltest::test trim-window {the GBW window is read from the locked limits} -body {
    winds::trim::window $limits
} -result {20 30}

tcltest::test trim-window-garbled {a limits copy with a garbled gbw maximum is refused} -body {
    set copy [planted $limits {^max = 30$} {max = thirty}]
    set result [build_with limits $copy]
    file delete $copy
    list [lindex $result 0] [string match {*gbw row*has no number as its max*} [lindex $result 1]]
} -result {1 1}

tcltest::test trim-window-missing {a limits copy without a gbw row is refused} -body {
    set copy [planted $limits {^name = "gbw"$} {name = "gbw_renamed"}]
    set status [catch {winds::trim::window $copy} message]
    file delete $copy
    list $status [string match {*has no gbw row*} $message]
} -result {1 1}

tcltest::test trim-segments {the schematic holds 23 equal segments of 3 um by 1.995 um} -body {
    winds::trim::segments [file join $root xschem winds_opamp.sch]
} -result {3 1.995}

tcltest::test trim-segments-unequal {a schematic with one longer segment is refused} -body {
    winds::trim::segments [file join $cases unequal.sch]
} -returnCodes error -match glob -result {*segments*differ in size*}

tcltest::test trim-segments-short {a schematic with 22 segments is refused} -body {
    winds::trim::segments [file join $cases short.sch]
} -returnCodes error -match glob -result {*holds 22 rppd segments*}

tcltest::test trim-segments-missing {a missing schematic is refused} -body {
    winds::trim::segments [file join $cases nothing.sch]
} -returnCodes error -match glob -result {*cannot read*}

tcltest::test trim-record-code {a record whose applied code is not the law's is refused} -body {
    set copy [planted $record {^trim_code,ss_hot cload=5p,\d+,} {trim_code,ss_hot cload=5p,6,}]
    set result [build_with record $copy]
    file delete $copy
    list [lindex $result 0] [string match {*applied code 6 at ss_hot*law gives 2*} [lindex $result 1]]
} -result {1 1}

tcltest::test trim-record-reversed-code {a record whose reversed code is not the law's is refused} -body {
    set copy [planted $record {^reversed_trim_code,ss_hot cload=5p,\d+,} {reversed_trim_code,ss_hot cload=5p,9,}]
    set result [build_with record $copy]
    file delete $copy
    list [lindex $result 0] [string match {*reversed part applied code 9 at ss_hot*law gives 10*} [lindex $result 1]]
} -result {1 1}

tcltest::test trim-record-twice {a record with two nominal GBW figures at one corner is refused} -body {
    set copy [planted $record {^(gbw8_mhz,tt cload=5p,.*)$} "\\1\n\\1"]
    set result [build_with record $copy]
    file delete $copy
    list [lindex $result 0] [string match {*holds 2 values of gbw8_mhz at tt*} [lindex $result 1]]
} -result {1 1}

tcltest::test trim-report-current {docs/trim.md is what tools/trim_report.tcl writes} -body {
    close [file tempfile path trim.md]
    exec tclsh [file join $root tools trim_report.tcl] $path
    set fresh [slurp $path]
    file delete $path
    expr {$fresh eq [slurp [file join $root docs trim.md]]}
} -result 1

tcltest::cleanupTests
