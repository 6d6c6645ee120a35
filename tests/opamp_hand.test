# Op-amp figures against hand values
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools process_params.tcl]
set ::env(PDK) ihp-sg13g2
set netlist [file join $root build netlist winds_opamp.spice]
set broken [file join $root tests cases opamp_hand broken.spice]
set corners [winds::process::corners [file join $root signoff opamp.limits.toml]]
set record [file join $root docs opamp_values.csv]
set cload 5e-12
set pi [expr {acos(-1.0)}]
set scratch [exec mktemp -d -t winds-opamp-hand.XXXXXX]

# Devices whose source is on VDD
set sourced {m3 m4 m6 m10 m12 m13 ms3 mip0 mip1 mip2 mip3}

# Bounds of the slew ratios
set rise_bounds {0.8 1.35}
set fall_bounds {0.6 1.0}

# Bounds of each edge's change when CL doubles
#
# I5/Cc and I7/(CL + Cc) lie within 5% of each other, so the hand values
# alone cannot tell a swapped edge. Doubling CL leaves the rise to I5/Cc and
# scales the fall by about (CL + Cc)/(2 CL + Cc), 0.55. The slower fall lets
# nb dip less, so M7 keeps more of its current and the fall reads up to a
# fifth above that hand value.
set rise_load_bounds {0.85 1.15}
set fall_load_bounds {0.45 0.85}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read the calibrated codes of the sign-off record
proc recorded_codes {path} {
    if {[catch {slurp $path} text]} {
        error "opamp_hand: cannot read the record $path"
    }
    set codes [dict create]
    foreach corner {tt ss_hot ff_cold} {
        if {![regexp -line "^trim_code,$corner cload=5p,(\\d+),," $text -> code]} {
            error "opamp_hand: the record $path holds no trim code at $corner"
        }
        dict set codes $corner $code
    }
    return $codes
}
set codes [recorded_codes $record]

