# Draw a row in its guard ring, then cut the ring or drop a side's contacts

lappend auto_path $env(WINDS_ROOT)
package require winds
drc off
load ring_closed -silent

# Draw the row and the ring
set nets {A {d OUTA g GA s VSS} B {d OUTB g GB s VSS}}
set row [winds::layout::row type sg13_hv_nmos w 1.5 l 0.5 pattern DAABBBBAAD nets $nets dummy VSS]
set ring [winds::layout::guardring type sg13_hv_nmos net SUB \
    box [winds::layout::grow [dict get $row bbox] 0.6] \
    taps [winds::layout::findall [dict get $row terminals] VSS m1]]
puts "ring [dict get $ring ring]"
puts "inner [dict get $ring inner]"
save ring_closed

# Erase a 5 nm slot across the top side in every layer
lassign [dict get $ring ring] x1 y1 x2 y2
lassign [dict get $ring inner] - - - top
set middle [expr {round(($x1 + $x2) * 100.0) / 200.0}]
set slot [list $middle $top [expr {$middle + 0.005}] $y2]
puts "slot $slot"
box values [lindex $slot 0]um [lindex $slot 1]um [lindex $slot 2]um [lindex $slot 3]um
erase
save ring_cut

# Reload the closed ring and replace the contacts of its left side with diffusion under Metal1
load ring_closed -silent
lassign [dict get $ring inner] left bottom - top
box values ${x1}um ${bottom}um ${left}um ${top}um
erase hvpsubdiffcont
paint hvpsubdiff
paint metal1
save ring_no_left_contact
quit -noprompt
