# Draw capacitor arrays over unit sizes and groups, with Magic's DRC

lappend auto_path $env(WINDS_ROOT)
package require winds
source [file join $env(WINDS_ROOT) tests cases drc_count.tcl]
drc off

set sizes {
    {1.14 1.145} {1.145 1.14} {1.64 1.64} {1.995 3.0} {2.0 2.0}
    {5.005 7.5} {10 10} {30 1.2} {75 1.14}
}
set sets {
    {groups {A 1 B 4}}
    {groups {A 2 B 2}}
    {groups {A 1 B 2 C 2 D 4}}
    {groups {A 3}}
    {groups {A 4 B 8} rows 2}
}

set count 0
foreach size $sizes {
    lassign $size w l
    foreach extra $sets {
        incr count
        load array$count -silent
        set params [dict merge [dict create w $w l $l] $extra]
        if {[catch {winds::layout::caparray {*}$params} result]} {
            puts "failed $params: $result"
            continue
        }

        puts "drew $params [dict get $result pattern]: [drc_count] DRC errors"
    }
}
puts "swept $count"

# Control: two units 0.5 um apart, below MIM.b, must show errors
load control -silent
foreach x1 {0 10.5} {
    box values ${x1}um 0um [expr {$x1 + 10}]um 10um
    paint mimcc
    box values [expr {$x1 - 0.6}]um -0.6um [expr {$x1 + 10.6}]um 10.6um
    paint m5
}
puts "control: [drc_count] DRC errors"
quit -noprompt
