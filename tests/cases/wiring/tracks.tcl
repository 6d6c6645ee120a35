# Two parallel Metal2 tracks

lassign $env(WINDS_TRACKS) length width space
drc off
load tracks -silent

# Draw each track with a port of its own net
box values 0um 0um ${length}um ${width}um
paint metal2
label TRACK_A c metal2
port make 1
set bottom [format %.3f [expr {$width + $space}]]
set top [format %.3f [expr {$bottom + $width}]]
box values 0um ${bottom}um ${length}um ${top}um
paint metal2
label TRACK_B c metal2
port make 2

# Extract the cell as sign-off does
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o tracks.spice
puts "tracks: $length um long, $width um wide, $space um apart"
quit -noprompt
