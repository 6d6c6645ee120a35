# Schematic reader tests
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require winds
set sample [winds::netlist::read [file join $root tests cases netlist_sample.spice]]

tcltest::test netlist-value-micro {a value in um} -body {
    winds::netlist::value 0.45u
} -result 4.5e-7
tcltest::test netlist-value-meg {meg is not milli} -body {
    list [winds::netlist::value 2meg] [winds::netlist::value 2m]
} -result {2000000.0 0.002}
tcltest::test netlist-value-octal {a leading zero is decimal, not octal} -body {
    list [format %.6g [winds::netlist::value 010u]] [winds::netlist::value 010]
} -result {1e-05 10.0}
tcltest::test netlist-value-unit {a unit after the scale is dropped, an unknown scale is refused} -body {
    list [format %.6g [winds::netlist::value 1.5fF]] [catch {winds::netlist::value 5V} message] $message
} -result {1.5e-15 1 {winds::netlist: '5V' has an unknown scale 'v'}}
tcltest::test netlist-value-garbled {a value that is not a number} -body {
    winds::netlist::value u5
} -returnCodes error -result {winds::netlist: 'u5' is not a SPICE number}

tcltest::test netlist-fingers {a continued line with fingers} -body {
    winds::netlist::fingers $sample XM1
} -result {model sg13_hv_nmos w 5 l 3 fingers 4}
tcltest::test netlist-spaces {spaces around the equals signs} -body {
    winds::netlist::fingers $sample XM2
} -result {model sg13_hv_nmos w 1.5 l 0.45 fingers 1}
tcltest::test netlist-multiplier {a multiplier is refused} -body {
    winds::netlist::fingers $sample XM3
} -returnCodes error -match glob -result {*instance XM3 has m = 2*}
tcltest::test netlist-ng-garbled {a finger count that is not a number} -body {
    winds::netlist::fingers $sample XM4
} -returnCodes error -match glob -result {*instance XM4 has ng = 'two'*}
tcltest::test netlist-no-width {an instance without a width} -body {
    winds::netlist::fingers $sample XM5
} -returnCodes error -result {winds::netlist: instance XM5 has no w}
tcltest::test netlist-no-instance {an instance that is not there} -body {
    winds::netlist::fingers $sample XM9
} -returnCodes error -result {winds::netlist: no instance XM9 in the schematic}
tcltest::test netlist-no-file {a schematic that is not there} -body {
    winds::netlist::read [file join $root tests cases absent.spice]
} -returnCodes error -match glob -result {winds::netlist: cannot read schematic *absent.spice}

# Mirror unit and ratio
set mirrors [winds::netlist::read [file join $root tests cases mirror_sample.spice]]
tcltest::test netlist-mirror {a 1:3 mirror} -body {
    winds::netlist::mirror $mirrors XR XA
} -result {model sg13_hv_nmos w 5 l 2 fingers 2 ratio 3}
tcltest::test netlist-mirror-equal {a 1:1 mirror} -body {
    dict get [winds::netlist::mirror $mirrors XR XEQ] ratio
} -result 1
tcltest::test netlist-mirror-width {an output finger 5 nm wider} -body {
    winds::netlist::mirror $mirrors XR XW
} -returnCodes error -result {winds::netlist: XR and XW differ in w (5 and 5.005)}
tcltest::test netlist-mirror-width-swapped {the wider finger as the reference} -body {
    winds::netlist::mirror $mirrors XW XR
} -returnCodes error -result {winds::netlist: XW and XR differ in w (5.005 and 5)}
tcltest::test netlist-mirror-length {an output 5 nm longer} -body {
    winds::netlist::mirror $mirrors XR XL
} -returnCodes error -result {winds::netlist: XR and XL differ in l (2 and 2.005)}
tcltest::test netlist-mirror-model {an output of the other type} -body {
    winds::netlist::mirror $mirrors XR XP
} -returnCodes error -result {winds::netlist: XR and XP differ in model (sg13_hv_nmos and sg13_hv_pmos)}
tcltest::test netlist-mirror-odd {five fingers over two} -body {
    winds::netlist::mirror $mirrors XR XODD
} -returnCodes error -result {winds::netlist: XODD has 5 fingers, not a whole multiple of the 2 of XR}
tcltest::test netlist-mirror-fewer {an output with fewer fingers than the reference} -body {
    winds::netlist::mirror $mirrors XR XONE
} -returnCodes error -result {winds::netlist: XONE has 1 fingers, not a whole multiple of the 2 of XR}
tcltest::test netlist-mirror-missing {an output that is not there} -body {
    winds::netlist::mirror $mirrors XR XNONE
} -returnCodes error -result {winds::netlist: no instance XNONE in the schematic}

