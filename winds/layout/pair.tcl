# Common-centroid differential pair

# Finger patterns of each row, device A and B
proc winds::layout::pair_patterns {fingers rows dummies} {
    set ends [string repeat D $dummies]

    # One row ends in sources, so both drains hold as many contacts and no dummy
    if {$rows == 1} {
        return [list $ends[string repeat AABBBBAA [expr {$fingers / 4}]]$ends]
    }

    # Two rows are cross-coupled, each drain ending one row
    set first ""
    for {set i 0} {$i < $fingers} {incr i} {
        append first [string index ABBA [expr {$i % 4}]]
    }
    return [list $ends$first$ends $ends[string map {A B B A} $first]$ends]
}

proc winds::layout::pair_plan {params} {
    set who winds::layout::pair
    known $who $params {type w l fingers rows dummies nets bulk x y}
    set dev [device $who $params]
    size $who $params $dev
    set rows [param $who $params rows -default 1 -choices {1 2}]
    # One row needs AABBBBAA at the least, so that both drains hold as many contacts
    set step [expr {$rows == 1 ? 4 : 2}]
    set fingers [param $who $params fingers -integer 1 -min $step -max 64 \
        -why [expr {$rows == 1 ? "one row holds four fingers a device at the least; take rows 2 for fewer" : ""}]]
    if {$fingers % $step} {
        fail $who "fingers = $fingers cannot be placed common-centroid in $rows row(s) with both drains alike; it must be a multiple of $step"
    }
    set dummies [param $who $params dummies -default 1 -integer 1 -min 1 -max 4]
    set nets [netdict $who $params {d1 D1 d2 D2 g1 G1 g2 G2 s S}]
    set bulk [expr {[dict get $params type] eq "sg13_hv_pmos" ? "VDD" : "VSS"}]
    if {[dict exists $params bulk]} {
        set bulk [netname $who $params bulk]
    }
    dict for {key net} $nets {
        if {$net eq $bulk} {
            fail $who "bulk = '$bulk' is the $key net of the pair; the dummy gates and shields must not lie on a signal net"
        }
    }
    set x [param $who $params x -default 0 -grid 1]
    set y [param $who $params y -default 0 -grid 1]
    # Two rows need room for the Metal3 columns beside them
    set reach [expr {$rows == 2 ? 2.1 : 0.0}]
    return [dict create rows $rows patterns [pair_patterns $fingers $rows $dummies] \
        nets $nets bulk $bulk x $x y $y reach $reach]
}

# Draw a pair and return its terminals
proc winds::layout::pair {args} {
    variable rule
    if {[llength $args] == 1} {
        set args [lindex $args 0]
    }
    set plan [pair_plan $args]
    dict with plan {}
    set devnets [dict create \
        A [dict create d [dict get $nets d1] g [dict get $nets g1] s [dict get $nets s]] \
        B [dict create d [dict get $nets d2] g [dict get $nets g2] s [dict get $nets s]]]
    dict with nets {}
    variable matched
    lappend matched [list $d1 $d2] [list $g1 $g2]
    set base [dict create type [dict get $args type] w [dict get $args w] l [dict get $args l] \
        nets $devnets dummy $bulk sdorder [list $s $d1 $d2] gateorder [list $g1 $g2]]

    # One row: a source track on both sides of the drain tracks and a bulk
    # track on both sides of the gate tracks, so that both drains and both gates
    # see the same neighbours. Source and drain straps all reach the outer
    # source track, so that neither drain strap is the longer.
    if {$rows == 1} {
        set row [row [dict merge $base [dict create pattern [lindex $patterns 0] x $x y $y \
            sdorder [list $s $d1 $d2 $s] gateorder [list $bulk $g1 $g2 $bulk] sdstraps outer]]]
        return [dict create terminals [dict get $row terminals] bbox [dict get $row bbox] \
            patterns $patterns]
    }

    # Two rows, the upper one flipped so that source and drain tracks meet in the middle
    set w [nm [dict get $args w]]
    set lower [row [dict merge $base [dict create pattern [lindex $patterns 0] \
        x $x y $y reach $reach]]]
    set upper_y [um [expr {[nm $y] + $w + 4200}]]
    # The upper row takes the tracks in the opposite order, so that each drain
    # and each gate holds one inner and one outer track.
    set upper [row [dict merge $base [dict create pattern [lindex $patterns 1] \
        x $x y $upper_y flip 1 reach $reach sdorder [list $s $d2 $d1] gateorder [list $g2 $g1]]]]
    set terminals [concat [dict get $lower terminals] [dict get $upper terminals]]

    # Join like tracks with Metal3 columns on both sides
    lassign [dict get $lower diff] dx1 - dx2 -
    set dx1 [nm $dx1]
    set dx2 [nm $dx2]
    set columns [list \
        [dict get $nets s] [expr {$dx1 - 750}] [dict get $nets s] [expr {$dx2 + 750}] \
        [dict get $nets d1] [expr {$dx1 - 1350}] [dict get $nets d2] [expr {$dx2 + 1350}] \
        [dict get $nets g1] [expr {$dx1 - 1950}] [dict get $nets g2] [expr {$dx2 + 1950}]]
    foreach {net xc} $columns {
        lappend terminals [column $terminals $net $xc]
    }

    set bbox [bounds [list [dict get $lower bbox] [dict get $upper bbox]]]
    return [dict create terminals $terminals bbox $bbox patterns $patterns]
}

