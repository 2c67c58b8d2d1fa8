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
    set mine [owner_line [pid]]
    set held [read_owner $owner]
    if {$held eq $mine} {
        return
    }
    if {[live_owner $held]} {
        set pid [lindex $held 0]
        error "pool: the run folders in $parent belong to process $pid, which is still running; run one\
            lucidring process at a time or give this one other run folders, or remove $owner if process\
            $pid does not use them"
    }

    # Move a stale owner aside under a name of this process's own, which only one process can do,
    # and put it back where it is no longer the file that was judged stale
    if {[file exists $owner]} {
        set aside $owner.stale.[pid]
        if {[catch {file rename $owner $aside}]} {
            error "pool: another process claimed the run folders in $parent at the same time; run one lucidring process at a time"
        }
        if {[read_owner $aside] ne $held} {
            catch {file rename $aside $owner}
            error "pool: another process claimed the run folders in $parent at the same time; run one lucidring process at a time"
        }
        file delete $aside
    }

    # Create the owner file exclusively
    if {[catch {open $owner {WRONLY CREAT EXCL}} handle]} {
        error "pool: another process claimed the run folders in $parent at the same time; run one lucidring process at a time"
    }
    puts $handle $mine
    close $handle

    # Check that the file is this process's own
    set held [read_owner $owner]
    if {$held ne $mine} {
        error "pool: another process claimed the run folders in $parent at the same time, and $owner now holds '$held'"
    }
}

# Return the owner line of a process: its id and start time
proc pool::owner_line {pid} {
    return "$pid [start_time $pid]"
}

# Return the start time of a process in clock ticks since boot, or nothing where it has ended
proc pool::start_time {pid} {
    if {[catch {open /proc/$pid/stat r} handle]} {
        return ""
    }
    set text [read $handle]
    close $handle

    # Count the fields after the command name, which is in parentheses and may hold spaces
    set fields [split [string trim [string range $text [string last ")" $text]+1 end]]]
    return [lindex $fields 19]
}

# Read an owner file, or nothing where there is none
proc pool::read_owner {path} {
    if {[catch {open $path r} handle]} {
        return ""
    }
    set text [string trim [read $handle]]
    close $handle
    return $text
}

# Tell whether an owner line names a running process with the start time it recorded. A line
# without a start time, garbled, or of a process whose id was taken by a later one is stale.
proc pool::live_owner {held} {
    if {![regexp {^(\d+) (\d+)$} $held -> pid start]} {
        return 0
    }
    return [expr {[start_time $pid] eq $start}]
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
    if {[catch {close $pipe} message options]} {
        set status [exit_text $message [dict get $options -errorcode]]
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

# Return the text of how ngspice ended where closing its pipe failed
proc pool::exit_text {message code} {
    switch -- [lindex $code 0] {
        CHILDSTATUS {
            return "ngspice exited with status [lindex $code 2]"
        }
        CHILDKILLED {
            return "ngspice was killed by [lindex $code 2]"
        }
    }
    return "ngspice: [string range $message 0 200]"
}

# Judge a finished run: ok with results, retry with a longer window, stopped, or fail. The
# status is ok where ngspice exited 0, and otherwise the text of how it ended.
proc pool::judge {job output status} {
    set expect [dict get $job expect]
    set optional [expr {[dict exists $job optional] ? [dict get $job optional] : {}}]
    set parsed [expr {![catch {measure::parse $output $expect $optional} results]}]

    # Fail a run whose ngspice exited non-zero at once, because a longer window cannot mend
    # the error and figures printed before it cannot be trusted
    if {$status ne "ok"} {
        set error [measure::first_error $output]
        if {!$parsed} {
            return [list fail "$results ([expr {$error ne "" ? $error : $status}])"]
        }

        # Name the run of a deck that stopped short, as a timestep too small makes ngspice exit 1
        if {[dict exists $job runs]} {
            set stopped [stopped_run $job $results]
            if {$stopped ne ""} {
                return [list fail "$stopped ([expr {$error ne "" ? $error : $status}])"]
            }
        }
        set reason $status
        if {$error ne ""} {
            append reason " ($error)"
        }
        return [list fail $reason]
    }

    # Judge missing or bad figures
    if {!$parsed} {
        set reason $results
        set error [measure::first_error $output]
        if {$error ne ""} {
            append reason " ($error)"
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
    set stopped [stopped_run $job $results]
    if {$stopped ne ""} {
        set error [measure::first_error $output]
        if {$error ne ""} {
            append stopped " ($error)"
        }
        return [list fail $stopped]
    }
    set short {}
    foreach run [run_numbers $job] {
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

# Return the numbers of a deck's runs
proc pool::run_numbers {job} {
    if {[dict exists $job numbers]} {
        return [dict get $job numbers]
    }
    set numbers {}
    for {set run 1} {$run <= [dict get $job runs]} {incr run} {
        lappend numbers $run
    }
    return $numbers
}

# Name the first run of a deck that stopped short of its window, or return nothing
proc pool::stopped_run {job results} {
    foreach run [run_numbers $job] {
        if {[dict exists $results window_r$run]} {
            set window [dict get $results window_r$run]
        } else {
            set window [dict get $results window]
        }
        set reached [dict get $results reached_r$run]
        if {$reached < $window * (1 - 1e-9)} {
            return "run $run stopped at [format %.6g $reached] s of its [format %.6g $window] s window"
        }
    }
    return ""
}

# Print a progress line
proc pool::report {line} {
    variable quiet
    if {!$quiet} {
        puts $line
        flush stdout
    }
}
