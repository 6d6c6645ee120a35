# Common-centroid differential pair

# Finger patterns of each row, device A and B
proc winds::layout::pair_patterns {fingers rows dummies} {
    set unit ABBA
    set per [expr {$fingers / $rows}]
    set first ""
    for {set i 0} {$i < 2 * $per} {incr i} {
        append first [string index $unit [expr {$i % 4}]]
    }
    set ends [string repeat D $dummies]
    set patterns [list $ends$first$ends]
    if {$rows == 2} {
        lappend patterns $ends[string map {A B B A} $first]$ends
    }
    return $patterns
}

proc winds::layout::pair_plan {params} {
    set who winds::layout::pair
    known $who $params {type w l fingers rows dummies nets bulk x y}
    set dev [device $who $params]
    size $who $params $dev
    set rows [param $who $params rows -default 1 -choices {1 2}]
    set fingers [param $who $params fingers -integer 1 -min 2 -max 64]
    if {$fingers % 2} {
        fail $who "fingers = $fingers cannot be placed common-centroid in $rows row(s); it must be even"
    }
    set dummies [param $who $params dummies -default 1 -integer 1 -min 1 -max 4]
    set defaults {d1 D1 d2 D2 g1 G1 g2 G2 s S}
    set nets [param $who $params nets -default $defaults -text 1]
    if {[catch {dict size $nets}]} {
        fail $who "nets = '$nets' is not a dictionary of d1, d2, g1, g2 and s"
    }
    known "$who nets" $nets [dict keys $defaults]
    set nets [dict merge $defaults $nets]
    foreach key [dict keys $nets] {
        netname $who $nets $key
    }
    set distinct [lsort -unique [dict values $nets]]
    if {[llength $distinct] != 5} {
        fail $who "nets = '$nets' must name five different nets"
    }
    set bulk [expr {[dict get $params type] eq "sg13_hv_pmos" ? "VDD" : "VSS"}]
    if {[dict exists $params bulk]} {
        set bulk [netname $who $params bulk]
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
    set sd [list [dict get $nets s] [dict get $nets d1] [dict get $nets d2]]
    set gates [list [dict get $nets g1] [dict get $nets g2]]
    set base [dict create type [dict get $args type] w [dict get $args w] l [dict get $args l] \
        nets $devnets dummy $bulk sdorder $sd gateorder $gates]

    # One row: tracks are the terminals
    if {$rows == 1} {
        set row [row [dict merge $base [dict create pattern [lindex $patterns 0] x $x y $y]]]
        return [dict create terminals [dict get $row terminals] bbox [dict get $row bbox] \
            patterns $patterns]
    }

    # Two rows, the upper one flipped so that source and drain tracks meet in the middle
    set w [nm [dict get $args w]]
    set lower [row [dict merge $base [dict create pattern [lindex $patterns 0] \
        x $x y $y reach $reach]]]
    set upper_y [um [expr {[nm $y] + $w + 4200}]]
    set upper [row [dict merge $base [dict create pattern [lindex $patterns 1] \
        x $x y $upper_y flip 1 reach $reach]]]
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
        set ys {}
        foreach term $terminals {
            lassign $term name layer rect
            if {$name eq $net && $layer eq "m2"} {
                lassign $rect - a - b
                lappend ys [expr {([nm $a] + [nm $b]) / 2}]
            }
        }
        set ys [lsort -integer $ys]
        set column [list [expr {$xc - 150}] [lindex $ys 0] [expr {$xc + 150}] [lindex $ys end]]
        paintabs m3 {*}$column
        foreach yc $ys {
            via via2 m2 m3 $xc $yc
        }
        lappend terminals [list $net m3 [urect $column]]
    }

    set bbox [bounds [list [dict get $lower bbox] [dict get $upper bbox]]]
    return [dict create terminals $terminals bbox $bbox patterns $patterns]
}

# Draw a pair inside its own guard ring, the ring's outer left edge at left
proc winds::layout::ringed {args} {
    if {[llength $args] == 1} {
        set args [lindex $args 0]
    }
    set who winds::layout::ringed
    set margin [param $who $args margin -default 0.6 -min 0.6 -max 10.0 -unit " um" -grid 1 \
        -why "room between the pair's tracks and the ring"]
    set left [param $who $args left -default 0 -grid 1]
    set params [dict remove $args margin width left]

    # Check the pair and the ring before drawing either
    set plan [pair_plan $params]
    set ringparams [dict create type [dict get $params type] box {0 0 1 1}]
    if {[dict exists $args width]} {
        dict set ringparams width [dict get $args width]
    }
    set width [um [dict get [guardring_plan $ringparams] width]]

    set well [expr {[dict get $params type] eq "sg13_hv_pmos" ? 0.62 : 0.0}]
    dict set params x [um [nm [expr {$left + $well + $width + $margin + [dict get $plan reach]}]]]
    set pair [pair $params]
    set ring [guardring type [dict get $params type] width $width \
        box [grow [dict get $pair bbox] $margin] \
        taps [findall [dict get $pair terminals] [dict get $plan bulk] m1]]
    return [dict create pair $pair ring $ring]
}
