# Draw ringed sets for the latch-up plan test, one GDS each

lappend auto_path $env(WINDS_ROOT)
package require winds
source [file join $env(WINDS_ROOT) tests cases drc_count.tcl]
drc off

set sets {
    pair_b ringed {type sg13_hv_nmos w 16.03 l 6.77 fingers 6 rows 2 dummies 1 width 1.5 margin 4.865}
    mirror_m ringed_mirror {type sg13_hv_nmos w 11.655 l 6.24 fingers 4 ratio 3 rows 2 dummies 3
        nets {ref M_REF out M_OUT s M_S} margin 6.915 width 0.695}
    pair_one_row ringed {type sg13_hv_nmos w 20 l 1 fingers 64 rows 1 margin 3}
    pair_pmos ringed {type sg13_hv_pmos w 30 l 1 fingers 64 rows 2 margin 2}
    pair_short ringed {type sg13_hv_nmos w 50 l 1 fingers 8 rows 1}
    mirror_one_row ringed_mirror {type sg13_hv_nmos w 30 l 1 fingers 16 ratio 8 rows 1 margin 1
        nets {ref REF out OUT}}
    pair_limit ringed {type sg13_hv_nmos w 35.61 l 1 fingers 64 rows 2 margin 0.6}
}

foreach {name generator params} $sets {
    load $name -silent
    if {[catch {
        set plan [winds::layout::${generator}_plan $params]
        winds::layout::$generator $params
    } message]} {
        puts "failed $name: $message"
        continue
    }
    select top cell
    gds write $name.gds
    puts "planned $name [dict get $plan reach], [drc_count] DRC errors"
}
puts "sets done"
quit -noprompt
