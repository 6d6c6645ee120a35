# Magic runner of the tests

set magic_root [file dirname [file dirname [file normalize [info script]]]]

# Run a Magic script in a folder with the kit's startup file, and return its log
proc magic_run {script work} {
    global env magic_root
    set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    if {![file readable $magicrc]} {
        error "the kit's Magic startup file $magicrc is missing"
    }
    set env(PDK) ihp-sg13g2
    set env(WINDS_ROOT) $magic_root
    set name [string range $script [string length $magic_root/] end]
    puts "magic: drawing $name"
    set start [clock seconds]
    set here [pwd]
    cd $work
    catch {exec magic -dnull -noconsole -rcfile $magicrc $script </dev/null 2>@1} log
    cd $here
    puts "magic: $name ran in [expr {[clock seconds] - $start}] s"
    return $log
}
