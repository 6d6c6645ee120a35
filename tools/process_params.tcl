# Process parameters of the hv devices
#
# tclsh tools/process_params.tcl ?-run DIR? ?-out FILE?
#
# Fits K (mu Cox) and VT of sg13_hv_nmos and sg13_hv_pmos to the kit's models
# by simulation, at the locked op-amp corners and at every L that the own
# design uses, and writes them as a Tcl file that winds::sizing reads.

namespace eval winds::process {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable width 10.0
    variable drain 1.65
    variable window {0.15 0.45}
    variable probe 0.2
    variable cutoff 1e-7
    variable iterations 20
}

proc winds::process::fail {message} {
    return -code error -errorcode {WINDS PROCESS} "process_params: $message"
}

# Kit folder from PDK_ROOT and PDK
proc winds::process::kit {} {
    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set; export PDK_ROOT and PDK=ihp-sg13g2"
        }
    }
    set kit [file join $::env(PDK_ROOT) $::env(PDK)]
    set models [file join $kit libs.tech ngspice models]
    foreach file [list [file join $kit libs.tech ngspice .spiceinit] [file join $models cornerMOShv.lib]] {
        if {![file isfile $file]} {
            fail "PDK '$::env(PDK)' under PDK_ROOT '$::env(PDK_ROOT)' has no [file tail $file] ($file); export PDK=ihp-sg13g2"
        }
    }
    return $kit
}

# Corners of a locked limits file
proc winds::process::corners {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read the corners in $path"
    }
    set corners {}
    set inside 0
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq "\[\[corner\]\]"} {
            set inside 1
            set current [dict create]
            lappend corners {}
            continue
        }
        if {[string match {\[*} $line]} {
            set inside 0
            continue
        }
        if {!$inside || $line eq ""} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            close $channel
            fail "$path line $number is not a key and value: '$line'"
        }
        dict set current $key $value
        lset corners end $current
    }
    close $channel
    if {![llength $corners]} {
        fail "$path holds no \[\[corner\]\]"
    }
    set result [dict create]
    foreach corner $corners {
        foreach key {name process vdd temp res cap} {
            if {![dict exists $corner $key]} {
                fail "a corner in $path has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]] || [scan [dict get $corner $key] %g value] != 1} {
                fail "corner [dict get $corner name] in $path has a garbled $key '[dict get $corner $key]'"
            }
            dict set corner $key $value
        }
        dict set result [dict get $corner name] [dict remove $corner name]
    }
    return $result
}

# One parameter of a .LIB section of a kit file
proc winds::process::library {path section name} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set inside [expr {$section eq ""}]
    set found ""
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.lib\s+(\S+)$} $line -> label]} {
            set inside [expr {$label eq $section}]
        } elseif {[regexp -nocase {^\.endl} $line]} {
            set inside 0
        } elseif {$inside && [regexp "^\\.param\\s+$name\\s*=\\s*(\\S+)\$" $line -> found]} {
            break
        }
    }
    close $channel
    if {$found eq ""} {
        fail "no $name in section $section of $path"
    }

    # A value is a number or a product of numbers, read as decimal
    set product 1.0
    foreach factor [split $found *] {
        if {![string is double -strict $factor] || [scan $factor %g number] != 1} {
            fail "$name = $found in $path is not a number"
        }
        set product [expr {$product * $number}]
    }
    return $product
}

