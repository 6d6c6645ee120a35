# Latch-up tie distance measurement
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tmp latchup_measure]
file delete -force $work
file mkdir $work
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set cases [file join $root tests cases latchup]

# Name the kit, since the machine's PDK may name another one
set env(PDK) ihp-sg13g2

# Run the measurement on some files, returning its exit status and output
proc latchup {args} {
    global root python
    set status 0
    if {[catch {exec $python [file join $root tools latchup.py] {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
        set output [regsub {\nchild process exited abnormally$} $output ""]
    }
    foreach line [split $output \n] {
        puts "  $line"
    }
    puts "  exit $status"
    return [list $status $output]
}

# Path of a drawn case
proc gds {name} {
    global work
    file join $work $name.gds
}

# Text after the cell and rule names on the rule's line
proc report {output cell rule} {
    set prefix "$cell $rule "
    foreach line [split $output \n] {
        if {[string first $prefix $line] == 0} {
            return [string range $line [string length $prefix] end]
        }
    }
    return "no $rule line for $cell"
}

# Distance and verdict of a rule, or the line itself when it holds no distance
proc distance {output cell rule} {
    set text [report $output $cell $rule]
    if {[regexp {^distance_um = (\S+) at \(\S+, \S+\) limit 20\.0 (ok|FAIL)$} $text -> value verdict]} {
        return [list $value $verdict]
    }
    return $text
}

# Last line of the output
proc last {output} {
    lindex [split $output \n] end
}

# Draw every case once
if {[catch {exec $python [file join $cases draw.py] $work 2>@1} log]} {
    puts "drawing the cases failed:\n$log"
} else {
    puts $log
}

# Distance worked by hand
tcltest::test latchup-measure-hand {N+ square (0, 0)-(4, 4) um and a tie (10, 10)-(11, 11) um: 14.142 um} -body {
    # The farthest N+ point is the corner (0, 0) and the nearest tie point is the
    # tie's corner (10, 10), so the distance is sqrt(10^2 + 10^2) = 14.142 um.
    lassign [latchup [gds hand]] status output
    lassign [distance $output hand LU.b] value verdict
    list $status [expr {[string is double -strict $value] && abs($value - 14.142) <= 0.002}] $verdict \
        [report $output hand LU.a]
} -result {0 1 ok {none (no P+ active in an n-well)}}

# Either side of the limit
tcltest::test latchup-measure-lub-inside {substrate tie 19.995 um from the far end of the N+ passes} -body {
    lassign [latchup [gds lub_inside]] status output
    list $status [distance $output lub_inside LU.b]
} -result {0 {19.995 ok}}
tcltest::test latchup-measure-lub-past {substrate tie 20.005 um from the far end of the N+ fails} -body {
    lassign [latchup [gds lub_past]] status output
    list $status [distance $output lub_past LU.b]
} -result {1 {20.005 FAIL}}
tcltest::test latchup-measure-lua-inside {well tie 19.995 um from the far end of the P+ in the same n-well passes} -body {
    lassign [latchup [gds lua_inside]] status output
    list $status [distance $output lua_inside LU.a] [report $output lua_inside LU.b]
} -result {0 {19.995 ok} {none (no N+ active outside an n-well)}}
tcltest::test latchup-measure-lua-past {well tie 20.005 um from the far end of the P+ in the same n-well fails} -body {
    lassign [latchup [gds lua_past]] status output
    list $status [distance $output lua_past LU.a]
} -result {1 {20.005 FAIL}}

# Two N+ areas 12 um and 17 um from one tie, in either order and mirrored
tcltest::test latchup-measure-far-left-near-first {far area on the left, near area written first: 17 um} -body {
    lassign [latchup [gds far_left_near_first]] status output
    list $status [distance $output far_left_near_first LU.b]
} -result {0 {17.000 ok}}
tcltest::test latchup-measure-far-left-far-first {far area on the left, far area written first: 17 um} -body {
    lassign [latchup [gds far_left_far_first]] status output
    list $status [distance $output far_left_far_first LU.b]
} -result {0 {17.000 ok}}
tcltest::test latchup-measure-far-right-near-first {far area on the right, near area written first: 17 um} -body {
    lassign [latchup [gds far_right_near_first]] status output
    list $status [distance $output far_right_near_first LU.b]
} -result {0 {17.000 ok}}
tcltest::test latchup-measure-far-right-far-first {far area on the right, far area written first: 17 um} -body {
    lassign [latchup [gds far_right_far_first]] status output
    list $status [distance $output far_right_far_first LU.b]
} -result {0 {17.000 ok}}

# Missing ties
tcltest::test latchup-measure-no-tie {N+ without any substrate tie fails} -body {
    lassign [latchup [gds no_tie]] status output
    list $status [report $output no_tie LU.b]
} -result {1 {FAIL: N+ active outside an n-well but no p+ substrate tie with a contact}}
tcltest::test latchup-measure-tie-without-contact {p+ active without a contact is no substrate tie} -body {
    lassign [latchup [gds tie_without_contact]] status output
    list $status [report $output tie_without_contact LU.b]
} -result {1 {FAIL: N+ active outside an n-well but no p+ substrate tie with a contact}}
tcltest::test latchup-measure-tie-in-other-well {a well tie in another n-well does not tie the P+} -body {
    lassign [latchup [gds tie_in_other_well]] status output
    list $status [report $output tie_in_other_well LU.a]
} -result {1 {FAIL: P+ active in the n-well at (-1.000, -1.000) um but no n+ well tie with a contact}}

# Nothing to measure
tcltest::test latchup-measure-contact-touching {a contact that only touches p+ active from outside makes no tie} -body {
    lassign [latchup [gds contact_touching]] status output
    list $status [report $output contact_touching LU.b]
} -result {1 {FAIL: N+ active outside an n-well but no p+ substrate tie with a contact}}
tcltest::test latchup-measure-well-contact-outside {n+ active whose contact lies outside the n-well ties no P+} -body {
    lassign [latchup [gds well_contact_outside]] status output
    list $status [string match "FAIL: P+ active in the n-well*" [report $output well_contact_outside LU.a]]
} -result {1 1}
tcltest::test latchup-measure-no-active {Metal1 alone leaves both rules without areas} -body {
    lassign [latchup [gds metal_only]] status output
    list $status [report $output metal_only LU.b] [report $output metal_only LU.a]
} -result {0 {none (no N+ active outside an n-well)} {none (no P+ active in an n-well)}}

# Files it cannot measure
tcltest::test latchup-measure-missing {a GDS file that is not there} -body {
    lassign [latchup [gds absent]] status output
    list $status [last $output]
} -match glob -result {2 {latchup: *absent.gds: no such file}}
tcltest::test latchup-measure-text {a text file in place of GDS} -body {
    set channel [open [gds text] w]
    puts $channel "this is no layout"
    close $channel
    lassign [latchup [gds text]] status output
    list $status [last $output]
} -match glob -result {2 {latchup: *text.gds: cannot read it as GDS *}}
tcltest::test latchup-measure-foreign-layer {a shape on 999/0, which the kit does not define} -body {
    lassign [latchup [gds foreign_layer]] status output
    list $status [last $output]
} -match glob -result {2 {latchup: *foreign_layer.gds: layer 999/0 is not a layer of the kit}}
tcltest::test latchup-measure-nsd-block {a shape on nSD.block 7/21, which the measurement does not model} -body {
    lassign [latchup [gds nsd_block]] status output
    list $status [last $output]
} -match glob -result {2 {latchup: *nsd_block.gds: layer nSD.block 7/21 is not modelled *}}
tcltest::test latchup-measure-not-manhattan {an N+ triangle with a 45-degree side} -body {
    lassign [latchup [gds triangle]] status output
    list $status [last $output]
} -match glob -result {2 {latchup: *triangle.gds: triangle: N+ active (Activ, pSD, NWell) is not Manhattan near (0.000, 0.000) um}}
tcltest::test latchup-measure-nokit {a kit without a layer table} -setup {
    set env(PDK) nokit
} -body {
    lassign [latchup [gds hand]] status output
    list $status [last $output]
} -cleanup {
    set env(PDK) ihp-sg13g2
} -match glob -result {2 {latchup: no layer table for kit nokit*}}
tcltest::test latchup-measure-garbled-table {a layer table that is not XML stops the run with exit 2} -setup {
    set kit [file join $work kit]
    file mkdir [file join $kit ihp-sg13g2 libs.tech klayout tech]
    set channel [open [file join $kit ihp-sg13g2 libs.tech klayout tech sg13g2.lyp] w]
    puts $channel "<layer-properties><properties><source>1/0"
    close $channel
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $kit
} -body {
    lassign [latchup [gds hand]] status output
    list $status [last $output]
} -cleanup {
    set env(PDK_ROOT) $saved
} -match glob -result {2 {latchup: cannot measure: ParseError: *}}

# One file, two top cells
tcltest::test latchup-measure-two-tops {cell within passes and cell past fails, both reported} -body {
    lassign [latchup [gds two_tops]] status output
    list $status [distance $output within LU.b] [distance $output past LU.b]
} -result {1 {19.995 ok} {20.005 FAIL}}

tcltest::cleanupTests
