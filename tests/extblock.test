# EXTBlock step of the GDS build
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests magic.tcl]
set work [file join $root build tmp extblock]
file delete -force $work
file mkdir $work
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set cases [file join $root tests cases extblock]

proc slurp {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# Run the step on some files, returning its exit status and output
proc extblock {args} {
    global root python
    set status 0
    if {[catch {exec $python [file join $root tools extblock.py] {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
        set output [regsub {\nchild process exited abnormally$} $output ""]
    }
    puts "  $output"
    return [list $status $output]
}

# Figures of a GDS file as a dictionary of lists
proc measure {path} {
    global python cases
    set figures {}
    foreach line [split [exec $python [file join $cases gds.py] measure $path] \n] {
        if {[regexp {^(\w+) = (.*)$} $line -> key value]} {
            dict lappend figures $key $value
        }
    }
    return $figures
}

# Draw every case in Magic once
set log [magic_run [file join $cases draw.tcl] $work]
set terminals {}
foreach line [split $log \n] {
    if {[regexp {^terminal (.*)$} $line -> term]} {
        lappend terminals $term
    }
}
foreach cell {resistor two ring rhigh rsil} {
    if {![file exists [file join $work $cell.gds]]} {
        puts $log
    }
}

# The resistor as drawn
tcltest::test extblock-terminals {ends and tap on Metal2, the ring on Metal1} -body {
    lmap term $terminals {lrange $term 0 1}
} -result {{RA m2} {T1 m2} {RB m2} {VSS m1} {VSS m1} {VSS m1} {VSS m1}}
tcltest::test extblock-pads {the tap lies between segments 1 and 2, at the top} -body {
    lassign [lindex $terminals 1 2] x1 y1 x2 y2
    lassign [lindex $terminals 0 2] a1 b1 a2 b2
    # Segments start 1.15 um in at a pitch of 0.98 um, and the tap is 0.24 um
    # before segment 2. The pad of RA runs from 0.39 um before segment 1 to
    # 0.02 um short of its far edge.
    list [format %.3f [expr {($x1 + $x2) / 2}]] [format %.3f $a1] [format %.3f $a2] [expr {$y1 > $b2}]
} -result {1.890 0.760 1.630 1}
tcltest::test extblock-magic-none {Magic writes no EXTBlock} -body {
    file copy -force [file join $work resistor.gds] [file join $work magic.gds]
    dict get [measure [file join $work magic.gds]] extblock_polygons
} -result 0

# Paths of a drawn case
proc gds {cell} {
    global work
    file join $work $cell.gds
}
proc mag {cell} {
    global work
    file join $work $cell.mag
}

# EXTBlock over a resistor
tcltest::test extblock-resistor {one EXTBlock 0.18 um around the poly of three segments} -body {
    set result [extblock [gds resistor] [mag resistor]]
    set figures [measure [gds resistor]]
    lassign [lindex [dict get $figures poly_box] 0] x1 y1 x2 y2
    set grown [lmap value [list [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]] {
        format %.3f $value
    }]
    list [lindex $result 0] [string match "*3 rppd bodies, 1 EXTBlock polygons*" [lindex $result 1]] \
        [dict get $figures rppd_bodies] [dict get $figures extblock_polygons] \
        [dict get $figures short_area] [dict get $figures beyond_area] \
        [expr {[lindex [dict get $figures extblock_box] 0] eq $grown}]
} -result {0 1 3 1 0.000000 0.000000 1}
tcltest::test extblock-again {a second pass keeps the same EXTBlock} -body {
    set before [measure [gds resistor]]
    set result [extblock [gds resistor] [mag resistor]]
    list [lindex $result 0] [expr {[measure [gds resistor]] eq $before}]
} -result {0 1}
tcltest::test extblock-two {two resistors apart keep one EXTBlock each} -body {
    set result [extblock [gds two] [mag two]]
    set figures [measure [gds two]]
    list [lindex $result 0] [dict get $figures rppd_bodies] [dict get $figures extblock_polygons] \
        [dict get $figures short_area] [dict get $figures beyond_area]
} -result {0 4 2 0.000000 0.000000}

# Cells without an rppd
tcltest::test extblock-none {a cell without a resistor is left byte for byte} -body {
    set before [slurp [gds ring]]
    set result [extblock [gds ring] [mag ring]]
    list [lindex $result 0] [string match "*no rppd body, left unchanged*" [lindex $result 1]] \
        [expr {[slurp [gds ring]] eq $before}]
} -result {0 1 1}
tcltest::test extblock-rsil {an rsil keeps the EXTBlock that Magic writes for it, byte for byte} -body {
    set before [slurp [gds rsil]]
    set result [extblock [gds rsil] [mag rsil]]
    list [lindex $result 0] [expr {[slurp [gds rsil]] eq $before}] [dict get [measure [gds rsil]] extblock_polygons]
} -result {0 1 1}

# Magic writes an rhigh as it writes an rppd, without nSD, so only its cell tells them apart
tcltest::test extblock-rhigh {an rhigh body is refused and the file left alone} -body {
    set before [slurp [gds rhigh]]
    set result [extblock [gds rhigh] [mag rhigh]]
    list {*}$result [expr {[slurp [gds rhigh]] eq $before}]
} -match glob -result {1 {extblock: *rhigh.mag: an rhigh body at (0.000, 0.000) um; only rppd takes EXTBlock here} 1}
tcltest::test extblock-rhigh-gds {an rhigh looks like an rppd in Magic's GDS} -body {
    dict get [measure [gds rhigh]] rppd_bodies
} -result 1

# Files it cannot take
tcltest::test extblock-missing-gds {a GDS file that is not there} -body {
    extblock [gds absent] [mag resistor]
} -match glob -result {1 {extblock: *absent.gds: no such file}}
tcltest::test extblock-missing-mag {a Magic cell that is not there} -body {
    extblock [gds resistor] [mag absent]
} -match glob -result {1 {extblock: *absent.mag: no such file}}
tcltest::test extblock-garbled {a text file in place of GDS} -body {
    set channel [open [gds garbled] w]
    puts $channel "this is no layout"
    close $channel
    file copy -force [mag ring] [mag garbled]
    extblock [gds garbled] [mag garbled]
} -match glob -result {1 {extblock: *garbled.gds: cannot read it as GDS: *}}
tcltest::test extblock-truncated {a GDS cut short} -body {
    set data [slurp [gds ring]]
    set channel [open [gds truncated] wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
    file copy -force [mag ring] [mag truncated]
    extblock [gds truncated] [mag truncated]
} -match glob -result {1 {extblock: *truncated.gds: cannot read it as GDS: *}}
tcltest::test extblock-empty {an empty GDS file} -body {
    close [open [gds empty] w]
    file copy -force [mag ring] [mag empty]
    extblock [gds empty] [mag empty]
} -match glob -result {1 {extblock: *empty.gds: cannot read it as GDS*}}
tcltest::test extblock-two-tops {a GDS with two top cells} -body {
    exec $python [file join $cases gds.py] twotops [gds tops]
    file copy -force [mag ring] [mag tops]
    extblock [gds tops] [mag tops]
} -match glob -result {1 {extblock: *tops.gds holds 2 top cells, not one}}
tcltest::test extblock-other-cell {a Magic cell of another name} -body {
    extblock [gds two] [mag resistor]
} -match glob -result {1 {extblock: *two.gds holds cell two, not resistor of *resistor.mag}}
tcltest::test extblock-stray-tile {an rppd tile where the GDS has no resistor} -body {
    file copy -force [gds ring] [gds moved]
    set text [string map {"<< end >>" "<< ppolyres >>\nrect 100 100 150 200\n<< end >>"} [slurp [mag ring]]]
    set channel [open [mag moved] w]
    puts -nonewline $channel [regsub -all {ring} $text moved]
    close $channel
    exec $python -c "import klayout.db as db; l = db.Layout(); l.read('[gds moved]'); l.top_cell().name = 'moved'; l.write('[gds moved]')"
    extblock [gds moved] [mag moved]
} -match glob -result {1 {extblock: *moved.gds: the rppd tile at (1.000, 1.000) um of *moved.mag is no poly under pSD and salicide block}}
tcltest::test extblock-mag-garbled {a Magic cell with a garbled rectangle} -body {
    set channel [open [mag bad] w]
    puts $channel "magic\ntech ihp-sg13g2\n<< ppolyres >>\nrect 0 0 one 10\n<< end >>"
    close $channel
    extblock [gds resistor] [mag bad]
} -match glob -result {1 {extblock: *bad.mag line 4: garbled rectangle 'rect 0 0 one 10'}}
tcltest::test extblock-mag-text {a text file in place of a Magic cell} -body {
    set channel [open [mag text] w]
    puts $channel "this is no cell"
    close $channel
    extblock [gds resistor] [mag text]
} -match glob -result {1 {extblock: *text.mag: no Magic cell, its first line is not 'magic'}}
tcltest::test extblock-mag-cut {a Magic cell cut short} -body {
    set lines [split [string trim [slurp [mag resistor]]] \n]
    set channel [open [mag cut] w]
    puts $channel [join [lrange $lines 0 end-5] \n]
    close $channel
    extblock [gds resistor] [mag cut]
} -match glob -result {1 {extblock: *cut.mag: the cell does not end in '<< end >>'}}
tcltest::test extblock-mag-subcells {a Magic cell with subcells} -body {
    set channel [open [mag parent] w]
    puts $channel "magic\ntech ihp-sg13g2\nuse resistor resistor_0\ntransform 1 0 0 0 1 0\nbox 0 0 10 10\n<< end >>"
    close $channel
    extblock [gds resistor] [mag parent]
} -match glob -result {1 {extblock: *parent.mag line 3: the cell holds subcells; the step reads flat cells only}}
tcltest::test extblock-usage {one file alone} -body {
    extblock [gds resistor]
} -result {2 {usage: extblock.py CELL.gds CELL.mag}}

tcltest::cleanupTests
