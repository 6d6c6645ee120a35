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

# Build a repository that commits each version in turn
proc makeRepo {name args} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir $dir
    runGit $dir init -q
    set number 0
    foreach text $args {
        writePending $dir $text
        runGit $dir add signoff/pending
        runGit $dir commit -q -m "Version [incr number] of the pending list"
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

tcltest::test history-readded {a removed row that comes back fails} -setup {
    set dir [makeRepo readded $rowA$rowB $rowB $rowA$rowB]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL a:first was removed in commit * and is back in commit *}

tcltest::test history-dropped {a removed row that stays out passes} -setup {
    set dir [makeRepo dropped "# open items\n\n$rowA$rowB" $rowB]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {0 *pending history: 2 versions, 1 row removed, none back}

tcltest::test history-worktree {a removed row back in the working tree fails} -setup {
    set dir [makeRepo worktree $rowA$rowB $rowB]
    writePending $dir $rowA$rowB
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *a:first was removed in commit * and is back in the working tree*}

tcltest::test history-tool {a tool row may come and go} -setup {
    set dir [makeRepo tool $rowB$rowTool $rowB $rowB$rowTool]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {0 *3 versions, 0 rows removed, none back}

tcltest::test history-relabel {a removed row back as a tool row fails} -setup {
    set dir [makeRepo relabel $rowA$rowB $rowB $rowToolA$rowB]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *a:first was removed in commit * and is back in commit *}

tcltest::test history-noreason {a key with no reason fails} -setup {
    set dir [makeRepo noreason $rowA "${rowA}b:second\n"]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL commit * line 2 is garbled: 'b:second'*}

tcltest::test history-nocolon {a key with no colon fails} -setup {
    set dir [makeRepo nocolon "second  the item has no group\n"]
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *FAIL commit * line 1 is garbled: 'second  the item has no group'*}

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

tcltest::test history-norepo {a directory outside git fails} -setup {
    set dir [file join $scratch norepo]
    file delete -force $dir
    writePending $dir $rowA
} -body {
    runCheck -repo $dir
} -cleanup {
    file delete -force $dir
} -match glob -result {1 *not a git repository*}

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
} -match glob -result {1 *FAIL git is not on PATH*}

tcltest::test history-own {the project repository passes} -body {
    runCheck
} -match glob -result {0 *pending history: * none back}

file delete -force $scratch
tcltest::cleanupTests
