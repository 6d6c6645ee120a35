# Device sizes from a SPICE schematic

namespace eval winds::netlist {}

proc winds::netlist::fail {message} {
    return -code error -errorcode {WINDS NETLIST} "winds::netlist: $message"
}

# Value of a SPICE number with its scale suffix
proc winds::netlist::value {text} {
    set scales {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([A-Za-z]*)$} $text -> mantissa letters]} {
        fail "'$text' is not a SPICE number"
    }

    # Scan the mantissa, because expr reads a leading zero as octal
    scan $mantissa %g number
    set letters [string tolower $letters]
    set scale 1.0
    if {$letters ne ""} {
        set scale ""
        foreach {suffix factor} $scales {
            if {[string match $suffix* $letters]} {
                set scale $factor
                break
            }
        }
        if {$scale eq ""} {
            fail "'$text' has an unknown scale '$letters'"
        }
    }
    set number [expr {$number * $scale}]
    if {!($number > -Inf && $number < Inf)} {
        fail "'$text' is out of range"
    }
    return $number
}

# Statements of a file with the number of each first line, continuations joined
proc winds::netlist::statements {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [::read $channel]
    close $channel
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                fail "$path line $number continues no line"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }
    return $statements
}

# Instances of a schematic by name
proc winds::netlist::read {path} {
    if {![file readable $path]} {
        fail "cannot read schematic $path"
    }
    set lines [lmap statement [statements $path] {lindex $statement 1}]
    set devices [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        set name [lindex $words 0]
        if {![string match -nocase x* $name]} {
            continue
        }
        set params [dict create]
        set pins {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key val]} {
                dict set params [string tolower $key] $val
            } else {
                lappend pins $word
            }
        }
        dict set devices $name [dict create model [lindex $pins end] \
            pins [lrange $pins 0 end-1] params $params]
    }
    return $devices
}

# Finger width, length in um and finger count of one instance
proc winds::netlist::fingers {devices name} {
    if {![dict exists $devices $name]} {
        fail "no instance $name in the schematic"
    }
    set params [dict get $devices $name params]
    foreach key {w l} {
        if {![dict exists $params $key]} {
            fail "instance $name has no $key"
        }
    }
    set ng 1
    if {[dict exists $params ng]} {
        set ng [dict get $params ng]
        if {![string is entier -strict $ng] || $ng < 1} {
            fail "instance $name has ng = '$ng', not a finger count"
        }
    }
    if {[dict exists $params m] && [dict get $params m] ne "1"} {
        fail "instance $name has m = [dict get $params m]; give the fingers as ng"
    }
    set w [expr {[value [dict get $params w]] * 1e6 / $ng}]
    set l [expr {[value [dict get $params l]] * 1e6}]
    return [dict create model [dict get $devices $name model] \
        w [format %.6g $w] l [format %.6g $l] fingers $ng]
}

# Unit size and ratio of a mirror from its reference and output instances
proc winds::netlist::mirror {devices reference output} {
    set unit [fingers $devices $reference]
    set scaled [fingers $devices $output]
    foreach key {model w l} {
        if {[dict get $unit $key] ne [dict get $scaled $key]} {
            fail "$reference and $output differ in $key ([dict get $unit $key] and [dict get $scaled $key])"
        }
    }
    set count [dict get $unit fingers]
    set ratio [expr {[dict get $scaled fingers] / $count}]
    if {$ratio < 1 || $ratio * $count != [dict get $scaled fingers]} {
        fail "$output has [dict get $scaled fingers] fingers, not a whole multiple of the $count of $reference"
    }
    return [dict merge $unit [dict create ratio $ratio]]
}

