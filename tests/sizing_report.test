# Limits and margins of the sizing page
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sizing_report]
source [file join $root tools sizing_report.tcl]

tcltest::test report-limits {the specification's rows are read with both bounds, after an at line with brackets} -body {
    set limits [winds::report::limits [file join $root signoff opamp.limits.toml]]
    list [dict get $limits gbw] [dict get $limits supply_current] [dict get $limits startup] [dict get $limits dc_gain]
} -result {{20 30} {{} 600} {{} 5} {66 {}}}

tcltest::test report-limit-words {limits in words} -body {
    lmap bounds {{20 30} {66 {}} {{} 600}} {winds::report::limit_words $bounds}
} -result {{20 to 30} {at least 66} {at most 600}}

tcltest::test report-margin-edges {a margin of exactly 10% from a lower and from an upper limit} -body {
    list [format %.4f [winds::report::margin {20 {}} 22]] [format %.4f [winds::report::margin {{} 600} 540]]
} -result {0.1000 0.1000}

tcltest::test report-margin-window {a window's margin is the nearer side, whichever that is} -body {
    list [format %.4f [winds::report::margin {20 30} 27.1]] [format %.4f [winds::report::margin {20 30} 21.9]]
} -result {0.0967 0.0950}

tcltest::test report-margin-outside {a value past its limit has a negative margin} -body {
    list [expr {[winds::report::margin {20 30} 30.3] < 0}] [expr {[winds::report::margin {60 {}} 59.4] < 0}]
} -result {1 1}

tcltest::test report-limits-garbled {a limit that is no number is refused} -body {
    winds::report::limits [file join $cases garbled.toml]
} -returnCodes error -match glob -result {*min = twenty of row gbw*no number*}

tcltest::test report-limits-nameless {a row without a name is refused} -body {
    winds::report::limits [file join $cases nameless.toml]
} -returnCodes error -match glob -result {*has no name*}

tcltest::test report-limits-missing {a missing specification is refused} -body {
    winds::report::limits [file join $cases nothing.toml]
} -returnCodes error -match glob -result {*cannot read*}

tcltest::cleanupTests
