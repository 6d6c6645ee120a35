# Guard-ring continuity check

namespace eval winds::ring {
    variable usage "usage: tclsh tools/guard_ring.tcl CELL.mag ?CELL.mag ...?"
    variable tech ihp-sg13g2

    # One lambda of the kit is 10 nm (scalefactor 10 nanometers in its CIF styles)
    variable lambda 0.01

    # Gate types and the tie kind that must ring them
    variable gates {
        nmos p+ hvnmos p+ hvnmosesd p+
        pmos n+ hvpmos n+ hvpmosesd n+
    }

    # Tie diffusion and tie contacts of each kind
    variable diffusion {
        p+ {psubdiff ptapdiff hvpsubdiff hvptapdiff}
        n+ {nsubdiff ntapdiff hvnsubdiff hvntapdiff}
    }
    variable contacts {
        p+ {psubdiffcont ptapdiffcont hvpsubdiffcont hvptapdiffcont}
        n+ {nsubdiffcont ntapdiffcont hvnsubdiffcont hvntapdiffcont}
    }

    # Types that put Metal1 down, from the tech file's types and contact sections.
    # Obstruction, fill, probe and seal types are left out because they carry no current.
    variable metal1 {
        metal1 rmetal1 via1 polycont
        ndiffc pdiffc hvndiffc hvpdiffc
        psubdiffcont nsubdiffcont ptapdiffcont ntapdiffcont
        hvpsubdiffcont hvnsubdiffcont hvptapdiffcont hvntapdiffcont
        ndiodecont pdiodecont schottkycont nemitterc hvnemitterc varcontact
    }

    # Canonical type names of the tech file, and Magic's own DRC layers
    variable layers {
        dnwell digisub nwell pwell pblock obswell pbase nbase
        nmos pmos hvnmos hvpmos hvnmosesd hvpmosesd varactor varcontact pvaractor sealcont
        difffill ndiff pdiff pbasec nemitter nemitterc gemitterc hvnemitter hvnemitterc
        hvndiff hvpdiff ndiffc pdiffc hvndiffc hvpdiffc
        psubdiff nsubdiff ptapdiff ntapdiff hvpsubdiff hvnsubdiff hvptapdiff hvntapdiff
        psubdiffcont nsubdiffcont ptapdiffcont ntapdiffcont
        hvpsubdiffcont hvnsubdiffcont hvptapdiffcont hvntapdiffcont obsactive
        poly polycont obspoly polyfill npolyres ppolyres xpolyres
        hvndiffres isodiffres hvisodiffres pdiode ndiode pdiodecont ndiodecont schottky schottkycont
        metal1 rmetal1 via1 obsm1 m1fill iprobe diffprobe sealvia1
        metal2 rmetal2 via2 obsm2 m2fill sealvia2
        metal3 rmetal3 obsm3 via3 m3fill sealvia3
        metal4 rmetal4 obsm4 via4 m4fill sealvia4
        metal5 rm5 obsm5 via5 m5fill sealvia5
        mimcap mimcapcontact metal6 rm6 obsm6 via6 m6fill sealvia6
        metal7 rm7 obsm7 m7fill pillar solder seal glass fillblock thruvia inductor comment
        checkpaint error_p error_s error_ps
    }

    variable maxLines 5

    # Neighbour steps across edges, and across edges and corners
    variable edges {-1 0 1 0 0 -1 0 1}
    variable around {-1 0 1 0 0 -1 0 1 -1 -1 -1 1 1 -1 1 1}
}

# Print one progress line
proc winds::ring::say {text} {
    puts "guard ring: $text"
    flush stdout
}

