# Job pool

namespace eval pool {
    # Number of workers, each with its own run folder and one ngspice thread
    variable size 2

    # Parent of the worker run folders, build/run unless set
    variable folder ""

    variable quiet 0
    variable state
}

# Return a job's deck text
proc pool::deck_text {job} {
    if {[dict exists $job deck]} {
        return [dict get $job deck]
    }
    return [deck::fill [dict get $job template] [dict get $job values]]
}

# Run jobs and return a dict of job name to results
proc pool::run {jobs} {
    variable size
    variable state

    # Take cached results first
    set results [dict create]
    set queue {}
    set names {}
    foreach job $jobs {
        set name [dict get $job name]
        if {$name in $names} {
            error "pool: job name $name is used twice"
        }
        lappend names $name
        if {![dict exists $job expect] || ![llength [dict get $job expect]]} {
            error "pool: job $name expects no results"
        }
        dict set job tries 0
        set text [deck_text $job]
        set key [cache::key $text]
        set cached [cache::get $key]
        if {$cached ne "" && [dict exists $cached stopped] && !([dict exists $job may_stop] && [dict get $job may_stop])} {
            error "job $name failed: [dict get $cached stopped]"
        }
        if {$cached ne ""} {
            dict set results $name $cached
        } else {
            lappend queue [dict merge $job [dict create text $text key $key first_key $key]]
        }
    }
    if {[llength $queue]} {
        claim
    }
    set state [dict create queue $queue results $results failure "" running 0 \
        done [dict size $results] total [llength $jobs] free {}]
    for {set worker $size} {$worker >= 1} {incr worker -1} {
        dict lappend state free $worker
    }
    report "pool: [llength $jobs] jobs, [dict size $results] cached, [llength $queue] to run on $size workers"

    # Run the queue until it is empty and every worker is idle
    dispatch
    while {[dict get $state running] > 0} {
        vwait ::pool::state
    }
    set failure [dict get $state failure]
    set results [dict get $state results]
    unset state
    if {$failure ne ""} {
        error $failure
    }
    return $results
}

# Claim the parent of the worker run folders for this process. Two processes that share the
# folders would overwrite each other's decks between writing one and ngspice reading it.
proc pool::claim {} {
    variable folder
    set parent [expr {$folder eq "" ? [lucidring::path build run] : $folder}]
    file mkdir $parent
    set owner [file join $parent owner]
    if {[file exists $owner]} {
        set handle [open $owner r]
        set pid [string trim [read $handle]]
        close $handle
        if {$pid eq [pid]} {
            return
        }
        if {[string is integer -strict $pid] && [file exists /proc/$pid]} {
            error "pool: the run folders in $parent belong to process $pid, which is still running; run one lucidring process at a time or give this one other run folders"
        }
    }
    set temporary $owner.[pid].tmp
    set handle [open $temporary w]
    puts $handle [pid]
    close $handle
    file rename -force $temporary $owner
}

# Return the circuit title that ngspice printed, or nothing
proc pool::circuit_title {output} {
    if {![regexp -line {^Circuit: (.*)$} $output -> title]} {
        return ""
    }
    return [string trim $title]
}

# Tell whether ngspice's output names the circuit of a deck, whose title ngspice prints in lower case
proc pool::same_circuit {text output} {
    set title [string trim [lindex [split $text \n] 0]]
    return [string equal -nocase [circuit_title $output] $title]
}

# Start queued jobs on idle workers
proc pool::dispatch {} {
    variable state
    while {[dict get $state failure] eq "" && [llength [dict get $state queue]] && [llength [dict get $state free]]} {
        set job [lindex [dict get $state queue] 0]
        dict set state queue [lrange [dict get $state queue] 1 end]
        set worker [lindex [dict get $state free] end]
        dict set state free [lrange [dict get $state free] 0 end-1]
        start $worker $job
    }
}

