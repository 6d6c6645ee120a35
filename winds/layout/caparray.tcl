# Common-centroid array of cap_cmim units

namespace eval winds::layout {
    # MIM unit rules of the kit, in um and um2
    variable mim [dict create wmin 1.14 wmax 75.0 amin 1.3 maxunits 256 maxgroups 4]
}

# Fetch the groups as an ordered list of names and unit counts
proc winds::layout::capgroups {who params} {
    variable mim
    set groups [param $who $params groups -text 1]
    if {[llength $groups] == 0 || [llength $groups] % 2} {
        fail $who "groups = '$groups' is not a list of group names and unit counts"
    }
    set seen [dict create]
    set total 0
    foreach {name count} $groups {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            fail $who "group name '$name' is not a name (a letter, then letters, digits or _)"
        }
        if {[dict exists $seen $name]} {
            fail $who "group $name is given twice"
        }
        dict set seen $name 1
        if {![decimal $count 1]} {
            fail $who "group $name count = '$count' is not a whole decimal number"
        }
        if {$count < 1} {
            fail $who "group $name count = $count is below the minimum of 1"
        }
        incr total $count
    }
    set maxgroups [dict get $mim maxgroups]
    if {[dict size $seen] > $maxgroups} {
        fail $who "groups holds [dict size $seen] groups, above the maximum of $maxgroups (top-plate buses above the array)"
    }
    set maxunits [dict get $mim maxunits]
    if {$total > $maxunits} {
        fail $who "groups hold $total units, above the maximum of $maxunits"
    }
    return $groups
}

# Columns of each group for a row count, or an error text
proc winds::layout::capcolumns {groups rows} {
    set columns {}
    set odd {}
    foreach {name count} $groups {
        if {$count % $rows} {
            return [list {} "group $name holds $count units, which is no multiple of rows = $rows"]
        }
        set n [expr {$count / $rows}]
        if {$n % 2} {
            lappend odd $name
        }
        lappend columns $name $n
    }
    if {[llength $odd] > 1} {
        return [list {} "groups [join $odd { and }] each hold an odd number of columns at rows = $rows, and only one group can take the centre column"]
    }
    return [list $columns {}]
}

# Nest the columns about the centre
#
# A group with an odd number of columns takes the centre, and the other
# groups follow outwards in blocks, the fewest columns first. Every group is
# then a palindrome about the centre, and nested groups let each top-plate
# bus lie inside the risers of the groups outside it.
proc winds::layout::capspread {columns} {
    set inner {}
    set outer {}
    foreach {name n} $columns {
        if {$n % 2} {
            lappend inner [list $name $n]
        } else {
            lappend outer [list $name $n]
        }
    }
    set slots {}
    foreach item [concat $inner [lsort -integer -index 1 $outer]] {
        lassign $item name n
        set half [lrepeat [expr {$n / 2}] $name]
        if {$n % 2} {
            set slots [list $name]
        }
        set slots [concat $half $slots $half]
    }
    return $slots
}

