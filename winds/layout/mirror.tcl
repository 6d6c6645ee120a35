# Ratioed current mirror

# Spread count letters of one kind evenly over a run of slots
proc winds::layout::spread {length count letter other} {
    set slots [lrepeat $length $other]
    for {set j 0} {$j < $count} {incr j} {
        lset slots [expr {int(($j + 0.5) * $length / $count)}] $letter
    }
    return $slots
}

# Slot sequence of each row, R the reference and A the output, two fingers a slot
proc winds::layout::mirror_slots {reference output rows} {
    if {$rows == 2} {
        set first [spread [expr {($reference + $output) / 2}] [expr {$reference / 2}] R A]
        return [list $first [lreverse $first]]
    }

    # One row is a palindrome, any odd device in the middle
    set total [expr {$reference + $output}]
    set half [spread [expr {$total / 2}] [expr {$reference / 2}] R A]
    set middle {}
    if {$total % 2} {
        set middle [expr {$reference % 2 ? "R" : "A"}]
    }
    return [list [concat $half $middle [lreverse $half]]]
}

proc winds::layout::mirror_plan {params} {
    set who winds::layout::mirror
    known $who $params {type w l fingers ratio rows dummies nets bulk x y}
    set dev [device $who $params]
    size $who $params $dev
    set ratio [param $who $params ratio -integer 1 -min 1 -max 8]
    set fingers [param $who $params fingers -integer 1 -min 2 -max 16 \
        -why "the reference needs one pair of fingers around its drain" \
        -whymax "the longest reference that the generator draws"]
    if {$fingers % 2} {
        fail $who "fingers = $fingers must be even, so that every finger pair has a source on both ends"
    }
    set rows [param $who $params rows -default 1 -choices {1 2}]
    set dummies [param $who $params dummies -default 1 -integer 1 -min 1 -max 4]

    # Common centroid needs equal halves in two rows, and one odd device at most in one row
    set reference [expr {$fingers / 2}]
    set output [expr {$reference * $ratio}]
    if {$rows == 2 && $reference % 2} {
        fail $who "fingers = $fingers cannot be split common-centroid over two rows; it must be a multiple of 4 in two rows"
    }
    if {$rows == 1 && $reference % 2 && $output % 2} {
        fail $who "fingers = $fingers and ratio = $ratio give odd finger pairs to both devices, which one row cannot place common-centroid; take fingers a multiple of 4"
    }

    # Nets and bulk
    set bulk [expr {[dict get $params type] eq "sg13_hv_pmos" ? "VDD" : "VSS"}]
    if {[dict exists $params bulk]} {
        set bulk [netname $who $params bulk]
    }
    set nets [netdict $who $params [dict create ref REF out OUT s $bulk]]
    foreach key {ref out} {
        if {[dict get $nets $key] eq $bulk} {
            fail $who "bulk = '$bulk' is the $key net of the mirror; the dummy gates must not lie on a signal net"
        }
    }

    # Finger patterns
    set ends [string repeat D $dummies]
    set patterns {}
    foreach slots [mirror_slots $reference $output $rows] {
        set pattern $ends
        foreach slot $slots {
            append pattern $slot$slot
        }
        lappend patterns $pattern$ends
    }
    set x [param $who $params x -default 0 -grid 1]
    set y [param $who $params y -default 0 -grid 1]

    # Row parameters
    set ref [dict get $nets ref]
    set out [dict get $nets out]
    set s [dict get $nets s]
    set devnets [dict create R [dict create d $ref g $ref s $s] A [dict create d $out g $ref s $s]]
    set reach [expr {$rows == 2 ? 1.5 : 0.9}]
    set base [dict create type [dict get $params type] w [dict get $params w] l [dict get $params l] \
        nets $devnets dummy $bulk sdorder [list $s $ref $out] gateorder [list $ref] reach $reach]
    set plan [dict create rows $rows patterns $patterns nets $nets bulk $bulk x $x y $y reach $reach]
    if {$rows == 1} {
        set only [dict merge $base [dict create pattern [lindex $patterns 0] x $x y $y]]
        set extent [row_extent [row_plan $only]]
        return [dict merge $plan [dict create parts [list $only] strips {} \
            active [list [dict get $extent diff]] bbox [dict get $extent bbox]]]
    }

    # Two rows, the upper one reversed and flipped over a tie strip
    set both [rows_plan [dict merge $base [dict create pattern [lindex $patterns 0] x $x y $y]] \
        [dict merge $base [dict create pattern [lindex $patterns 1] x $x]]]
    return [dict merge $plan [dict create parts [list [dict get $both lower] [dict get $both upper]] \
        strips [list [dict get $both strip]] active [dict get $both active] bbox [dict get $both bbox]]]
}

# Draw a mirror and return its terminals
proc winds::layout::mirror {args} {
    if {[llength $args] == 1} {
        set args [lindex $args 0]
    }
    set plan [mirror_plan $args]
    dict with plan {}
    set ref [dict get $nets ref]
    set out [dict get $nets out]
    set s [dict get $nets s]

    set drawn [lmap part $parts {row $part}]
    set terminals {}
    foreach part $drawn {
        lappend terminals {*}[dict get $part terminals]
    }

    # Tie strip between the rows
    set dev [device winds::layout::mirror $args]
    foreach strip $strips {
        lappend terminals [tie_strip $dev $bulk $strip]
    }

    # Tie the reference gate to its drain, and join like tracks of two rows
    lassign [dict get [lindex $drawn 0] diff] dx1 - dx2 -
    set dx1 [nm $dx1]
    set dx2 [nm $dx2]
    set columns [list $ref [expr {$dx1 - 750}]]
    if {$rows == 2} {
        lappend columns $s [expr {$dx1 - 1350}] $out [expr {$dx2 + 750}] $s [expr {$dx2 + 1350}]
    }
    foreach {net xc} $columns {
        lappend terminals [column $terminals $net $xc]
    }

    set bbox [bounds [lmap part $drawn {dict get $part bbox}]]
    return [dict create terminals $terminals bbox $bbox patterns $patterns]
}

# Draw a mirror inside its own guard ring, sources on the bulk tied to the ring
proc winds::layout::ringed_mirror {args} {
    if {[llength $args] == 1} {
        set args [lindex $args 0]
    }
    set who winds::layout::ringed_mirror
    set tie {}
    if {![catch {mirror_plan [dict remove $args left margin width x]} plan]} {
        if {[dict get $plan nets s] eq [dict get $plan bulk]} {
            set tie [list [dict get $plan bulk]]
        }
    }
    inring $who mirror {type w l fingers ratio rows dummies nets bulk y} $tie $args
}

# Check a ringed mirror and return its plan, with the largest tie distance
proc winds::layout::ringed_mirror_plan {args} {
    if {[llength $args] == 1} {
        set args [lindex $args 0]
    }
    inring_plan winds::layout::ringed_mirror mirror {type w l fingers ratio rows dummies nets bulk y} $args
}