# Top of every deck at one corner and code
proc header {title corner code path {load 1}} {
    global corners cload
    if {![file isfile $path]} {
        error "opamp_hand: no netlist $path; run make build/netlist/winds_opamp.spice"
    }
    set entry [dict get $corners $corner]
    set vdd [dict get $entry vdd]
    set lines [list \
        "$title, $corner, code $code" \
        ".lib cornerMOShv.lib mos_[dict get $entry process]" \
        ".lib cornerRES.lib res_[dict get $entry res]" \
        ".lib cornerCAP.lib cap_[dict get $entry cap]" \
        ".temp [dict get $entry temp]" \
        ".include $path" \
        "xdut vdd 0 inp inn out trim0 trim1 trim2 trim3 winds_opamp" \
        "Vdd vdd 0 $vdd" \
        "Cload out 0 [expr {$load * $cload}]"]
    foreach bit {0 1 2 3} {
        lappend lines "Vtrim$bit trim$bit 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    return $lines
}

proc device {name} {
    set pmos {m3 m4 m6 m8 m10 m11 m12 m13 m14 m15 ms3 mip0 mip1 mip2 mip3}
    return "@n.xdut.x$name.nsg13_hv_[expr {$name in $pmos ? "pmos" : "nmos"}]"
}

# Quantities read at the operating point, in the order they are written
proc readings {} {
    global sourced
    set list [list \
        vout "v(out)" \
        idd "-i(Vdd)" \
        gm1 "[device m1]\[gm\]" \
        i5 "[device m5]\[ids\]" \
        i7 "[device m7]\[ids\]" \
        i9 "[device m9]\[ids\]" \
        i17 "[device m17]\[ids\]"]
    set units {}
    foreach unit {1 2 3 4 5 6 7 8} {
        lappend units "@c.xdut.xcc$unit.c1\[capacitance\]"
    }
    lappend list cc [join $units +]

    # Take the magnitude, because PSP reports a PMOS current with the NMOS sign
    foreach name $sourced {
        lappend list $name "abs([device $name]\[ise\])"
    }
    return $list
}

# AC sweep of a gain vector, measured into a file
proc sweep {vector file} {
    return [list \
        "ac dec 100 1 1g" \
        "let gain = $vector" \
        "let gain_db = db(gain)" \
        "let gain_deg = 180/pi*cph(gain)" \
        "let reach = mag(gain)*frequency" \
        "meas ac dc_db find gain_db at=1" \
        "meas ac unity_hz when gain_db=0 fall=1" \
        "meas ac unity_deg find gain_deg at=unity_hz" \
        "meas ac reach_hz find reach at=1e6" \
        "echo \$&dc_db \$&unity_hz \$&unity_deg \$&reach_hz > $file"]
}

# Loop gain through the probe, as in the loop bench
proc probe_deck {corner code path} {
    set lines [header "Loop gain through the probe" $corner $code $path]
    set vdd [dict get $::corners $corner vdd]
    lappend lines "Vcm inp 0 [expr {$vdd / 2.0}]" "Vprobe inn out dc 0 ac 1" \
        ".control" "set num_threads=1" "op"
    set names {}
    foreach {name expression} [readings] {
        lappend lines "let $name = $expression"
        lappend names "\$&$name"
    }
    lappend lines "echo [join $names] > op.txt"
    lappend lines {*}[sweep "-v(out)/v(inn)" ac.txt] ".endc" ".end"
    return [join $lines \n]
}

# Open-loop gain with the loop closed at DC only
#
# The inductor ties INN to OUT for the operating point and the capacitor
# carries the drive to INN. The drive goes to INN, as the probe's does,
# because driving INP instead reads a crossing about 1% higher. The probe
# still reads about 1.2% lower, because only there the gate of M1 loads OUT.
proc open_deck {corner code path} {
    set lines [header "Open-loop gain behind a DC servo" $corner $code $path]
    set vdd [dict get $::corners $corner vdd]
    lappend lines "Vcm inp 0 [expr {$vdd / 2.0}]" "Lservo out inn 1e9" \
        "Cservo inn drive 1" "Vdrive drive 0 dc 0 ac 1" \
        ".control" "set num_threads=1" "op" "echo \$&v(out) > op.txt"
    lappend lines {*}[sweep "v(out)/(v(inp)-v(inn))" ac.txt] ".endc" ".end"
    return [join $lines \n]
}

# Rising and falling edges of a 1 V step in unity gain
proc slew_deck {corner code path {load 1}} {
    set lines [header "Slew of a 1 V step" $corner $code $path $load]
    set middle [expr {[dict get $::corners $corner vdd] / 2.0}]
    set low [expr {$middle - 0.3}]
    set high [expr {$middle + 0.3}]
    lappend lines \
        "Vin inp 0 dc $middle pulse([expr {$middle - 0.5}] [expr {$middle + 0.5}] 0.5u 1n 1n 1u 2u)" \
        "Vprobe inn out 0" \
        ".control" "set num_threads=1" \
        "tran 0.1n 2.5u" \
        "meas tran rise_start when v(out)=$low rise=1" \
        "meas tran rise_end when v(out)=$high rise=1" \
        "meas tran fall_start when v(out)=$high fall=1" \
        "meas tran fall_end when v(out)=$low fall=1" \
        "let rise = 0.6/(rise_end - rise_start)" \
        "let fall = 0.6/(fall_end - fall_start)" \
        "echo \$&rise \$&fall > slew.txt" ".endc" ".end"
    return [join $lines \n]
}

# Width of one device in the netlist
proc width {path name} {
    if {![regexp -line -nocase "^X$name\\s.*\\sw=(\\S+)u\\s" [slurp $path] -> value]} {
        error "opamp_hand: no width of X$name in $path"
    }
    return $value
}

# Cc from the kit's model card and the drawn units
#
# TC1 and TC2 move it by less than 0.05% over the corners, so they are left out.
proc card_cc {corner path} {
    global corners
    set models [file join [winds::process::kit] libs.tech ngspice models]
    set area [winds::process::library [file join $models cornerCAP.lib] \
        cap_[dict get $corners $corner cap] cap_carea]
    if {![regexp {cmim_core C \([^)]*CJSW=(\S+?)\)} [slurp [file join $models capacitors_mod.lib]] -> fringe]} {
        error "opamp_hand: no CJSW of cmim_core in the kit"
    }
    set total 0.0
    set units [regexp -all -inline -line -nocase {^XCC\d+ cz OUT cap_cmim w=(\S+)u l=(\S+)u} [slurp $path]]
    foreach {line w l} $units {
        set total [expr {$total + $area * $w * $l + $fringe * 2.0 * ($w + $l)}]
    }
    if {![llength $units]} {
        error "opamp_hand: no cap_cmim unit between cz and OUT in $path"
    }
    return $total
}

