# Pending list history check

# Run git in the repository
proc git {repo args} {
    if {[catch {exec git -C $repo {*}$args 2>@1} output]} {
        regsub {\s*child process exited abnormally$} $output {} output
        error "git [lindex $args 0] failed: [string trim $output]"
    }
    return $output
}

# Parse one version of the list
proc parse {label text} {
    set rows [dict create]
    set faults {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_.*/:-]*:[A-Za-z0-9_.*/:-]*)\s+(\S.*)$} $line -> key reason]} {
            lappend faults "$label line $number is garbled: '$line' (want a KEY of letters, digits, _ . - * / : with a colon, then a reason)"
        } elseif {[dict exists $rows $key]} {
            lappend faults "$label line $number lists $key a second time"
        } else {
            dict set rows $key $reason
        }
    }
    return [list $rows $faults]
}

# Read the versions, oldest first
proc versions {repo file} {
    lassign [git $repo rev-parse --is-inside-work-tree --is-shallow-repository] inside shallow
    if {$inside ne "true"} {
        error "$repo holds no git working tree"
    } elseif {$shallow ne "false"} {
        error "$repo is a shallow clone, so the history of $file is incomplete"
    } elseif {![file isfile [file join $repo $file]]} {
        error "no $file in the working tree of $repo"
    }

    # Find the blob in each commit
    set commits [git $repo rev-list --first-parent --reverse HEAD]
    puts "pending history: commits on the first-parent line of HEAD: [llength $commits]"
    set query [join [lmap commit $commits {string cat $commit:$file}] \n]
    set answers [split [git $repo cat-file --batch-check << $query] \n]

    # Keep each change of the blob
    set versions {}
    set last ""
    foreach commit $commits answer $answers {
        set blob ""
        if {![regexp {^(\S+) blob } $answer -> blob] && ![string match "* missing" $answer]} {
            error "$file in commit $commit is not a file: $answer"
        } elseif {$blob eq $last} {
            continue
        }
        set text [expr {$blob eq "" ? "" : [git $repo cat-file blob $blob]}]
        lappend versions $commit "commit [string range $commit 0 11]" $text
        set last $blob
    }
    if {$last eq ""} {
        error "no $file in HEAD of $repo"
    }

    # Add a differing working tree
    set channel [open [file join $repo $file]]
    set text [string trimright [read $channel] \n]
    close $channel
    if {$text ne [string trimright [lindex $versions end] \n]} {
        lappend versions "" "the working tree" $text
        puts "pending history: the working tree differs from HEAD and is read as the current version"
    }
    return $versions
}

