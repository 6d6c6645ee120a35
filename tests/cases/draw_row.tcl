# Draw a row and a ring, then extract them

lappend auto_path $env(WINDS_ROOT)
package require winds
drc off
load draw_row -silent

set nets {A {d OUTA g GA s VSS} B {d OUTB g GB s VSS}}
set row [winds::layout::row type sg13_hv_nmos w 1.5 l 0.5 pattern DAABBBBAAD nets $nets dummy VSS]
foreach term [dict get $row terminals] {
    puts "terminal $term"
}
puts "positions [dict get $row positions]"
set ring [winds::layout::guardring type sg13_hv_nmos net SUB \
    box [winds::layout::grow [dict get $row bbox] 0.6] \
    taps [winds::layout::findall [dict get $row terminals] VSS m1]]
winds::layout::pin SUB m1 [winds::layout::find [dict get $ring terminals] SUB m1]
foreach term [dict get $row terminals] {
    lassign $term net layer rect
    if {$layer eq "m2"} {
        winds::layout::pin $net m2 $rect
    }
}

select top cell
extract all
ext2spice lvs
ext2spice -o draw_row.spice
quit -noprompt
