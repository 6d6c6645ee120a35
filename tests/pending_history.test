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

# Write one version of the pending list
proc writePending {dir text} {
    file mkdir [file join $dir signoff]
    set channel [open [file join $dir signoff pending] w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

# Commit one version of the pending list
proc commitPending {dir text message} {
    writePending $dir $text
    runGit $dir add signoff/pending
    runGit $dir commit -q -m $message
}

# Build a repository that commits each version in turn
proc makeRepo {name args} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir $dir
    runGit $dir init -q
    set number 0
    foreach text $args {
        commitPending $dir $text "Version [incr number] of the pending list"
    }
    puts "  $name: commits [llength $args]"
    return $dir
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
    set dir [makeRepo wildcard $rowSpec$rowB $rowB $rowB$rowGain]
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
    set dir [makeRepo narrowing_late $rowGbwAll$rowB $rowB $rowGbw$rowB]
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
    set dir [makeRepo rewiden_other $rowSpec$rowB $rowGbwAll$rowB $rowGbwAll$rowGain$rowB]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL opamp:spec:dc_gain\* falls under opamp:spec:\*, removed in commit *}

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
