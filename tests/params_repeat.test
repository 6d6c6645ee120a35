# Doubled names and exponents in every generator
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require winds

set nets {A {d D1 g G1 s S} B {d D2 g G2 s S}}
set generators [dict create \
    row [list type sg13_hv_nmos w 1 l 0.45 pattern DABBAD nets $nets] \
    pair {type sg13_hv_nmos w 1 l 0.45 fingers 4 rows 1} \
    ringed {type sg13_hv_nmos w 1 l 0.45 fingers 4 rows 1 width 0.5} \
    mirror {type sg13_hv_nmos w 2 l 1 fingers 4 ratio 4 rows 1} \
    ringed_mirror {type sg13_hv_nmos w 2 l 1 fingers 4 ratio 4 rows 1 width 0.5} \
    guardring {type sg13_hv_nmos box {0 0 1 1} width 0.5} \
    caparray {w 10 l 10 groups {A 1 B 4}} \
    resistor {w 2 l 7.04 segments 3 taps {1 2}}]

# The parameter given twice
set lengths {row w pair w ringed width mirror w ringed_mirror width guardring width caparray l resistor l}

# Expect a parameter error holding this text
proc refused {command text} {
    if {![catch {uplevel 1 $command} message]} {
        return "accepted"
    }
    puts "  $message"
    if {![string match *$text* $message]} {
        return "wrong message: $message"
    }
    return refused
}

dict for {name base} $generators {
    set key [dict get $lengths $name]
    set value [dict get $base $key]
    set other [expr {$value + 0.25}]
    set call winds::layout::$name

    # A name given twice, in both orders
    tcltest::test repeat-$name-later "$name refuses $key given twice, the larger value last" -body {
        refused [list $call [concat $base [list $key $other]]] \
            "parameter $key is given twice ('$value' and '$other')"
    } -result refused
    tcltest::test repeat-$name-earlier "$name refuses $key given twice, the larger value first" -body {
        refused [list $call [concat [list $key $other] $base]] \
            "parameter $key is given twice ('$other' and '$value')"
    } -result refused
    tcltest::test repeat-$name-equal "$name refuses $key given twice with one value" -body {
        refused [list $call [concat $base [list $key $value]]] "parameter $key is given twice"
    } -result refused

    # Exponents are refused like hexadecimal
    set key [expr {$name eq "guardring" ? "width" : "w"}]
    foreach {case number} {unit 5e0 typo 5e1 signed 0.5E+1 fraction 5.0e-1} {
        tcltest::test exponent-$name-$case "$name refuses $key = $number" -body {
            refused [list $call [dict replace $base $key $number]] "$key = '$number' is not a decimal number"
        } -result refused
    }
}

# Doubled names inside the net dictionaries
tcltest::test repeat-pair-nets {a pair net given twice} -body {
    refused {winds::layout::pair [dict replace [dict get $generators pair] nets {d1 X d2 Y d1 Z}]} \
        {winds::layout::pair nets: parameter d1 is given twice ('X' and 'Z')}
} -result refused
tcltest::test repeat-mirror-nets {a mirror net given twice} -body {
    refused {winds::layout::mirror [dict replace [dict get $generators mirror] nets {out X ref Y out Z}]} \
        {winds::layout::mirror nets: parameter out is given twice ('X' and 'Z')}
} -result refused
tcltest::test repeat-row-letter {a row device letter given twice} -body {
    refused {winds::layout::row [dict replace [dict get $generators row] \
        nets {A {d D1 g G1 s S} B {d D2 g G2 s S} A {d D3 g G1 s S}}]} \
        {winds::layout::row nets: parameter A is given twice}
} -result refused
tcltest::test repeat-row-terminal {a row device terminal given twice} -body {
    refused {winds::layout::row [dict replace [dict get $generators row] \
        nets {A {d D1 g G1 d D3 s S} B {d D2 g G2 s S}}]} \
        {winds::layout::row nets of device A: parameter d is given twice ('D1' and 'D3')}
} -result refused
tcltest::test repeat-row-terminal-unknown {a row device terminal that is not d, g or s} -body {
    refused {winds::layout::row [dict replace [dict get $generators row] \
        nets {A {d D1 g G1 s S b VSS} B {d D2 g G2 s S}}]} \
        {winds::layout::row nets of device A: unknown parameter b}
} -result refused

# Doubled names among the resistor's nets
tcltest::test repeat-resistor-nets {a resistor net given twice} -body {
    refused {winds::layout::resistor [dict replace [dict get $generators resistor] nets {a X b Y a Z}]} \
        {winds::layout::resistor nets: parameter a is given twice ('X' and 'Z')}
} -result refused

# A ring box with an exponent
tcltest::test exponent-guardring-box {a ring box corner in exponent form} -body {
    refused {winds::layout::guardring [dict replace [dict get $generators guardring] box {0 0 1e0 1}]} \
        {holds '1e0', which is not a decimal number}
} -result refused

tcltest::cleanupTests
