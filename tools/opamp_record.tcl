# Op-amp schematic figures of a sign-off run
#
# tclsh tools/opamp_record.tcl ?-run FOLDER? ?-record FILE? ?-check?
#
# Reads spec/values.csv and the loop benches' logs of a run of
# signoff run signoff/opamp.toml (default build/signoff/opamp) and writes
# them to the record (default docs/opamp_values.csv), from which the
# sizing and trim pages are written. With -check it compares the record
# with the run instead and fails on any figure that moved.

namespace eval winds::record {
    # Loop bench lines that the record keeps, with their units
    variable calibration {trim_code {} gbw8_mhz MHz}

    # Lines of the loop bench under the reversed-trim fault
    variable reversed {trim_code {} gbw8_mhz MHz gbw_mhz MHz}

    # Allowed difference between the record and a run
    variable relative 0.002
    variable absolute 1e-3
}

proc winds::record::fail {message} {
    return -code error -errorcode {WINDS RECORD} "opamp_record: $message"
}

# Split one CSV line, with quoted fields
proc winds::record::fields {line} {
    set result {}
    set rest $line
    while 1 {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest -> field comma rest]} {
            lappend result [string map {{""} {"}} $field]
        } elseif {[regexp {^([^",]*)(,|$)(.*)$} $rest -> field comma rest]} {
            lappend result $field
        } else {
            return -code error "unreadable field in '$line'"
        }
        if {$comma eq ""} {
            return $result
        }
    }
}

proc winds::record::quote {field} {
    if {[string match {*[,"]*} $field]} {
        return "\"[string map {{"} {""}} $field]\""
    }
    return $field
}

# Rows of a values file as {row where value unit netlist}
proc winds::record::read_values {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path; run signoff run signoff/opamp.toml first"
    }
    set text [read $channel]
    close $channel
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*(#.*)?$}]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the header row,where,value,unit,netlist"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[catch {fields $line} parts] || [llength $parts] != 5} {
            fail "$path: garbled line '$line'"
        }
        lassign $parts row where value unit netlist
        if {![regexp {^[a-z_][a-z0-9_]*$} $row] || $where eq ""} {
            fail "$path: garbled line '$line'"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            fail "$path: '$value' of $row at $where is no number"
        }
        lappend rows [list $row $where $value $unit $netlist]
    }
    if {![llength $rows]} {
        fail "$path holds no figure"
    }
    return $rows
}

# Calibration lines of each loop run
proc winds::record::read_loops {folder {names {}} {prefix {}}} {
    variable calibration
    if {![llength $names]} {
        set names $calibration
    }
    set logs [lsort [glob -nocomplain -directory [file join $folder spec loop] */run.log]]
    if {![llength $logs]} {
        fail "no loop bench log under $folder/spec/loop; run signoff run signoff/opamp.toml first"
    }
    set rows {}
    foreach log $logs {
        set point [file tail [file dirname $log]]
        if {![regexp {^([a-z_]+)_cload_(\S+)$} $point -> corner load]} {
            fail "$log: cannot read the corner from the folder $point"
        }
        set channel [open $log]
        set text [read $channel]
        close $channel
        foreach {name unit} $names {
            set found [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
            if {[llength $found] != 2} {
                fail "$log prints $name [expr {[llength $found] / 2}] times, not once"
            }
            set value [lindex $found 1]
            if {![string is double -strict $value]} {
                fail "$log: $name = $value is no number"
            }
            lappend rows [list $prefix$name "$corner cload=$load" $value $unit schematic]
        }
    }
    return $rows
}

proc winds::record::collect {folder} {
    variable reversed
    set fault [file join $folder faults trim_reversed run]
    return [concat [read_values [file join $folder spec values.csv]] [read_loops $folder] \
        [read_loops $fault $reversed reversed_]]
}

proc winds::record::write {rows path} {
    set channel [open $path w]
    puts $channel "# Op-amp schematic figures, written by tools/opamp_record.tcl from signoff run signoff/opamp.toml"
    puts $channel "row,where,value,unit,netlist"
    foreach row $rows {
        puts $channel [join [lmap field $row {quote $field}] ,]
    }
    close $channel
}

# Differences between a record and a run, one line each
proc winds::record::compare {recorded found} {
    variable relative
    variable absolute
    set problems {}
    set seen [dict create]
    foreach row $found {
        lassign $row name where value
        dict lappend seen [list $name $where] $value
    }
    set kept [dict create]
    foreach row $recorded {
        lassign $row name where value
        dict lappend kept [list $name $where] $value
    }
    foreach key [lsort -unique [concat [dict keys $kept] [dict keys $seen]]] {
        lassign $key name where
        if {![dict exists $seen $key]} {
            lappend problems "$name at $where is in the record but not in the run"
            continue
        }
        if {![dict exists $kept $key]} {
            lappend problems "$name at $where is in the run but not in the record"
            continue
        }
        set old [lsort -real [dict get $kept $key]]
        set new [lsort -real [dict get $seen $key]]
        if {[llength $old] != [llength $new]} {
            lappend problems "$name at $where has [llength $old] values in the record and [llength $new] in the run"
            continue
        }
        foreach a $old b $new {
            if {abs($a - $b) > max($absolute, $relative * abs($a))} {
                lappend problems "$name at $where moved from $a to $b"
            }
        }
    }
    return $problems
}

proc winds::record::main {arguments} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set folder [file join $root build signoff opamp]
    set record [file join $root docs opamp_values.csv]
    set check 0
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set option [lindex $arguments $i]
        if {$option eq "-check"} {
            set check 1
        } elseif {$option in {-run -record} && $i + 1 < [llength $arguments]} {
            set [expr {$option eq "-run" ? "folder" : "record"}] [file normalize [lindex $arguments [incr i]]]
        } else {
            fail "usage: tclsh tools/opamp_record.tcl ?-run FOLDER? ?-record FILE? ?-check?"
        }
    }
    puts "opamp_record: reading $folder"
    set found [collect $folder]
    if {!$check} {
        write $found $record
        puts "opamp_record: wrote [llength $found] figures to $record"
        return
    }
    set problems [compare [read_values $record] $found]
    foreach problem $problems {
        puts "opamp_record: $problem"
    }
    if {[llength $problems]} {
        fail "the record $record differs from the run in [llength $problems] figures; run make opamp-record and commit it"
    }
    puts "opamp_record: [llength $found] figures of the run agree with $record"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {winds::record::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
