# Matched wiring measurement tests
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools matched_wiring.tcl]
set cases [file join $root tests cases wiring]
set scratch [file join $root build tmp matched_wiring]
file delete -force $scratch
file mkdir $scratch
source $script

# Name a case input
proc input {name} {
    return [file join $::cases $name]
}

# Read a case netlist and judge its pairs
proc judgeCase {name pairs} {
    set results [winds::wiring::judge [winds::wiring::read [input $name]] $pairs]
    foreach result $results {
        puts "  [winds::wiring::describe $result]"
    }
    return $results
}

# Show the error of a call and pass it on
proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        puts "  no error"
        return -code error "no error from: $script"
    }
    puts "  error: $message"
    return -code error $message
}

# Run the command line and return its exit status and output
proc runTool {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    puts "  exit $status: [lindex [split $output \n] end]"
    return [list $status $output]
}

# Compute the complete elliptic integral of the first kind
proc ellipticK {modulus} {
    set a 1.0
    set b [expr {sqrt(1.0 - $modulus * $modulus)}]
    for {set i 0} {$i < 30} {incr i} {
        lassign [list [expr {($a + $b) / 2.0}] [expr {sqrt($a * $b)}]] a b
    }
    return [expr {acos(-1.0) / (2.0 * $a)}]
}

tcltest::test wiring-limit-at {a pair at exactly 5% passes} -body {
    set result [lindex [judgeCase limit.spice {{EDGE_A EDGE_B}}] 0]
    list [dict get $result imbalance] [dict get $result pass]
} -result {5.0 1}

tcltest::test wiring-limit-past {a pair at 5.01% fails} -body {
    set result [lindex [judgeCase limit.spice {{PAST_A PAST_B}}] 0]
    list [format %.4f [dict get $result imbalance]] [dict get $result pass]
} -result {5.0100 0}

tcltest::test wiring-limit-given {a limit passed to judge replaces the library's} -body {
    set result [lindex [judgeCase limit.spice {{PAST_A PAST_B}}] 0]
    set looser [lindex [winds::wiring::judge [winds::wiring::read [input limit.spice]] {{PAST_A PAST_B}} 5.1] 0]
    list [dict get $result limit] [dict get $looser limit] [dict get $looser pass]
} -result {5.0 5.1 1}

tcltest::test wiring-order-first {the first net larger gives the imbalance on the smaller} -body {
    set result [lindex [judgeCase small.spice {{OUT_P OUT_N}}] 0]
    list [format %.6f [dict get $result imbalance]] [dict get $result pass]
} -result {20.000000 0}

tcltest::test wiring-order-second {the second net larger gives the same imbalance} -body {
    set result [lindex [judgeCase small.spice {{OUT_N OUT_P}}] 0]
    list [format %.6f [dict get $result imbalance]] [dict get $result pass]
} -result {20.000000 0}

tcltest::test wiring-order-results {each pair gets its own result in the order given} -body {
    set results [judgeCase small.spice {{IN_P IN_N} {OUT_N OUT_P}}]
    lmap result $results {
        list [dict get $result nets] [lmap value [dict get $result farads] {format %.3g $value}] \
            [format %.2f [dict get $result imbalance]] [dict get $result pass]
    }
} -result {{{IN_P IN_N} {1e-14 1.02e-14} 2.00 1} {{OUT_N OUT_P} {1e-14 1.2e-14} 20.00 0}}

tcltest::test wiring-zero {a net with only zero capacitors against a loaded one fails} -body {
    set results [winds::wiring::judge {A 0.0 B 2e-15 C 0.0} {{A B} {B A} {A C}}]
    foreach result $results {
        puts "  [winds::wiring::describe $result]"
    }
    lmap result $results {list [dict get $result imbalance] [dict get $result pass]}
} -result {{Inf 0} {Inf 0} {0.0 1}}

tcltest::test wiring-missing-net {a net with no capacitor fails and is named} -body {
    failure {judgeCase small.spice {{IN_P IN_N} {OUT_P OUT_Q}}}
} -returnCodes error -result {net OUT_Q has no capacitor in the netlist}

tcltest::test wiring-missing-file {a missing netlist fails and is named} -body {
    failure {winds::wiring::read [input absent.spice]}
} -returnCodes error -result "winds::netlist: cannot read [input absent.spice]"

tcltest::test wiring-garbled-value {a value that is not a number fails with its line} -body {
    failure {winds::wiring::read [input garbled_value.spice]}
} -returnCodes error -result "[input garbled_value.spice] line 4: capacitor C2: winds::netlist: '1.2.3f' is not a SPICE number"

