# Pending history check tests
package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools pending_history.tcl]
set scratch [file join $root build tmp pending_history]

# Run git as CI does, with no home and no system configuration
set env(HOME) ""
set env(GIT_CONFIG_NOSYSTEM) 1

# Run git in a test repository
proc runGit {dir args} {
    exec git -C $dir -c user.name=winds -c user.email=winds@localhost \
        -c init.defaultBranch=main -c commit.gpgsign=false {*}$args 2>@1
}

# Write a file of a test repository
proc writeFile {dir path text} {
    set path [file join $dir $path]
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

# Write one version of the pending list
proc writePending {dir text} {
    writeFile $dir signoff/pending $text
}

# Commit one version of the pending list and any other files
proc commitPending {dir text message {files {}}} {
    writePending $dir $text
    dict for {path content} $files {
        writeFile $dir $path $content
    }
    runGit $dir add -A
    runGit $dir commit -q -m $message
}

# Build a repository that commits each version in turn
proc makeRepo {name args} {
    set pairs {}
    foreach text $args {
        lappend pairs $text {}
    }
    return [makeRepoFiles $name {*}$pairs]
}

# Build a repository from pairs of a pending list and the files that change with it
proc makeRepoFiles {name args} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir $dir
    runGit $dir init -q
    set number 0
    foreach {text files} $args {
        commitPending $dir $text "Version [incr number] of the pending list" $files
    }
    puts "  $name: commits $number"
    return $dir
}

# Write sign-off tables of one kind
proc tables {kind args} {
    set text "# Test block\n\n\[\[corner\]\]\nname = \"tt\"\ntemp = 27\n"
    foreach name $args {
        append text "\n\[\[$kind\]\]\nname = \"$name\"\nmin = 1\n"
    }
    return $text
}

# Run the check and return its exit status and output
proc runCheck {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    puts "  check: [lindex [split $output \n] end]"
    return "$status $output"
}

# Sample rows
set rowA "a:first    the first item is not met yet\n"
set rowB "b:second   the second item is not met yet\n"
set rowTool "c:tool     tool: the checker cannot measure this yet\n"
set rowToolA "a:first    tool: the checker cannot measure this yet\n"
set rowSpec "opamp:spec:*           the op-amp is not built yet\n"
set rowGain "opamp:spec:dc_gain*    the op-amp is not built yet\n"
set rowGbwAll "opamp:spec:gbw*        the op-amp and its trim calibration are not built yet\n"
set rowGbw "opamp:spec:gbw         the gain-bandwidth at the slow corner is not met yet\n"
set rowMissAll "winds:miss:*           an own test case that fails, kept in and listed with its reason\n"
set rowMissCase "winds:miss:some_case   the case fails until its bench is written\n"
set rowMismatchAll "opamp:spec:gbw_mismatch*   the rows over calibrated mismatch samples are new and not met yet\n"
set rowMismatch "opamp:spec:gbw_mismatch    the GBW over calibrated mismatch samples is not met yet\n"
set rowFaults "opamp:faults:*         a planted fault that the checks do not catch yet\n"

# Sample sign-off files
set limitsGbw [list signoff/opamp.limits.toml [tables spec dc_gain gbw]]
set limitsMismatch [list signoff/opamp.limits.toml [tables spec dc_gain gbw gbw_mismatch]]
set configFaults [list signoff/opamp.toml [tables fault m6_shrink trim_reversed]]
set configNewFault [list signoff/opamp.toml [tables fault m6_shrink trim_reversed stage2_short]]

# Removals and re-adds
tcltest::test history-readded {a row re-added in the newest commit fails} -setup {
    set dir [makeRepo readded $rowA$rowB $rowB $rowA$rowB]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL a:first was removed in commit * and is back in commit *}

tcltest::test history-standing {a re-add still in the current file fails however old it is} -setup {
    set dir [makeRepo standing $rowA$rowB $rowB $rowA$rowB $rowA$rowB$rowTool]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL a:first was removed in commit * and is back in commit *problems in the current file: 1}

