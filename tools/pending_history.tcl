# Pending list history check

namespace eval winds::pending {
    variable keyPattern {^[A-Za-z0-9_.*/:-]+$}
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Print one progress line
proc winds::pending::say {text} {
    puts "pending history: $text"
    flush stdout
}

# Count a noun
proc winds::pending::count {number noun} {
    return "$number $noun[expr {$number == 1 ? {} : {s}}]"
}

# Run git in the repository and return its raw output
proc winds::pending::git {repo args} {
    set input ""
    if {[lindex $args 0] eq "-input"} {
        set input [lindex $args 1]
        set args [lrange $args 2 end]
    }
    if {[auto_execok git] eq ""} {
        error "git is not on PATH"
    }

    # Keep git from walking up out of the repository, and drop any repository
    # named in the environment (as in a hook) so that git reads this one.
    set names {GIT_DIR GIT_WORK_TREE GIT_INDEX_FILE GIT_OBJECT_DIRECTORY
        GIT_ALTERNATE_OBJECT_DIRECTORIES GIT_COMMON_DIR GIT_NAMESPACE
        GIT_CEILING_DIRECTORIES}
    set saved [dict create]
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    set ::env(GIT_CEILING_DIRECTORIES) [file dirname $repo]

    # Collect stderr through a pipe so that git's own message can be reported
    lassign [chan pipe] errorRead errorWrite
    set command [list git -C $repo {*}$args 2>@ $errorWrite]
    if {$input ne ""} {
        lappend command << $input
    }
    set status [catch {
        set channel [open |$command rb]
        close $errorWrite
        set output [read $channel]
        close $channel
    } message options]
    catch {close $errorWrite}
    set stderr [string trim [read $errorRead]]
    close $errorRead
    unset ::env(GIT_CEILING_DIRECTORIES)
    dict for {name value} $saved {
        set ::env($name) $value
    }

    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set message "exit [lindex $code 2]"
        }
        if {$stderr ne ""} {
            append message ": $stderr"
        }
        error "git [join $args] failed ($message)"
    }
    return $output
}

# Parse one version of the list into a dictionary of key and reason
proc winds::pending::parse {text label} {
    variable keyPattern
    set rows [dict create]
    set problems {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set reason ""
        regexp {^(\S+)\s+(\S.*)$} $line -> key reason
        if {$reason eq "" || ![regexp $keyPattern $key] || [string first : $key] < 0} {
            lappend problems "$label line $number is garbled: '$line' (want a KEY of letters, digits, _ . - * / with a colon, then a reason)"
        } elseif {[dict exists $rows $key]} {
            lappend problems "$label line $number lists $key a second time"
        } else {
            dict set rows $key $reason
        }
    }
    return [list $rows $problems]
}

# Read every version of the file along the first-parent line, oldest first
proc winds::pending::versions {repo file} {
    if {![file isdirectory $repo]} {
        error "no directory $repo"
    }
    if {[string trim [git $repo rev-parse --is-inside-work-tree]] ne "true"} {
        error "$repo holds no git working tree"
    }
    if {[string trim [git $repo rev-parse --is-shallow-repository]] ne "false"} {
        error "$repo is a shallow clone, so the history of $file is incomplete"
    }
    set path [file join $repo $file]
    if {![file isfile $path]} {
        error "no $file in the working tree of $repo"
    }

    # List the first-parent commits and the blob of the file in each
    set commits [split [string trim [git $repo rev-list --first-parent --reverse HEAD]] \n]
    set query ""
    foreach commit $commits {
        append query $commit:$file \n
    }
    set found [split [string trimright [git $repo -input $query cat-file --batch-check] \n] \n]
    if {[llength $found] != [llength $commits]} {
        error "git cat-file answered [llength $found] of [llength $commits] commits"
    }
    say "[count [llength $commits] commit] on the first-parent line of HEAD"

    # Keep each change of the blob as one version
    set versions {}
    set last ""
    foreach commit $commits answer $found {
        set blob ""
        if {![regexp {^([0-9a-f]+) blob \d+$} $answer -> blob] && ![string match "* missing" $answer]} {
            error "$file in commit $commit is not a file: $answer"
        }
        if {$blob eq $last} {
            continue
        }
        set short [string range $commit 0 11]
        if {$blob eq ""} {
            lappend versions [list "commit $short (file deleted)" ""]
        } else {
            set text [encoding convertfrom utf-8 [git $repo cat-file blob $blob]]
            lappend versions [list "commit $short" $text]
        }
        set last $blob
    }
    if {$last eq ""} {
        error "no $file in HEAD of $repo"
    }

    # Add the working tree when it differs from HEAD
    set channel [open $path rb]
    set text [encoding convertfrom utf-8 [read $channel]]
    close $channel
    if {$text ne [lindex $versions end 1]} {
        lappend versions [list "the working tree" $text]
        say "the working tree differs from HEAD and is read as the newest version"
    }
    return $versions
}

# Compare each version with the one before it
proc winds::pending::compare {versions} {
    set problems {}
    set removals 0
    set removed [dict create]
    set previous [dict create]
    foreach version $versions {
        lassign $version label text
        lassign [parse $text $label] rows garbled
        lappend problems {*}$garbled

        # Record rows that left, tool rows aside
        dict for {key reason} $previous {
            if {![dict exists $rows $key] && ![string match tool:* $reason]} {
                dict set removed $key $label
                incr removals
            }
        }

        # A removed row that comes back fails whatever its new reason is
        dict for {key reason} $rows {
            if {![dict exists $previous $key] && [dict exists $removed $key]} {
                lappend problems "$key was removed in [dict get $removed $key] and is back in $label"
                dict unset removed $key
            }
        }
        set previous $rows
    }
    return [list $removals $problems]
}

# Run the whole check and return the exit status
proc winds::pending::check {repo file} {
    say "reading $file in $repo"
    if {[catch {versions $repo $file} versions]} {
        puts "FAIL $versions"
        say "FAIL, the check could not run"
        return 1
    }
    say "read [count [llength $versions] version] of $file"

    lassign [compare $versions] removals problems
    foreach problem $problems {
        puts "FAIL $problem"
    }
    if {[llength $problems]} {
        say "FAIL, [count [llength $problems] problem] in [count [llength $versions] version]"
        return 1
    }
    say "[count [llength $versions] version], [count $removals row] removed, none back"
    return 0
}

# Read the options and run
proc winds::pending::main {arguments} {
    variable root
    set options [dict create -repo $root -file [file join signoff pending]]
    set usage "usage: tclsh tools/pending_history.tcl ?-repo DIR? ?-file PATH?"
    if {[llength $arguments] % 2} {
        puts $usage
        return 2
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            puts $usage
            return 2
        }
        dict set options $name $value
    }
    set file [dict get $options -file]
    if {[file pathtype $file] ne "relative"} {
        puts "FAIL -file $file must be relative to the repository"
        return 2
    }
    return [check [file normalize [dict get $options -repo]] $file]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [winds::pending::main $argv]
}
