# Draw ringed pairs and mirrors at every ring width, with Magic's DRC

lappend auto_path $env(WINDS_ROOT)
package require winds
source [file join $env(WINDS_ROOT) tests cases drc_count.tcl]
drc off

set shapes {
    ringed {fingers 4 rows 1}
    ringed {fingers 2 rows 2}
    ringed_mirror {fingers 4 ratio 1 rows 1}
    ringed_mirror {fingers 4 ratio 1 rows 2}
}

set count 0
for {set nm 320} {$nm <= 1000} {incr nm 5} {
    set width [format %.3f [expr {$nm / 1000.0}]]
    foreach type {sg13_hv_nmos sg13_hv_pmos} {
        foreach {generator extra} $shapes {
            incr count
            load sweep$count -silent
            set params [dict merge {w 1 l 0.5 margin 0.6} $extra [dict create type $type width $width]]
            if {$generator eq "ringed_mirror"} {
                dict set params nets {ref REF out OUT}
            }

            # Sources of the mirror lie on the bulk, so their tracks reach the ring
            if {[catch {winds::layout::$generator {*}$params} message]} {
                puts "failed $generator $params: $message"
                continue
            }

            puts "drew $generator $params: [drc_count] DRC errors"
        }
    }
}
puts "swept $count"
quit -noprompt
