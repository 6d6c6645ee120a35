# Build one layout cell in Magic

set root [pwd]
set cell $env(WINDS_CELL)
lappend auto_path $root
package require winds

# Draw
drc off
puts "build $cell: drawing"
load $cell -silent
if {[catch {source [file join $root cells $cell.tcl]} message]} {
    puts stderr "build $cell: $message\n$::errorInfo"
    exit 1
}

# Write the views and the matched nets
file mkdir [file join $root build mag] [file join $root build gds] [file join $root build matched]
set channel [open [file join $root build matched $cell.txt] w]
foreach pair $winds::layout::matched {
    puts $channel $pair
}
close $channel
select top cell
puts "build $cell: writing views"
cd [file join $root build mag]
save $cell
gds write [file join $root build gds $cell.gds]
cd $root
quit -noprompt
