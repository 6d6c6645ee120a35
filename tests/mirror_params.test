# Mirror parameter and pattern tests
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require winds

set mirror {type sg13_hv_nmos w 2 l 1 fingers 4 ratio 4 rows 1}

# Expect a parameter error holding this text
proc refused {command text} {
    if {![catch {uplevel 1 $command} message]} {
        return "accepted"
    }
    if {![string match *$text* $message]} {
        return "wrong message: $message"
    }
    return refused
}

proc patterns {args} {
    global mirror
    dict get [winds::layout::mirror_plan [dict replace $mirror {*}$args]] patterns
}

# Ratio
tcltest::test mirror-ratio-low {a ratio just below one} -body {
    refused {winds::layout::mirror [dict replace $mirror ratio 0]} {ratio = 0 is below the minimum of 1}
} -result refused
tcltest::test mirror-ratio-high {a ratio just past eight} -body {
    refused {winds::layout::mirror [dict replace $mirror ratio 9]} {ratio = 9 is above the maximum of 8}
} -result refused
tcltest::test mirror-ratio-one {the smallest ratio} -body {
    patterns ratio 1
} -result DAARRRRAAD
tcltest::test mirror-ratio-eight {the largest ratio} -body {
    patterns ratio 8
} -result DAAAAAAAARRAAAAAAAAAAAAAAAARRAAAAAAAAD
tcltest::test mirror-ratio-garbled {a ratio that is not whole} -body {
    refused {winds::layout::mirror [dict replace $mirror ratio 2.5]} {ratio = '2.5' is not a whole decimal number}
} -result refused
tcltest::test mirror-ratio-octal {a ratio with a leading zero} -body {
    refused {winds::layout::mirror [dict replace $mirror ratio 04]} {ratio = '04' is not a whole decimal number}
} -result refused
tcltest::test mirror-ratio-missing {no ratio} -body {
    refused {winds::layout::mirror [dict remove $mirror ratio]} {parameter ratio is missing}
} -result refused

# Reference fingers
tcltest::test mirror-fingers-low {a single reference finger} -body {
    refused {winds::layout::mirror [dict replace $mirror fingers 1]} {fingers = 1 is below the minimum of 2}
} -result refused
tcltest::test mirror-fingers-fewest {two reference fingers around one drain} -body {
    patterns fingers 2 ratio 2
} -result DAARRAAD
tcltest::test mirror-fingers-high {reference fingers just past the maximum} -body {
    refused {winds::layout::mirror [dict replace $mirror fingers 18]} {fingers = 18 is above the maximum of 16}
} -result refused
tcltest::test mirror-fingers-most {the most reference fingers} -body {
    string length [patterns fingers 16 ratio 8]
} -result 146
tcltest::test mirror-fingers-odd {an odd finger count} -body {
    refused {winds::layout::mirror [dict replace $mirror fingers 5]} {fingers = 5 must be even}
} -result refused
tcltest::test mirror-fingers-both-odd {odd finger pairs on both devices in one row} -body {
    refused {winds::layout::mirror [dict replace $mirror fingers 6 ratio 3]} \
        {fingers = 6 and ratio = 3 give odd finger pairs to both devices}
} -result refused
tcltest::test mirror-fingers-two-rows {a reference that two rows cannot halve} -body {
    refused {winds::layout::mirror [dict replace $mirror fingers 6 rows 2]} \
        {fingers = 6 cannot be split common-centroid over two rows}
} -result refused
tcltest::test mirror-fingers-garbled {a finger count in hexadecimal} -body {
    refused {winds::layout::mirror [dict replace $mirror fingers 0x4]} {fingers = '0x4' is not a whole decimal number}
} -result refused

# Rows, dummies and sizes
tcltest::test mirror-rows {three rows} -body {
    refused {winds::layout::mirror [dict replace $mirror rows 3]} {rows = '3' is not one of 1, 2}
} -result refused
tcltest::test mirror-two-rows {two rows, the upper the lower reversed} -body {
    patterns rows 2 fingers 4 ratio 3
} -result {DAAAARRAAD DAARRAAAAD}
tcltest::test mirror-dummies-none {no dummy} -body {
    refused {winds::layout::mirror [dict replace $mirror dummies 0]} {dummies = 0 is below the minimum of 1}
} -result refused
tcltest::test mirror-dummies-many {five dummies} -body {
    refused {winds::layout::mirror [dict replace $mirror dummies 5]} {dummies = 5 is above the maximum of 4}
} -result refused
tcltest::test mirror-dummies-most {four dummies} -body {
    patterns dummies 4 ratio 1
} -result DDDDAARRRRAADDDD
tcltest::test mirror-w {a finger just too narrow} -body {
    refused {winds::layout::mirror [dict replace $mirror w 0.295]} {w = 0.295 is below the minimum of 0.30 um}
} -result refused
tcltest::test mirror-l-nmos {an NMOS just below its minimum length} -body {
    refused {winds::layout::mirror [dict replace $mirror l 0.445]} {l = 0.445 is below the minimum of 0.45 um}
} -result refused
tcltest::test mirror-l-pmos {a PMOS just below its minimum length} -body {
    refused {winds::layout::mirror [dict replace $mirror type sg13_hv_pmos l 0.395]} {l = 0.395 is below the minimum of 0.40 um}
} -result refused
tcltest::test mirror-type {an unknown device} -body {
    refused {winds::layout::mirror [dict replace $mirror type nfet]} {type = 'nfet' is not one of sg13_hv_nmos, sg13_hv_pmos}
} -result refused
tcltest::test mirror-unknown {a misspelt parameter} -body {
    refused {winds::layout::mirror [dict replace $mirror ratios 4]} {unknown parameter ratios}
} -result refused