# Read the names of one kind of table in a file of a commit
proc names {repo commit path table needed} {
    set where "$path in commit [string range $commit 0 11]"
    set answer [git $repo cat-file --batch-check << $commit:$path]
    if {[string match "* missing" $answer]} {
        if {$needed} {
            error "$where is missing"
        }
        return {}
    } elseif {![regexp {^(\S+) blob } $answer -> blob]} {
        error "$where is not a file: $answer"
    }

    # Collect the name of each table
    set names {}
    set start 0
    set name ""
    set number 0
    foreach line [split [git $repo cat-file blob $blob] \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$start && $name eq ""} {
                break
            }
            set start [expr {[regexp {^\[\[\s*(\w+)\s*\]\]\s*(#.*)?$} $line -> kind] && $kind eq $table ? $number : 0}]
            set name ""
        } elseif {$start && [regexp {^name\s*=\s*(.*)$} $line -> value]} {
            if {$name ne ""} {
                error "$where is garbled: the \[\[$table\]\] table of line $start is named twice"
            } elseif {![regexp {^(?:"([^"\\]+)"|'([^']+)')\s*(#.*)?$} $value -> double single]} {
                error "$where is garbled: line $number gives name = $value, which is not a quoted name"
            }
            set name $double$single
            if {$name in $names} {
                error "$where is garbled: line $number names $name a second time"
            }
            lappend names $name
        }
    }
    if {$start && $name eq ""} {
        error "$where is garbled: the \[\[$table\]\] table of line $start has no name"
    }
    puts "pending history: $table names in $where: [llength $names]"
    return $names
}

# Collect the rows or faults that existed in a commit
proc existing {repo commit name group} {
    global known
    set index "$commit $name $group"
    if {![info exists known($index)]} {
        if {$group eq "faults"} {
            set known($index) [names $repo $commit signoff/$name.toml fault 1]
        } else {
            set known($index) [concat [names $repo $commit signoff/$name.limits.toml spec 1] \
                [names $repo $commit signoff/$name.toml spec 0]]
        }
    }
    return $known($index)
}

# Tell whether a key under a removed wildcard names what the wildcard covered
proc covered {repo key commit} {
    if {![regexp {^([A-Za-z0-9_.-]+):(spec|faults):([^/]*)} $key -> name group item]} {
        return 1
    }
    foreach row [existing $repo $commit $name $group] {
        if {[string match $item $row]} {
            return 1
        }
    }
    return 0
}

# Compare the versions
proc compare {repo versions} {
    set removed [dict create]
    set back [dict create]
    set previous [dict create]
    set faults {}
    foreach {commit label text} $versions {
        foreach fault $faults {
            puts "note: $fault"
        }
        lassign [parse $label $text] rows faults

        # Judge the new keys
        dict for {key reason} $rows {
            if {[dict exists $previous $key]} {
                continue
            }
            set unread ""
            dict for {old entry} $removed {
                lassign $entry where gone
                if {$old eq $key} {
                    dict set back $key [list return "$key was removed in $where" $label]
                    break
                }

                # A winds:miss: row names a failing test case that must be listed when it occurs, and the
                # removed winds:miss:* only allowed that; so in this group only the same key counts as back.
                if {[string match winds:miss:* $key] || ![string match $old $key]} {
                    continue
                }

                # Judge spec and fault keys by the rows of the removal
                if {[catch {covered $repo $key $gone} inside]} {
                    if {$unread eq ""} {
                        set unread "$key, listed in $label, falls under $old, removed in $where, but $inside"
                    }
                } elseif {$inside} {
                    dict set back $key [list return "$key falls under $old, removed in $where," $label]
                    break
                } else {
                    puts "outside: $key in $label names nothing that $old covered when it was removed in $where"
                }
            }
            if {$unread ne "" && ![dict exists $back $key]} {
                dict set back $key [list unread $unread $label]
            }
        }

        # Record the rows that left
        dict for {key reason} $previous {
            if {[dict exists $rows $key]} {
                continue
            } elseif {[dict exists $back $key]} {
                lassign [dict get $back $key] kind stem since
                if {$kind eq "return"} {
                    puts "mended: $stem and came back in $since, but left again in $label"
                } else {
                    puts "mended: $stem, and left again in $label"
                }
                dict unset back $key
            }
            if {![string match tool:* $reason]} {
                dict set removed $key [list $label $commit]
            }
        }
        set previous $rows
    }

    # Fail on the current file
    dict for {key entry} $back {
        lassign $entry kind stem since
        lappend faults [expr {$kind eq "return" ? "$stem and is back in $since" : $stem}]
    }
    foreach fault $faults {
        puts "FAIL $fault"
    }
    return [list [dict size $removed] [llength $faults]]
}

# Read the options
fconfigure stdout -buffering line
set options [dict create -repo [file dirname [file dirname [file normalize [info script]]]] -file signoff/pending]
foreach {name value} $argv {
    if {[llength $argv] % 2 || ![dict exists $options $name]} {
        puts "usage: tclsh tools/pending_history.tcl ?-repo DIR? ?-file PATH?"
        exit 2
    }
    dict set options $name $value
}
set repo [file normalize [dict get $options -repo]]
set file [dict get $options -file]
if {[file pathtype $file] ne "relative"} {
    puts "FAIL -file $file must be relative to the repository"
    exit 2
}
puts "pending history: reading $file in $repo"

# Clear every GIT_ variable, as a hook sets GIT_DIR and others, and keep git
# from reading a repository above the one named
foreach name [array names env GIT_*] {
    unset env($name)
}
set env(GIT_CEILING_DIRECTORIES) [file dirname $repo]

# Read the versions
if {[catch {versions $repo $file} versions]} {
    puts "FAIL $versions"
    puts "pending history: FAIL, the check could not run"
    exit 1
}
set count [expr {[llength $versions] / 3}]
puts "pending history: versions of $file read: $count"

# Compare them and give the verdict
if {[catch {compare $repo $versions} result]} {
    puts "FAIL $result"
    puts "pending history: FAIL, the check could not run"
    exit 1
}
lassign $result removals problems
if {$problems} {
    puts "pending history: FAIL, problems in the current file: $problems"
    exit 1
}
puts "pending history: PASS, versions $count, removed rows $removals, none back"
