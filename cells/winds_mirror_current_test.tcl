# winds_mirror_current_test layout

set schematic [winds::netlist::read [file join $root cells winds_mirror_current_test.spice]]

# Output current in mA at the benches' 751 uA reference
set current 6.008

# Mirror M in its ring
set unit [winds::netlist::mirror $schematic XMR XMA]
set ratio [dict get $unit ratio]
set both [winds::layout::ringed_mirror type [dict get $unit model] w [dict get $unit w] \
    l [dict get $unit l] fingers [dict get $unit fingers] ratio $ratio rows 1 dummies 1 \
    nets {ref M_REF out M_OUT s M_S} left 0 margin 2.3 width 0.69 current $current]
set mirror [dict get $both mirror]
puts "winds_mirror_current_test: M 1:$ratio [dict get $mirror patterns]"
puts "winds_mirror_current_test: [dict get $mirror sources] source tracks for $current mA, which reach 1% at [format %.3f [dict get $mirror limit]] mA"
foreach net {M_REF M_OUT M_S} {
    winds::layout::pin $net m2 [winds::layout::find [dict get $mirror terminals] $net m2]
}
winds::layout::pin VSS m1 [lindex [dict get $both ring terminals] 0 2]
