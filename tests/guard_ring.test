# Guard-ring continuity tests
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests magic.tcl]
set script [file join $root tools guard_ring.tcl]
set cases [file join $root tests cases guard_ring]
source $script

# Check a case cell and show its report
proc checkCase {path} {
    if {[file pathtype $path] ne "absolute"} {
        set path [file join $::cases $path]
    }
    set result [winds::ring::check [winds::ring::read $path]]
    set lines [winds::ring::describe $result]
    if {![llength $lines]} {
        set lines [list "[dict get $result cell]: every gate enclosed ([dict get $result counts])"]
    }
    foreach line $lines {
        puts "  $line"
    }
    return $result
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

# Refuse a case from the command line and return the reason
proc refusal {name} {
    lassign [runTool [file join $::cases $name]] status output
    if {$status != 1} {
        error "exit $status, not 1, for $name"
    }
    if {![regexp -line {^guard ring: FAIL (.*)$} $output -> reason]} {
        error "no FAIL line for $name in: $output"
    }
    return $reason
}

# Describe each failure as its problem, gate type and gate place
proc summary {result} {
    lmap failure [dict get $result failures] {
        list [dict get $failure problem] [dict get $failure type] [dict get $failure gate]
    }
}

# Give each failure's gate and the sides it lacks contacts on
proc missing {result} {
    lmap failure [dict get $result failures] {
        list [dict get $failure problem] [dict get $failure gate] [dict get $failure sides]
    }
}

# Test that the single open ring's gap lies inside a box in um
proc gapInside {result x1 y1 x2 y2} {
    set failures [dict get $result failures]
    if {[llength $failures] != 1} {
        return "[llength $failures] failures"
    }
    lassign [dict get [lindex $failures 0] um] x y
    puts "  gap at [format {%.4f %.4f} $x $y] um, expected within $x1 $y1 $x2 $y2"
    expr {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2}
}

# Closed rings
tcltest::test ring-closed-p {a closed p+ ring of contact diffusion under Metal1 encloses an hvnmos gate} -body {
    set result [checkCase closed_p_ring.mag]
    list [dict get $result counts] [dict get $result failures]
} -result {{p+ 1 n+ 0} {}}

tcltest::test ring-closed-n {a closed n+ ring in its well encloses an hvpmos gate} -body {
    set result [checkCase closed_n_ring.mag]
    list [dict get $result counts] [dict get $result failures]
} -result {{p+ 0 n+ 1} {}}

tcltest::test ring-closed-command {the command line passes a closed ring and names the cell} -body {
    lassign [runTool [file join $cases closed_p_ring.mag]] status output
    list $status [regexp -line {^guard ring: closed_p_ring: pass, 1 NMOS gate in p\+ rings and 0 PMOS gates in n\+ rings, [0-9.]+ s$} $output]
} -result {0 1}

# Gaps of one grid step, 1.000 to 1.005 um in x across the top side (3.650 to 4.000 um)
tcltest::test ring-gap-one-unit {a 5 nm gap through diffusion and Metal1 opens the ring at the gap} -body {
    set result [checkCase gap_one_unit.mag]
    list [summary $result] [gapInside $result 1.000 3.650 1.005 4.000]
} -result {{{open hvnmos {(0.725, 1.500)}}} 1}

tcltest::test ring-gap-command {the command line fails a gap with the words ring open and exit 1} -body {
    lassign [runTool [file join $cases gap_one_unit.mag]] status output
    list $status [regexp -line {^guard ring: gap_one_unit: ring open at \(1\.00[0-5], 3\.[6-9][0-9]{2}\) um, around the hvnmos gate at \(0\.725, 1\.500\) um$} $output]
} -result {1 1}

tcltest::test ring-gap-metal-bridge {a diffusion gap bridged by Metal1 alone leaves the ring open} -body {
    set result [checkCase gap_metal_bridge.mag]
    list [summary $result] [gapInside $result 1.000 3.650 1.005 4.000]
} -result {{{open hvnmos {(0.725, 1.500)}}} 1}

tcltest::test ring-metal-cut {a 5 nm cut in Metal1 over continuous diffusion leaves the ring open} -body {
    set result [checkCase metal_cut_one_unit.mag]
    list [summary $result] [gapInside $result 1.000 3.650 1.005 4.000]
} -result {{{open hvnmos {(0.725, 1.500)}}} 1}

tcltest::test ring-corner-touch {two ring pieces that touch only at a corner leave the ring open there} -body {
    set result [checkCase corner_touch.mag]
    set at [dict get [lindex [dict get $result failures] 0] at]
    list [summary $result] [expr {$at in {{(1.900, -0.650)} {(1.900, 3.650)}}}]
} -result {{{open hvnmos {(0.725, 1.500)}}} 1}

# Gates with no ring of their kind
tcltest::test ring-gate-outside {a gate beside the ring has no p+ ring, the one inside passes} -body {
    lassign [runTool [file join $cases gate_outside_ring.mag]] status output
    list $status [regexp -all -line {^guard ring: gate_outside_ring: no p\+ ring encloses the hvnmos gate at \(3\.725, 1\.500\) um$} $output] \
        [regexp -all {ring encloses|ring open|no tie contact} $output]
} -result {1 1 1}

tcltest::test ring-wrong-kind {an NMOS gate inside an n+ ring has no p+ ring} -body {
    lassign [runTool [file join $cases nmos_in_n_ring.mag]] status output
    list $status [regexp -line {^guard ring: nmos_in_n_ring: no p\+ ring encloses the hvnmos gate at \(0\.725, 1\.500\) um$} $output]
} -result {1 1}

# Tie contacts on every side
tcltest::test ring-no-contacts {a closed ring without a single tie contact fails on all four sides, on one line for both gates} -body {
    set result [checkCase no_contacts.mag]
    list [missing $result] [winds::ring::describe $result]
} -result {{{contacts {(0.350, 1.500)} {left right bottom top}} {contacts {(0.950, 1.500)} {left right bottom top}}} {{no_contacts: the p+ ring around the hvnmos gate at (0.350, 1.500) um and 1 more gate has no tie contact on its left, right, bottom and top sides}}}

tcltest::test ring-no-contacts-command {the command line fails a ring without contacts with its sides and exit 1} -body {
    lassign [runTool [file join $cases no_contacts.mag]] status output
    list $status \
        [regexp -line {^guard ring: no_contacts: the p\+ ring around the hvnmos gate at \(0\.350, 1\.500\) um and 1 more gate has no tie contact on its left, right, bottom and top sides$} $output] \
        [regexp -line {^guard ring: no_contacts: FAIL, 2 of 2 gates } $output]
} -result {1 1 1}

foreach side {left right bottom top} {
    foreach order {{} _reversed} {
        set name missing_${side}_contact$order
        tcltest::test ring-missing-$side[string map {_ -} $order] "a ring with contacts on three sides names exactly the $side side ($name)" -body {
            set result [checkCase $name.mag]
            list [missing $result] [regexp "^$name: the p\\+ ring around the hvnmos gate at \\(0\\.725, 1\\.500\\) um has no tie contact on its $side side\$" \
                [lindex [winds::ring::describe $result] 0]]
        } -result [list [list [list contacts {(0.725, 1.500)} $side]] 1]
    }
}

tcltest::test ring-n-missing-bottom {an n+ ring without a contact on its bottom side fails there} -body {
    set result [checkCase n_ring_missing_bottom_contact.mag]
    list [dict get $result counts] [missing $result] [winds::ring::describe $result]
} -result {{p+ 0 n+ 1} {{contacts {(0.725, 1.500)} bottom}} {{n_ring_missing_bottom_contact: the n+ ring around the hvpmos gate at (0.725, 1.500) um has no tie contact on its bottom side}}}

# Contacts one grid step either side of the inner edge's lines
tcltest::test ring-corners-one-unit-along {a corner contact that reaches one step along a side counts for that side} -body {
    dict get [checkCase corner_contacts_one_unit_along_sides.mag] failures
} -result {}

tcltest::test ring-corners-only {a contact wholly inside a corner counts for no side} -body {
    missing [checkCase corner_contacts_only.mag]
} -result {{contacts {(0.725, 1.500)} {left right bottom top}}}

tcltest::test ring-contacts-flush {contacts flush with the inner edge count for their sides} -body {
    dict get [checkCase contacts_flush_with_inner_edge.mag] failures
} -result {}

tcltest::test ring-contacts-inside {contacts that reach one step past the inner edge count for no side} -body {
    missing [checkCase contacts_one_unit_inside.mag]
} -result {{contacts {(0.725, 1.500)} {left right bottom top}}}

# A bar shared by two holes has contacts of its own or fails on both of its sides
foreach name {two_holes_bar_without_contact two_holes_bar_without_contact_reversed} {
    tcltest::test ring-[string map {_ -} [string range $name 10 end]] "a contact across a second hole counts for neither side of the bar ($name)" -body {
        lsort [missing [checkCase $name.mag]]
    } -result {{contacts {(0.725, 1.500)} right} {contacts {(3.475, 1.500)} left}}
}

# Two rings, one of them open, in each place and file order
foreach {name gate x1} {
    two_rings_open_left_first {(0.725, 1.500)} 1.000
    two_rings_open_left_last {(0.725, 1.500)} 1.000
    two_rings_open_right_first {(5.725, 1.500)} 6.000
    two_rings_open_right_last {(5.725, 1.500)} 6.000
} {
    tcltest::test ring-two-[string map {_ -} [string range $name 10 end]] "the open one of two rings is found ($name)" -body {
        set result [checkCase $name.mag]
        list [dict get $result counts] [summary $result] [gapInside $result $x1 3.650 [expr {$x1 + 0.005}] 4.000]
    } -result [list {p+ 2 n+ 0} [list [list open hvnmos $gate]] 1]
}

# Scale
tcltest::test ring-no-magscale {a cell without magscale is read at Magic's default of one lambda (0.01 um) a unit} -body {
    set result [checkCase no_magscale.mag]
    gapInside $result 2.000 7.300 2.010 8.000
} -result 1

# Refused inputs
tcltest::test ring-missing-file {a missing file is refused} -body {
    refusal missing.mag
} -match glob -result {cannot read */tests/cases/guard_ring/missing.mag: no such file}

tcltest::test ring-not-magic {a file that does not begin with magic is refused} -body {
    refusal not_magic.mag
} -match glob -result {*not_magic.mag line 1: first line is 'layout', not 'magic'*}

tcltest::test ring-garbled-rect {a rect line of three numbers is refused} -body {
    refusal bad_rect.mag
} -match glob -result {*bad_rect.mag line 11: rect line 'rect -200 786 450' is not four integers}

tcltest::test ring-inverted-rect {an inverted rect is refused} -body {
    refusal inverted_rect.mag
} -match glob -result {*inverted_rect.mag line 11: rect line 'rect 450 786 -200 800' is empty or inverted}

tcltest::test ring-tech-nokit {a cell of another kit is refused} -body {
    refusal tech_nokit.mag
} -match glob -result {*tech_nokit.mag line 2: tech 'nokit' is not ihp-sg13g2}

tcltest::test ring-bad-magscale {a garbled magscale line is refused} -body {
    refusal bad_magscale.mag
} -match glob -result {*bad_magscale.mag line 3: magscale line 'magscale 1 x' is not two positive integers}

tcltest::test ring-use-line {a subcell use is refused, the check reads flat cells only} -body {
    refusal use_line.mag
} -match glob -result {*use_line.mag line 52: subcell 'use winds_row winds_row_0'; the check reads flat cells only*}

tcltest::test ring-no-end {a file cut short before << end >> is refused} -body {
    refusal no_end.mag
} -match glob -result {*no_end.mag ends without '<< end >>'*}

tcltest::test ring-unknown-line {an unknown line is refused} -body {
    refusal unknown_line.mag
} -match glob -result {*unknown_line.mag line 34: unknown line 'rects 100 64 190 100'}

tcltest::test ring-unknown-layer {a section of a type the kit lacks is refused} -body {
    refusal unknown_layer.mag
} -match glob -result {*unknown_layer.mag line 27: unknown layer section '<< hvpsubdiffcontact >>'*}

tcltest::test ring-no-gate {a cell with no transistor gate is refused, nothing to check is no pass} -body {
    refusal no_gate.mag
} -match glob -result {*no_gate.mag holds no transistor gate *nothing to check}

tcltest::test ring-usage {no arguments print the usage and exit 2} -body {
    lindex [runTool] 0
} -result 2

# Report length
tcltest::test ring-report-short {a report stops after five lines and counts the rest} -body {
    set failures {}
    for {set i 0} {$i < 8} {incr i} {
        lappend failures [dict create kind p+ type hvnmos gate "($i.000, 0.000)" problem open at "($i.500, 1.000)"]
    }
    set lines [winds::ring::describe [dict create cell many failures $failures]]
    list [llength $lines] [lindex $lines end]
} -result {6 {many: and 3 more}}

# Draw a row in its ring in Magic, then cut the ring or drop the contacts of its left side
set work [exec mktemp -d -t guard_ring.XXXXXX]
puts "magic: working in $work"
set log [magic_run [file join $cases draw_ring.tcl] $work]
set slot {}
regexp -line {^slot (.*)$} $log -> slot
puts "magic: slot $slot um"

tcltest::test ring-drawn-closed {the generator's ring around a row passes} -body {
    if {![file exists [file join $work ring_closed.mag]]} {
        error "Magic wrote no ring_closed.mag:\n$log"
    }
    set result [checkCase [file join $work ring_closed.mag]]
    list [dict get $result counts] [dict get $result failures]
} -result {{p+ 10 n+ 0} {}}

tcltest::test ring-drawn-cut {a 5 nm slot across the generator's ring is found as ring open at the slot} -body {
    if {[llength $slot] != 4 || ![file exists [file join $work ring_cut.mag]]} {
        error "Magic wrote no ring_cut.mag or slot:\n$log"
    }
    lassign [runTool [file join $work ring_cut.mag]] status output
    set result [checkCase [file join $work ring_cut.mag]]
    list $status [regexp {ring open at} $output] [llength [dict get $result failures]] [gapInside [dict create failures \
        [lrange [dict get $result failures] 0 0]] {*}$slot]
} -result {1 1 10 1}

tcltest::test ring-drawn-no-left-contact {the generator's ring with its left contacts replaced by diffusion under Metal1 fails on its left side} -body {
    if {![file exists [file join $work ring_no_left_contact.mag]]} {
        error "Magic wrote no ring_no_left_contact.mag:\n$log"
    }
    set result [checkCase [file join $work ring_no_left_contact.mag]]
    list [llength [dict get $result failures]] [lsort -unique [lmap failure [dict get $result failures] {dict get $failure sides}]] \
        [llength [winds::ring::describe $result]]
} -result {10 left 1}

file delete -force $work
tcltest::cleanupTests
