# Segmented rppd resistor

namespace eval winds::layout {
    # Typical rppd model: sheet resistance, width offset and end resistance
    #
    # The kit's rppd subcircuit hands its r3_cmc card a width of w + 0.006 um,
    # and the card adds its own xw of 0.006 um on top, so the simulated body is
    # w + 0.012 um wide. The end resistance rzspec / w covers head and contacts.
    variable rppd [dict create rsh 260.0 dw_subckt 0.006 xw_card 0.006 rzspec 35.0]

    # Segment geometry in nm
    #
    # A head holds one row of single contacts, 0.2 um from the body (Rppd.c),
    # and the poly ends 0.07 um past them. Bodies stand 0.48 um apart, as the
    # kit's own rppd generator places them.
    variable resistor_geometry [dict create head 430 cont_near 200 cont_far 360 band_far 500 \
        space 480 pad 480]

    # Room between the poly and the substrate ring. EXTBlock lies 0.18 um past
    # the poly (Rppd.d) and must stay 0.31 um from the tie's pSD (EXTB.c); the
    # ring's thick-oxide band reaches 0.27 um inside it and must stay 0.34 um
    # from the poly (TGO.d).
    variable resistor_margin 800
    variable resistor_ring 0.35

    variable resistor_limits [dict create wmin 0.5 wmax 10.0 lmin 0.5 lmax 50.0 most 64]
}

# Designed resistance of one rppd segment at the typical corner, ohm
proc winds::layout::rppd_value {w l} {
    variable rppd
    set model $rppd
    dict with model {}
    set width [expr {$w + $dw_subckt + $xw_card}]
    return [expr {$rsh * $l / $width + 2.0 * $rzspec / $w}]
}

# Designed values of a planned resistor: one segment, the whole, and each tap from end a
proc winds::layout::resistor_values {plan} {
    set segment [dict get $plan rsegment]
    set taps [dict create]
    foreach tap [dict get $plan taps] {
        dict set taps $tap [expr {$tap * $segment}]
    }
    return [dict create segment $segment value [expr {[dict get $plan segments] * $segment}] \
        taps $taps]
}

proc winds::layout::resistor_plan {params} {
    variable resistor_limits
    set who winds::layout::resistor
    known $who $params {w l segments taps nets tapnets x y}
    set limits $resistor_limits
    dict with limits {}

    set w [param $who $params w -min $wmin -max $wmax -unit " um" -grid 1 \
        -why "the kit's minimum rppd width, rule Rppd.a" \
        -whymax "the widest segment that the generator draws"]
    set l [param $who $params l -min $lmin -max $lmax -unit " um" -grid 1 \
        -why "the kit's minimum rppd length; the salicide block must be 0.5 um long, rule Rppd.e" \
        -whymax "the longest segment that the generator draws"]
    set count [param $who $params segments -integer 1 -min 1 -max $most \
        -whymax "the most segments that the generator draws in one row"]

    # Check taps, boundary k lying after segment k
    set taps [param $who $params taps -default {} -text 1]
    if {[catch {llength $taps}]} {
        fail $who "taps = '$taps' is not a list of segment boundaries"
    }
    set seen {}
    foreach tap $taps {
        if {![decimal $tap 1]} {
            fail $who "taps = '$taps' holds '$tap', which is not a whole decimal number"
        }
        if {$count == 1} {
            fail $who "taps = '$taps' holds $tap, but a single segment has no boundary for a tap"
        }
        if {$tap < 1 || $tap > $count - 1} {
            fail $who "taps = '$taps' holds $tap, outside the boundaries 1 to [expr {$count - 1}] of $count segment(s)"
        }
        if {$tap in $seen} {
            fail $who "taps = '$taps' holds $tap twice"
        }
        lappend seen $tap
    }

    # Check that every net differs
    set nets [netdict $who $params {a A b B bulk VSS}]
    set default [lmap tap $taps {string cat T $tap}]
    set tapnets [param $who $params tapnets -default $default -text 1]
    if {[catch {llength $tapnets}] || [llength $tapnets] != [llength $taps]} {
        fail $who "tapnets = '$tapnets' must name one net for each of the [llength $taps] tap(s)"
    }
    foreach net $tapnets {
        netname $who [list tapnets $net] tapnets
    }
    set names [concat [dict values $nets] $tapnets]
    foreach net $names {
        if {[llength [lsearch -all -exact $names $net]] > 1} {
            fail $who "net $net is named twice among nets '$nets' and tapnets '$tapnets'"
        }
    }

    set x [param $who $params x -default 0 -grid 1]
    set y [param $who $params y -default 0 -grid 1]
    return [dict create w [nm $w] l [nm $l] segments $count taps $taps \
        nets $nets tapnets $tapnets x [nm $x] y [nm $y] \
        rsegment [rppd_value $w $l]]
}

