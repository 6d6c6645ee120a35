# Op-amp record of a sign-off run
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases opamp_record]
source [file join $root tools opamp_record.tcl]
set scratch [exec mktemp -d -t winds-record.XXXXXX]

# Copy the case run to a scratch folder, changed by a script
proc run_copy {name {change {}}} {
    global cases scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file copy [file join $cases run] $folder
    if {$change ne ""} {
        uplevel 1 [list set folder $folder]
        uplevel 1 $change
    }
    return $folder
}

proc rewrite {path from to} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

proc record_of {folder} {
    set path [file join $folder record.csv]
    winds::record::write [winds::record::collect $folder] $path
    return $path
}

tcltest::test record-read {a run gives its rows, one code and GBW at code 8 per corner, and the figures under the reversed trim} -body {
    set rows [winds::record::collect [run_copy read]]
    list [llength $rows] [lsearch -all -inline -index 0 $rows trim_code] [lsearch -all -inline -index 0 $rows reversed_gbw_mhz]
} -result {16 {{trim_code {ss_hot cload=5p} 5 {} schematic} {trim_code {tt cload=5p} 8 {} schematic}} {{reversed_gbw_mhz {ss_hot cload=5p} 26.6977 MHz schematic} {reversed_gbw_mhz {tt cload=5p} 19.4948 MHz schematic}}}

tcltest::test record-round-trip {a written record reads back as the run, quoted fields included} -body {
    set folder [run_copy round]
    set rows [winds::record::collect $folder]
    expr {[winds::record::read_values [record_of $folder]] eq $rows}
} -result 1

tcltest::test record-same {a record agrees with the run that wrote it} -body {
    set folder [run_copy same]
    winds::record::compare [winds::record::read_values [record_of $folder]] [winds::record::collect $folder]
} -result {}

tcltest::test record-inside {a figure 0.15% off the record is taken} -body {
    set folder [run_copy inside]
    set record [record_of $folder]
    rewrite $record 338.863 339.371
    winds::record::compare [winds::record::read_values $record] [winds::record::collect $folder]
} -result {}

tcltest::test record-past {a figure 0.25% off the record is refused} -body {
    set folder [run_copy past]
    set record [record_of $folder]
    rewrite $record 338.863 339.710
    winds::record::compare [winds::record::read_values $record] [winds::record::collect $folder]
} -result {{supply_current at ss_hot cload=5p moved from 339.710 to 338.863}}

tcltest::test record-past-low {a figure 0.25% below the record is refused too} -body {
    set folder [run_copy past_low]
    set record [record_of $folder]
    rewrite $record 25.1449 25.0820
    winds::record::compare [winds::record::read_values $record] [winds::record::collect $folder]
} -result {{gbw at tt cload=5p moved from 25.0820 to 25.1449}}

tcltest::test record-two-values {the two offset figures are compared by value, whichever order the record lists them in} -body {
    set folder [run_copy order]
    set record [record_of $folder]
    set channel [open $record]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set offsets [lsearch -all $lines offset,*]
    lassign $offsets first second
    set swapped [lreplace [lreplace $lines $first $first [lindex $lines $second]] $second $second [lindex $lines $first]]
    set channel [open $record w]
    puts $channel [join $swapped \n]
    close $channel
    winds::record::compare [winds::record::read_values $record] [winds::record::collect $folder]
} -result {}

tcltest::test record-missing-row {a figure that the run lacks is refused} -body {
    set folder [run_copy missing_row]
    set record [record_of $folder]
    set channel [open $record a]
    puts $channel "dc_gain,tt cload=5p,75.4,dB,schematic"
    close $channel
    winds::record::compare [winds::record::read_values $record] [winds::record::collect $folder]
} -result {{dc_gain at tt cload=5p is in the record but not in the run}}

tcltest::test record-no-run {a run folder without values fails} -body {
    winds::record::collect [file join $scratch nothing]
} -returnCodes error -match glob -result {*cannot read*values.csv*}

tcltest::test record-garbled {a garbled values line fails} -body {
    winds::record::collect [run_copy garbled {rewrite [file join $folder spec values.csv] "gbw,tt cload=5p,25.1449,MHz" "gbw,tt cload=5p,25.1449MHz"}]
} -returnCodes error -match glob -result {*garbled line*}

tcltest::test record-not-number {a value that is no number fails} -body {
    winds::record::collect [run_copy nan {rewrite [file join $folder spec values.csv] 259.122 nan}]
} -returnCodes error -match glob -result {*'nan' of supply_current*no number*}

tcltest::test record-no-header {values without their header fail} -body {
    winds::record::collect [run_copy header {rewrite [file join $folder spec values.csv] "row,where,value,unit,netlist" ""}]
} -returnCodes error -match glob -result {*does not start with the header*}

tcltest::test record-no-code {a loop log without its trim code fails} -body {
    winds::record::collect [run_copy no_code {rewrite [file join $folder spec loop tt_cload_5p run.log] "trim_code = 8\n" ""}]
} -returnCodes error -match glob -result {*prints trim_code 0 times*}

tcltest::test record-two-codes {a loop log with two trim codes fails} -body {
    winds::record::collect [run_copy two_codes {rewrite [file join $folder spec loop tt_cload_5p run.log] "trim_code = 8\n" "trim_code = 8\ntrim_code = 9\n"}]
} -returnCodes error -match glob -result {*prints trim_code 2 times*}

tcltest::test record-no-loop {a run without loop logs fails} -body {
    winds::record::collect [run_copy no_loop {file delete -force [file join $folder spec loop]}]
} -returnCodes error -match glob -result {*no loop bench log*}

tcltest::test record-no-fault-run {a run without the reversed-trim fault's loop logs fails} -body {
    winds::record::collect [run_copy no_fault {file delete -force [file join $folder faults]}]
} -returnCodes error -match glob -result {*no loop bench log*trim_reversed*}

# Committed record against the run of make test
tcltest::test record-current {docs/opamp_values.csv holds the figures of the last signoff run signoff/opamp.toml} -body {
    puts "opamp_record: comparing docs/opamp_values.csv with build/signoff/opamp"
    winds::record::compare [winds::record::read_values [file join $root docs opamp_values.csv]] \
        [winds::record::collect [file join $root build signoff opamp]]
} -result {}

file delete -force $scratch
tcltest::cleanupTests
