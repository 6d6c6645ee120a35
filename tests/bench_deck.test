# Bench deck tests
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools bench_deck.tcl]
set cases [file join $root tests cases bench_deck]
set scratch [exec mktemp -d -t winds-deck.XXXXXX]

# The kit that the Makefile exports
set ::env(PDK) ihp-sg13g2
set kit [file join $::env(PDK_ROOT) $::env(PDK)]

# Read a file as text
proc text {path} {
    set channel [open $path r]
    set content [read $channel]
    close $channel
    return $content
}

# Run the converter
proc convert {args} {
    global script
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Convert one case into a deck of the same name
proc deck {name args} {
    global cases scratch
    set out [file join $scratch decks $name.spice]
    file mkdir [file dirname $out]
    file delete $out
    puts "  tclsh tools/bench_deck.tcl $args $name.spice"
    lassign [convert {*}$args [file join $cases $name.spice] $out] status output
    if {$status} {
        puts "  $output"
    }
    set content [expr {[file exists $out] ? [text $out] : ""}]
    return [list $status $output $content]
}

# Build a project tree of the Makefile, the rc, the converter and some cases
proc tree {name files} {
    global root cases scratch
    set folder [file join $scratch $name]
    file mkdir [file join $folder tools] [file join $folder xschem bench]
    file copy [file join $root Makefile] $folder
    file copy [file join $root tools bench_deck.tcl] [file join $folder tools]
    file copy [file join $root xschem xschemrc] [file join $folder xschem]
    foreach {file place} $files {
        file copy [file join $cases $file] [file join $folder $place]
    }
    return $folder
}

# Run make in a tree with an empty home folder
proc build {folder args} {
    global scratch
    set home [file join $scratch home-[file tail $folder]]
    file mkdir $home
    puts "  make $args in [file tail $folder], HOME=$home"
    set status [catch {exec env HOME=$home make --no-print-directory -C $folder {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    puts [join [lmap line [split $output \n] {format "    %s" $line}] \n]
    return [list $status $output]
}

# Run xschem on a case with the project's rc under a changed environment
proc netlist {settings name} {
    global root cases scratch
    set home [file join $scratch home-rc]
    file mkdir $home
    puts "  env $settings xschem $name.sch"
    set status [catch {exec env {*}$settings HOME=$home xschem -n -s -q -x -r \
        --rcfile [file join $root xschem xschemrc] --tcl {set undo_type memory} \
        -o [file join $scratch rc] -N $name.spice [file join $cases $name.sch] </dev/null 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output [file exists [file join $scratch rc $name.spice]]]
}

# Conversion rules
puts "bench_deck: conversion"
tcltest::test benchdeck-conditions {each sign-off condition becomes a parameter} -body {
    lindex [deck conditions] 2
} -result {* conditions: supply, load and ramp from the sign-off parameters
Vdd vdd 0 pwl 0 0 {tramp} {vdd}
Cload out 0 {cload}
Xdut out vdd 0 winds_opamp

.control
tran 10n 200u
meas tran vfinal find v(out) at=199u
.endc
.end
}

tcltest::test benchdeck-expression {an expression over the conditions becomes a brace expression} -body {
    lindex [deck expression] 2
} -result {* expression: Python expressions over the conditions
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Vstep step 0 pulse 0 1 0 {(tramp+2e-6)*0.5} 1n
Cload out 0 {2*cload}
Rload out 0 1e6

.control
op
.endc
.end
}

tcltest::test benchdeck-dropped {models, temperature, the named cell and xschem's own comments are dropped} -body {
    lindex [deck dropped -cell winds_opamp] 2
} -result {* dropped: models, temperature and the cell are supplied by sign-off
Xdut out vdd 0 winds_opamp
Xload out 0 load
Vdd vdd 0 {vdd}
.include $ROOT/benches/stimulus.spice
.control
op
print v(out)
.endc

.subckt load A B
*.iopin A
R1 A B 10k
.ends

.GLOBAL GND
.end
}

tcltest::test benchdeck-cell-kept {a cell that is not named stays in the deck} -body {
    set content [lindex [deck dropped] 2]
    list [string match "*\n.subckt winds_opamp OUT VDD VSS\n*\n+ as=0 ad=0\n.ends\n*" $content] \
        [string match "*sch_path*" $content]
} -result {1 0}

tcltest::test benchdeck-untitled {without an own comment the title names the schematic} -body {
    lindex [split [lindex [deck untitled] 2] \n] 0
} -result {* untitled: bench from untitled.sch}

tcltest::test benchdeck-written {a deck is written with a message and its own title and end} -body {
    lassign [deck expression] status output content
    set lines [split [string trimright $content] \n]
    list $status [string match "bench_deck: *expression.spice from *expression.spice, 11 lines" $output] \
        [lindex $lines 0] [lindex $lines end]
} -result {0 1 {* expression: Python expressions over the conditions} .end}

# Placeholders that cannot be converted
puts "bench_deck: refused placeholders"
tcltest::test benchdeck-unknown {an unknown condition is named} -body {
    lrange [deck unknown] 0 1
} -match glob -result {1 {bench_deck: *unknown.spice line 3: unknown condition CACE{corner}; a deck can use CACE{vdd}, CACE{cload} and CACE{tramp}}}

tcltest::test benchdeck-simpath {a CACE folder in an include is named} -body {
    lrange [deck simpath] 0 1
} -match glob -result {1 {bench_deck: *simpath.spice line 4: unknown condition CACE{simpath}; *}}

tcltest::test benchdeck-unknown-name {an unknown name in an expression is named} -body {
    lrange [deck unknown_expression] 0 1
} -match glob -result {1 {bench_deck: *unknown_expression.spice line 3: unknown name 'gain' in CACE\[CACE{vdd} \* gain\]; *}}

tcltest::test benchdeck-unbalanced {an expression without its closing bracket} -body {
    lrange [deck unbalanced] 0 1
} -match glob -result {1 {bench_deck: *unbalanced.spice line 3: CACE\[ has no closing bracket in 'CACE\[CACE{vdd} / 2'}}

tcltest::test benchdeck-parentheses {an expression with a parenthesis left open} -body {
    lrange [deck parentheses] 0 1
} -match glob -result {1 {bench_deck: *parentheses.spice line 3: unbalanced parentheses in CACE\[(CACE{vdd} / 2\]}}

tcltest::test benchdeck-power {a Python power operator is refused} -body {
    lrange [deck power] 0 1
} -match glob -result {1 {bench_deck: *power.spice line 3: operator '\*\*' in CACE\[CACE{vdd} \*\* 2\]; *}}

tcltest::test benchdeck-control {a condition in the control section is refused} -body {
    lrange [deck control] 0 1
} -match glob -result {1 {bench_deck: *control.spice line 6: CACE{vdd} in the .control section, *}}

# Inputs that are no bench
puts "bench_deck: refused inputs"
tcltest::test benchdeck-missing {a missing input} -body {
    lrange [deck nosuch] 0 1
} -match glob -result {1 {bench_deck: no template netlist *nosuch.spice}}

tcltest::test benchdeck-unreadable {a folder in place of the input} -body {
    set out [file join $scratch decks folder.spice]
    lassign [convert $cases $out] status output
    list $status [string match "bench_deck: cannot read the template netlist *bench_deck" $output] [file exists $out]
} -result {1 1 0}

tcltest::test benchdeck-empty {an empty input} -body {
    lrange [deck empty] 0 1
} -match glob -result {1 {bench_deck: *empty.spice is empty}}

tcltest::test benchdeck-blank {an input of blank lines} -body {
    lrange [deck blank] 0 1
} -match glob -result {1 {bench_deck: *blank.spice is empty}}

tcltest::test benchdeck-nocontrol {an input without a control section} -body {
    lrange [deck nocontrol] 0 1
} -match glob -result {1 {bench_deck: *nocontrol.spice has no .control section}}

tcltest::test benchdeck-noendc {a control section that is never closed} -body {
    lrange [deck noendc] 0 1
} -match glob -result {1 {bench_deck: *noendc.spice: the .control section has no .endc}}

tcltest::test benchdeck-noinstance {an input without an instance} -body {
    lrange [deck noinstance] 0 1
} -match glob -result {1 {bench_deck: *noinstance.spice has no instance}}

tcltest::test benchdeck-noends {a cell definition that is never closed} -body {
    lrange [deck noends -cell winds_opamp] 0 1
} -match glob -result {1 {bench_deck: *noends.spice line 7: .subckt winds_opamp has no .ends}}

tcltest::test benchdeck-usage {a missing output and a cell option without a name} -body {
    lassign [convert [file join $cases expression.spice]] first one
    lassign [convert -cell] second two
    list $first [string match "bench_deck: usage: *" $one] $second [string match "bench_deck: -cell needs a cell name*" $two]
} -result {1 1 1 1}

tcltest::test benchdeck-stale {a failed conversion leaves no deck, not even an earlier one} -body {
    set out [file join $scratch decks stale.spice]
    set channel [open $out w]
    puts $channel "* stale"
    close $channel
    set status [lindex [convert [file join $cases unknown.spice] $out] 0]
    list $status [file exists $out] [file exists $out.partial]
} -result {1 0 0}

# The project's rc
puts "bench_deck: xschemrc"
tcltest::test benchdeck-rc-nokit {a wrong kit name stops xschem with a message} -body {
    lassign [netlist {PDK=nokit} tiny] status output written
    puts "  $output"
    list $status [string match "*xschemrc: no *nokit*PDK_ROOT or PDK is wrong*" $output] $written
} -result {1 1 0}

tcltest::test benchdeck-rc-noroot {an unset PDK_ROOT stops xschem with a message} -body {
    lassign [netlist {-u PDK_ROOT} tiny] status output written
    puts "  $output"
    list $status [string match "*xschemrc: PDK_ROOT is not set*" $output] $written
} -result {1 1 0}

# Makefile rules, from a schematic to a deck that ngspice runs
puts "bench_deck: make netlists"
set good [tree good {tiny.sch xschem tiny.sym xschem tiny_bench.sch xschem/bench}]

tcltest::test benchdeck-make {make netlists writes the cell netlist and the deck} -body {
    lassign [build $good netlists] status output
    list $status [file exists [file join $good build netlist tiny.spice]] \
        [file exists [file join $good build benches tiny_bench.spice]] \
        [file isdirectory [file join $scratch home-good .xschem]]
} -result {0 1 1 1}

tcltest::test benchdeck-make-cell {the cell netlist is a titled .subckt with the symbol's port order} -body {
    set lines [split [text [file join $good build netlist tiny.spice]] \n]
    list [lindex $lines 0] [lsearch -inline -glob $lines .subckt*] [lsearch -inline -glob $lines XR1*]
} -result {{* tiny schematic} {.subckt tiny TOP BOT} {XR1 TOP BOT BOT rppd w=0.5e-6 l=2e-6 m=1 b=0}}

tcltest::test benchdeck-make-deck {the deck holds the bench without CACE lines or the cell} -body {
    text [file join $good build benches tiny_bench.spice]
} -result {* tiny_bench: resistance of the tiny cell at vdd
xdut top GND tiny
Vdd top GND {vdd}
Vhalf half GND {vdd/2}

.control
op
let vhalf = v(half)
let r = v(top) / -i(vdd)
print vhalf
print r
.endc

.GLOBAL GND
.end
}

tcltest::test benchdeck-make-spiceinit {the kit's .spiceinit lies beside the netlists and the decks} -body {
    set init [text [file join $kit libs.tech ngspice .spiceinit]]
    lmap folder {netlist benches} {
        expr {[text [file join $good build $folder .spiceinit]] eq $init}
    }
} -result {1 1}

tcltest::test benchdeck-make-again {a second make has nothing to do} -body {
    lassign [build $good netlists] status output
    list $status [string match "*Nothing to be done for 'netlists'*" $output]
} -result {0 1}

tcltest::test benchdeck-make-default {make without a target netlists as well} -body {
    lassign [build $good -n -B] status output
    list $status \
        [string match "*xschem -n -s -q -x -r --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem -N tiny.spice xschem/tiny.sch*" $output] \
        [string match "*tclsh tools/bench_deck.tcl -cell tiny build/xschem/bench/tiny_bench.spice build/benches/tiny_bench.spice*" $output]
} -result {0 1 1}

# Run the deck as sign-off does, with the parameter, the models and the cell
#
# R1 is rppd at w = 0.5 um, l = 2 um. The kit symbol's formula gives
# 70e-6 / w + 260 l / (w + 6 nm) = 1167.7 ohm.
tcltest::test benchdeck-make-ngspice {ngspice runs the deck and prints its figures} -body {
    set folder [file join $good build benches]
    set lines [split [text [file join $folder tiny_bench.spice]] \n]
    set channel [open [file join $folder run.spice] w]
    puts $channel [join [concat [lrange $lines 0 0] \
        [list ".param vdd=1.2" ".lib cornerRES.lib res_typ" ".include ../netlist/tiny.spice"] \
        [lrange $lines 1 end]] \n]
    close $channel
    puts "  ngspice -b run.spice in [file tail $good]/build/benches"
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.spice >& ngspice.log << ""} message]
    cd $here
    set log [text [file join $folder ngspice.log]]
    if {$status || [regexp -nocase -line {^error([^_[:alnum:]]|$)|error:} $log]} {
        puts $log
        error "ngspice failed in $folder: $message"
    }
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    puts "  figures: $figures"
    foreach name {vhalf r} {
        if {![dict exists $figures $name]} {
            error "ngspice printed no $name in $folder/ngspice.log"
        }
    }
    list [expr {abs([dict get $figures vhalf] - 0.6) < 1e-9}] \
        [expr {abs([dict get $figures r] / 1167.7 - 1) < 0.03}]
} -result {1 1}

# Makefile failures
puts "bench_deck: make failures"
tcltest::test benchdeck-make-missing {a cell naming a missing symbol fails and leaves no netlist} -body {
    set folder [tree missing {missing.sch xschem}]
    lassign [build $folder netlists] status output
    list $status [string match "*rppd_nosuch.sym*xschem reported an error on xschem/missing.sch*" $output] \
        [file exists [file join $folder build netlist missing.spice]]
} -result {1 1 0}

tcltest::test benchdeck-make-missing-bench {a bench naming a missing symbol fails and leaves no deck} -body {
    set folder [tree missingbench {tiny.sch xschem tiny.sym xschem missing_bench.sch xschem/bench}]
    lassign [build $folder netlists] status output
    list $status [string match "*tiny_nosuch.sym*xschem reported an error on xschem/bench/missing_bench.sch*" $output] \
        [file exists [file join $folder build benches missing_bench.spice]]
} -result {1 1 0}

tcltest::test benchdeck-make-garbled {a garbled schematic fails} -body {
    set folder [tree garbled {garbled.sch xschem}]
    lassign [build $folder netlists] status output
    list $status [string match "*malformed*xschem reported an error on xschem/garbled.sch*" $output] \
        [file exists [file join $folder build netlist garbled.spice]]
} -result {1 1 0}

tcltest::test benchdeck-make-nopins {a cell without pins fails} -body {
    set folder [tree nopins {nopins.sch xschem}]
    lassign [build $folder netlists] status output
    list $status [string match "*xschem wrote no .subckt nopins from xschem/nopins.sch*" $output] \
        [file exists [file join $folder build netlist nopins.spice]]
} -result {1 1 0}

tcltest::test benchdeck-make-nokit {a wrong kit name stops make with a message} -body {
    set folder [tree nokit {tiny.sch xschem tiny.sym xschem}]
    lassign [build $folder PDK=nokit netlists] status output
    list $status [string match "*nokit*PDK_ROOT or PDK is wrong*" $output] \
        [file exists [file join $folder build netlist tiny.spice]]
} -result {1 1 0}

tcltest::test benchdeck-make-none {without schematics make netlists does nothing} -body {
    set folder [tree none {}]
    file delete -force [file join $folder xschem bench]
    lassign [build $folder netlists] status output
    list $status [string match "*Nothing to be done for 'netlists'*" $output] [file exists [file join $folder build]]
} -result {0 1 0}

file delete -force $scratch
tcltest::cleanupTests