# Nets
tcltest::test mirror-nets-default {sources on the bulk by default} -body {
    list [dict get [winds::layout::mirror_plan $mirror] nets] \
        [dict get [winds::layout::mirror_plan [dict replace $mirror type sg13_hv_pmos]] nets s]
} -result {{ref REF out OUT s VSS} VDD}
tcltest::test mirror-nets-same {reference and output on one net} -body {
    refused {winds::layout::mirror [dict replace $mirror nets {ref X out X}]} {must name three different nets}
} -result refused
tcltest::test mirror-nets-key {an unknown terminal} -body {
    refused {winds::layout::mirror [dict replace $mirror nets {gate X}]} {unknown parameter gate}
} -result refused
tcltest::test mirror-nets-garbled {a net name that is not a name} -body {
    refused {winds::layout::mirror [dict replace $mirror nets {ref 1X}]} {ref = '1X' is not a net name}
} -result refused
tcltest::test mirror-bulk-out {the bulk on the output} -body {
    refused {winds::layout::mirror [dict replace $mirror nets {out VSS s SRC}]} {bulk = 'VSS' is the out net of the mirror}
} -result refused
tcltest::test mirror-bulk-source {a degenerated source apart from the bulk} -body {
    dict get [winds::layout::mirror_plan [dict replace $mirror nets {s SRC}]] nets s
} -result SRC

# Mirror in its ring
tcltest::test mirror-ringed-margin {a margin just below the minimum} -body {
    refused {winds::layout::ringed_mirror [dict replace $mirror margin 0.595]} {margin = 0.595 is below the minimum of 0.6 um}
} -result refused
tcltest::test mirror-ringed-x {the mirror's x is not taken} -body {
    refused {winds::layout::ringed_mirror [dict replace $mirror x 5]} \
        {x = '5' is not taken; ringed_mirror places the mirror from left}
} -result refused
tcltest::test mirror-ringed-ratio {a bad ratio is refused before the ring is drawn} -body {
    refused {winds::layout::ringed_mirror [dict replace $mirror ratio 9]} {ratio = 9 is above the maximum of 8}
} -result refused

# Common centroid and finger counts over every legal set
proc centroid {patterns} {
    set sums [dict create]
    set counts [dict create]
    set row 0
    foreach pattern $patterns {
        set i 0
        foreach letter [split $pattern ""] {
            if {$letter ne "D"} {
                dict incr counts $letter
                dict set sums $letter [expr {([dict exists $sums $letter] ? [dict get $sums $letter] : 0) + 1000 * $row + $i}]
            }
            incr i
        }
        incr row
    }
    return [list $sums $counts]
}
tcltest::test mirror-centroid-all {every legal set is common-centroid with the drawn ratio} -body {
    set bad {}
    set checked 0
    foreach rows {1 2} {
        for {set fingers 2} {$fingers <= 16} {incr fingers 2} {
            for {set ratio 1} {$ratio <= 8} {incr ratio} {
                if {[catch {patterns rows $rows fingers $fingers ratio $ratio} found]} {
                    continue
                }
                incr checked
                lassign [centroid $found] sums counts
                set length [string length [lindex $found 0]]
                set middle [expr {($length - 1) / 2.0 + 1000 * ($rows - 1) / 2.0}]
                foreach letter {R A} want [list $fingers [expr {$fingers * $ratio}]] {
                    set mean [expr {double([dict get $sums $letter]) / [dict get $counts $letter]}]
                    if {[dict get $counts $letter] != $want || abs($mean - $middle) > 1e-9} {
                        lappend bad "rows $rows fingers $fingers ratio $ratio: $letter"
                    }
                }
            }
        }
    }
    puts "mirror: $checked legal sets checked"
    list $checked $bad
} -result {80 {}}

tcltest::cleanupTests
