# Process parameter tests
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools process_params.tcl]
set cases [file join $root tests cases process]
set scratch [exec mktemp -d -t winds-process.XXXXXX]
source $script

# The shared runner needs the kit that the Makefile exports
set ::env(PDK) ihp-sg13g2

# Committed lengths and parameters
source [file join $root winds opamp_inputs.tcl]
source [file join $root winds process.tcl]

# Run the script under a changed environment
proc script {settings name} {
    global script scratch
    set out [file join $scratch $name.tcl]
    puts "  env $settings tclsh tools/process_params.tcl"
    set status [catch {exec env {*}$settings [info nameofexecutable] $script \
        -run [file join $scratch $name] -out $out 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output [file exists $out]]
}

# Read a file as bytes
proc bytes {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# Work K and VT by hand from two operating points at the tt corner
proc hand {type key} {
    global scratch
    set model sg13_hv_$type
    set sign [expr {$type eq "nmos" ? 1 : -1}]
    set width 10.0
    set length [format %g [dict get $::winds::sizing::opamp length $key]]
    set extracted [dict get $::winds::sizing::process tt $type $length]
    set low [expr {[dict get $extracted vt] + 0.15}]
    set high [expr {[dict get $extracted vt] + 0.45}]

    # Run the two points in a folder of their own
    set folder [file join $scratch hand-$type]
    puts "  ngspice: $model L=$length um at VGS = [format %.4f $low] and [format %.4f $high] V"
    winds::process::simulate $folder [join [list \
        "$model L=$length um, two operating points" \
        ".lib cornerMOShv.lib mos_tt" \
        ".temp 27" \
        "Vd d 0 [expr {$sign * 1.65}]" \
        "Vg g 0 0" \
        "Xdut d g 0 0 $model w=${width}u l=${length}u ng=1" \
        ".control" "set num_threads=1" "set wr_singlescale" \
        "dc Vg [expr {$sign * $low}] [expr {$sign * $high}] [expr {$sign * ($high - $low)}]" \
        "let id = abs(i(Vd))" "wrdata points.txt id" ".endc" ".end"] \n]

    # Read the two drain currents
    set currents {}
    foreach line [split [bytes [file join $folder points.txt]] \n] {
        if {[llength $line] == 2} {
            lappend currents [lindex $line 1]
        }
    }
    if {[llength $currents] != 2} {
        error "ngspice wrote [llength $currents] points, not 2, in $folder"
    }
    lassign $currents first second

    # Square law through the two points
    set rise [expr {sqrt($second) - sqrt($first)}]
    set slope [expr {$rise / ($high - $low)}]
    set k [expr {2.0 * $rise * $rise / (($high - $low) ** 2 * $width / $length)}]
    set vt [expr {$low - sqrt($first) / $slope}]
    puts [format "  %s L=%s um: hand K = %.4g A/V2, VT = %.4f V; extracted K = %.4g A/V2, VT = %.4f V" \
        $model $length $k $vt [dict get $extracted k] [dict get $extracted vt]]
    return [list [expr {abs($k / [dict get $extracted k] - 1.0) < 0.05}] \
        [expr {abs($vt - [dict get $extracted vt]) < 0.02}]]
}

# Square law above VT with an exponential tail below
proc synthetic {} {
    set sweep {}
    for {set step 0} {$step <= 500} {incr step} {
        set gate [expr {$step * 0.005}]
        if {$gate < 0.6} {
            set current [expr {2e-6 * exp(($gate - 0.6) / 0.04)}]
        } else {
            set current [expr {0.5 * 100e-6 * 10.0 * ($gate - 0.6) ** 2}]
        }
        lappend sweep $gate $current
    }
    return $sweep
}

# Wrong kit
puts "process: wrong kit"
tcltest::test process-nokit {a wrong kit name stops the script with a message} -body {
    lassign [script {PDK=nokit} nokit] status output written
    puts "  $output"
    list $status [string match "*'nokit'*export PDK=ihp-sg13g2*" $output] $written
} -result {1 1 0}

tcltest::test process-noroot {an empty PDK_ROOT stops the script with a message} -body {
    lassign [script {PDK_ROOT= PDK=ihp-sg13g2} noroot] status output written
    puts "  $output"
    list $status [string match "*PDK_ROOT is not set*" $output] $written
} -result {1 1 0}

tcltest::test process-unset-root {an unset PDK_ROOT stops the script with a message} -body {
    lassign [script {-u PDK_ROOT PDK=ihp-sg13g2} unsetroot] status output written
    puts "  $output"
    list $status [string match "*PDK_ROOT is not set*" $output] $written
} -result {1 1 0}

# Committed file
puts "process: fresh extraction"
tcltest::test process-committed {the committed process file equals a fresh run} -body {
    set start [clock milliseconds]
    lassign [script {PDK=ihp-sg13g2} fresh] status output written
    puts "  fresh run took [expr {([clock milliseconds] - $start) / 1000.0}] s"
    if {$status} {
        puts $output
    }
    list $status [expr {$written && [bytes [file join $scratch fresh.tcl]] eq [bytes [file join $root winds process.tcl]]}]
} -result {0 1}

# Hand calculation
puts "process: hand calculation at tt"
tcltest::test process-hand-nmos {K and VT of the input pair device by hand} -body {
    hand nmos m1
} -result {1 1}

tcltest::test process-hand-pmos {K and VT of the second stage device by hand} -body {
    hand pmos m6
} -result {1 1}

# Gate capacitance from the model card's oxide and overlap
#
# Cox = 3.9 e0 / toxo, and Cgg in saturation is about Cox (2/3 + 2 lov / L)
# per area. toxo and lov are the tt values of sg13g2_moshv_parm.lib.
proc gate_hand {type key} {
    set card [dict create nmos {7.4256e-9 63.866e-9} pmos {6.945e-9 34.71e-9}]
    lassign [dict get $card $type] oxide overlap
    set length [format %g [dict get $::winds::sizing::opamp length $key]]
    set cox [expr {3.9 * 8.8542e-12 / $oxide}]
    set hand [expr {$cox * (2.0 / 3.0 + 2.0 * $overlap / ($length * 1e-6))}]
    set extracted [dict get $::winds::sizing::process tt $type $length cgg]
    puts [format "  %s L=%s um: hand Cgg = %.3f fF/um2, extracted %.3f fF/um2" $type $length [expr {$hand * 1e3}] [expr {$extracted * 1e3}]]
    return [expr {abs($extracted / $hand - 1.0) < 0.25}]
}

# Channel-length factor from two other drain voltages
proc lambda_hand {type key} {
    global scratch
    set sign [expr {$type eq "nmos" ? 1 : -1}]
    set length [format %g [dict get $::winds::sizing::opamp length $key]]
    set extracted [dict get $::winds::sizing::process tt $type $length]
    set gate [expr {$sign * ([dict get $extracted vt] + 0.2)}]
    set folder [file join $scratch lambda-$type]
    winds::process::simulate $folder [join [list \
        "sg13_hv_$type L=$length um, drain at 1.2 and 1.8 V" \
        ".lib cornerMOShv.lib mos_tt" ".temp 27" \
        "Vd d 0 0" "Vg g 0 $gate" \
        "Xdut d g 0 0 sg13_hv_$type w=10u l=${length}u ng=1" \
        ".control" "set num_threads=1" "set wr_singlescale" \
        "dc Vd [expr {$sign * 1.2}] [expr {$sign * 1.8}] [expr {$sign * 0.6}]" \
        "let id = abs(i(Vd))" "wrdata points.txt id" ".endc" ".end"] \n]
    lassign [winds::process::columns [file join $folder points.txt] 2] - first - second
    set hand [expr {($second - $first) / ($first * 0.6)}]
    puts [format "  %s L=%s um: lambda from 1.2 V to 1.8 V = %.4g 1/V, extracted %.4g 1/V" $type $length $hand [dict get $extracted lambda]]
    return [expr {abs([dict get $extracted lambda] / $hand - 1.0) < 0.3}]
}

tcltest::test process-gate-nmos {Cgg of the input pair device against the oxide thickness} -body {
    gate_hand nmos m1
} -result 1

tcltest::test process-gate-pmos {Cgg of the second stage device against the oxide thickness} -body {
    gate_hand pmos m6
} -result 1

tcltest::test process-lambda-nmos {lambda of the input pair device from two other drain voltages} -body {
    lambda_hand nmos m1
} -result 1

tcltest::test process-lambda-pmos {lambda of the second stage device from two other drain voltages} -body {
    lambda_hand pmos m6
} -result 1

# Fit
puts "process: fit"
tcltest::test process-fit-square {an exact square law gives back K and VT} -body {
    set result [winds::process::fit [synthetic] 10.0]
    puts [format "  K = %.6g A/V2, VT = %.6f V" [dict get $result k] [dict get $result vt]]
    list [expr {abs([dict get $result k] / 100e-6 - 1.0) < 0.005}] \
        [expr {abs([dict get $result vt] - 0.6) < 0.002}]
} -result {1 1}

tcltest::test process-fit-cutoff {a sweep below the cutoff current} -body {
    set sweep {}
    for {set step 0} {$step <= 500} {incr step} {
        lappend sweep [expr {$step * 0.005}] 1e-9
    }
    winds::process::fit $sweep 10.0
} -returnCodes error -result {process_params: the drain current never reaches 1e-6 A}

tcltest::test process-fit-falling {a sweep where sqrt(ID) falls} -body {
    set sweep {}
    for {set step 0} {$step <= 500} {incr step} {
        set gate [expr {$step * 0.005}]
        lappend sweep $gate [expr {1e-3 * (2.5 - $gate) ** 2}]
    }
    winds::process::fit $sweep 10.0
} -returnCodes error -result {process_params: sqrt(ID) does not rise with VGS}

# Line
tcltest::test process-line {a line through three points} -body {
    winds::process::line {{0 1} {1 3} {2 5}}
} -result {2.0 1.0}

tcltest::test process-line-few {two points are too few} -body {
    winds::process::line {{0 1} {1 3}}
} -returnCodes error -result {process_params: 2 points are too few for a fit}

# Columns
puts "process: columns"
tcltest::test process-columns-missing {a data file that is not there} -body {
    winds::process::columns [file join $cases absent.txt] 2
} -returnCodes error -match glob -result {process_params: ngspice wrote no */absent.txt}

tcltest::test process-columns-garbled {a value that is not a number} -body {
    winds::process::columns [file join $cases garbled_value.txt] 2
} -returnCodes error -match glob -result {*garbled_value.txt line 2 holds 'abc', not a number}

tcltest::test process-columns-count {a line with three columns} -body {
    winds::process::columns [file join $cases column_count.txt] 2
} -returnCodes error -match glob -result {*column_count.txt line 2 has 3 columns, not 2}

tcltest::test process-columns-empty {an empty data file} -body {
    winds::process::columns [file join $cases empty.txt] 2
} -returnCodes error -match glob -result {*empty.txt holds no values}

tcltest::test process-columns-header {a header line of names is skipped} -body {
    winds::process::columns [file join $cases header.txt] 2
} -result {0.0 1e-6 0.005 2e-6}

tcltest::test process-columns-leading-zero {a leading zero is read as decimal, not octal} -body {
    set path [file join $scratch zero.txt]
    set channel [open $path w]
    puts $channel "010 1e-6"
    close $channel
    winds::process::columns $path 2
} -result {10.0 1e-6}

# Runner
tcltest::test process-simulate-error {a deck that ngspice cannot run fails with its message} -body {
    winds::process::simulate [file join $scratch broken] [join {"broken deck" "Xdut d g 0 0 nodevice w=1u l=1u" ".control" "op" ".endc" ".end"} \n]
} -returnCodes error -match glob -result {process_params: ngspice failed in *broken*}
tcltest::test process-simulate-figure {a figure named error_pct is no error} -body {
    winds::process::simulate [file join $scratch figure] [join {"figure deck" "R1 a 0 1k" "I1 0 a 1m" \
        ".control" "op" "echo \"error_pct = 0.5\"" ".endc" ".end"} \n]
} -result {}
tcltest::test process-simulate-message {a line of ngspice starting with Error fails} -body {
    winds::process::simulate [file join $scratch message] [join {"message deck" "R1 a 0 1k" "I1 0 a 1m" \
        ".control" "op" "echo \"Error: planted message\"" ".endc" ".end"} \n]
} -returnCodes error -match glob -result {process_params: ngspice reported an error in *message: Error: planted message}

# Corners
puts "process: corners"
tcltest::test process-corners-missing {a limits file that is not there} -body {
    winds::process::corners [file join $cases absent.toml]
} -returnCodes error -match glob -result {process_params: cannot read the corners in */absent.toml}

tcltest::test process-corners-no-temp {a corner without a temperature} -body {
    winds::process::corners [file join $cases no_temp.toml]
} -returnCodes error -match glob -result {process_params: a corner in *no_temp.toml has no temp}

tcltest::test process-corners-garbled {a garbled supply voltage} -body {
    winds::process::corners [file join $cases garbled_vdd.toml]
} -returnCodes error -match glob -result {process_params: corner tt in *garbled_vdd.toml has a garbled vdd '3,3'}

tcltest::test process-corners-none {a limits file without corners} -body {
    winds::process::corners [file join $cases no_corner.toml]
} -returnCodes error -match glob -result {process_params: *no_corner.toml holds no \[\[corner\]\]}

tcltest::test process-corners-project {the op-amp limits give three corners} -body {
    set result {}
    dict for {name corner} [winds::process::corners [file join $root signoff opamp.limits.toml]] {
        lappend result [list $name [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
    }
    set result
} -result {{tt tt 3.3 27.0} {ss_hot ss 3.0 125.0} {ff_cold ff 3.6 -40.0}}

# Library
puts "process: kit libraries"
set capacitors [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerCAP.lib]

tcltest::test process-library-product {a product of numbers in the kit} -body {
    set value [winds::process::library $capacitors cap_bcs cap_carea]
    puts "  cap_bcs cap_carea = $value"
    expr {abs($value - 1.35e-15) < 1e-20}
} -result 1

tcltest::test process-library-missing {a parameter that is not in the section} -body {
    winds::process::library $capacitors cap_bcs cap_absent
} -returnCodes error -match glob -result {process_params: no cap_absent in section cap_bcs of *cornerCAP.lib}

tcltest::test process-library-no-file {a library that is not there} -body {
    winds::process::library [file join $cases absent.lib] cap_typ cap_carea
} -returnCodes error -match glob -result {process_params: cannot read */absent.lib}

tcltest::test process-library-garbled {a factor that is not a number} -body {
    winds::process::library [file join $cases garbled_param.lib] cap_typ cap_carea
} -returnCodes error -match glob -result {process_params: cap_carea = 0.9*abc in *garbled_param.lib is not a number}

tcltest::test process-library-leading-zero {a leading zero is decimal, as in SPICE} -body {
    winds::process::library [file join $cases leading_zero.lib] res_typ rsh_rppd
} -result 260.0

file delete -force $scratch
tcltest::cleanupTests