# Read a flat .mag cell into its scale and rectangles by layer
proc winds::ring::read {path} {
    variable tech
    variable lambda
    variable layers
    variable gates

    if {![file exists $path]} {
        error "cannot read $path: no such file"
    }
    if {[catch {open $path r} channel]} {
        error "cannot read $path: $channel"
    }
    set text [::read $channel]
    close $channel
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    # Check the header
    if {[lindex $lines 0] ne "magic"} {
        error "$path line 1: first line is '[lindex $lines 0]', not 'magic', so this is no Magic layout"
    }
    set line [lindex $lines 1]
    if {![regexp {^tech (\S+)$} $line -> name]} {
        error "$path line 2: expected 'tech $tech', found '$line'"
    }
    if {$name ne $tech} {
        error "$path line 2: tech '$name' is not $tech"
    }
    set number 2

    # Take the optional scale and timestamp lines in Magic's order
    set scale {1 1}
    set line [lindex $lines $number]
    if {[string match magscale* $line]} {
        incr number
        if {![regexp {^magscale ([1-9][0-9]*) ([1-9][0-9]*)$} $line -> numerator denominator]} {
            error "$path line $number: magscale line '$line' is not two positive integers"
        }
        set scale [list $numerator $denominator]
        set line [lindex $lines $number]
    }
    if {[string match timestamp* $line]} {
        incr number
        if {![regexp {^timestamp -?[0-9]+$} $line]} {
            error "$path line $number: timestamp line '$line' is not an integer"
        }
    }

    # Read the sections
    set rects [dict create]
    set section ""
    set ended 0
    foreach line [lrange $lines $number end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {$ended} {
            error "$path line $number: '$line' follows '<< end >>'"
        }
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            if {$name eq "end"} {
                set ended 1
            } elseif {$name in {labels properties} || $name in $layers} {
                set section $name
            } else {
                error "$path line $number: unknown layer section '$line' (not a type of $tech)"
            }
            continue
        }
        set keyword [lindex [split $line] 0]
        if {$keyword eq "use"} {
            error "$path line $number: subcell '$line'; the check reads flat cells only, so flatten the cell first"
        }
        if {$section in $layers} {
            if {$keyword eq "rect"} {
                if {![regexp {^rect (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)$} $line -> x1 y1 x2 y2]} {
                    error "$path line $number: rect line '$line' is not four integers"
                }
                if {$x2 <= $x1 || $y2 <= $y1} {
                    error "$path line $number: rect line '$line' is empty or inverted"
                }
                dict lappend rects $section [list $x1 $y1 $x2 $y2]
                continue
            }
            if {$keyword eq "tri"} {
                error "$path line $number: non-Manhattan tile '$line' in $section is not read"
            }
        } elseif {$section eq "labels" && $keyword in {rlabel flabel label port}} {
            continue
        } elseif {$section eq "properties" && $keyword eq "string"} {
            continue
        }
        error "$path line $number: unknown line '$line'"
    }
    if {!$ended} {
        error "$path ends without '<< end >>', so the file is cut short"
    }

    # Refuse a cell with nothing to check
    set count 0
    foreach {type kind} $gates {
        if {[dict exists $rects $type]} {
            incr count [llength [dict get $rects $type]]
        }
    }
    if {!$count} {
        error "$path holds no transistor gate ([join [dict keys $gates] {, }]), so there is nothing to check"
    }

    lassign $scale numerator denominator
    return [dict create cell [file rootname [file tail $path]] path $path \
        unit [expr {$lambda * $numerator / $denominator}] rects $rects]
}

# Collect the rectangles of several layers
proc winds::ring::gather {rects types} {
    set found {}
    foreach type $types {
        if {[dict exists $rects $type]} {
            lappend found {*}[dict get $rects $type]
        }
    }
    return $found
}

# Intersect two rectangle lists
proc winds::ring::overlaps {first second} {
    set found {}
    foreach a $first {
        lassign $a ax1 ay1 ax2 ay2
        foreach b $second {
            lassign $b bx1 by1 bx2 by2
            if {$bx1 < $ax2 && $bx2 > $ax1 && $by1 < $ay2 && $by2 > $ay1} {
                lappend found [list [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}] \
                    [expr {min($ax2, $bx2)}] [expr {min($ay2, $by2)}]]
            }
        }
    }
    return $found
}

