# WINDS xschem setup

# Stop without the kit
foreach winds_name {PDK_ROOT PDK} {
    if {![info exists env($winds_name)] || $env($winds_name) eq {}} {
        puts stderr "xschemrc: $winds_name is not set; export PDK_ROOT and PDK=ihp-sg13g2"
        exit 1
    }
}
set winds_kit [file join $env(PDK_ROOT) $env(PDK) libs.tech xschem]
if {![file isdirectory [file join $winds_kit sg13g2_pr]]} {
    puts stderr "xschemrc: no $winds_kit/sg13g2_pr: PDK_ROOT or PDK is wrong (PDK=$env(PDK), it must be ihp-sg13g2)"
    exit 1
}

# Symbol search path
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
append XSCHEM_LIBRARY_PATH :$winds_kit
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
unset winds_name winds_kit
