# Pending list

namespace eval pending {
    # Kinds of the project's own rows
    variable kinds {unbuilt miss tool}

    # Words that mark an accuracy gate, which never stands on the list
    variable gates {reference median unseen timed-path eq1 sigma-bound 15-percent}
}

# Read the rows of a pending file as a list of {key reason}
proc pending::read {path} {
    if {![file readable $path]} {
        error "pending: cannot read $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "pending: $path line $number has no reason: $line"
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

# Check every row's kind, and that no accuracy gate stands on the list
proc pending::check {rows configurations} {
    variable kinds
    variable gates
    set keys {}
    foreach row $rows {
        lassign $row key reason
        if {$key in $keys} {
            error "pending: $key is listed twice"
        }
        lappend keys $key
        set parts [split $key :]
        set kind [lindex $parts 0]
        if {$kind in $configurations} {
            if {[llength $parts] < 2} {
                error "pending: signoff row $key names no check"
            }
        } elseif {$kind ni $kinds || [llength $parts] != 2 || [lindex $parts 1] eq ""} {
            error "pending: $key is neither a signoff row nor one of [join $kinds {, }] followed by a name"
        }
        foreach gate $gates {
            if {[string match -nocase *$gate* $key]} {
                error "pending: $key is an accuracy gate, which must pass and can't stand on the list"
            }
        }
    }
    return [llength $rows]
}

# Return the names of the signoff configurations
proc pending::configurations {} {
    return [lmap path [glob -nocomplain -directory [lucidring::path signoff] *.toml] {
        file rootname [file tail $path]
    }]
}

# Judge the tests of one test file against the listed misses. A row miss:test/FILE/NAME lists
# a test that fails today: its failure is a listed miss and does not fail the run, but an
# unlisted failure fails, and so does a listed test that passed or did not run.
proc pending::judge_tests {file passed failed rows} {
    set listed {}
    foreach row $rows {
        set key [lindex $row 0]
        if {[string match miss:test/$file/* $key]} {
            lappend listed [string range $key [string length miss:test/$file/] end]
        }
    }
    set outcome [dict create failed {} missed {} stale {}]
    foreach name $failed {
        if {$name in $passed} {
            error "pending: test $name of $file both passed and failed"
        }
        dict lappend outcome [expr {$name in $listed ? "missed" : "failed"}] $name
    }
    foreach name $listed {
        if {$name ni $failed} {
            dict lappend outcome stale $name
        }
    }
    return $outcome
}