# Build the compressed grid of one kind and mark its ring cells
proc winds::ring::grid {material gates} {
    set xs {}
    set ys {}
    foreach rect [concat $material $gates] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]

    # Add a border cell outside everything
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set xindex [dict create]
    set i 0
    foreach x $xs {
        dict set xindex $x $i
        incr i
    }
    set yindex [dict create]
    set i 0
    foreach y $ys {
        dict set yindex $y $i
        incr i
    }
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    # Mark ring cells
    set cells [lrepeat [expr {$nx * $ny}] 0]
    foreach rect $material {
        lassign $rect x1 y1 x2 y2
        set i2 [dict get $xindex $x2]
        set j1 [dict get $yindex $y1]
        set j2 [dict get $yindex $y2]
        for {set i [dict get $xindex $x1]} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                lset cells [expr {$i * $ny + $j}] 1
            }
        }
    }
    return [dict create xs $xs ys $ys nx $nx ny $ny xindex $xindex yindex $yindex cells $cells]
}

# Flood the free cells from the border, 8-connected, keeping each cell's parent
proc winds::ring::flood {grid} {
    variable around
    dict with grid {}
    set parent [lrepeat [expr {$nx * $ny}] -1]
    lset parent 0 0
    set queue [list 0]
    set head 0
    while {$head < [llength $queue]} {
        set cell [lindex $queue $head]
        incr head
        set i [expr {$cell / $ny}]
        set j [expr {$cell % $ny}]
        foreach {di dj} $around {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} {
                continue
            }
            set next [expr {$a * $ny + $b}]
            if {[lindex $parent $next] >= 0 || [lindex $cells $next]} {
                continue
            }
            lset parent $next $cell
            lappend queue $next
        }
    }
    return $parent
}

# Label the cells connected to a start cell that are alike in being ring or free,
# and return their bounding box in cell indices
proc winds::ring::region {grid labelsName start label steps} {
    upvar 1 $labelsName labels
    dict with grid {}
    set like [lindex $cells $start]
    lset labels $start $label
    set queue [list $start]
    set head 0
    set box [list $nx $ny -1 -1]
    while {$head < [llength $queue]} {
        set cell [lindex $queue $head]
        incr head
        set i [expr {$cell / $ny}]
        set j [expr {$cell % $ny}]
        lassign $box i1 j1 i2 j2
        set box [list [expr {min($i1, $i)}] [expr {min($j1, $j)}] [expr {max($i2, $i)}] [expr {max($j2, $j)}]]
        foreach {di dj} $steps {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} {
                continue
            }
            set next [expr {$a * $ny + $b}]
            if {[lindex $cells $next] == $like && [lindex $labels $next] < 0} {
                lset labels $next $label
                lappend queue $next
            }
        }
    }
    return $box
}

# Find the bounding box of each edge-connected piece of ring cells
proc winds::ring::pieces {grid} {
    variable edges
    dict with grid {}
    set labels [lrepeat [expr {$nx * $ny}] -1]
    set boxes {}
    for {set start 0} {$start < $nx * $ny} {incr start} {
        if {![lindex $cells $start] || [lindex $labels $start] >= 0} {
            continue
        }
        lassign [region $grid labels $start [llength $boxes] $edges] i1 j1 i2 j2
        lappend boxes [list [lindex $xs $i1] [lindex $ys $j1] \
            [lindex $xs [expr {$i2 + 1}]] [lindex $ys [expr {$j2 + 1}]]]
    }
    return $boxes
}