# Draw a segmented rppd resistor in its substrate ring and return its terminals
proc winds::layout::resistor {args} {
    variable resistor_geometry
    variable resistor_margin
    variable resistor_ring
    if {[llength $args] == 1} {
        set args [lindex $args 0]
    }
    set plan [resistor_plan $args]
    dict with plan {}
    set geometry $resistor_geometry
    dict with geometry {}
    set ring [nm $resistor_ring]
    set pitch [expr {$w + $space}]

    # Place the first body
    set left [expr {$x + $ring + $resistor_margin}]
    set bottom [expr {$y + $ring + $resistor_margin + $head}]
    set top [expr {$bottom + $l}]

    # Find the contact row and Metal1 band of each end
    set bands [dict create \
        bottom [list [expr {$bottom - $band_far}] [expr {$bottom - $cont_near}]] \
        top [list [expr {$top + $cont_near}] [expr {$top + $band_far}]]]
    set contacts [dict create \
        bottom [list [expr {$bottom - $cont_far}] [expr {$bottom - $cont_near}]] \
        top [list [expr {$top + $cont_near}] [expr {$top + $cont_far}]]]

    # Paint bodies, heads and contact rows
    for {set i 0} {$i < $segments} {incr i} {
        set x1 [expr {$left + $i * $pitch}]
        set x2 [expr {$x1 + $w}]
        paintabs pres $x1 $bottom $x2 $top
        paintabs poly $x1 [expr {$bottom - $head}] $x2 $bottom
        paintabs poly $x1 $top $x2 [expr {$top + $head}]
        foreach end {bottom top} {
            lassign [dict get $contacts $end] c1 c2
            paintabs pc [expr {$x1 + 70}] $c1 [expr {$x2 - 70}] $c2
            lassign [dict get $bands $end] b1 b2
            paintabs m1 [expr {$x1 + 20}] $b1 [expr {$x2 - 20}] $b2
        }
    }

    # Strap every boundary, odd ones at the top, and reach out at both ends
    set terminals {}
    set pads {}
    for {set k 0} {$k <= $segments} {incr k} {
        set end [expr {$k % 2 ? "top" : "bottom"}]
        lassign [dict get $bands $end] b1 b2
        set xc [expr {$left + $k * $pitch - $space / 2}]
        set yc [expr {($b1 + $b2) / 2}]

        set from [expr {$k == 0 ? $xc : $left + ($k - 1) * $pitch + 20}]
        set to [expr {$k == $segments ? $xc : $left + $k * $pitch + $w - 20}]
        paintabs m1 [expr {min($from, $xc - 150)}] $b1 [expr {max($to, $xc + 150)}] $b2
        dict set pads $k [list $xc $yc]
    }

    # Place Metal2 pads at the ends and taps
    set half [expr {$pad / 2}]
    set named [list 0 [dict get $nets a] $segments [dict get $nets b]]
    foreach tap $taps net $tapnets {
        lappend named $tap $net
    }
    foreach {k net} $named {
        lassign [dict get $pads $k] xc yc
        via via1 m1 m2 $xc $yc
        set rect [list [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]]
        paintabs m2 {*}$rect
        lappend terminals [list $net m2 [urect $rect]]
    }

    # Draw the substrate ring on the bulk net
    set box [list [expr {$left - $resistor_margin}] [expr {$bottom - $head - $resistor_margin}] \
        [expr {$left + ($segments - 1) * $pitch + $w + $resistor_margin}] \
        [expr {$top + $head + $resistor_margin}]]
    set drawn [guardring type sg13_hv_nmos net [dict get $nets bulk] width $resistor_ring active {} \
        box [urect $box]]
    set terminals [concat $terminals [dict get $drawn terminals]]

    return [dict merge [dict create terminals $terminals bbox [dict get $drawn bbox]] \
        [resistor_values $plan]]
}