tcltest::test wiring-missing-node {a capacitor with one node fails with its line} -body {
    failure {winds::wiring::read [input missing_node.spice]}
} -returnCodes error -result "[input missing_node.spice] line 5: capacitor line 'C2 B 4f' is not a name, two nodes and a value"

tcltest::test wiring-negative {a negative capacitor fails with its line} -body {
    failure {winds::wiring::read [input negative.spice]}
} -returnCodes error -result "[input negative.spice] line 4: capacitor C2 has the negative value -4f"

tcltest::test wiring-no-capacitor {a netlist without capacitors fails} -body {
    failure {winds::wiring::read [input no_capacitor.spice]}
} -returnCodes error -result "[input no_capacitor.spice] holds no capacitor"

tcltest::test wiring-two-cells {capacitors in two subcircuits fail} -body {
    failure {winds::wiring::read [input two_cells.spice]}
} -returnCodes error -match glob -result "[input two_cells.spice] line 7: capacitors in two subcircuits ('inner' and 'outer')*"

tcltest::test wiring-unknown-scale {a value with an unknown scale fails} -body {
    failure {winds::netlist::value 3x}
} -returnCodes error -result {winds::netlist: '3x' has an unknown scale 'x'}

tcltest::test wiring-suffixes {each value form gives the right farads} -body {
    set totals [winds::wiring::read [input suffixes.spice]]
    set found {}
    foreach net {FEMTO PICO EXPONENT UNIT UPPER NANO PLAIN MICRO MILLI KILO MEGA GIGA TERA SPLIT} {
        lappend found $net [format %.6g [dict get $totals $net]]
    }
    puts "  $found"
    set found
} -result {FEMTO 1.5e-15 PICO 2e-12 EXPONENT 3e-15 UNIT 4e-15 UPPER 2.5e-12 NANO 5e-10 PLAIN 7 MICRO 3e-06 MILLI 0.004 KILO 2000 MEGA 1e+06 GIGA 1.2e+10 TERA 1e+12 SPLIT 2.5e-15}

tcltest::test wiring-coupling {a capacitor between the two nets of a pair counts for both} -body {
    set totals [winds::wiring::read [input coupling.spice]]
    set result [lindex [winds::wiring::judge $totals {{A B}}] 0]
    puts "  [winds::wiring::describe $result]"
    list [lmap net {A B C VSS} {format %.3g [dict get $totals $net]}] [format %.4f [dict get $result imbalance]]
} -result {{5e-15 4.5e-15 5e-16 3e-15} 11.1111}

