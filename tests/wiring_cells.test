# Matched wiring of the built cells
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools matched_wiring.tcl]

# Find the sign-off configuration of each cell
set configs [dict create]
foreach path [lsort [glob -directory [file join $root signoff] *.toml]] {
    if {[string match *.limits.toml $path]} {
        continue
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\s*cells\s*=\s*\[(.*)\]\s*$} $text -> list]} {
        foreach cell [regexp -all -inline {[A-Za-z0-9_]+} $list] {
            dict set configs $cell [file rootname [file tail $path]]
        }
    }
}

# Judge one pair on the netlist that sign-off extracted, read once a cell
set totals [dict create]
proc judgeCell {cell pair} {
    global root configs
    if {![dict exists $configs $cell]} {
        error "$cell is in no sign-off configuration"
    }
    set config [dict get $configs $cell]
    set netlist [file join $root build signoff $config netlists $cell.spice]
    set layout [file join $root build gds $cell.gds]
    if {![file exists $netlist]} {
        error "no $netlist; run signoff run signoff/$config.toml first"
    }
    if {![file exists $layout] || [file mtime $netlist] < [file mtime $layout]} {
        error "$netlist is older than $layout; run signoff run signoff/$config.toml again"
    }
    global totals
    if {![dict exists $totals $netlist]} {
        dict set totals $netlist [winds::wiring::read $netlist]
    }
    set result [lindex [winds::wiring::judge [dict get $totals $netlist] [list $pair]] 0]
    puts "  $cell: [winds::wiring::describe $result]"
    return [expr {[dict get $result pass] ? "pass" : "fail"}]
}

# Every pair that a cell script drew, as the build recorded it
foreach script [lsort [glob -directory [file join $root cells] *.tcl]] {
    set cell [file rootname [file tail $script]]
    set path [file join $root build matched $cell.txt]
    if {[catch {open $path} channel]} {
        tcltest::test matched-$cell "$cell has a list of matched nets" -body {
            error "no $path; run make first"
        } -result {}
        continue
    }
    set pairs [split [string trim [read $channel]] \n]
    close $channel
    puts "$cell: [llength [lsearch -all -not $pairs {}]] matched pair(s)"

    # A cell that draws pairs must have recorded them
    set source [open $script]
    set draws [regexp {winds::layout::(pair|ringed)\M} [read $source]]
    close $source
    tcltest::test matched-$cell-recorded "$cell records a pair for each it draws" -body {
        expr {!$draws || [llength [lsearch -all -not $pairs {}]] > 0}
    } -result 1
    foreach pair $pairs {
        if {$pair eq ""} {
            continue
        }
        if {[llength $pair] != 2} {
            tcltest::test matched-$cell-garbled "$path holds two nets a line" -body {
                error "line '$pair' of $path is not two net names"
            } -result {}
            continue
        }
        lassign $pair first second
        tcltest::test matched-$cell-$first-$second "$first and $second of $cell carry equal wiring" -body {
            judgeCell $cell [list $first $second]
        } -result pass
    }
}

tcltest::cleanupTests