# List the sides of a hole that no tie contact of its ring stands on, in the order left, right, bottom, top
proc winds::ring::sides {grid labels label box contacts} {
    dict with grid {}
    lassign $box hi1 hj1 hi2 hj2
    set found [dict create]
    foreach rect $contacts {
        lassign $rect x1 y1 x2 y2
        set i1 [dict get $xindex $x1]
        set j1 [dict get $yindex $y1]
        set i2 [dict get $xindex $x2]
        set j2 [dict get $yindex $y2]

        # Find the side of the hole's bounding box that the contact lies beside
        set across {}
        if {$i2 <= $hi1 && $j1 <= $hj2 && $j2 > $hj1} {
            lassign [list left $i2 1 0] side start di dj
            set across [range [expr {max($j1, $hj1)}] [expr {min($j2 - 1, $hj2)}]]
        } elseif {$i1 > $hi2 && $j1 <= $hj2 && $j2 > $hj1} {
            lassign [list right [expr {$i1 - 1}] -1 0] side start di dj
            set across [range [expr {max($j1, $hj1)}] [expr {min($j2 - 1, $hj2)}]]
        } elseif {$j2 <= $hj1 && $i1 <= $hi2 && $i2 > $hi1} {
            lassign [list bottom $j2 0 1] side start di dj
            set across [range [expr {max($i1, $hi1)}] [expr {min($i2 - 1, $hi2)}]]
        } elseif {$j1 > $hj2 && $i1 <= $hi2 && $i2 > $hi1} {
            lassign [list top [expr {$j1 - 1}] 0 -1] side start di dj
            set across [range [expr {max($i1, $hi1)}] [expr {min($i2 - 1, $hi2)}]]
        }
        if {![llength $across] || [dict exists $found $side]} {
            continue
        }

        # Walk from the contact across ring material and count it only when the first free cell lies in this hole.
        # A walk from another ring's contact, or from one beyond a second hole of the same ring, ends elsewhere.
        foreach line $across {
            if {$di} {
                lassign [list $start $line] i j
            } else {
                lassign [list $line $start] i j
            }
            while {$i >= 0 && $j >= 0 && $i < $nx && $j < $ny && [lindex $cells [expr {$i * $ny + $j}]]} {
                incr i $di
                incr j $dj
            }
            if {$i >= 0 && $j >= 0 && $i < $nx && $j < $ny && [lindex $labels [expr {$i * $ny + $j}]] == $label} {
                dict set found $side 1
                break
            }
        }
    }
    return [lmap side {left right bottom top} {
        if {[dict exists $found $side]} {
            continue
        }
        set side
    }]
}

# List the integers from first to last
proc winds::ring::range {first last} {
    set values {}
    for {set value $first} {$value <= $last} {incr value} {
        lappend values $value
    }
    return $values
}

# Join side names into a phrase
proc winds::ring::sidelist {sides} {
    if {[llength $sides] == 1} {
        return "[lindex $sides 0] side"
    }
    return "[join [lrange $sides 0 end-1] {, }] and [lindex $sides end] sides"
}

# Count a noun
proc winds::ring::plural {count noun} {
    return "$count $noun[expr {$count == 1 ? {} : {s}}]"
}

# Format a point in um
proc winds::ring::point {x y unit} {
    format "(%.3f, %.3f)" [expr {$x * $unit}] [expr {$y * $unit}]
}