# Capacitor array units
set units [winds::netlist::read [file join $root tests cases capunits_sample.spice]]
tcltest::test netlist-capunits {groups, plates and dummies of an array} -body {
    winds::netlist::capunits $units G
} -result {w 10.000 l 10.000 groups {A 1 B 2} nets {A {top A_TOP bot A_BOT} B {top B_TOP bot B_BOT}} shield VSS dummies 3 sizes {{1.200 10.000 2} {10.000 10.000 1}}}
tcltest::test netlist-capunits-size {a unit of another size} -body {
    winds::netlist::capunits $units S
} -returnCodes error -result {winds::netlist: instance XSA2 is 10.000 by 10.005 um, not 10.000 by 10.000 um like the other units}
tcltest::test netlist-capunits-plates {a unit on other plates than its group} -body {
    winds::netlist::capunits $units P
} -returnCodes error -result {winds::netlist: instance XPA2 lies on A_TOP and B_BOT, unlike the other units of group A}
tcltest::test netlist-capunits-shields {dummies on two nets} -body {
    winds::netlist::capunits $units D
} -returnCodes error -result {winds::netlist: dummy XDDUM2 lies on X and X, not on one shield net with the other dummies}
tcltest::test netlist-capunits-open-dummy {a dummy with its plates on two nets} -body {
    winds::netlist::capunits $units E
} -returnCodes error -result {winds::netlist: dummy XEDUM1 lies on VSS and Y, not on one shield net with the other dummies}
tcltest::test netlist-capunits-multiplier {a multiplier is refused} -body {
    winds::netlist::capunits $units M
} -returnCodes error -result {winds::netlist: instance XMA1 has m = 2; repeat the unit instead}
tcltest::test netlist-capunits-model {a unit of another model} -body {
    winds::netlist::capunits $units R
} -returnCodes error -result {winds::netlist: instance XRA1 is a rppd, not a cap_cmim unit}
tcltest::test netlist-capunits-no-length {a unit without a length} -body {
    winds::netlist::capunits $units L
} -returnCodes error -result {winds::netlist: instance XLA1 has no l}
tcltest::test netlist-capunits-dummy-no-length {a dummy without a length} -body {
    winds::netlist::capunits $units N
} -returnCodes error -result {winds::netlist: instance XNDUM1 has no l}
tcltest::test netlist-capunits-none {a prefix without units} -body {
    winds::netlist::capunits $units Q
} -returnCodes error -result {winds::netlist: no cap_cmim units named XQ...}
# Segmented resistors from a series chain
proc series {name} {
    global root
    winds::netlist::series [file join $root tests cases series $name.spice] chain rppd A B
}
tcltest::test netlist-ports {the ports of a subcircuit in order} -body {
    winds::netlist::ports [file join $root tests cases series good.spice] chain
} -result {A T1 T3 B SUB}
tcltest::test netlist-ports-none {a subcircuit that is not there} -body {
    winds::netlist::ports [file join $root tests cases series good.spice] other
} -returnCodes error -match glob -result {winds::netlist: no subcircuit other in *good.spice}
tcltest::test netlist-chain-order {a chain written out of order} -body {
    winds::netlist::chain [winds::netlist::read [file join $root tests cases series good.spice]] rppd A B
} -result {{XR1 XR2 XR5 XR3 XR4} {A T1 N2 T3 N3 B}}
tcltest::test netlist-chain-reversed {the same chain walked from the other end} -body {
    lindex [winds::netlist::chain [winds::netlist::read [file join $root tests cases series good.spice]] rppd B A] 0
} -result {XR4 XR3 XR5 XR2 XR1}
tcltest::test netlist-series {the generator's parameters, ports between segments as taps} -body {
    series good
} -result {w 1 l 2 segments 5 taps {1 3} tapnets {T1 T3} nets {a A b B bulk SUB}}
tcltest::test netlist-series-branch {two segments leave one net} -body {
    series branch
} -returnCodes error -result {winds::netlist: net N1 joins 2 further rppd instance(s) (XR2, XR3), so A to B is no single series chain}
tcltest::test netlist-series-open {the chain stops short of its end} -body {
    series open
} -returnCodes error -result {winds::netlist: net N1 joins 0 further rppd instance(s) (none), so A to B is no single series chain}
tcltest::test netlist-series-stray {a segment outside the chain} -body {
    series stray
} -returnCodes error -result {winds::netlist: rppd instance(s) XR3 lie outside the chain from A to B}
tcltest::test netlist-series-size {one segment longer than the others} -body {
    series size
} -returnCodes error -result {winds::netlist: XR2 differs in size from XR1}
tcltest::test netlist-series-bent {a segment without b=0} -body {
    series bent
} -returnCodes error -result {winds::netlist: XR2 must be a straight segment, b=0}
tcltest::test netlist-series-bulk {a segment on another substrate net} -body {
    series bulk
} -returnCodes error -result {winds::netlist: XR2 has its substrate on another net than SUB}
tcltest::test netlist-series-missing {a schematic that is not there} -body {
    series absent
} -returnCodes error -match glob -result {winds::netlist: cannot read schematic *absent.spice}

tcltest::cleanupTests