proc run {folder text file count} {
    winds::process::simulate $folder $text
    return [winds::process::columns [file join $folder $file] $count]
}

# Every simulated figure of one corner
proc measure {corner path {tag ""}} {
    global codes scratch
    set code [dict get $codes $corner]
    set folder [file join $scratch $corner$tag]
    set figures [dict create]

    # Operating point and loop gain through the probe
    set probe [file join $folder probe]
    set names [dict keys [readings]]
    foreach name $names value [run $probe [probe_deck $corner $code $path] op.txt [llength $names]] {
        dict set figures $name $value
    }
    foreach name {loop_db loop_hz loop_deg loop_reach} \
        value [winds::process::columns [file join $probe ac.txt] 4] {
        dict set figures $name $value
    }

    # Open-loop gain behind the servo
    set open [file join $folder open]
    lassign [run $open [open_deck $corner $code $path] op.txt 1] servo
    dict set figures vservo $servo
    foreach name {open_db open_hz open_deg open_reach} \
        value [winds::process::columns [file join $open ac.txt] 4] {
        dict set figures $name $value
    }

    # Slew of both edges, at CL and at twice CL
    lassign [run [file join $folder slew] [slew_deck $corner $code $path] slew.txt 2] rise fall
    dict set figures rise $rise
    dict set figures fall $fall
    lassign [run [file join $folder slew_load] [slew_deck $corner $code $path 2] slew.txt 2] rise fall
    dict set figures rise_load $rise
    dict set figures fall_load $fall
    return $figures
}

# Hand values and ratios from the simulated figures
proc derive {corner figures path} {
    global pi cload sourced
    set cc [dict get $figures cc]
    set hand [dict create card_cc [card_cc $corner $path]]
    dict set hand gbw [expr {[dict get $figures gm1] / (2.0 * $pi * $cc)}]
    dict set hand gbw_ratio [expr {[dict get $figures loop_hz] / [dict get $hand gbw]}]
    dict set hand rise_hand [expr {[dict get $figures i5] / $cc}]
    dict set hand fall_hand [expr {[dict get $figures i7] / ($cload + $cc)}]
    dict set hand rise_ratio [expr {[dict get $figures rise] / [dict get $hand rise_hand]}]
    dict set hand fall_ratio [expr {[dict get $figures fall] / [dict get $hand fall_hand]}]
    dict set hand rise_load_ratio [expr {[dict get $figures rise_load] / [dict get $figures rise]}]
    dict set hand fall_load_ratio [expr {[dict get $figures fall_load] / [dict get $figures fall]}]
    dict set hand fall_load_hand [expr {($cload + $cc) / (2.0 * $cload + $cc)}]
    set sum 0.0
    foreach name $sourced {
        set sum [expr {$sum + [dict get $figures $name]}]
    }
    dict set hand branches $sum
    dict set hand supply_error [expr {$sum / [dict get $figures idd] - 1.0}]
    dict set hand m7_m9 [expr {[width $path m7] / [width $path m9]}]
    dict set hand m5_m17 [expr {[width $path m5] / [width $path m17]}]
    dict set hand replica_ratio [expr {[dict get $figures i7] / ([dict get $hand m7_m9] * [dict get $figures i9])}]
    dict set hand tail_ratio [expr {[dict get $figures i5] / ([dict get $hand m5_m17] * [dict get $figures i17])}]
    return $hand
}

