# Trim and calibration report
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases trim_report]
source [file join $root tools trim_report.tcl]

tcltest::test trim-law-nominal {a part at 25 MHz keeps code 8} -body {
    lindex [winds::trim::code 25.0] 1
} -result 8

tcltest::test trim-law-half {a half step rounds up, and just below it rounds down} -body {
    list [lindex [winds::trim::code [expr {25.0 * 12.5 / 16}]] 1] [lindex [winds::trim::code [expr {25.0 * 12.49 / 16}]] 1]
} -result {5 4}

tcltest::test trim-law-clamp {codes past 15 and below 0 are clamped} -body {
    list [lindex [winds::trim::code [expr {25.0 * 23.6 / 16}]] 1] [lindex [winds::trim::code [expr {25.0 * 7.4 / 16}]] 1] \
        [lindex [winds::trim::code [expr {25.0 * 23.4 / 16}]] 1] [lindex [winds::trim::code [expr {25.0 * 7.6 / 16}]] 1]
} -result {15 0 15 0}

tcltest::test trim-reverse {bit order reversed} -body {
    lmap code {8 1 12 3 15 0 5} {winds::trim::reverse $code}
} -result {1 8 3 12 15 0 10}

tcltest::test trim-hand-tt {a reversed part at tt lands at 16/23 of its GBW at code 8, by hand} -body {
    set wrong8 [winds::trim::landing 25.1446 [winds::trim::reverse 8]]
    lassign [winds::trim::code $wrong8] computed code
    list [format %.2f $wrong8] [format %.2f $computed] $code [format %.2f [winds::trim::landing 25.1446 [winds::trim::reverse $code]]]
} -result {44.70 20.61 15 17.49}

tcltest::test trim-segments {the schematic holds 23 equal segments of 3 um by 5.89 um} -body {
    winds::trim::segments [file join $root xschem winds_opamp.sch]
} -result {3 5.89}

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
    set channel [open [file join $root docs opamp_values.csv]]
    set text [read $channel]
    close $channel
    close [file tempfile path record.csv]
    set channel [open $path w]
    puts -nonewline $channel [regsub {trim_code,ss_hot cload=5p,\d+,} $text {trim_code,ss_hot cload=5p,6,}]
    close $channel
    set winds::trim::record $path
    set winds::trim::lines {}
    set status [catch {winds::trim::build} message]
    set winds::trim::record {}
    set winds::trim::lines {}
    file delete $path
    list $status [string match {*applied code 6 at ss_hot*law gives 5*} $message]
} -result {1 1}

tcltest::test trim-report-current {docs/trim.md is what tools/trim_report.tcl writes} -body {
    close [file tempfile path trim.md]
    exec tclsh [file join $root tools trim_report.tcl] $path
    set channel [open $path]
    set fresh [read $channel]
    close $channel
    file delete $path
    set channel [open [file join $root docs trim.md]]
    set committed [read $channel]
    close $channel
    expr {$fresh eq $committed}
} -result 1

tcltest::cleanupTests