# Check the parameters and place the units
proc winds::layout::caparray_plan {params} {
    variable mim
    set who winds::layout::caparray
    known $who $params {w l groups rows nets shield x y}
    set wmin [dict get $mim wmin]
    set wmax [dict get $mim wmax]
    set w [param $who $params w -min $wmin -max $wmax -unit " um" -grid 1 \
        -why "the kit's minimum MIM width, rule MIM.a" -whymax "the side of the largest square MIM, 5625 um2 by rule MIM.g"]
    set l [param $who $params l -min $wmin -max $wmax -unit " um" -grid 1 \
        -why "the kit's minimum MIM width, rule MIM.a" -whymax "the side of the largest square MIM, 5625 um2 by rule MIM.g"]
    set area [expr {$w * $l}]
    if {$area < [dict get $mim amin] - 1e-9} {
        fail $who "unit area w x l = [format %.4f $area] um2 is below the minimum of [dict get $mim amin] um2 (rule MIM.f)"
    }
    set groups [capgroups $who $params]

    # TopMetal1 over a unit is at least 2.0 wide, for the via pad above it,
    # and 1.64 long (TM1.a). Between columns lies a grounded TopMetal1 line of
    # 1.64, 1.64 clear on each side, and above a unit a pad of 2.0 and 1.7 of
    # space. The TopMetal2 risers stand 8.01 apart, room for a grounded line
    # of 2.0 between two of them with 2.0 of space (TM2.a, TM2.b) and the
    # rounding of both centres.
    set ex [expr {max(0, 5 * int(ceil((2000 - [nm $w]) / 10.0)))}]
    set ey [expr {max(0, 5 * int(ceil((1640 - [nm $l]) / 10.0)))}]
    set gap [expr {max(3 * 1640 + 2 * $ex, 8010 - [nm $w])}]
    set gx [expr {10 * int(ceil($gap / 10.0)) / 1000.0}]
    set gy [expr {(3700 + $ey) / 1000.0}]

    # Rows: the caller's, or the one nearest a square array
    if {[dict exists $params rows]} {
        set rows [param $who $params rows -integer 1 -min 1 -max 16]
        lassign [capcolumns $groups $rows] columns problem
        if {$problem ne ""} {
            fail $who "the units cannot be placed common-centroid: $problem"
        }
    } else {
        set best {}
        foreach {name count} $groups {
            lappend counts $count
        }
        set most [tcl::mathfunc::min {*}$counts]
        for {set rows 1} {$rows <= min($most, 16)} {incr rows} {
            lassign [capcolumns $groups $rows] columns problem
            if {$problem ne ""} {
                continue
            }
            set width 0
            foreach {name n} $columns {
                incr width $n
            }
            set skew [expr {abs(log(($width + 2) * ($w + $gx) / (($rows + 2) * ($l + $gy))))}]
            if {$best eq "" || $skew < [lindex $best 0] - 1e-9} {
                set best [list $skew $rows $columns]
            }
        }
        if {$best eq ""} {
            lassign [capcolumns $groups 1] columns problem
            fail $who "the units cannot be placed common-centroid: $problem"
        }
        lassign $best - rows columns
    }
    set order [capspread $columns]

    # Nets of each group, then the shield
    set nets [param $who $params nets -default {} -text 1]
    if {[catch {dict size $nets}]} {
        fail $who "nets = '$nets' is not a dictionary of groups"
    }
    foreach {name pair} $nets {
        if {![dict exists $groups $name]} {
            fail $who "nets names group $name, which groups does not hold (groups: [join [dict keys $groups] {, }])"
        }
    }
    known "$who nets" $nets [dict keys $groups]
    set used {}
    set plates [dict create]
    foreach name [dict keys $groups] {
        set pair [dict create top ${name}_TOP bot ${name}_BOT]
        if {[dict exists $nets $name]} {
            set given [dict get $nets $name]
            if {[catch {dict size $given}]} {
                fail $who "nets of group $name = '$given' is not a dictionary of top and bot"
            }
            known "$who nets $name" $given {top bot}
            set pair [dict merge $pair $given]
        }
        foreach key {top bot} {
            set net [netname $who $pair $key]
            if {$net in $used} {
                fail $who "net $net is given to more than one plate"
            }
            lappend used $net
        }
        dict set plates $name $pair
    }
    set shield [expr {[dict exists $params shield] ? [netname $who $params shield] : "VSS"}]
    if {$shield in $used} {
        fail $who "shield = $shield is also a plate net"
    }
    set x [param $who $params x -default 0 -grid 1]
    set y [param $who $params y -default 0 -grid 1]
    set pattern [join [lmap name $order {expr {[string length $name] == 1 ? $name : "($name)"}}] ""]

    # Extent about the lower left MIM: the ring, the buses below and the
    # bus stack above, each bus with its shield line
    set px [expr {[nm $w] + [nm $gx]}]
    set py [expr {[nm $l] + [nm $gy]}]
    set side [expr {max(600, $ex + 200)}]
    set count [dict size $groups]
    set extent [list [expr {-$side}] [expr {-600 - 2000 * $count}] \
        [expr {([llength $order] + 1) * $px + [nm $w] + $side}] \
        [expr {($rows + 1) * $py + [nm $l] + $ey + 300 + 7400 * $count}]]
    return [dict create w [nm $w] l [nm $l] gx [nm $gx] gy [nm $gy] ex $ex ey $ey rows $rows order $order \
        pattern $pattern plates $plates shield $shield x [nm $x] y [nm $y] groups $groups \
        extent $extent]
}