# Print every figure of one corner
proc report {corner figures hand} {
    set f [dict merge $figures $hand]
    puts [format "opamp_hand: %s loop gain %.3f dB probe, %.3f dB open loop" \
        $corner [dict get $f loop_db] [dict get $f open_db]]
    puts [format "opamp_hand: %s crossing %.4f MHz probe, %.4f MHz open loop (%+.2f%%), phase %.2f and %.2f deg" \
        $corner [expr {[dict get $f loop_hz] / 1e6}] [expr {[dict get $f open_hz] / 1e6}] \
        [expr {([dict get $f open_hz] / [dict get $f loop_hz] - 1.0) * 100.0}] \
        [dict get $f loop_deg] [dict get $f open_deg]]
    puts [format "opamp_hand: %s GBW %.3f MHz, gm1/(2 pi Cc) %.3f MHz (gm1 %.2f uS, Cc %.4f pF, card %.4f pF), ratio %.3f, |T| f at 1 MHz %.3f MHz" \
        $corner [expr {[dict get $f loop_hz] / 1e6}] [expr {[dict get $f gbw] / 1e6}] \
        [expr {[dict get $f gm1] * 1e6}] [expr {[dict get $f cc] * 1e12}] \
        [expr {[dict get $f card_cc] * 1e12}] [dict get $f gbw_ratio] [expr {[dict get $f loop_reach] / 1e6}]]
    puts [format "opamp_hand: %s rise %.2f V/us, I5/Cc %.2f V/us (I5 %.2f uA), ratio %.3f, %.3f times with 2 CL" \
        $corner [expr {[dict get $f rise] / 1e6}] [expr {[dict get $f rise_hand] / 1e6}] \
        [expr {[dict get $f i5] * 1e6}] [dict get $f rise_ratio] [dict get $f rise_load_ratio]]
    puts [format "opamp_hand: %s fall %.2f V/us, I7/(CL + Cc) %.2f V/us (I7 %.2f uA), ratio %.3f, %.3f times with 2 CL (hand %.3f)" \
        $corner [expr {[dict get $f fall] / 1e6}] [expr {[dict get $f fall_hand] / 1e6}] \
        [expr {[dict get $f i7] * 1e6}] [dict get $f fall_ratio] [dict get $f fall_load_ratio] [dict get $f fall_load_hand]]
    puts [format "opamp_hand: %s supply %.3f uA, VDD sources %.3f uA (%+.4f%%)" \
        $corner [expr {[dict get $f idd] * 1e6}] [expr {[dict get $f branches] * 1e6}] \
        [expr {[dict get $f supply_error] * 100.0}]]
    puts [format "opamp_hand: %s I7 %.2f uA = %.3f x %g I9 (I9 %.3f uA), I5 %.2f uA = %.3f x %g I17 (I17 %.3f uA)" \
        $corner [expr {[dict get $f i7] * 1e6}] [dict get $f replica_ratio] [dict get $f m7_m9] \
        [expr {[dict get $f i9] * 1e6}] [expr {[dict get $f i5] * 1e6}] [dict get $f tail_ratio] \
        [dict get $f m5_m17] [expr {[dict get $f i17] * 1e6}]]
}

# Simulate every corner
#
# A corner that fails keeps its message, and every case of that corner
# raises it, so it fails rather than skips.
foreach corner {tt ss_hot ff_cold} {
    puts "opamp_hand: simulating $corner at code [dict get $codes $corner]"
    set start [clock milliseconds]
    if {[catch {
        set figures [measure $corner $netlist]
        set hand [derive $corner $figures $netlist]
    } message]} {
        puts "opamp_hand: $corner failed: $message"
        set failure($corner) $message
        continue
    }
    dict set measured $corner [dict merge $figures $hand]
    report $corner $figures $hand
    puts [format "opamp_hand: %s took %.1f s" $corner [expr {([clock milliseconds] - $start) / 1000.0}]]
}

proc figures {corner} {
    if {[info exists ::failure($corner)]} {
        error $::failure($corner)
    }
    return [dict get $::measured $corner]
}

proc inside {value bounds} {
    lassign $bounds low high
    expr {$value >= $low && $value <= $high}
}

