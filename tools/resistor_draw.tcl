# Draw resistor sets in Magic

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require winds

proc quit_with {status message} {
    puts stderr "resistor_draw: $message"
    exit $status
}

# Read the sets, a dictionary of cell name and generator parameters
foreach name {WINDS_SETS WINDS_RUN} {
    if {![info exists ::env($name)]} {
        quit_with 1 "$name is not set"
    }
}
if {[catch {open $env(WINDS_SETS)} channel]} {
    quit_with 1 "cannot read $env(WINDS_SETS)"
}
set sets [read $channel]
close $channel
if {[catch {dict size $sets}] || [dict size $sets] == 0} {
    quit_with 1 "$env(WINDS_SETS) is not a dictionary of cell names and parameters"
}
set run [file normalize $env(WINDS_RUN)]
file mkdir [file join $run mag] [file join $run build gds]

drc off
dict for {name params} $sets {
    puts "resistor_draw: $name"
    load $name -silent
    if {[catch {winds::layout::resistor $params} drawn]} {
        quit_with 1 "$name: $drawn"
    }

    winds::layout::resistor_pins $params $drawn

    # Write the views and the designed values
    select top cell
    cd [file join $run mag]
    save $name
    gds write [file join $run build gds $name.gds]
    set channel [open [file join $run mag $name.values] w]
    puts $channel [dict remove $drawn terminals]
    close $channel
}
puts "resistor_draw: drew [dict size $sets] sets"
quit -noprompt
