# winds_guardring_test layout

set schematic [winds::netlist::read [file join $root cells winds_guardring_test.spice]]

# One device in each kind of ring
set left 0.0
foreach {device prefix} {XN {} XP P} {
    set size [winds::netlist::fingers $schematic $device]
    set type [dict get $size model]
    set well [expr {$type eq "sg13_hv_pmos" ? 0.62 : 0.0}]
    set x [expr {$left + $well + 0.32 + 0.6}]
    set nets [dict create A [dict create d ${prefix}D g ${prefix}G s ${prefix}S]]
    set row [winds::layout::row type $type w [dict get $size w] l [dict get $size l] \
        pattern A nets $nets x $x y 0]
    set ring [winds::layout::guardring type $type width 0.32 \
        box [winds::layout::grow [dict get $row bbox] 0.6]]
    foreach net [list ${prefix}D ${prefix}G ${prefix}S] {
        winds::layout::pin $net m2 [winds::layout::find [dict get $row terminals] $net m2]
    }
    set supply [expr {$type eq "sg13_hv_pmos" ? "VDD" : "VSS"}]
    winds::layout::pin $supply m1 [lindex [dict get $ring terminals] 0 2]
    set left [expr {[lindex [dict get $ring bbox] 2] + 3.0}]
}
