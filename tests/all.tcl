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

# Run each test file alone and read its closing count and the names of its tests
foreach file [lsort [glob -directory $here $pattern]] {
    set name [file tail $file]
    puts "== $name"
    flush stdout
    set started [clock seconds]
    set pipe [open [list | [info nameofexecutable] $file 2>@1] r]
    set counted 0
    set file_passed 0
    set file_failed 0
    set names_passed {}
    set names_failed {}
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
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
    set closed [catch {close $pipe} message]
    puts "== $name took [expr {[clock seconds] - $started}] s"
    if {$closed && (!$counted || ![string match "*child process exited abnormally*" $message])} {
        puts "broken: $name: $message"
        incr failed
        continue
    }
    if {!$counted} {
        puts "broken: $name printed no test count"
        incr failed
        continue
    }
    incr passed $file_passed

    # Every failure must be named, and only the listed ones are misses
    if {[llength [lsort -unique $names_failed]] != $file_failed} {
        puts "broken: $name counted $file_failed failures but named [llength [lsort -unique $names_failed]]"
        incr failed [expr {max($file_failed, 1)}]
        continue
    }
    if {[catch {pending::judge_tests [file rootname $name] $names_passed [lsort -unique $names_failed] $rows} outcome]} {
        puts "broken: $name: $outcome"
        incr failed
        continue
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
puts "$passed passed, $failed failed, $missed listed misses"
exit [expr {$failed > 0}]
