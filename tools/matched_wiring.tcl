# Matched wiring capacitance

source [file join [file dirname [file dirname [file normalize [info script]]]] winds netlist.tcl]

namespace eval winds::wiring {
    variable limit 5.0
    variable usage "usage: tclsh tools/matched_wiring.tcl NETLIST NETA NETB ?NETA NETB ...?"
}

# Print one progress line
proc winds::wiring::say {text} {
    puts "matched wiring: $text"
    flush stdout
}

# Read the capacitors of a netlist as name, two nodes and farads
proc winds::wiring::capacitors {path} {
    set statements [winds::netlist::statements $path]

    # Check each capacitor line
    set found {}
    set scope ""
    set capacitorScope ""
    foreach statement $statements {
        lassign $statement number line
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set scope [lindex $words 1]
            continue
        }
        if {$keyword eq ".ends"} {
            set scope ""
            continue
        }
        if {![string match c* $keyword]} {
            continue
        }
        if {[llength $words] != 4} {
            error "$path line $number: capacitor line '$line' is not a name, two nodes and a value"
        }
        lassign $words name first second text
        if {[catch {winds::netlist::value $text} value]} {
            error "$path line $number: capacitor $name: $value"
        }
        if {$value < 0} {
            error "$path line $number: capacitor $name has the negative value $text"
        }

        # Refuse capacitors from two subcircuits, whose local net names would merge
        if {[llength $found] && $scope ne $capacitorScope} {
            error "$path line $number: capacitors in two subcircuits ('$capacitorScope' and '$scope'); extract the cell flat"
        }
        set capacitorScope $scope
        lappend found [list $name $first $second $value]
    }
    if {![llength $found]} {
        error "$path holds no capacitor"
    }
    return $found
}

# Sum the wiring capacitance of every net
proc winds::wiring::read {path} {
    set totals [dict create]
    foreach capacitor [capacitors $path] {
        lassign $capacitor name first second value
        foreach net [lsort -unique [list $first $second]] {
            set sum [expr {[dict exists $totals $net] ? [dict get $totals $net] : 0.0}]
            dict set totals $net [expr {$sum + $value}]
        }
    }
    return $totals
}

# Judge each pair of nets against the limit in percent
proc winds::wiring::judge {totals pairs {percent ""}} {
    variable limit
    if {$percent eq ""} {
        set percent $limit
    }
    if {![string is double -strict $percent] || $percent < 0} {
        error "limit '$percent' is not a non-negative number"
    }

    set results {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "pair '$pair' does not name two nets"
        }
        set farads {}
        foreach net $pair {
            if {![dict exists $totals $net]} {
                error "net $net has no capacitor in the netlist"
            }
            lappend farads [dict get $totals $net]
        }

        # Take the smaller net as the reference, whichever order the pair is in
        set least [tcl::mathfunc::min {*}$farads]
        set greatest [tcl::mathfunc::max {*}$farads]
        if {$greatest == 0} {
            set imbalance 0.0
        } elseif {$least == 0} {
            set imbalance Inf
        } else {
            set imbalance [expr {100.0 * ($greatest - $least) / $least}]
        }
        lappend results [dict create nets $pair farads $farads imbalance $imbalance \
            limit $percent pass [expr {$imbalance <= $percent}]]
    }
    return $results
}

# Describe one result in a line
proc winds::wiring::describe {result} {
    lassign [dict get $result nets] first second
    lassign [dict get $result farads] firstFarads secondFarads
    return [format "%s %.2f fF, %s %.2f fF, imbalance %.2f%% (limit %s%%) %s" \
        $first [expr {$firstFarads * 1e15}] $second [expr {$secondFarads * 1e15}] \
        [dict get $result imbalance] [format %g [dict get $result limit]] \
        [expr {[dict get $result pass] ? "PASS" : "FAIL"}]]
}

# Read the arguments and run
proc winds::wiring::main {arguments} {
    variable usage
    set nets [lrange $arguments 1 end]
    if {[llength $nets] < 2 || [llength $nets] % 2} {
        puts $usage
        return 2
    }
    set path [lindex $arguments 0]
    set pairs {}
    foreach {first second} $nets {
        lappend pairs [list $first $second]
    }

    if {[catch {read $path} totals]} {
        puts "FAIL $totals"
        say "FAIL, the netlist could not be read"
        return 1
    }
    say "read [dict size $totals] nets from $path"
    if {[catch {judge $totals $pairs} results]} {
        puts "FAIL $results"
        say "FAIL, the pairs could not be judged"
        return 1
    }

    set passed 0
    set failed 0
    foreach result $results {
        say [describe $result]
        if {[dict get $result pass]} {
            incr passed
        } else {
            incr failed
        }
    }
    say "[llength $results] pair[expr {[llength $results] == 1 ? {} : {s}}], $passed passed, $failed failed"
    return [expr {$failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [winds::wiring::main $argv]
}