# Capacitor array units of one prefix: XprefixG1, XprefixG2 for group G and
# XprefixDUM1 for dummies, all cap_cmim
#
# The units of the groups share one size. Dummies may be of other sizes,
# and are returned as a sorted list of {w l count}.
proc winds::netlist::capunits {devices prefix} {
    set groups [dict create]
    set nets [dict create]
    set size {}
    set shield {}
    set dummies 0
    set sizes [dict create]
    foreach name [lsort -dictionary [dict keys $devices]] {
        if {![regexp "^X${prefix}(DUM|\[A-Z\])(\[0-9\]+)\$" $name -> group]} {
            continue
        }
        set device [dict get $devices $name]
        if {[dict get $device model] ne "cap_cmim"} {
            fail "instance $name is a [dict get $device model], not a cap_cmim unit"
        }
        set params [dict get $device params]
        foreach key {w l} {
            if {![dict exists $params $key]} {
                fail "instance $name has no $key"
            }
        }
        if {[dict exists $params m] && [dict get $params m] ne "1"} {
            fail "instance $name has m = [dict get $params m]; repeat the unit instead"
        }
        set unit [lmap key {w l} {format %.3f [expr {[value [dict get $params $key]] * 1e6}]}]
        set pins [dict get $device pins]
        if {[llength $pins] != 2} {
            fail "instance $name has [llength $pins] pins, not a top and a bottom plate"
        }
        lassign $pins top bot
        if {$group eq "DUM"} {
            if {$top ne $bot || ($shield ne "" && $top ne $shield)} {
                fail "dummy $name lies on $top and $bot, not on one shield net with the other dummies"
            }
            set shield $top
            incr dummies
            dict incr sizes $unit
            continue
        }
        if {$size eq ""} {
            set size $unit
        } elseif {$unit ne $size} {
            fail "instance $name is [join $unit { by }] um, not [join $size { by }] um like the other units"
        }
        set plates [dict create top $top bot $bot]
        if {[dict exists $nets $group] && [dict get $nets $group] ne $plates} {
            fail "instance $name lies on $top and $bot, unlike the other units of group $group"
        }
        dict set nets $group $plates
        dict incr groups $group
    }
    if {![dict size $groups]} {
        fail "no cap_cmim units named X${prefix}..."
    }
    lassign $size w l
    set list {}
    dict for {unit count} $sizes {
        lappend list [concat $unit $count]
    }
    return [dict create w $w l $l groups $groups nets $nets shield $shield dummies $dummies \
        sizes [lsort -dictionary $list]]
}

# Ports of one subcircuit, in order
proc winds::netlist::ports {path cell} {
    foreach statement [statements $path] {
        set words [regexp -all -inline {\S+} [lindex $statement 1]]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    fail "no subcircuit $cell in $path"
}

# Instances of one model in series from one net to another, in order
#
# Returns the instance names and the nets from the first net to the last.
proc winds::netlist::chain {devices model from to} {
    set left [dict filter $devices script {name device} {
        expr {[dict get $device model] eq $model}
    }]
    set order {}
    set nets [list $from]
    set net $from
    while {$net ne $to} {
        set next {}
        dict for {name device} $left {
            if {$net in [lrange [dict get $device pins] 0 1]} {
                lappend next $name
            }
        }
        if {[llength $next] != 1} {
            set held [expr {[llength $next] ? [join $next {, }] : "none"}]
            fail "net $net joins [llength $next] further $model instance(s) ($held), so $from to $to is no single series chain"
        }
        set name [lindex $next 0]
        lassign [dict get $left $name pins] first second
        set net [expr {$first eq $net ? $second : $first}]
        dict unset left $name
        lappend order $name
        lappend nets $net
    }
    if {[dict size $left]} {
        fail "$model instance(s) [join [dict keys $left] {, }] lie outside the chain from $from to $to"
    }
    return [list $order $nets]
}

# Parameters of a segmented resistor from its series chain in a subcircuit
#
# Every segment must have one size, b=0 and one substrate net, and a port
# between two segments is a tap.
proc winds::netlist::series {path cell model from to} {
    set devices [read $path]
    set ports [ports $path $cell]
    lassign [chain $devices $model $from $to] order nets
    set first [lindex $order 0]
    set size [fingers $devices $first]
    set bulk [lindex [dict get $devices $first pins] 2]
    foreach name $order {
        set device [dict get $devices $name]
        if {[fingers $devices $name] ne $size} {
            fail "$name differs in size from $first"
        }
        if {![dict exists $device params b] || [dict get $device params b] ne "0"} {
            fail "$name must be a straight segment, b=0"
        }
        if {[lindex [dict get $device pins] 2] ne $bulk} {
            fail "$name has its substrate on another net than $bulk"
        }
    }
    set taps {}
    set tapnets {}
    for {set k 1} {$k < [llength $order]} {incr k} {
        set net [lindex $nets $k]
        if {$net in $ports} {
            lappend taps $k
            lappend tapnets $net
        }
    }
    return [dict create w [dict get $size w] l [dict get $size l] segments [llength $order] \
        taps $taps tapnets $tapnets nets [dict create a $from b $to bulk $bulk]]
}