tcltest::test wiring-cli-fail {the command line fails a pair past the limit} -body {
    runTool [input small.spice] IN_P IN_N OUT_P OUT_N
} -result [list 1 "matched wiring: read 5 nets from [input small.spice]
matched wiring: IN_P 10.00 fF, IN_N 10.20 fF, imbalance 2.00% (limit 5%) PASS
matched wiring: OUT_P 12.00 fF, OUT_N 10.00 fF, imbalance 20.00% (limit 5%) FAIL
matched wiring: 2 pairs, 1 passed, 1 failed"]

tcltest::test wiring-cli-pass {the command line passes when every pair passes} -body {
    lindex [runTool [input limit.spice] EDGE_B EDGE_A] 0
} -result 0

tcltest::test wiring-cli-missing-net {the command line fails on a net with no capacitor} -body {
    runTool [input small.spice] IN_P TAIL
} -result [list 1 "matched wiring: read 5 nets from [input small.spice]
FAIL net TAIL has no capacitor in the netlist
matched wiring: FAIL, the pairs could not be judged"]

tcltest::test wiring-cli-unreadable {the command line fails on a garbled netlist} -body {
    lindex [runTool [input missing_node.spice] A B] 0
} -result 1

tcltest::test wiring-cli-odd {an odd number of net names is a usage error} -body {
    runTool [input small.spice] IN_P IN_N OUT_P
} -result {2 {usage: tclsh tools/matched_wiring.tcl NETLIST NETA NETB ?NETA NETB ...?}}

tcltest::test wiring-cli-no-pairs {a netlist with no pairs is a usage error} -body {
    list [lindex [runTool [input small.spice]] 0] [lindex [runTool] 0]
} -result {2 2}

# Draw two Metal2 tracks in Magic and return the capacitor between them and
# the wiring total of the first track
proc extractTracks {length width space} {
    global env root scratch
    set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    if {![file readable $magicrc]} {
        error "the kit's Magic startup file $magicrc is missing"
    }
    set work [file join $scratch tracks_$space]
    file mkdir $work
    set env(PDK) ihp-sg13g2
    set env(WINDS_TRACKS) [list $length $width $space]
    puts "  magic: drawing [input tracks.tcl], $space um apart"
    cd $work
    set status [catch {exec timeout 300 magic -dnull -noconsole -rcfile $magicrc [input tracks.tcl] </dev/null 2>@1} log]
    cd $root
    set netlist [file join $work tracks.spice]
    if {$status || ![file exists $netlist]} {
        error "magic did not extract the tracks: $log"
    }

    # Pick the coupling capacitor and the first track's own capacitors
    set coupling {}
    set own 0.0
    foreach capacitor [winds::wiring::capacitors $netlist] {
        lassign $capacitor name first second value
        if {[lsort [list $first $second]] eq {TRACK_A TRACK_B}} {
            lappend coupling $value
        }
        if {"TRACK_A" in [list $first $second]} {
            set own [expr {$own + $value}]
        }
    }
    if {[llength $coupling] != 1} {
        error "expected one capacitor between TRACK_A and TRACK_B, found [llength $coupling]"
    }
    set total [dict get [winds::wiring::read $netlist] TRACK_A]
    puts [format "  TRACK_A total %.4f fF, of which %.4f fF to TRACK_B" [expr {$total * 1e15}] [expr {[lindex $coupling 0] * 1e15}]]
    return [list [lindex $coupling 0] $total $own]
}

# Hand estimate of the coupling between two Metal2 tracks of length L, width w,
# thickness t and spacing s, from the SG13G2 Process Specification: t = TMET2
# (section 2.16), and the oxide permittivity as the Metal2-Metal3 area
# capacitance CAMET2/3 (section 2.17) times the isolator thickness TILD2 (2.16),
# which gives a relative permittivity of 4.15. The gap is a parallel plate,
# eps t/s, and the top and bottom faces a pair of thin coplanar strips,
# eps K(k')/K(k) with k = s/(s + 2w):
#     C = eps L (t/s + K(k')/K(k))
# The substrate 2 um below is left out; it draws off some of the fringe field,
# so the estimate runs a little high. The tracks are 0.6 um apart: at 0.3 um
# Magic's sidewall rule gives some 30% more than this estimate, which would
# leave too little room in the band to catch a halved figure.
tcltest::test wiring-hand {extracted Metal2 coupling agrees with the hand estimate} -body {
    lassign {20.0 0.3 0.6} length width space
    set thickness 0.490
    set permittivity [expr {68.0 * 0.540}]
    set modulus [expr {$space / ($space + 2.0 * $width)}]
    set fringe [expr {[ellipticK [expr {sqrt(1.0 - $modulus * $modulus)}]] / [ellipticK $modulus]}]
    set hand [expr {$permittivity * $length * ($thickness / $space + $fringe) * 1e-18}]
    lassign [extractTracks $length $width $space] coupling total own
    set ratio [expr {$coupling / $hand}]
    puts [format "  coupling: extracted %.4f fF, hand %.4f fF, ratio %.3f" [expr {$coupling * 1e15}] [expr {$hand * 1e15}] $ratio]
    list [expr {abs($ratio - 1.0) <= 0.35}] [expr {abs($total - $own) <= 1e-6 * $own && $own > $coupling}]
} -result {1 1}

# The pair's own tracks are 0.3 um wide at a 0.6 um pitch, so 0.3 um apart.
# Hand value from the kit's Metal2 sidewall capacitance in its Magic
# extraction rules, 40.981 aF/um with an offset of -0.033 um, which Magic
# turns into value x L / (s + offset).
tcltest::test wiring-hand-drawn {coupling at the pair's track spacing against the kit's sidewall figure} -body {
    lassign {20.0 0.3 0.3} length width space
    set hand [expr {40.981 * $length / ($space - 0.033) * 1e-18}]
    lassign [extractTracks $length $width $space] coupling
    set ratio [expr {$coupling / $hand}]
    puts [format "  coupling: extracted %.4f fF, hand %.4f fF, ratio %.3f" [expr {$coupling * 1e15}] [expr {$hand * 1e15}] $ratio]
    expr {abs($ratio - 1.0) <= 0.35}
} -result 1

tcltest::cleanupTests