# Straight line through points by least squares
proc winds::process::line {points} {
    set n [llength $points]
    if {$n < 3} {
        fail "$n points are too few for a fit"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# K and VT of a sweep of ID against VGS
#
# VT starts at a constant-current threshold and the square-law line is
# refitted over the overdrive window until VT settles.
proc winds::process::fit {sweep ratio} {
    variable window
    variable cutoff
    variable iterations
    set threshold ""
    foreach {gate current} $sweep {
        if {$current >= $cutoff * $ratio} {
            set threshold $gate
            break
        }
    }
    if {$threshold eq ""} {
        fail "the drain current never reaches [expr {$cutoff * $ratio}] A"
    }
    lassign $window low high
    for {set count 0} {$count < $iterations} {incr count} {
        set points {}
        foreach {gate current} $sweep {
            if {$gate >= $threshold + $low && $gate <= $threshold + $high} {
                lappend points [list $gate [expr {sqrt($current)}]]
            }
        }
        lassign [line $points] slope intercept
        if {$slope <= 0} {
            fail "sqrt(ID) does not rise with VGS"
        }
        set next [expr {-$intercept / $slope}]
        if {abs($next - $threshold) < 1e-4} {
            return [list k [expr {2.0 * $slope * $slope / $ratio}] vt $next]
        }
        set threshold $next
    }
    fail "VT did not settle in $iterations fits"
}

# Columns of an ngspice wrdata file
proc winds::process::columns {path count} {
    if {[catch {open $path} channel]} {
        fail "ngspice wrote no $path"
    }
    set values {}
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$number == 1 && ![string is double -strict [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] != $count} {
            close $channel
            fail "$path line $number has [llength $fields] columns, not $count"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [scan $field %g value] != 1} {
                close $channel
                fail "$path line $number holds '$field', not a number"
            }
            lappend values $value
        }
    }
    close $channel
    if {![llength $values]} {
        fail "$path holds no values"
    }
    return $values
}

# Run one deck in its folder
proc winds::process::simulate {folder deck} {
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel

    # ngspice reads the kit's .spiceinit from its working folder
    file copy -force [file join [kit] libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp >& ngspice.log << ""} message]
    cd $here
    if {$status} {
        fail "ngspice failed in $folder: $message"
    }
    # A figure may start with error, such as error_pct = 0.1, so a line starting
    # with a longer word is no error
    if {[catch {exec grep -i -E {^error([^_[:alnum:]]|$)|error:} [file join $folder ngspice.log]} found] == 0} {
        fail "ngspice reported an error in $folder: [lindex [split $found \n] 0]"
    }
}

