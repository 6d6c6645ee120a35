# Bias-matching estimate against sign-off's mismatch samples
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools process_params.tcl]
source [file join $root winds sizing.tcl]
source [file join $root winds netlist.tcl]
set ::env(PDK) ihp-sg13g2
set netlist [file join $root build netlist winds_opamp.spice]
set record [file join $root docs opamp_values.csv]
set corners [winds::process::corners [file join $root signoff opamp.limits.toml]]
set scratch [exec mktemp -d -t winds-bias-matching.XXXXXX]
set cload 5e-12

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read the tt code and the slew row over mismatch from the record
proc recorded {path} {
    if {[catch {slurp $path} text]} {
        error "bias_matching: cannot read the record $path"
    }
    if {![regexp -line {^trim_code,tt cload=5p,(\d+),,} $text -> code]} {
        error "bias_matching: the record $path holds no trim code at tt"
    }
    set values [regexp -all -inline -line {^slew_rate_mismatch,"tt cload=5p, 3sigma of 40 samples",([-0-9.eE+]+),V/us,} $text]
    if {[llength $values] != 4} {
        error "bias_matching: the record $path holds no lower and upper slew rate over mismatch at tt"
    }
    lassign [lsort -real [list [lindex $values 1] [lindex $values 3]]] lower upper
    set mean [expr {($lower + $upper) / 2.0}]
    return [dict create code $code mean $mean sigma [expr {($upper - $lower) / 6.0 / $mean}]]
}

# Whole gate area of one instance, um2
proc area {devices name} {
    set params [dict get $devices $name params]
    return [expr {[winds::netlist::value [dict get $params w]] * [winds::netlist::value [dict get $params l]] * 1e12}]
}

# Deck of the op-amp in unity gain at tt
#
# M8 may be widened by a factor, which moves R(M8) by its inverse.
proc deck {path code widen body} {
    global corners cload
    set entry [dict get $corners tt]
    set vdd [dict get $entry vdd]
    set text [slurp $path]
    if {![regexp -line {^(XM8 .* w=)([0-9.]+)u( .*)$} $text -> head width tail]} {
        error "bias_matching: no XM8 in $path"
    }
    set text [string map [list "$head${width}u$tail" "$head[format %.4f [expr {$width * $widen}]]u$tail"] $text]
    set lines [list "Bias matching at tt, code $code, M8 times $widen" \
        ".lib cornerMOShv.lib mos_[dict get $entry process]" \
        ".lib cornerRES.lib res_[dict get $entry res]" \
        ".lib cornerCAP.lib cap_[dict get $entry cap]" \
        ".temp [dict get $entry temp]" \
        $text \
        "xdut vdd 0 inp inn out trim0 trim1 trim2 trim3 winds_opamp" \
        "Vdd vdd 0 $vdd" "Vcm inp 0 [expr {$vdd / 2.0}]" "Vprobe inn out dc 0 ac 1" "Cload out 0 $cload"]
    foreach bit {0 1 2 3} {
        lappend lines "Vtrim$bit trim$bit 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    return [join [concat $lines [list ".control" "set num_threads=1"] $body [list ".endc" ".end"]] \n]
}

# Operating point of the devices that the estimate reads
proc operating {path code} {
    global scratch
    set names {}
    set body [list "op"]
    foreach {device type} {m5 nmos m7 nmos m6 pmos m1 nmos} {
        foreach key {ids gm} {
            lappend names ${device}_$key
            lappend body "let ${device}_$key = abs(@n.xdut.x$device.nsg13_hv_$type\[$key\])"
        }
    }
    lappend body "echo [join [lmap name $names {string cat {$&} $name}]] > op.txt"
    set folder [file join $scratch op]
    winds::process::simulate $folder [deck $path $code 1.0 $body]
    set figures [dict create]
    foreach name $names value [winds::process::columns [file join $folder op.txt] [llength $names]] {
        dict set figures $name $value
    }
    return $figures
}

# Loop-gain crossing at one width of M8
proc crossing {path code widen} {
    global scratch
    set folder [file join $scratch loop_$widen]
    set body [list "ac dec 200 1k 1g" "let loop_db = db(-v(out)/v(inn))" \
        "meas ac crossing when loop_db=0 fall=1" "echo \$&crossing > ac.txt"]
    winds::process::simulate $folder [deck $path $code $widen $body]
    return [lindex [winds::process::columns [file join $folder ac.txt] 1] 0]
}

# Estimate of the falling edge's sigma for the schematic at tt
proc estimate {path code} {
    set devices [winds::netlist::read $path]
    set areas [dict create]
    foreach name {M5 M7 M9 M6 M8 M10 M11} {
        dict set areas [string tolower $name] [area $devices X$name]
    }
    set op [operating $path $code]
    set temp [dict get $::corners tt temp]
    set thermal [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    set gm_id [expr {([dict get $op m5_gm] / [dict get $op m5_ids] + [dict get $op m7_gm] / [dict get $op m7_ids]) / 2.0}]
    set vov6 [expr {2.0 * [dict get $op m6_ids] / [dict get $op m6_gm] - 2.6 * $thermal}]
    set slope [winds::sizing::current_power [dict get $op m1_ids] [dict get $op m1_gm] $temp]
    set narrow [crossing $path $code 0.98]
    set wide [crossing $path $code 1.02]
    set zero [expr {-log($wide / $narrow) / log(1.02 / 0.98)}]
    set bias [dict create gm_id $gm_id vov6 $vov6 slope $slope zero $zero \
        step [expr {1.0 / (8.0 + $code)}] power [winds::sizing::trim_power]]
    puts [format "bias_matching: tt code %d, gm/Id %.2f /V, Vov6 %.3f V, slope %.3f, GBW %.4f and %.4f MHz at M8 x0.98 and x1.02, zero %.3f" \
        $code $gm_id $vov6 $slope [expr {$narrow / 1e6}] [expr {$wide / 1e6}] $zero]
    set process [winds::sizing::process]
    return [winds::sizing::bias_matching $areas [dict get $process mismatch] $bias]
}

puts "bias_matching: reading the record and simulating the schematic at tt"
set status [catch {
    set run [recorded $record]
    set result [estimate $netlist [dict get $run code]]
} message]
if {$status} {
    puts "bias_matching: $message"
} else {
    dict for {name value} [dict get $result terms] {
        puts [format "bias_matching: term %-8s %.3f%%" $name [expr {100.0 * $value}]]
    }
    puts [format "bias_matching: fall sigma %.3f%% by hand, %.3f%% from 40 samples of sign-off (mean %.3f V/us)" \
        [expr {100.0 * [dict get $result fall]}] [expr {100.0 * [dict get $run sigma]}] [dict get $run mean]]
}

tcltest::test bias-matching-signoff {the falling edge's sigma lies within 30% of sign-off's 40 samples at tt} -body {
    if {$status} {
        error $message
    }
    expr {abs([dict get $result fall] / [dict get $run sigma] - 1.0) < 0.3}
} -result 1

tcltest::test bias-matching-record-missing {a missing record fails} -body {
    recorded [file join $scratch missing.csv]
} -returnCodes error -match glob -result {*cannot read the record*}

tcltest::test bias-matching-record-short {a record without the slew row over mismatch fails} -body {
    set path [file join $scratch short.csv]
    set channel [open $path w]
    puts $channel "trim_code,tt cload=5p,6,,schematic"
    close $channel
    recorded $path
} -returnCodes error -match glob -result {*no lower and upper slew rate*}

file delete -force $scratch
tcltest::cleanupTests