# Draw a pair inside its own guard ring, the ring's outer left edge at left
proc winds::layout::ringed {args} {
    if {[llength $args] == 1} {
        set args [lindex $args 0]
    }
    inring winds::layout::ringed pair {type w l fingers rows dummies nets bulk y} {} $args
}

# Draw a primitive inside a guard ring on its bulk net, tying its dummy gates
# and the Metal2 tracks of the nets in tie to the ring
proc winds::layout::inring {who kind keys tie params} {
    if {[dict exists $params x]} {
        fail $who "x = '[dict get $params x]' is not taken; [namespace tail $who] places the $kind from left, the outer left edge of its ring"
    }
    known $who $params [concat $keys {left margin width}]
    set margin [param $who $params margin -default 0.6 -min 0.6 -max 10.0 -unit " um" -grid 1 \
        -why "room between the $kind's tracks and the ring"]
    set left [param $who $params left -default 0 -grid 1]
    set inner [dict remove $params margin width left]

    # Check the primitive and the ring before drawing either
    set plan [${kind}_plan $inner]
    set ringparams [dict create type [dict get $inner type] box {0 0 1 1}]
    if {[dict exists $params width]} {
        dict set ringparams width [dict get $params width]
    }
    set width [um [dict get [guardring_plan $ringparams] width]]

    set well [expr {[dict get $inner type] eq "sg13_hv_pmos" ? 0.62 : 0.0}]
    set bulk [dict get $plan bulk]
    dict set inner x [um [nm [expr {$left + $well + $width + $margin + [dict get $plan reach]}]]]
    set drawn [$kind $inner]
    set ring [guardring type [dict get $inner type] width $width net $bulk \
        box [grow [dict get $drawn bbox] $margin] \
        taps [findall [dict get $drawn terminals] $bulk m1]]

    # Run tied tracks out to a via in the middle of each ring side
    lassign [lmap v [dict get $ring ring] {nm $v}] ox1 - ox2 -
    lassign [ring_vias $ox1 $ox2 [nm $width]] xl xr
    foreach net $tie {
        foreach rect [findall [dict get $drawn terminals] $net m2] {
            lassign [lmap v $rect {nm $v}] x1 y1 x2 y2
            set yc [expr {($y1 + $y2) / 2}]
            paintabs m2 [expr {$xl - 150}] $y1 $x1 $y2
            paintabs m2 $x2 $y1 [expr {$xr + 150}] $y2
            via via1 m1 m2 $xl $yc
            via via1 m1 m2 $xr $yc
        }
    }
    return [dict create $kind $drawn ring $ring]
}

# Centre a via on the left and right ring sides, nm
# The middle of a ring that is an odd multiple of 5 nm wide lies between grid
# points, so both centres are rounded towards the inside and stay mirror images.
proc winds::layout::ring_vias {ox1 ox2 width} {
    set half [expr {5 * (($width + 5) / 10)}]
    return [list [expr {$ox1 + $half}] [expr {$ox2 - $half}]]
}