# Deck header of one device at one corner
proc winds::process::header {corner type length} {
    variable width
    set model [expr {$type eq "nmos" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    return [join [list \
        "$model L=$length um, corner [dict get $corner name]" \
        ".lib cornerMOShv.lib mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        "Vd d 0 0" \
        "Vg g 0 0" \
        "Xdut d g 0 0 $model w=${width}u l=${length}u ng=1"] \n]
}

# K, VT, gate capacitance and channel-length factor of one device
proc winds::process::device {folder corner type length} {
    variable width
    variable drain
    variable probe
    set sign [expr {$type eq "nmos" ? 1 : -1}]
    set ratio [expr {$width / $length}]
    set header [header $corner $type $length]

    # Sweep VGS in saturation
    simulate [file join $folder sweep] [join [list $header \
        ".control" "set num_threads=1" "set wr_singlescale" \
        "alter Vd dc=[expr {$sign * $drain}]" \
        "dc Vg 0 [expr {$sign * 2.5}] [expr {$sign * 0.005}]" \
        "let id = abs(i(Vd))" "wrdata sweep.txt id" ".endc" ".end"] \n]
    set sweep {}
    foreach {gate current} [columns [file join $folder sweep sweep.txt] 2] {
        lappend sweep [expr {abs($gate)}] $current
    }
    set result [fit $sweep $ratio]

    # Gate capacitance and drain conductance at VT plus the probe overdrive
    set gate [expr {$sign * ([dict get $result vt] + $probe)}]
    simulate [file join $folder probe] [join [list $header \
        ".control" "set num_threads=1" "set wr_singlescale" \
        "alter Vg dc=$gate" "alter Vg ac=1" \
        "alter Vd dc=[expr {$sign * $drain}]" \
        "ac lin 1 1e6 1e6" \
        "let cgg = abs(imag(i(Vg))) / (2 * pi * 1e6)" \
        "set gatecap = \"\$&cgg\"" \
        "dc Vd [expr {$sign * 1.0}] [expr {$sign * 2.0}] [expr {$sign * 1.0}]" \
        "let id = abs(i(Vd))" \
        "let lambda = (id\[1\] - id\[0\]) / id\[0\]" \
        "echo \$gatecap \$&lambda > probe.txt" ".endc" ".end"] \n]
    lassign [columns [file join $folder probe probe.txt] 2] cgg lambda
    dict set result cgg [expr {$cgg / ($width * $length * 1e-12)}]
    dict set result lambda $lambda
    return $result
}

# Lengths that the own design uses, by device type
proc winds::process::lengths {} {
    variable root
    uplevel #0 [list source [file join $root winds sizing.tcl]]
    return [::winds::sizing::lengths [::winds::sizing::inputs]]
}

# Every corner, device type and length
proc winds::process::extract {run} {
    variable root
    set kit [kit]
    set models [file join $kit libs.tech ngspice models]
    set corners [corners [file join $root signoff opamp.limits.toml]]
    set lengths [lengths]
    file mkdir $run
    set typical [library [file join $models cornerCAP.lib] cap_typ cap_carea]
    set result [dict create]
    dict for {name corner} $corners {
        dict set corner name $name
        set entry [dict create process [dict get $corner process] temp [dict get $corner temp] \
            vdd [dict get $corner vdd] \
            cap [expr {[library [file join $models cornerCAP.lib] cap_[dict get $corner cap] cap_carea] / $typical}] \
            rsh [library [file join $models cornerRES.lib] res_[dict get $corner res] rsh_rppd]]
        foreach type {nmos pmos} {
            foreach length [dict get $lengths $type] {
                set folder [file join $run $name-$type-$length]
                puts "extract $name $type L=$length um"
                dict set entry $type $length [device $folder $corner $type $length]
            }
        }
        dict set result $name $entry
    }
    foreach type {nmos pmos} {
        dict set result mismatch $type [dict create \
            vt [library [file join $models sg13g2_moshv_mismatch.lib] "" sg13g2_hv_${type}_delvto_mm] \
            beta [library [file join $models sg13g2_moshv_mismatch.lib] "" sg13g2_hv_${type}_factuo_mm]]
    }
    return $result
}

# Process file that winds::sizing sources
proc winds::process::write {result path} {
    set lines [list \
        "# Process parameters of the hv devices" \
        "#" \
        "# Generated by tclsh tools/process_params.tcl from the kit's models. Do not edit." \
        "# k in A/V2, vt in V, cgg in F/m2, lambda in 1/V, lengths in um." \
        "" \
        "namespace eval ::winds::sizing {" \
        "    variable process {"]
    dict for {name entry} $result {
        lappend lines "        $name {"
        dict for {key value} $entry {
            if {$name eq "mismatch"} {
                set text {}
                dict for {parameter number} $value {
                    lappend text $parameter [format %.5g $number]
                }
                lappend lines "            $key {$text}"
            } elseif {$key in {nmos pmos}} {
                lappend lines "            $key {"
                dict for {length parameters} $value {
                    set text {}
                    dict for {parameter number} $parameters {
                        lappend text $parameter [format %.5g $number]
                    }
                    lappend lines "                $length {$text}"
                }
                lappend lines "            }"
            } else {
                lappend lines "            $key [expr {[string is double -strict $value] ? [format %.5g $value] : $value}]"
            }
        }
        lappend lines "        }"
    }
    lappend lines "    }" "}"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc winds::process::main {arguments} {
    variable root
    set options [dict create -run [file join $root build process] -out [file join $root winds process.tcl]]
    foreach {key value} $arguments {
        if {![dict exists $options $key] || $value eq ""} {
            fail "usage: tclsh tools/process_params.tcl ?-run DIR? ?-out FILE?"
        }
        dict set options $key $value
    }
    set start [clock milliseconds]
    set result [extract [dict get $options -run]]
    write $result [dict get $options -out]
    puts "process_params: wrote [dict get $options -out] in [expr {([clock milliseconds] - $start) / 1000.0}] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {winds::process::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
