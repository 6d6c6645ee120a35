# Sign-off deck from a CACE bench

namespace eval winds::deck {
    # Sign-off parameters
    variable conditions {vdd cload tramp}
}

proc winds::deck::fail {message} {
    return -code error -errorcode {WINDS DECK} "bench_deck: $message"
}

# List the conditions for a message
proc winds::deck::known {} {
    variable conditions
    set words [lmap name $conditions {format "CACE{%s}" $name}]
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# Replace CACE{name} by what ngspice reads
proc winds::deck::condition {where text wrap} {
    variable conditions
    set result ""
    while {[regexp -indices {CACE\{} $text found]} {
        set start [lindex $found 0]
        append result [string range $text 0 $start-1]
        set close [string first "\}" $text $start]
        if {$close < 0} {
            fail "$where: CACE\{ has no closing brace in '[string range $text $start end]'"
        }
        set name [string range $text [lindex $found 1]+1 $close-1]
        if {$name ni $conditions} {
            fail "$where: unknown condition CACE\{$name\}; a deck can use [known]"
        }
        append result [expr {$wrap ? "\{$name\}" : $name}]
        set text [string range $text $close+1 end]
    }
    return $result$text
}

# Check a CACE expression and write it in ngspice braces
proc winds::deck::expression {where inner} {
    variable conditions
    set plain [condition $where $inner 0]
    set rest $plain
    set depth 0
    while {$rest ne ""} {
        if {[regexp {^\s+} $rest token]} {
        } elseif {[regexp {^(\*\*|//)} $rest token]} {
            fail "$where: operator '$token' in CACE\[$inner\]; use only + - * / and parentheses"
        } elseif {[regexp {^[-+*/]} $rest token]} {
        } elseif {[regexp {^\(} $rest token]} {
            incr depth
        } elseif {[regexp {^\)} $rest token]} {
            if {[incr depth -1] < 0} {
                fail "$where: unbalanced parentheses in CACE\[$inner\]"
            }
        } elseif {[regexp {^(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(?![\w.])} $rest token]} {
        } elseif {[regexp {^[A-Za-z_]\w*} $rest token]} {
            if {$token ni $conditions} {
                fail "$where: unknown name '$token' in CACE\[$inner\]; a deck can use [known], numbers, + - * / and parentheses"
            }
        } else {
            fail "$where: cannot read '[string range $rest 0 9]' in CACE\[$inner\]; a deck can use [known], numbers, + - * / and parentheses"
        }
        set rest [string range $rest [string length $token] end]
    }
    if {$depth} {
        fail "$where: unbalanced parentheses in CACE\[$inner\]"
    }
    return "\{[regsub -all {\s+} $plain {}]\}"
}

# Convert the placeholders of one line
proc winds::deck::placeholders {where line} {
    set result ""
    while {[set start [string first {CACE[} $line]] >= 0} {
        append result [condition $where [string range $line 0 $start-1] 1]
        set close [string first {]} $line $start]
        if {$close < 0} {
            fail "$where: CACE\[ has no closing bracket in '[string range $line $start end]'"
        }
        set inner [string range $line $start+5 $close-1]
        if {[string first {CACE[} $inner] >= 0} {
            fail "$where: CACE\[ inside CACE\[ in '[string range $line $start $close]'"
        }
        append result [expression $where $inner]
        set line [string range $line $close+1 end]
    }
    return $result[condition $where $line 1]
}

# Spot a line that sign-off supplies or that xschem writes for itself
proc winds::deck::dropped {line} {
    set trimmed [string trim $line]
    if {[regexp -nocase {^\.(lib|temp)\M} $trimmed]} {
        return 1
    }
    if {[regexp -nocase {^\.inc(lude)?\M} $trimmed]
        && [regexp {CACE\{(DUT_path|PDK_ROOT)\}} $trimmed]} {
        return 1
    }
    return [regexp {^(\*\*\s*(sch_path|sym_path):|\*\*\*\* (begin|end) user architecture code|\*\*\.(subckt|ends)\M|\* expanding\s+symbol:)} $trimmed]
}

# Read the template netlist as lines
proc winds::deck::lines {template} {
    if {![file exists $template]} {
        fail "no template netlist $template"
    }
    if {![file isfile $template] || [catch {open $template r} channel]} {
        fail "cannot read the template netlist $template"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "$template is empty"
    }
    return [split [string map {\r {}} $text] \n]
}

# Convert one template netlist into a deck's lines
proc winds::deck::convert {template name cells} {
    set lines [lines $template]

    # Take the first line as the title unless xschem wrote it
    set title ""
    set source [file tail $template]
    set first [string trim [lindex $lines 0]]
    regexp {^\*\*\s*sch_path:\s*(\S+)} $first -> path
    if {[info exists path]} {
        set source [file tail $path]
    } elseif {![dropped $first]} {
        set title [string trim [string trimleft $first *]]
    }

    # Drop lines and blocks, and convert the rest
    set body {}
    set block ""
    set owner ""
    set continued 0
    set control 0
    set instances 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set where "$template line $number"
        set trimmed [string trim $line]
        set word [string tolower [lindex [regexp -all -inline {\S+} $trimmed] 0]]

        # Skip the continuation of a dropped line
        if {[string index $trimmed 0] eq "+"} {
            if {$continued} {
                continue
            }
        } else {
            set continued 0
        }
        if {$word eq ".end"} {
            break
        }

        # Track subcircuit blocks and skip those of the cells
        if {$word eq ".subckt"} {
            if {$block ne ""} {
                fail "$where: .subckt inside .subckt $owner"
            }
            set owner [lindex [regexp -all -inline {\S+} $trimmed] 1]
            if {$owner eq ""} {
                fail "$where: .subckt without a name"
            }
            set block [expr {[string tolower $owner] in [string tolower $cells] ? "cell" : "own"}]
            set opened $number
        } elseif {$word eq ".ends"} {
            if {$block eq ""} {
                fail "$where: .ends without .subckt"
            }
            set ending $block
            set block ""
            if {$ending eq "cell"} {
                continue
            }
        }
        if {$block eq "cell"} {
            continue
        }
        if {[dropped $trimmed]} {
            set continued 1
            continue
        }

        # Count the control section and the instances
        if {$word eq ".control"} {
            if {$control} {
                fail "$where: a second .control section"
            }
            set control 1
        } elseif {$word eq ".endc"} {
            if {$control != 1} {
                fail "$where: .endc without .control"
            }
            set control 2
        } elseif {$control == 1} {
            if {[regexp {CACE[\{\[]\S*} $line found]} {
                fail "$where: $found in the .control section, where ngspice reads no parameter; give it to a source or a .param line"
            }
        } elseif {$block eq "" && [regexp {^[A-Za-z]} $trimmed]} {
            incr instances
        }

        # Take the first own comment as the title
        if {$title eq "" && $block eq "" && [regexp {^\*\s*([^*.\s].*)$} $trimmed -> comment]} {
            set title [string trim $comment]
            continue
        }
        set converted [placeholders $where $line]
        if {[regexp {CACE\\\S*} $converted found]} {
            fail "$where: cannot convert $found"
        }
        lappend body $converted
    }
    if {$block ne ""} {
        fail "$template line $opened: .subckt $owner has no .ends"
    }
    if {!$control} {
        fail "$template has no .control section"
    }
    if {$control == 1} {
        fail "$template: the .control section has no .endc"
    }
    if {!$instances} {
        fail "$template has no instance"
    }

    # Assemble the title, the body without runs of blank lines, and .end
    if {$title eq ""} {
        set title "bench from $source"
    }
    if {[string first "$name:" $title] != 0} {
        set title "$name: $title"
    }
    set deck [list "* $title"]
    set blank 1
    foreach line $body {
        set empty [expr {[string trim $line] eq ""}]
        if {!($empty && $blank)} {
            lappend deck [string trimright $line]
        }
        set blank $empty
    }
    if {$blank && [llength $deck] > 1} {
        set deck [lrange $deck 0 end-1]
    }
    lappend deck .end
    return $deck
}

proc winds::deck::main {arguments} {
    # Read the cells and the two files
    set cells {}
    set files {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word eq "-cell"} {
            if {![llength $arguments] || [string match -* [lindex $arguments 0]]} {
                fail "-cell needs a cell name"
            }
            set arguments [lassign $arguments cell]
            lappend cells $cell
        } elseif {[string match -* $word]} {
            fail "unknown option $word; usage: tclsh tools/bench_deck.tcl ?-cell NAME ...? TEMPLATE OUT"
        } else {
            lappend files $word
        }
    }
    if {[llength $files] != 2} {
        fail "usage: tclsh tools/bench_deck.tcl ?-cell NAME ...? TEMPLATE OUT"
    }
    lassign $files template out

    # Remove any earlier deck so that a failed run leaves none
    file delete -force $out
    set name [file rootname [file tail $out]]
    set deck [convert $template $name $cells]

    # Write beside the deck, then rename
    file mkdir [file dirname $out]
    set partial $out.partial
    set channel [open $partial w]
    puts $channel [join $deck \n]
    close $channel
    file rename -force $partial $out
    puts "bench_deck: $out from $template, [llength $deck] lines"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {winds::deck::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
