# Test runner

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
set passed 0
set failed 0
set missed 0

# Extract the kit layouts that the tests read, as make does
puts "== lucidring extract"
flush stdout
if {[catch {exec [info nameofexecutable] [file join [file dirname $here] bin lucidring] extract 2>@1} output]} {
    puts $output
    puts "broken: lucidring extract failed, so no test was run"
    puts "0 passed, 1 failed"
    exit 1
}
puts $output

# Tests that fail today stand in signoff/pending as miss:test/FILE/NAME
if {[catch {pending::read [lucidring::path signoff pending]} rows]} {
    puts "broken: $rows"
    puts "0 passed, 1 failed"
    exit 1
}

# Run the test files two at a time, each in its own process with its own cache and run
# folders, and print each file's output whole when it ends. The long files start first.
set jobs 2
if {[info exists ::env(LUCIDRING_TEST_JOBS)]} {
    set jobs $::env(LUCIDRING_TEST_JOBS)
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts "broken: LUCIDRING_TEST_JOBS is '$jobs', not a count of one or more"
        puts "0 passed, 1 failed"
        exit 1
    }
}
set long {sensitivity.test range.test saved.test ring.test montecarlo.test nldm.test}
set files [lsort [glob -nocomplain -directory $here $pattern]]
if {![llength $files]} {
    puts "broken: no test file matches $pattern"
    puts "0 passed, 1 failed"
    exit 1
}
set first [lmap file $files {expr {[file tail $file] in $long ? $file : [continue]}}]
set first [lsort -command {apply {{a b} {
    expr {[lsearch -exact $::long [file tail $a]] - [lsearch -exact $::long [file tail $b]]}
}}} $first]
set queue [concat $first [lmap file $files {expr {$file in $first ? [continue] : $file}}]]
set running [dict create]
set finished 0

# Start the next file in the queue
proc start_next {} {
    global queue running
    if {![llength $queue]} {
        return
    }
    set file [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set pipe [open [list | [info nameofexecutable] $file 2>@1] r]
    fconfigure $pipe -blocking 0 -buffering line
    dict set running $pipe [dict create file $file started [clock seconds] lines {}]
    fileevent $pipe readable [list read_file_output $pipe]
}

# Gather a file's output, and judge it when the file ends
proc read_file_output {pipe} {
    global running finished
    while {[gets $pipe line] >= 0} {
        dict with running $pipe {
            lappend lines $line
        }
    }
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set closed [catch {close $pipe} message]
    set entry [dict get $running $pipe]
    dict unset running $pipe
    judge_file [dict get $entry file] [dict get $entry lines] [expr {[clock seconds] - [dict get $entry started]}] $closed $message
    incr finished
    start_next
}

# Print a file's output and count its passes, failures and listed misses
proc judge_file {file lines seconds closed message} {
    global passed failed missed rows
    set name [file tail $file]
    puts "== $name"
    set counted 0
    set file_passed 0
    set file_failed 0
    set names_passed {}
    set names_failed {}
    foreach line $lines {
        puts $line
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> test]} {
            lappend names_passed $test
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> test]} {
            lappend names_failed $test
        }
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total file_passed file_skipped file_failed]} {
            # A skipped test counts as failed, because nothing may be skipped
            if {$file_skipped > 0} {
                puts "broken: $name skipped $file_skipped tests"
                incr failed $file_skipped
            }
            set counted 1
        }
    }
    puts "== $name took $seconds s"
    flush stdout
    if {$closed && (!$counted || ![string match "*child process exited abnormally*" $message])} {
        puts "broken: $name: $message"
        incr failed
        return
    }
    if {!$counted} {
        puts "broken: $name printed no test count"
        incr failed
        return
    }
    incr passed $file_passed

    # Every failure must be named, and only the listed ones are misses
    if {[llength [lsort -unique $names_failed]] != $file_failed} {
        puts "broken: $name counted $file_failed failures but named [llength [lsort -unique $names_failed]]"
        incr failed [expr {max($file_failed, 1)}]
        return
    }
    if {[catch {pending::judge_tests [file rootname $name] $names_passed [lsort -unique $names_failed] $rows} outcome]} {
        puts "broken: $name: $outcome"
        incr failed
        return
    }
    foreach test [dict get $outcome missed] {
        puts "listed miss: $test of $name fails and stands in signoff/pending as miss:test/[file rootname $name]/$test"
        incr missed
    }
    foreach test [dict get $outcome stale] {
        puts "stale: miss:test/[file rootname $name]/$test stands in signoff/pending, but the test passed or did not run"
        incr failed
    }
    incr failed [llength [dict get $outcome failed]]
}

set total [llength $queue]
set started [clock seconds]
for {set slot 0} {$slot < $jobs} {incr slot} {
    start_next
}
while {$finished < $total} {
    vwait finished
}
puts "== [llength $files] test files took [expr {[clock seconds] - $started}] s, $jobs at a time"
puts "$passed passed, $failed failed, $missed listed misses"
exit [expr {$failed > 0}]