tcltest::test history-mended {a re-add removed again by a later commit passes} -setup {
    set dir [makeRepo mended $rowA$rowB $rowB $rowA$rowB $rowB]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {0 *mended: a:first was removed in commit * and came back in commit *, but left again in commit *PASS, versions 4, removed rows 1, none back}

tcltest::test history-dropped {a removed row that stays out passes} -setup {
    set dir [makeRepo dropped "# open items\n\n$rowA$rowB" $rowB]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {0 *pending history: PASS, versions 2, removed rows 1, none back}

tcltest::test history-worktree {a removed row back in the working tree fails} -setup {
    set dir [makeRepo worktree $rowA$rowB $rowB]
    writePending $dir $rowA$rowB
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *a:first was removed in commit * and is back in the working tree*}

tcltest::test history-worktree-mended {a re-add taken out again in the working tree passes} -setup {
    set dir [makeRepo worktree_mended $rowA$rowB $rowB $rowA$rowB]
    writePending $dir $rowB
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {0 *mended: a:first * but left again in the working tree*PASS*}

tcltest::test history-firstparent {a removal and re-add on a merged side branch is not on the first-parent line} -setup {
    set dir [makeRepo firstparent $rowA$rowB]
    runGit $dir switch -q -c side
    commitPending $dir $rowB "Drop the first item on the side"
    commitPending $dir $rowA$rowB "Bring the first item back on the side"
    runGit $dir switch -q main
    runGit $dir merge -q --no-ff -m "Merge the side branch" side
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {0 *commits on the first-parent line of HEAD: 2*PASS, versions 1, removed rows 0, none back}

# Tool rows
tcltest::test history-tool {a tool row may come and go} -setup {
    set dir [makeRepo tool $rowB$rowTool $rowB $rowB$rowTool]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {0 *PASS, versions 3, removed rows 0, none back}

tcltest::test history-relabel {a removed row back as a tool row fails} -setup {
    set dir [makeRepo relabel $rowA$rowB $rowB $rowToolA$rowB]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *a:first was removed in commit * and is back in commit *}

# Wildcards and narrowing
tcltest::test history-wildcard {a key under a removed wildcard row fails} -setup {
    set dir [makeRepoFiles wildcard $rowSpec$rowB $limitsGbw $rowB {} $rowB$rowGain {}]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:spec:dc_gain\* falls under opamp:spec:\*, removed in commit *, and is back in commit *}

tcltest::test history-wildcard-other {a key outside a removed wildcard row passes} -setup {
    set dir [makeRepo wildcard_other $rowSpec$rowB $rowB "${rowB}opamp:faults:*  a planted fault that the checks do not catch yet\n"]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {0 *PASS, versions 3, removed rows 1, none back}

tcltest::test history-narrowing {a row narrowed in one commit passes} -setup {
    set dir [makeRepo narrowing $rowGbwAll$rowB $rowGbw$rowB]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {0 *PASS, versions 2, removed rows 1, none back}

tcltest::test history-narrowing-late {a narrower row added a commit after the wide one left fails} -setup {
    set dir [makeRepoFiles narrowing_late $rowGbwAll$rowB $limitsGbw $rowB {} $rowGbw$rowB {}]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:spec:gbw falls under opamp:spec:gbw\*, removed in commit *}

tcltest::test history-rewiden {the wide row back after a narrowing fails} -setup {
    set dir [makeRepo rewiden $rowGbwAll$rowB $rowGbw$rowB $rowGbw$rowGbwAll$rowB]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:spec:gbw\* was removed in commit * and is back in commit *}

tcltest::test history-rewiden-other {another key of the narrowed row fails} -setup {
    set dir [makeRepoFiles rewiden_other $rowSpec$rowB $limitsGbw $rowGbwAll$rowB {} $rowGbwAll$rowGain$rowB {}]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:spec:dc_gain\* falls under opamp:spec:\*, removed in commit *}

# Rows and faults of the removal
tcltest::test history-spec-new {a row added to the limits after the wildcard left passes, wide and narrowed} -setup {
    set dir [makeRepoFiles spec_new $rowGbwAll$rowB $limitsGbw $rowB {} \
        $rowB$rowMismatchAll $limitsMismatch $rowB$rowMismatch {}]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {0 *spec names in signoff/opamp.limits.toml in commit *: 2*outside: opamp:spec:gbw_mismatch\* in commit * names nothing that opamp:spec:gbw\* covered*outside: opamp:spec:gbw_mismatch in commit *PASS, versions 4, removed rows 2, none back}

tcltest::test history-spec-back {a row of the limits at the removal that is listed again fails} -setup {
    set dir [makeRepoFiles spec_back $rowGbwAll$rowB $limitsGbw $rowB {} $rowB$rowGbw $limitsMismatch]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:spec:gbw falls under opamp:spec:gbw\*, removed in commit *, and is back in commit *}

tcltest::test history-spec-suffix {an item with a suffix counts as its row} -setup {
    set dir [makeRepoFiles spec_suffix $rowGbwAll$rowB $limitsGbw $rowB {} \
        "${rowB}opamp:spec:gbw/schematic   the schematic is not met yet\n" {}]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:spec:gbw/schematic falls under opamp:spec:gbw\*, removed in commit *}

tcltest::test history-spec-suffix-new {an item of a new row with a suffix passes} -setup {
    set dir [makeRepoFiles spec_suffix_new $rowGbwAll$rowB $limitsGbw $rowB {} \
        "${rowB}opamp:spec:gbw_mismatch/schematic   the schematic is not met yet\n" $limitsMismatch]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {0 *outside: opamp:spec:gbw_mismatch/schematic *PASS, versions 3, removed rows 1, none back}

tcltest::test history-spec-before {a row added to the limits before the wildcard left fails} -setup {
    set dir [makeRepoFiles spec_before $rowGbwAll$rowB $limitsGbw $rowGbwAll$rowB$rowTool $limitsMismatch \
        $rowB {} $rowB$rowMismatch {}]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:spec:gbw_mismatch falls under opamp:spec:gbw\*, removed in commit *}

tcltest::test history-spec-removal {a row dropped from the limits after the removal still counts} -setup {
    set dir [makeRepoFiles spec_removal $rowGbwAll$rowB $limitsMismatch $rowB {} $rowB$rowMismatch $limitsGbw]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:spec:gbw_mismatch falls under opamp:spec:gbw\*, removed in commit *}

tcltest::test history-spec-config {a row of the configuration's own spec tables counts} -setup {
    set dir [makeRepoFiles spec_config $rowGbwAll$rowB \
        [concat $limitsGbw signoff/opamp.toml [list [tables spec gbw_mismatch]]] $rowB {} $rowB$rowMismatch {}]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *spec names in signoff/opamp.toml in commit *: 1*FAIL opamp:spec:gbw_mismatch falls under opamp:spec:gbw\*, removed in commit *}

tcltest::test history-spec-corner {a corner or fault of the row's name is no row} -setup {
    set text "[tables spec gbw]\n\[\[corner\]\]\nname = \"gbw_mismatch\"\n"
    set files [list signoff/opamp.limits.toml $text signoff/opamp.toml [tables fault gbw_mismatch]]
    set dir [makeRepoFiles spec_corner $rowGbwAll$rowB $files $rowB {} $rowB$rowMismatch {}]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {0 *outside: opamp:spec:gbw_mismatch *PASS, versions 3, removed rows 1, none back}

tcltest::test history-spec-wider {a wildcard key that names an old row fails} -setup {
    set dir [makeRepoFiles spec_wider $rowSpec$rowB $limitsGbw $rowB {} \
        "${rowB}opamp:spec:gb*   the GBW rows are not met yet\n" $limitsMismatch]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:spec:gb\* falls under opamp:spec:\*, removed in commit *}

tcltest::test history-fault-new {a fault added after opamp:faults:* left passes} -setup {
    set dir [makeRepoFiles fault_new $rowFaults$rowB $configFaults $rowB {} \
        "${rowB}opamp:faults:stage2_short   the short is not caught yet\n" $configNewFault]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {0 *fault names in signoff/opamp.toml in commit *: 2*outside: opamp:faults:stage2_short *PASS, versions 3, removed rows 1, none back}

tcltest::test history-fault-back {a fault that existed when opamp:faults:* left fails} -setup {
    set dir [makeRepoFiles fault_back $rowFaults$rowB $configFaults $rowB {} \
        "${rowB}opamp:faults:trim_reversed   the reversed trim is not caught yet\n" $configNewFault]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:faults:trim_reversed falls under opamp:faults:\*, removed in commit *}

tcltest::test history-fault-spec {a spec row of a fault's name is no fault} -setup {
    set files [list signoff/opamp.toml [tables fault m6_shrink] signoff/opamp.limits.toml [tables spec stage2_short]]
    set dir [makeRepoFiles fault_spec $rowFaults$rowB $files $rowB {} \
        "${rowB}opamp:faults:stage2_short   the short is not caught yet\n" {}]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {0 *outside: opamp:faults:stage2_short *PASS, versions 3, removed rows 1, none back}

# Order of several removed wildcards
tcltest::test history-order-covering-last {a key outside one removed wildcard and under a later one fails} -setup {
    set dir [makeRepoFiles order_covering_last $rowSpec$rowGbwAll$rowB $limitsGbw $rowSpec$rowB {} \
        $rowB $limitsMismatch $rowB$rowMismatch {}]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *outside: opamp:spec:gbw_mismatch * opamp:spec:gbw\* *FAIL opamp:spec:gbw_mismatch falls under opamp:spec:\*, removed in commit *}

tcltest::test history-order-covering-first {a key under one removed wildcard and outside a later one fails} -setup {
    set dir [makeRepoFiles order_covering_first $rowSpec$rowGbwAll$rowB $limitsMismatch $rowGbwAll$rowB {} \
        $rowB $limitsGbw $rowB$rowMismatch {}]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:spec:gbw_mismatch falls under opamp:spec:\*, removed in commit *}

tcltest::test history-order-unread-first {a missing limits file fails before a wildcard that leaves the key outside} -setup {
    set dir [makeRepoFiles order_unread_first $rowSpec$rowGbwAll$rowB {} $rowGbwAll$rowB {} \
        $rowB $limitsGbw $rowB$rowMismatch {}]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:spec:gbw_mismatch, listed in commit *, falls under opamp:spec:\*, removed in commit *, but signoff/opamp.limits.toml in commit * is missing*problems in the current file: 1}

tcltest::test history-order-unread-last {a missing limits file fails after a wildcard that leaves the key outside} -setup {
    set dir [makeRepoFiles order_unread_last $rowSpec$rowGbwAll$rowB $limitsGbw $rowSpec$rowB {}]
    runGit $dir rm -q signoff/opamp.limits.toml
    commitPending $dir $rowB "Drop the limits with the last wildcard"
    commitPending $dir $rowB$rowMismatch "Bring the limits back" $limitsMismatch
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *outside: opamp:spec:gbw_mismatch * opamp:spec:gbw\* *FAIL opamp:spec:gbw_mismatch, listed in commit *, falls under opamp:spec:\*, removed in commit *, but signoff/opamp.limits.toml in commit * is missing*}

# Sign-off files the check cannot read
tcltest::test history-spec-nolimits {a limits file missing at the removal fails} -setup {
    set dir [makeRepoFiles spec_nolimits $rowGbwAll$rowB {} $rowB {} $rowB$rowMismatchAll $limitsMismatch]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:spec:gbw_mismatch\*, listed in commit *, falls under opamp:spec:gbw\*, removed in commit *, but signoff/opamp.limits.toml in commit * is missing*}

tcltest::test history-fault-noconfig {a configuration missing at the removal fails} -setup {
    set dir [makeRepoFiles fault_noconfig $rowFaults$rowB $limitsGbw $rowB {} \
        "${rowB}opamp:faults:stage2_short   the short is not caught yet\n" $configNewFault]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:faults:stage2_short, listed in commit *, falls under opamp:faults:\*, removed in commit *, but signoff/opamp.toml in commit * is missing*}

tcltest::test history-spec-notfile {a limits path that is a folder at the removal fails} -setup {
    set dir [makeRepoFiles spec_notfile $rowGbwAll$rowB [list signoff/opamp.limits.toml/rows [tables spec gbw]] \
        $rowB {} $rowB$rowMismatch {}]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:spec:gbw_mismatch, * but signoff/opamp.limits.toml in commit * is not a file: *}

tcltest::test history-spec-noname {a spec table without a name at the removal fails} -setup {
    set text "[tables spec gbw]\n\[\[spec\]\]\nfigure = \"loop.gbw_mismatch_mhz\"\n\n\[\[corner\]\]\nname = \"ss_hot\"\n"
    set dir [makeRepoFiles spec_noname $rowGbwAll$rowB [list signoff/opamp.limits.toml $text] \
        $rowB {} $rowB$rowMismatch $limitsMismatch]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:spec:gbw_mismatch, * but signoff/opamp.limits.toml in commit * is garbled: the \[\[spec\]\] table of line 11 has no name*}

tcltest::test history-spec-noname-last {a spec table without a name at the end of the file fails} -setup {
    set text "[tables spec gbw]\n\[\[spec\]\]\nfigure = \"loop.gbw_mismatch_mhz\"\n"
    set dir [makeRepoFiles spec_noname_last $rowGbwAll$rowB [list signoff/opamp.limits.toml $text] \
        $rowB {} $rowB$rowMismatch $limitsMismatch]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:spec:gbw_mismatch, * is garbled: the \[\[spec\]\] table of line 11 has no name*}

tcltest::test history-spec-unquoted {a spec name that is not a quoted string at the removal fails} -setup {
    set text [string map {{"gbw"} gbw} [tables spec dc_gain gbw]]
    set dir [makeRepoFiles spec_unquoted $rowGbwAll$rowB [list signoff/opamp.limits.toml $text] \
        $rowB {} $rowB$rowMismatch $limitsMismatch]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:spec:gbw_mismatch, * is garbled: line 12 gives name = gbw, which is not a quoted name*}

tcltest::test history-spec-empty {an empty spec name at the removal fails} -setup {
    set text [string map {{"gbw"} {""}} [tables spec gbw]]
    set dir [makeRepoFiles spec_empty $rowGbwAll$rowB [list signoff/opamp.limits.toml $text] \
        $rowB {} $rowB$rowMismatch $limitsMismatch]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:spec:gbw_mismatch, * is garbled: line 8 gives name = "", which is not a quoted name*}

tcltest::test history-spec-named-twice {a spec table named twice at the removal fails} -setup {
    set text [string map {{name = "gbw"} "name = \"gbw\"\nname = \"gbw2\""} [tables spec gbw]]
    set dir [makeRepoFiles spec_named_twice $rowGbwAll$rowB [list signoff/opamp.limits.toml $text] \
        $rowB {} $rowB$rowMismatch $limitsMismatch]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:spec:gbw_mismatch, * is garbled: the \[\[spec\]\] table of line 7 is named twice*}

tcltest::test history-spec-row-twice {a spec row given twice at the removal fails} -setup {
    set dir [makeRepoFiles spec_row_twice $rowGbwAll$rowB [list signoff/opamp.limits.toml [tables spec gbw dc_gain gbw]] \
        $rowB {} $rowB$rowMismatch $limitsMismatch]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:spec:gbw_mismatch, * is garbled: line 16 names gbw a second time*}

tcltest::test history-spec-config-garbled {garbled spec tables in the configuration at the removal fail} -setup {
    set files [concat $limitsGbw signoff/opamp.toml [list "\[\[spec\]\]\nname = gbw_mismatch\n"]]
    set dir [makeRepoFiles spec_config_garbled $rowGbwAll$rowB $files $rowB {} $rowB$rowMismatch {}]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:spec:gbw_mismatch, * but signoff/opamp.toml in commit * is garbled: line 2 gives name = gbw_mismatch, *}

tcltest::test history-fault-garbled {a fault table without a name at the removal fails} -setup {
    set text "[tables fault m6_shrink]\n\[\[fault\]\]\npatch = \"tests/faults/stage2_short.patch\"\n"
    set dir [makeRepoFiles fault_garbled $rowFaults$rowB [list signoff/opamp.toml $text] $rowB {} \
        "${rowB}opamp:faults:stage2_short   the short is not caught yet\n" $configNewFault]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:faults:stage2_short, * but signoff/opamp.toml in commit * is garbled: the \[\[fault\]\] table of line 11 has no name*}

tcltest::test history-spec-garbled-later {limits garbled only after the removal are not read} -setup {
    set dir [makeRepoFiles spec_garbled_later $rowGbwAll$rowB $limitsGbw $rowB {} \
        $rowB$rowMismatch [list signoff/opamp.limits.toml "\[\[spec\]\]\nname = gbw\n"]]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {0 *outside: opamp:spec:gbw_mismatch *PASS, versions 3, removed rows 1, none back}

tcltest::test history-spec-unrelated {a missing limits file is not read for a key under no removed wildcard} -setup {
    set dir [makeRepoFiles spec_unrelated "primitives:spec:cap_ratio*   the array is not built yet\n$rowB" {} \
        $rowB {} $rowB$rowMismatchAll {}]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {0 *PASS, versions 3, removed rows 1, none back}

tcltest::test history-unread-mended {a key under an unreadable removal that leaves again passes} -setup {
    set dir [makeRepoFiles unread_mended $rowGbwAll$rowB {} $rowB {} $rowB$rowMismatch {} $rowB {}]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {0 *mended: opamp:spec:gbw_mismatch, listed in commit *, falls under opamp:spec:gbw\*, * is missing, and left again in commit *PASS, versions 4, removed rows 2, none back}

# Other groups keep the wide rule
tcltest::test history-cell-wide {a cell under a removed winds:cell:* fails with no file read} -setup {
    set dir [makeRepo cell_wide "winds:cell:*   no cell is built yet\n$rowB" $rowB \
        "${rowB}winds:cell:winds_new   the new cell is not built yet\n"]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL winds:cell:winds_new falls under winds:cell:\*, removed in commit *}

tcltest::test history-drc-wide {a check under a removed NAME:drc:* fails whatever the files hold} -setup {
    set dir [makeRepoFiles drc_wide "opamp:drc:*   the layout is not drawn yet\n$rowB" [concat $limitsGbw $configFaults] \
        $rowB {} "${rowB}opamp:drc:m1_space   the new rule is not met yet\n" {}]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:drc:m1_space falls under opamp:drc:\*, removed in commit *}

tcltest::test history-name-wide {a spec key with a wildcard name keeps the wide rule} -setup {
    set dir [makeRepoFiles name_wide "*:spec:gbw*   no GBW row is met yet\n$rowB" $limitsGbw \
        $rowB {} "${rowB}*:spec:gbw_mismatch   the new rows are not met yet\n" {}]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL \*:spec:gbw_mismatch falls under \*:spec:gbw\*, removed in commit *}

# Test case misses
tcltest::test history-miss-open {a miss listed after winds:miss:* left passes} -setup {
    set dir [makeRepo miss_open $rowMissAll$rowB $rowB $rowB$rowMissCase]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {0 *PASS, versions 3, removed rows 1, none back}

tcltest::test history-miss-back {a removed miss that is listed again fails} -setup {
    set dir [makeRepo miss_back $rowB$rowMissCase $rowB $rowB$rowMissCase]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL winds:miss:some_case was removed in commit * and is back in commit *}

tcltest::test history-miss-all-back {winds:miss:* listed again fails} -setup {
    set dir [makeRepo miss_all_back $rowMissAll$rowB $rowB $rowB$rowMissAll]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL winds:miss:\* was removed in commit * and is back in commit *}

# Garbled and doubled lines
tcltest::test history-noreason {a key with no reason in the current file fails} -setup {
    set dir [makeRepo noreason $rowA "${rowA}b:second\n"]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL commit * line 2 is garbled: 'b:second'*}

tcltest::test history-nocolon {a key with no colon in the current file fails} -setup {
    set dir [makeRepo nocolon "second  the item has no group\n"]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL commit * line 1 is garbled: 'second  the item has no group'*}

tcltest::test history-badchar {a key with a character outside the set fails} -setup {
    set dir [makeRepo badchar "a:fir?st   the item has a question mark\n"]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL commit * line 1 is garbled: 'a:fir?st *}

tcltest::test history-worktree-garbled {a garbled line in the working tree fails} -setup {
    set dir [makeRepo worktree_garbled $rowA$rowB]
    writePending $dir "${rowA}b:second\n"
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL the working tree line 2 is garbled: 'b:second'*}

tcltest::test history-old-garbled {a garbled line in an old commit is noted and passes} -setup {
    set dir [makeRepo old_garbled "${rowA}b:second\n" $rowA$rowB]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {0 *note: commit * line 2 is garbled: 'b:second'*PASS, versions 2, removed rows 0, none back}

tcltest::test history-old-garbled-rest {the readable rows of a garbled old commit still count} -setup {
    set dir [makeRepo old_garbled_rest "${rowA}b:second\n" $rowB $rowA$rowB]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *note: commit * line 2 is garbled*FAIL a:first was removed in commit * and is back in commit *}

tcltest::test history-twice {a key listed twice in the current file fails} -setup {
    set dir [makeRepo twice $rowA$rowB$rowA]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL commit * line 3 lists a:first a second time*}

tcltest::test history-old-twice {a key listed twice in an old commit is noted and passes} -setup {
    set dir [makeRepo old_twice $rowA$rowB$rowA $rowA$rowB]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {0 *note: commit * line 3 lists a:first a second time*PASS, versions 2, removed rows 0, none back}

# Repositories the check cannot read
tcltest::test history-nofile {a repository without the list fails} -setup {
    set dir [makeRepo nofile]
    set channel [open [file join $dir notes.txt] w]
    puts $channel "no pending list here"
    close $channel
    runGit $dir add notes.txt
    runGit $dir commit -q -m "Notes only"
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL no signoff/pending in the working tree of *}

tcltest::test history-nohead {a list that was never committed fails} -setup {
    set dir [makeRepo nohead]
    runGit $dir commit -q --allow-empty -m "Empty start"
    writePending $dir $rowA
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL no signoff/pending in HEAD of *}

tcltest::test history-nocommit {a repository with no commit fails} -setup {
    set dir [makeRepo nocommit]
    writePending $dir $rowA
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL git rev-list failed: *could not run}

tcltest::test history-norepo {a directory outside git fails} -setup {
    set dir [file join $scratch norepo]
    file delete -force $dir
    writePending $dir $rowA
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *not a git repository*}

tcltest::test history-nodir {a missing directory fails} -body {
    runCheck -repo [file join $scratch nodir]
} -match glob -result {1 *FAIL git rev-parse failed: *could not run}

tcltest::test history-shallow {a shallow clone fails} -setup {
    set source [makeRepo shallow_source $rowA$rowB $rowB]
    set dir [file join $scratch shallow]
    file delete -force $dir
    exec git -c protocol.file.allow=always clone -q --depth 1 file://$source $dir 2>@1
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir $source
} -match glob -result {1 *FAIL * is a shallow clone*}

tcltest::test history-nogit {a machine without git fails} -setup {
    set dir [makeRepo nogit $rowA]
    set path $env(PATH)
    set env(PATH) [file join $scratch nogit_bin]
    file mkdir $env(PATH)
} -body {
    runCheck -repo $dir
} -cleanup {
    set env(PATH) $path
    file delete -force $dir [file join $scratch nogit_bin]
} -match glob -result {1 *FAIL git rev-parse failed: couldn't execute "git"*could not run}

tcltest::test history-gitdir {a GIT_DIR from the caller does not steer the check} -setup {
    set other [makeRepo gitdir_other $rowA$rowB $rowB $rowA$rowB]
    set dir [makeRepo gitdir $rowA$rowB]
    set env(GIT_DIR) [file join $other .git]
} -body {
    runCheck -repo $dir
} -cleanup {
    unset env(GIT_DIR)
    file delete -force $dir $other
} -match glob -result {0 *PASS, versions 1, removed rows 0, none back}

# Options
tcltest::test history-usage {an unknown option is a usage error} -body {
    runCheck -depth 3
} -match glob -result {2 usage: *}

tcltest::test history-usage-odd {an option without a value is a usage error} -body {
    runCheck -repo
} -match glob -result {2 usage: *}

tcltest::test history-absolute {an absolute -file is a usage error} -body {
    runCheck -file [file join $root signoff pending]
} -match glob -result {2 FAIL -file * must be relative to the repository}

# The project itself
tcltest::test history-own {the project repository passes} -body {
    runCheck
} -match glob -result {0 *pending history: PASS, * none back}

file delete -force $scratch
tcltest::cleanupTests
