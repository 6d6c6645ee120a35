# Device sizes from a SPICE schematic

namespace eval winds::netlist {}

proc winds::netlist::fail {message} {
    return -code error -errorcode {WINDS NETLIST} "winds::netlist: $message"
}

# Value of a SPICE number with its scale suffix
proc winds::netlist::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> number suffix]} {
        fail "'$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# Instance lines of a file, continuations joined
proc winds::netlist::read {path} {
    if {![file readable $path]} {
        fail "cannot read schematic $path"
    }
    set channel [open $path]
    set lines {}
    foreach line [split [::read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                fail "$path starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    close $channel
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