# Order the top-plate buses, nearest the array first
#
# A bus runs from its group's first riser to its last, and the risers of the
# groups whose buses lie farther out pass it. The narrowest group goes first,
# so with nested groups no riser crosses another group's bus.
proc winds::layout::capstack {tops} {
    set spans {}
    foreach name [dict keys $tops] {
        set risers [dict get $tops $name]
        lappend spans [list $name [expr {[lindex $risers end 2] - [lindex $risers 0 0]}]]
    }
    return [lmap item [lsort -integer -index 1 $spans] {lindex $item 0}]
}

# Paint a rectangle given in nm, for several layers in turn
proc winds::layout::capaint {layers x1 y1 x2 y2} {
    foreach layer $layers {
        paintabs $layer $x1 $y1 $x2 $y2
    }
    return [list $x1 $y1 $x2 $y2]
}

# Draw the array and return its terminals
#
# Every group fills whole columns. Bottom plates leave downwards on Metal4
# under the dummy row and meet on Metal3 buses, and top plates leave upwards
# on TopMetal2 over the dummy row and meet on TopMetal1 buses, so that no top
# plate wire runs near a bottom plate of another group.
proc winds::layout::caparray {args} {
    if {[llength $args] == 1} {
        set args [lindex $args 0]
    }
    set plan [caparray_plan $args]
    dict with plan {}
    set columns [llength $order]

    set px [expr {$w + $gx}]
    set py [expr {$l + $gy}]
    set rim 600
    set top [expr {$rows + 1}]
    set right [expr {$columns + 1}]
    set xs {}
    for {set j 0} {$j <= $right} {incr j} {
        lappend xs [expr {$x + $j * $px}]
    }
    set ys {}
    for {set i 0} {$i <= $top} {incr i} {
        lappend ys [expr {$y + $i * $py}]
    }

    # Dummy ring: Metal5 and TopMetal1 sides joined, one via per side gap
    foreach {i1 j1 i2 j2} [list 0 0 0 $right  $top 0 $top $right  0 0 $top 0  0 $right $top $right] {
        set x1 [lindex $xs $j1]
        set y1 [lindex $ys $i1]
        set x2 [expr {[lindex $xs $j2] + $w}]
        set y2 [expr {[lindex $ys $i2] + $l}]
        capaint m5 [expr {$x1 - $rim}] [expr {$y1 - $rim}] [expr {$x2 + $rim}] [expr {$y2 + $rim}]
        capaint m6 [expr {$x1 - $ex}] [expr {$y1 - $ey}] [expr {$x2 + $ex}] [expr {$y2 + $ey}]
    }
    foreach j [list 0 $right] side {-1 1} {
        set x1 [lindex $xs $j]
        set x2 [expr {$x1 + $w}]
        for {set i 0} {$i <= $rows} {incr i} {
            set y1 [expr {[lindex $ys $i] + $l}]
            set y2 [lindex $ys [expr {$i + 1}]]

            # Widen the TopMetal1 outwards only, 0.6 clear of the MIMs (MIM.e),
            # so that the via holds its 0.42 enclosure on the narrowest unit
            if {$side < 0} {
                capaint m6 [expr {$x1 - $ex - 200}] [expr {$y1 + 600}] $x2 [expr {$y2 - 600}]
            } else {
                capaint m6 $x1 [expr {$y1 + 600}] [expr {$x2 + $ex + 200}] [expr {$y2 - 600}]
            }
            set xc [expr {$x1 + ($w / 10) * 5 + 100 * $side}]
            set yc [expr {$y1 + ($gy / 10) * 5}]
            capaint via5 [expr {$xc - 310}] [expr {$yc - 310}] [expr {$xc + 310}] [expr {$yc + 310}]
        }
    }

    # Active columns: Metal5 strip, bridges, pad and exit via
    set terms {}
    set tops [dict create]
    set bottoms [dict create]
    for {set j 1} {$j <= $columns} {incr j} {
        set name [lindex $order [expr {$j - 1}]]
        set x1 [lindex $xs $j]
        set x2 [expr {$x1 + $w}]
        set xc [expr {$x1 + ($w / 10) * 5}]
        capaint m5 [expr {$x1 - $rim}] [expr {[lindex $ys 1] - 1060}] [expr {$x2 + $rim}] [expr {[lindex $ys $rows] + $l + $rim}]
        for {set i 1} {$i <= $rows} {incr i} {
            capaint m6 [expr {$x1 - $ex}] [expr {[lindex $ys $i] - $ey}] [expr {$x2 + $ex}] [expr {[lindex $ys $i] + $l + $ey}]
        }
        for {set i 1} {$i < $rows} {incr i} {
            capaint m6 [expr {$x1 - $ex}] [expr {[lindex $ys $i] + $l}] [expr {$x2 + $ex}] [lindex $ys [expr {$i + 1}]]
        }
        set padtop [expr {[lindex $ys $rows] + $l + 2000}]
        capaint m6 [expr {$x1 - $ex}] [expr {[lindex $ys $rows] + $l}] [expr {$x2 + $ex}] $padtop
        dict lappend tops $name [list [expr {$xc - 1000}] [expr {$padtop - 2000}] [expr {$xc + 1000}] $padtop]
        set half [expr {min($w + 1000, 3000) / 10 * 5}]
        dict lappend bottoms $name [list [expr {$xc - $half}] [expr {[lindex $ys 1] - 1010}] [expr {$xc + $half}] [expr {[lindex $ys 1] - 810}]]
    }

    # Shield lines between active columns, joined to the ring rows
    for {set j 1} {$j < $columns} {incr j} {
        set xc [expr {[lindex $xs $j] + $w + ($gx / 10) * 5}]
        capaint m6 [expr {$xc - 820}] [expr {[lindex $ys 0] + $l + $ey}] [expr {$xc + 820}] [expr {[lindex $ys $top] - $ey}]
        capaint m5 [expr {$xc - 600}] [expr {[lindex $ys 0] + $l + $rim}] [expr {$xc + 600}] [expr {[lindex $ys $top] - $rim}]
    }

    # Units: every MIM with its Vmim array, dummies included
    for {set i 0} {$i <= $top} {incr i} {
        for {set j 0} {$j <= $right} {incr j} {
            set x1 [lindex $xs $j]
            set y1 [lindex $ys $i]
            if {$i == 0 || $i == $top || $j == 0 || $j == $right} {
                capaint m5 [expr {$x1 - $rim}] [expr {$y1 - $rim}] [expr {$x1 + $w + $rim}] [expr {$y1 + $l + $rim}]
            }
            capaint {mimcap mimcc} $x1 $y1 [expr {$x1 + $w}] [expr {$y1 + $l}]
        }
    }

    # Top-plate buses on TopMetal1 above the ring, TopMetal2 risers
    #
    # A grounded TopMetal1 line follows every bus, and a spine over the right
    # dummy column joins the lines to the ring, so that no two top-plate buses
    # lie side by side. Grounded TopMetal2 lines stand between the risers of
    # two groups, dropped onto the outermost line.
    set ringtop [expr {[lindex $ys $top] + $l + $ey}]
    set ringend [expr {[lindex $xs $right] + $w + $ex}]
    set busx1 [expr {[lindex $xs 0] - $rim}]
    set busy2 [expr {$ringtop + 300}]
    foreach name [capstack $tops] {
        set busy1 [expr {$busy2 + 1700}]
        set busy2 [expr {$busy1 + 2000}]
        set first [lindex [dict get $tops $name] 0 0]
        set last [lindex [dict get $tops $name] end 2]
        capaint m6 $first $busy1 $last $busy2
        capaint m6 $busx1 [expr {$busy2 + 1700}] $ringend [expr {$busy2 + 3700}]
        foreach span [dict get $tops $name] {
            lassign $span a b c d
            capaint m7 $a $b $c $busy2
            capaint via6 $a $b $c $d
            capaint via6 $a $busy1 $c $busy2
        }
        lassign [lindex [dict get $tops $name] 0] a b c d
        lappend terms [list [dict get $plates $name top] m7 [urect [list $a $d $c $busy1]]]
        set busy2 [expr {$busy2 + 3700}]
    }
    set spine [capaint m6 [expr {$ringend - 1640}] $ringtop $ringend $busy2]
    set stacktop $busy2
    for {set j 1} {$j < $columns} {incr j} {
        if {[lindex $order [expr {$j - 1}]] eq [lindex $order $j]} {
            continue
        }
        set xc [expr {[lindex $xs $j] + $w + ($gx / 10) * 5}]
        capaint m7 [expr {$xc - 1000}] [expr {[lindex $ys $rows] + $l}] [expr {$xc + 1000}] $stacktop
        capaint via6 [expr {$xc - 1000}] [expr {$stacktop - 2000}] [expr {$xc + 1000}] $stacktop
    }

    # Bottom-plate buses on Metal3 below the ring, Metal4 risers
    set ringbottom [expr {[lindex $ys 0] - $rim}]
    set k 0
    foreach name [dict keys $plates] {
        set busy2 [expr {$ringbottom - 1000 - $k * 2000}]
        set busy1 [expr {$busy2 - 1000}]
        set spans [dict get $bottoms $name]
        set busx1 [expr {[lindex $xs 0] - $rim}]
        set busx2 [expr {[lindex $xs $right] + $w + $rim}]
        set bus [capaint m3 $busx1 $busy1 $busx2 $busy2]
        foreach span $spans {
            lassign $span a b c d
            capaint m4 [expr {$a - 100}] $busy1 [expr {$c + 100}] [expr {$d + 50}]
            capaint via4 $a $b $c $d
            capaint via3 $a [expr {$busy1 + 100}] $c [expr {$busy2 - 100}]
        }
        lappend terms [list [dict get $plates $name bot] m3 [urect $bus]]
        incr k
    }
    lappend terms [list $shield m6 [urect $spine]]

    lassign $extent x1 y1 x2 y2
    if {$stacktop != $y + $y2 || $busy1 != $y + $y1} {
        error "winds::layout::caparray: the buses span $busy1 to $stacktop nm, not the planned [expr {$y + $y1}] to [expr {$y + $y2}] nm"
    }
    set bbox [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    return [dict create terminals $terms bbox [urect $bbox] \
        order $order rows $rows pattern $pattern units [expr {($rows + 2) * ($columns + 2)}] \
        dummies [expr {($rows + 2) * ($columns + 2) - $rows * $columns}]]
}

# Label each terminal of a drawn array at its left end, at most 2 um of it
proc winds::layout::caparray_pins {array} {
    foreach term [dict get $array terminals] {
        lassign $term net layer rect
        lassign $rect x1 y1 x2 y2
        pin $net $layer [list $x1 $y1 [format %.3f [expr {min($x2, $x1 + 2.0)}]] $y2]
    }
}