# Check every gate of a layout against the rings of its kind
proc winds::ring::check {layout} {
    variable gates
    variable diffusion
    variable contacts
    variable metal1
    variable around
    set rects [dict get $layout rects]
    set unit [dict get $layout unit]
    set counts [dict create p+ 0 n+ 0]
    set failures {}

    foreach kind {p+ n+} {
        # Collect the gates of this kind
        set devices {}
        foreach {type of} $gates {
            if {$of eq $kind && [dict exists $rects $type]} {
                foreach rect [dict get $rects $type] {
                    lappend devices [list $type $rect]
                }
            }
        }
        if {![llength $devices]} {
            continue
        }
        dict set counts $kind [llength $devices]

        # Take tie contacts and tie diffusion under Metal1 as ring material
        set ties [gather $rects [dict get $contacts $kind]]
        set material $ties
        lappend material {*}[overlaps [gather $rects [dict get $diffusion $kind]] [gather $rects $metal1]]
        set grid [grid $material [lmap device $devices {lindex $device 1}]]
        set parent [flood $grid]
        set ny [dict get $grid ny]
        set xs [dict get $grid xs]
        set ys [dict get $grid ys]
        set cells [dict get $grid cells]
        set labels ""
        set holes [dict create]

        # Find the gates the flood reached
        set boxes ""
        foreach device $devices {
            lassign $device type rect
            lassign $rect x1 y1 x2 y2
            set reached -1
            set free -1
            set i2 [dict get $grid xindex $x2]
            set j2 [dict get $grid yindex $y2]
            for {set i [dict get $grid xindex $x1]} {$i < $i2 && $reached < 0} {incr i} {
                for {set j [dict get $grid yindex $y1]} {$j < $j2} {incr j} {
                    set cell [expr {$i * $ny + $j}]
                    if {[lindex $parent $cell] >= 0} {
                        set reached $cell
                        break
                    }
                    if {$free < 0 && ![lindex $cells $cell]} {
                        set free $cell
                    }
                }
            }
            set gate [point [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $unit]

            # Check the tie contacts around the hole that holds an enclosed gate, once for each hole
            if {$reached < 0} {
                if {$free < 0} {
                    lappend failures [dict create kind $kind type $type gate $gate problem none]
                    continue
                }
                if {$labels eq ""} {
                    set labels [lrepeat [llength $cells] -1]
                }
                set label [lindex $labels $free]
                # The flood never reaches a free cell that touches an unreached one, so the hole holds no reached cell
                if {$label < 0} {
                    set label [dict size $holes]
                    set box [region $grid labels $free $label $around]
                    lassign $box i1 j1 i2 j2
                    set inner [list [lindex $xs $i1] [lindex $ys $j1] [lindex $xs [expr {$i2 + 1}]] [lindex $ys [expr {$j2 + 1}]]]
                    dict set holes $label [dict create inner [lmap value $inner {expr {$value * $unit}}] \
                        sides [sides $grid $labels $label $box $ties]]
                }
                set missing [dict get $holes $label sides]
                if {[llength $missing]} {
                    lappend failures [dict create kind $kind type $type gate $gate problem contacts \
                        hole $label inner [dict get $holes $label inner] sides $missing]
                }
                continue
            }

            # Take the pieces whose bounding boxes hold the gate as its ring
            if {$boxes eq ""} {
                set boxes [pieces $grid]
            }
            set ring {}
            foreach box $boxes {
                lassign $box bx1 by1 bx2 by2
                if {$bx1 <= $x1 && $by1 <= $y1 && $bx2 >= $x2 && $by2 >= $y2} {
                    lappend ring $box
                }
            }
            if {![llength $ring]} {
                lappend failures [dict create kind $kind type $type gate $gate problem none]
                continue
            }
            set rx1 [tcl::mathfunc::min {*}[lmap box $ring {lindex $box 0}]]
            set ry1 [tcl::mathfunc::min {*}[lmap box $ring {lindex $box 1}]]
            set rx2 [tcl::mathfunc::max {*}[lmap box $ring {lindex $box 2}]]
            set ry2 [tcl::mathfunc::max {*}[lmap box $ring {lindex $box 3}]]

            # Walk the flood's path back from the gate and keep the first cell inside the ring
            set path {}
            for {set cell $reached} {$cell != 0} {set cell [lindex $parent $cell]} {
                lappend path $cell
            }
            set gap ""
            set before 0
            foreach cell [lreverse $path] {
                set i [expr {$cell / $ny}]
                set j [expr {$cell % $ny}]
                set cx [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
                set cy [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
                if {$cx > $rx1 && $cx < $rx2 && $cy > $ry1 && $cy < $ry2} {
                    set gap [list $cx $cy]
                    break
                }
                set before $cell
            }

            # Report the corner point where a diagonal step passes between two ring cells
            set bi [expr {$before / $ny}]
            set bj [expr {$before % $ny}]
            if {$bi != $i && $bj != $j && [lindex $cells [expr {$bi * $ny + $j}]]
                    && [lindex $cells [expr {$i * $ny + $bj}]]} {
                set gap [list [lindex $xs [expr {max($i, $bi)}]] [lindex $ys [expr {max($j, $bj)}]]]
            }
            lappend failures [dict create kind $kind type $type gate $gate problem open \
                at [point {*}$gap $unit] um [lmap value $gap {expr {$value * $unit}}]]
        }
    }
    return [dict create cell [dict get $layout cell] counts $counts failures $failures]
}

# Describe the failures of a result in a few lines
proc winds::ring::describe {result} {
    variable maxLines
    set cell [dict get $result cell]

    # Group the failures by gap, by gate type or by hole
    set groups [dict create]
    foreach failure [dict get $result failures] {
        set kind [dict get $failure kind]
        switch [dict get $failure problem] {
            open {
                set key [list open $kind [dict get $failure at]]
            }
            none {
                set key [list none $kind [dict get $failure type]]
            }
            contacts {
                set key [list contacts $kind [dict get $failure hole]]
            }
        }
        dict lappend groups $key $failure
    }

    # Write one line for each group
    set lines {}
    dict for {key group} $groups {
        set more ""
        if {[llength $group] > 1} {
            set more " and [plural [expr {[llength $group] - 1}] {more gate}]"
        }
        set first [lindex $group 0]
        set kind [dict get $first kind]
        set type [dict get $first type]
        set gate [dict get $first gate]
        switch [dict get $first problem] {
            open {
                set text "ring open at [dict get $first at] um, around the $type gate at $gate um$more"
            }
            none {
                set text "no $kind ring encloses the $type gate at $gate um$more"
            }
            contacts {
                set text "the $kind ring around the $type gate at $gate um$more has no tie contact\
                    on its [sidelist [dict get $first sides]]"
            }
        }
        lappend lines "$cell: $text"
    }
    if {[llength $lines] > $maxLines} {
        set more [expr {[llength $lines] - $maxLines}]
        set lines [lrange $lines 0 [expr {$maxLines - 1}]]
        lappend lines "$cell: and $more more"
    }
    return $lines
}

# Check one cell file and report, returning 1 when it passes
proc winds::ring::run {path} {
    say "reading $path"
    set start [clock microseconds]
    if {[catch {check [read $path]} result]} {
        say "FAIL $result"
        return 0
    }
    set seconds [format %.2f [expr {([clock microseconds] - $start) / 1e6}]]
    set cell [dict get $result cell]
    set counts [dict get $result counts]
    set total [expr {[dict get $counts p+] + [dict get $counts n+]}]
    set gates "[plural [dict get $counts p+] {NMOS gate}] in p+ rings and [plural [dict get $counts n+] {PMOS gate}] in n+ rings"
    set failures [dict get $result failures]
    if {![llength $failures]} {
        say "$cell: pass, $gates, $seconds s"
        return 1
    }
    foreach line [describe $result] {
        say $line
    }
    say "$cell: FAIL, [llength $failures] of [plural $total gate] not enclosed by a closed ring with tie contacts on every side, $seconds s"
    return 0
}

# Read the arguments and run
proc winds::ring::main {arguments} {
    variable usage
    if {![llength $arguments] || [string match -* [lindex $arguments 0]]} {
        puts $usage
        return 2
    }
    set passed 0
    foreach path $arguments {
        incr passed [run $path]
    }
    if {[llength $arguments] > 1} {
        say "[plural [llength $arguments] cell], $passed passed, [expr {[llength $arguments] - $passed}] failed"
    }
    return [expr {$passed < [llength $arguments]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [winds::ring::main $argv]
}
