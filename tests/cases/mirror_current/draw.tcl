# Draw ringed mirrors with extra source tracks, with Magic's DRC

lappend auto_path $env(WINDS_ROOT)
package require winds
source [file join $env(WINDS_ROOT) tests cases drc_count.tcl]
source [file join $env(WINDS_ROOT) tests cases mirror_current probe.tcl]
drc off

set sets [list \
    probe [dict merge $probe [list current $probe_current]] \
    nmos_one_bulk {type sg13_hv_nmos w 20 l 0.5 fingers 2 ratio 8 rows 1 nets {ref REF out OUT} current 20} \
    nmos_two_bulk {type sg13_hv_nmos w 5 l 0.5 fingers 4 ratio 4 rows 2 nets {ref REF out OUT} current 100} \
    nmos_two_own {type sg13_hv_nmos w 5 l 0.5 fingers 4 ratio 4 rows 2 nets {ref REF out OUT s SRC} current 50} \
    pmos_one_bulk {type sg13_hv_pmos w 20 l 0.5 fingers 2 ratio 8 rows 1 nets {ref REF out OUT} current 20} \
    pmos_two_bulk {type sg13_hv_pmos w 20 l 0.5 fingers 4 ratio 8 rows 2 nets {ref REF out OUT} current 100}]

set count 0
foreach {name params} $sets {
    incr count
    load current$count -silent
    if {[catch {winds::layout::ringed_mirror {*}$params} drawn]} {
        puts "failed $name: $drawn"
        continue
    }
    set mirror [dict get $drawn mirror]
    set s [expr {[dict exists $params nets s] ? [dict get $params nets s] : [expr {[dict get $params type] eq "sg13_hv_pmos" ? "VDD" : "VSS"}]}]
    set tracks [llength [winds::layout::findall [dict get $mirror terminals] $s m2]]
    puts "drew $name: [dict get $params rows] rows [dict get $mirror sources] sources $tracks tracks [drc_count] DRC errors"
}
puts "swept $count"
quit -noprompt
