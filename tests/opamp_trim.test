# Trim switches of the op-amp
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools process_params.tcl]
set ::env(PDK) ihp-sg13g2
set netlist [file join $root build netlist winds_opamp.spice]
set scratch [exec mktemp -d -t winds-trim.XXXXXX]
set corners {
    tt {tt typ typ 27 3.3}
    ss_hot {ss wcs wcs 125 3.0}
    ff_cold {ff bcs bcs -40 3.6}
}

# Deck of the op-amp in unity gain at one code
#
# Each switch's on-resistance is its own drain-source voltage over its own
# current, so the segment beside it does not enter the figure.
proc deck {corner code} {
    global corners netlist
    lassign [dict get $corners $corner] process res cap temp vdd
    set lines [list "Trim chain at $corner, code $code" \
        ".lib cornerMOShv.lib mos_$process" ".lib cornerRES.lib res_$res" ".lib cornerCAP.lib cap_$cap" \
        ".temp $temp" ".include $netlist" \
        "Vdd vdd 0 $vdd" "Vcm inp 0 [expr {$vdd / 2.0}]" \
        "Xdut vdd 0 inp out out t0 t1 t2 t3 winds_opamp" "Cload out 0 5p"]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "Vt$bit t$bit 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    lappend lines ".control" "set num_threads=1" "op" \
        "let current = @n.xdut.xm16.nsg13_hv_nmos\[ids\]" \
        "let rlsb = (v(xdut.ra) - v(xdut.t8))/(8*current)" \
        "let chain = v(xdut.ra)/current"
    set nodes {t8 t9 t11 t15 0}
    set sum {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set drain xdut.[lindex $nodes $bit]
        set source [expr {$bit == 3 ? "0" : "v(xdut.[lindex $nodes $bit+1])"}]
        lappend lines "let ron$bit = (v($drain) - $source)/@n.xdut.xmt$bit.nsg13_hv_nmos\[ids\]"
        lappend sum ron$bit
    }
    lappend lines "let ron = [join $sum +]" \
        "echo figures \$&current \$&rlsb \$&chain \$&ron > figures.txt" ".endc" ".end"
    return [join $lines \n]
}

proc measure {corner code} {
    global scratch
    set folder [file join $scratch $corner-$code]
    winds::process::simulate $folder [deck $corner $code]
    set channel [open [file join $folder figures.txt]]
    set text [read $channel]
    close $channel
    if {![regexp {^figures (\S+) (\S+) (\S+) (\S+)\s*$} $text -> current rlsb chain ron]} {
        error "trim: cannot read '$text' in $folder"
    }
    foreach value [list $current $rlsb $chain $ron] {
        if {![string is double -strict $value]} {
            error "trim: '$value' in $folder is no number"
        }
    }
    return [list $current $rlsb $chain $ron]
}

foreach corner [dict keys $corners] {
    puts "trim: simulating $corner at codes 0 and 15"
    lassign [measure $corner 0] current rlsb chain ron
    lassign [measure $corner 15] current15 rlsb15 chain15
    dict set found $corner [list $rlsb $chain $ron $chain15]
    puts [format "trim: %s RLSB %.1f ohm, switches on %.1f ohm (half RLSB %.1f), R(0) %.1f ohm, R(15) %.1f ohm, R(15)/R(0) %.4f at %.2f uA" \
        $corner $rlsb $ron [expr {$rlsb / 2}] $chain $chain15 [expr {$chain15 / $chain}] [expr {$current * 1e6}]]
}

tcltest::test trim-switches-ss {the four switches on hold less than half an RLSB at ss_hot and 3.0 V} -body {
    lassign [dict get $found ss_hot] rlsb chain ron
    expr {$ron < $rlsb / 2}
} -result 1

foreach corner [dict keys $corners] {
    tcltest::test trim-range-$corner "R(15) is 23 RLSB and R(0) is 8 RLSB and the switches at $corner" -body {
        lassign [dict get $found $corner] rlsb chain ron chain15
        list [expr {abs($chain15 / (23 * $rlsb) - 1) < 0.01}] [expr {abs($chain / (8 * $rlsb + $ron) - 1) < 0.01}]
    } -result {1 1}
}

tcltest::test trim-rlsb-hand {RLSB at tt lies within 1% of the segment formula, 260 ohm a square and 35 ohm um an end} -body {
    lassign [dict get $found tt] rlsb

    # Read the first segment's size from the netlist
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regexp -line {^XR1 \S+ \S+ \S+ rppd w=([0-9.]+)u l=([0-9.]+)u } $text -> width length]} {
        error "no segment XR1 in $netlist"
    }
    set hand [expr {260.0 * $length / ($width + 0.012) + 2 * 35.0 / $width}]
    puts [format "trim: RLSB at tt %.1f ohm, by hand %.1f ohm" $rlsb $hand]
    expr {abs($rlsb / $hand - 1) < 0.01}
} -result 1

tcltest::test trim-no-netlist {a missing netlist fails the run} -body {
    set keep $netlist
    set netlist [file join $scratch missing.spice]
    set status [catch {measure tt 0} message]
    set netlist $keep
    list $status [string match {*ngspice*} $message]
} -result {1 1}

file delete -force $scratch
tcltest::cleanupTests
