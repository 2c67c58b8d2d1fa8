# Test runner

set here [file dirname [file normalize [info script]]]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
set passed 0
set failed 0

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

# Run each test file alone and read its closing count
foreach file [lsort [glob -directory $here $pattern]] {
    set name [file tail $file]
    puts "== $name"
    flush stdout
    set pipe [open [list | [info nameofexecutable] $file 2>@1] r]
    set counted 0
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total file_passed file_skipped file_failed]} {
            incr passed $file_passed
            incr failed $file_failed

            # A skipped test counts as failed, because nothing may be skipped
            if {$file_skipped > 0} {
                puts "broken: $name skipped $file_skipped tests"
                incr failed $file_skipped
            }
            set counted 1
        }
    }
    if {[catch {close $pipe} message]} {
        if {!$counted || ![string match "*child process exited abnormally*" $message]} {
            puts "broken: $name: $message"
            incr failed
            continue
        }
    }
    if {!$counted} {
        puts "broken: $name printed no test count"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