foreach corner {tt ss_hot ff_cold} {
    tcltest::test opamp-hand-loop-$corner "the probe's loop gain matches the open-loop gain at $corner" -body {
        set f [figures $corner]
        list [expr {abs([dict get $f vout] - [dict get $f vservo]) < 1e-3}] \
            [expr {abs([dict get $f loop_db] - [dict get $f open_db]) < 0.5}] \
            [expr {abs([dict get $f open_hz] / [dict get $f loop_hz] - 1.0) < 0.02}] \
            [expr {abs([dict get $f loop_deg] - [dict get $f open_deg]) < 2.0}]
    } -result {1 1 1 1}

    tcltest::test opamp-hand-cc-$corner "Cc at the operating point matches the model card at $corner" -body {
        set f [figures $corner]
        expr {abs([dict get $f cc] / [dict get $f card_cc] - 1.0) < 0.01}
    } -result 1

    # The second stage gains only about 30 with its 0.5 um devices, and the
    # overlap and gate of M6 take part of the first stage's current, so |T| f
    # already reads about 7% under gm1/(2 pi Cc) at 1 MHz. The mirror pole at
    # n1 and the gate of M1 on OUT take up to 8% more by the crossing. The zero
    # of M8 sits on the second pole and lifts nothing past gm1/Cc, so a ratio
    # of 0.85 to 0.95 is normal.
    tcltest::test opamp-hand-gbw-$corner "the crossing lies within 0.8 to 1.25 of gm1/(2 pi Cc) at $corner" -body {
        inside [dict get [figures $corner] gbw_ratio] {0.8 1.25}
    } -result 1

    # The input step lifts the tail and couples into nb, so M5 sinks more than
    # its quiescent I5 and the rise reads up to 1.2 times I5/Cc. While OUT
    # falls, nb dips a few mV, M7 loses part of the current that its short
    # channel gains at the quiescent output, and the first stage pushes
    # current through Cc into OUT, so the fall reads about 0.74 times
    # I7/(CL + Cc).
    tcltest::test opamp-hand-slew-$corner "both edges lie within their bounds of I5/Cc and I7/(CL + Cc) at $corner" -body {
        set f [figures $corner]
        list [inside [dict get $f rise_ratio] $rise_bounds] [inside [dict get $f fall_ratio] $fall_bounds]
    } -result {1 1}

    tcltest::test opamp-hand-load-$corner "doubling CL keeps the rise and cuts the fall as by hand at $corner" -body {
        set f [figures $corner]
        list [inside [dict get $f rise_load_ratio] $rise_load_bounds] \
            [inside [dict get $f fall_load_ratio] $fall_load_bounds] \
            [expr {abs([dict get $f fall_load_ratio] / [dict get $f fall_load_hand] - 1.0) < 0.25}]
    } -result {1 1 1}

    tcltest::test opamp-hand-swapped-$corner "swapped edges fall outside the load bounds at $corner" -body {
        set f [figures $corner]
        list [inside [dict get $f fall_load_ratio] $rise_load_bounds] [inside [dict get $f rise_load_ratio] $fall_load_bounds]
    } -result {0 0}

    tcltest::test opamp-hand-supply-$corner "the supply current is the sum of the VDD sources within 0.5% at $corner" -body {
        expr {abs([dict get [figures $corner] supply_error]) < 0.005}
    } -result 1

    tcltest::test opamp-hand-replica-$corner "I7 is the M7 to M9 ratio times the replica current within 10% at $corner" -body {
        expr {abs([dict get [figures $corner] replica_ratio] - 1.0) < 0.1}
    } -result 1
}

tcltest::test opamp-hand-factor {every bound rejects a factor of 2} -body {
    lmap bounds [list {0.8 1.25} $rise_bounds $fall_bounds $rise_load_bounds $fall_load_bounds] {
        lassign $bounds low high
        expr {$high < 2.0 * $low}
    }
} -result {1 1 1 1 1}

tcltest::test opamp-hand-no-netlist {a run without the netlist fails} -body {
    measure tt [file join $scratch missing.spice] -missing
} -returnCodes error -match glob -result {*no netlist*}

tcltest::test opamp-hand-broken {a deck that ngspice cannot run fails} -body {
    puts "opamp_hand: simulating a netlist with an unknown model"
    measure tt $broken -broken
} -returnCodes error -match glob -result {*ngspice*}

file delete -force $scratch
tcltest::cleanupTests
