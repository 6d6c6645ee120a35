# Mirror bench against a hand calculation
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools process_params.tcl]
set ::env(PDK) ihp-sg13g2
set scratch [exec mktemp -d -t winds-mirror.XXXXXX]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Run the bench on the schematic, with some instance lines changed
#
# The models, the temperature and vdd are added here as sign-off adds them.
proc bench {name edits {extra {}}} {
    global root scratch
    set cell [string map $edits [join [lmap file {winds_mirror_test winds_mirror_current_test} {
        slurp [file join $root cells $file.spice]}] \n]]
    set body [lrange [split [slurp [file join $root benches mirror.spice]] \n] 1 end]
    set body [join $body \n]
    if {$extra ne ""} {
        set body [string map [list ".endc" "$extra\n.endc"] $body]
    }
    set deck [join [list "mirror bench check: $name" ".lib cornerMOShv.lib mos_tt" ".temp 27" \
        ".param vdd=3.3" $cell $body] \n]
    set folder [file join $scratch $name]
    puts "mirror bench: $name"
    winds::process::simulate $folder $deck
    set figures {}
    foreach line [split [slurp [file join $folder ngspice.log]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict lappend figures $key $value
        }
    }
    return $figures
}

# Ratio error of a mirror whose output width is scaled
#
# At equal gate and drain voltages the drain current is proportional to W, so
# an output W scaled by (1 + x) reads an error of x.
tcltest::test mirror-bench-drawn {the drawn ratios read no error} -body {
    set figures [bench drawn {}]
    lmap key {nmos_error_pct pmos_error_pct current_error_pct} {expr {[dict get $figures $key] < 1e-4}}
} -result {1 1 1}
tcltest::test mirror-bench-nmos {an NMOS output 5% narrow reads 5%} -body {
    set figures [bench nmos {w=152u w=144.4u} {echo "nout = $&v(nout)"}]
    set error [dict get $figures nmos_error_pct]
    puts "mirror bench: NMOS output at 0.95 W: $error % (hand 5.0 %)"
    list [expr {$error > 4.75 && $error < 5.25}] [expr {[dict get $figures pmos_error_pct] < 1e-4}] \
        [expr {abs([dict get $figures nout] - [dict get $figures nmos_vds]) < 1e-4}]
} -result {1 1 1}
tcltest::test mirror-bench-pmos {a PMOS output 2% wide reads 2%} -body {
    set figures [bench pmos {w=68u w=69.36u} {echo "pout = $&v(pout)"}]
    set error [dict get $figures pmos_error_pct]
    puts "mirror bench: PMOS output at 1.02 W: $error % (hand 2.0 %)"
    list [expr {$error > 1.9 && $error < 2.1}] [expr {[dict get $figures nmos_error_pct] < 1e-4}] \
        [expr {abs(3.3 - [dict get $figures pout] - [dict get $figures pmos_vsd]) < 1e-4}]
} -result {1 1 1}
# The 1:8 output loses one of its 48 fingers rather than width, because at
# this short channel the current does not follow a narrower finger exactly.
set one_finger {{w=1457.28u l=0.485u ng=48} {w=1426.92u l=0.485u ng=47}}
tcltest::test mirror-bench-current {a 1:8 output one finger short reads 1/48} -body {
    set figures [bench current $one_finger {echo "mout = $&v(mout)"}]
    set error [dict get $figures current_error_pct]
    puts "mirror bench: 1:8 output at 47 of 48 fingers: $error % (hand 2.083 %)"
    list [expr {abs($error - 100.0 / 48) < 0.01}] [expr {[dict get $figures nmos_error_pct] < 1e-4}] \
        [expr {abs([dict get $figures mout] - [dict get $figures current_vds]) < 1e-4}]
} -result {1 1 1}
tcltest::test mirror-bench-judged {every mirror prints under the judged name, NMOS, PMOS, then 1:8} -body {
    set figures [bench all [concat {w=152u w=144.4u w=68u w=69.36u} $one_finger]]
    set judged [dict get $figures ratio_error_pct]
    list [llength $judged] [expr {[lindex $judged 0] == [dict get $figures nmos_error_pct]}] \
        [expr {[lindex $judged 1] == [dict get $figures pmos_error_pct]}] \
        [expr {[lindex $judged 2] == [dict get $figures current_error_pct]}] \
        [expr {[lindex $judged 0] > [lindex $judged 1]}] [expr {[lindex $judged 1] < [lindex $judged 2]}]
} -result {3 1 1 1 1 1}
tcltest::test mirror-bench-no-cell {a deck without the cell fails} -body {
    catch {bench nocell {".subckt winds_mirror_test" ".subckt other_cell"}} message
    string match "*ngspice*" $message
} -result 1

file delete -force $scratch
tcltest::cleanupTests