# Start one job in a worker's run folder
proc pool::start {worker job} {
    variable state
    variable folder
    set parent [expr {$folder eq "" ? [lucidring::path build run] : $folder}]
    set run_folder [file join $parent worker$worker]
    file mkdir $run_folder
    foreach stale [glob -nocomplain -directory $run_folder *] {
        file delete -force $stale
    }
    set deck [file join $run_folder job.sp]
    set handle [open $deck w]
    puts -nonewline $handle [dict get $job text]
    close $handle
    set ::env(OMP_NUM_THREADS) 1

    # Start ngspice in the run folder, where it leaves the files it writes beside the deck
    set here [pwd]
    cd $run_folder
    try {
        set pipe [open [list | ngspice -b $deck 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $pipe -blocking 0
    dict incr state running
    fileevent $pipe readable [list pool::collect $worker $job $pipe $run_folder ""]
}

# Gather a job's output and judge it at the end of the stream
proc pool::collect {worker job pipe folder output} {
    variable state
    try {
        append output [read $pipe]
        if {![eof $pipe]} {
            fileevent $pipe readable [list pool::collect $worker $job $pipe $folder $output]
            return
        }
        finish $job $pipe $folder $output
    } on error {message} {
        # Stop the run rather than lose the event loop to an error
        catch {close $pipe}
        fail "job [dict get $job name] failed: $message; deck and log in $folder"
    }
    dict lappend state free $worker
    dict incr state running -1
    try {
        dispatch
    } on error {message} {
        fail "pool: cannot start a job: $message"
    }
}

# Record the first failure of a run
proc pool::fail {message} {
    variable state
    if {[dict get $state failure] eq ""} {
        dict set state failure $message
    }
}

# Judge a job whose run has ended and start the next
proc pool::finish {job pipe folder output} {
    variable state
    fconfigure $pipe -blocking 1
    set status ok
    if {[catch {close $pipe} message]} {
        set status $message
    }
    set log [open [file join $folder job.log] w]
    puts -nonewline $log $output
    close $log

    set name [dict get $job name]

    # Fail a run whose output names another deck's circuit
    if {![same_circuit [dict get $job text] $output]} {
        fail "job $name failed: ngspice printed the circuit '[circuit_title $output]' where its deck is\
            '[string trim [lindex [split [dict get $job text] \n] 0]]'; deck and log in $folder"
        return
    }
    set outcome [judge $job $output $status]
    switch -- [lindex $outcome 0] {
        ok {
            keep $job [lindex $outcome 1] ""
        }
        retry {
            set job [lindex $outcome 1]
            report "pool: $name retried with [dict get $job retry var] [dict get $job values [dict get $job retry var]]"
            dict set state queue [linsert [dict get $state queue] 0 $job]
        }
        stopped {
            # Keep the outcome, which the deck decides as surely as a result
            keep $job [dict create stopped [lindex $outcome 1]] " stopped"
        }
        fail {
            fail "job $name failed: [lindex $outcome 1]; deck and log in $folder"
        }
    }
}

# Cache and record the results of a finished job
proc pool::keep {job results note} {
    variable state

    # A retried job's results say how many longer windows it needed
    if {[dict exists $job tries] && [dict get $job tries] > 0 && ![dict exists $results stopped]} {
        dict set results tries [dict get $job tries]
    }
    cache::put [dict get $job key] $results

    # Keep a retried job's results under its first deck too
    if {[dict get $job first_key] ne [dict get $job key]} {
        cache::put [dict get $job first_key] $results
    }
    set name [dict get $job name]
    dict set state results $name $results
    dict incr state done
    report "pool: [dict get $state done]/[dict get $state total] $name$note"
}

# Judge a finished run: ok with results, retry with a longer window, stopped, or fail
proc pool::judge {job output status} {
    set expect [dict get $job expect]
    set optional [expr {[dict exists $job optional] ? [dict get $job optional] : {}}]
    if {[catch {measure::parse $output $expect $optional} results]} {
        set reason $results
        set error [measure::first_error $output]
        if {$error ne ""} {
            append reason " ($error)"
        } elseif {$status ne "ok"} {
            append reason " (ngspice: [string range $status 0 200])"
        }

        # Lengthen the window where the job allows it
        if {[dict exists $job retry] && ![dict exists $job runs] && [string match "measure: missing*" $results]} {
            set retry [dict get $job retry]
            set tries [dict get $job tries]
            if {$tries < [dict get $retry count]} {
                return [list retry [lengthen $job]]
            }
            append reason "; [dict get $retry count] retries with a [dict get $retry factor] times longer window did not help"
            if {[dict exists $retry message]} {
                set reason "[dict get $retry message]: $reason"
            }

            # Report a run out of windows as stopped where the job allows it
            if {[dict exists $job may_stop] && [dict get $job may_stop]} {
                return [list stopped $reason]
            }
        }
        return [list fail $reason]
    }
    if {[dict exists $job runs]} {
        return [judge_runs $job $output $results]
    }
    return [list ok $results]
}

# Lengthen a job's window for its next try
proc pool::lengthen {job} {
    set retry [dict get $job retry]
    set var [dict get $retry var]
    dict set job values $var [expr {[dict get $job values $var] * [dict get $retry factor]}]

    # Let the job derive its other values from the longer one
    if {[dict exists $retry refill]} {
        dict set job values [{*}[dict get $retry refill] [dict get $job values]]
    }
    dict set job tries [expr {[dict get $job tries] + 1}]
    dict set job text [deck_text $job]
    dict set job key [cache::key [dict get $job text]]
    return $job
}

# Judge a deck of several runs, numbered from 1 unless the job lists their numbers, each with
# the deck's window or one of its own. A run that stopped short of its window fails the deck
# at once. A run that reached it without every figure it prints (too few crossings, or an
# output that did not settle) is named as short; a deck of one run is retried with a longer
# window instead.
proc pool::judge_runs {job output results} {
    if {[dict exists $job numbers]} {
        set numbers [dict get $job numbers]
    } else {
        set numbers {}
        for {set run 1} {$run <= [dict get $job runs]} {incr run} {
            lappend numbers $run
        }
    }
    set short {}
    foreach run $numbers {
        if {[dict exists $results window_r$run]} {
            set window [dict get $results window_r$run]
        } else {
            set window [dict get $results window]
        }
        set reached [dict get $results reached_r$run]
        if {$reached < $window * (1 - 1e-9)} {
            set reason "run $run stopped at [format %.6g $reached] s of its [format %.6g $window] s window"
            set error [measure::first_error $output]
            if {$error ne ""} {
                append reason " ($error)"
            }
            return [list fail $reason]
        }
        foreach name [dict get $job run_expect] {
            if {![dict exists $results ${name}_r$run]} {
                lappend short $run
                break
            }
        }
    }
    if {[llength $short] && [dict get $job runs] == 1 && [dict exists $job retry]} {
        set retry [dict get $job retry]
        if {[dict get $job tries] < [dict get $retry count]} {
            return [list retry [lengthen $job]]
        }
        set reason "[dict get $retry count] retries with a [dict get $retry factor] times longer window did not help"
        if {[dict exists $retry message]} {
            set reason "[dict get $retry message]: $reason"
        }
        return [list fail $reason]
    }
    dict set results short $short
    return [list ok $results]
}

# Print a progress line
proc pool::report {line} {
    variable quiet
    if {!$quiet} {
        puts $line
        flush stdout
    }
}
