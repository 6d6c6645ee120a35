# WINDS package index
package ifneeded winds 0.1 [list source [file join $dir winds.tcl]]
