# Count Magic's own DRC errors of the loaded cell

proc drc_count {} {
    select top cell
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    drc off
    return $errors
}
