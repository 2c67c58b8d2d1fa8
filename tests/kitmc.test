# Kit-mismatch Monte Carlo deck

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

# Keep this file's cache and run folders apart from the build
set work [file join $here work kitmc]
file delete -force $work
file mkdir $work
set ::cache::folder [file join $work cache]
set ::pool::folder [file join $work run]
set ::pool::quiet 1
set corner tt_025C_1v80

# Plans of the hd INV-STD ring alone, at one supply and at two, with the nominal periods
set one {inv_std {0.900 1.505e-8}}
set two {inv_std {1.800 5.277e-10 0.900 1.505e-8}}

# Run kit-mismatch jobs and return their frequencies
proc frequencies {jobs} {
    set results [pool::run $jobs]
    return [lmap job $jobs {methods::kit_frequencies $job [dict get $results [dict get $job name]]}]
}

puts "kitmc: the deck of one sample"
test kit-seed "sample 3 under the base seed 5000 runs under .option seed=5003 with the kit's mismatch on" -body {
    set job [methods::kit_job hd $corner $one 5000 3]
    set text [deck::fill kit_rings [dict get $job values]]
    list [regexp -line {^\.option seed=5003$} $text] [regexp {MC_MM_SWITCH=1} $text] [dict get $job seed]
} -result {1 1 5003}

test kit-seed-off "the same deck with the mismatch off keeps the seed and switches the kit's mismatch off" -body {
    set text [deck::fill kit_rings [dict get [methods::kit_job hd $corner $one 5000 3 0] values]]
    list [regexp -line {^\.option seed=5003$} $text] [regexp {MC_MM_SWITCH=0} $text] [regexp {MC_MM_SWITCH=1} $text]
} -result {1 1 0}

test kit-samples-differ "samples 1 and 2 of the hd INV-STD ring at 0.90 V differ, and a sample run again gives its own figure back" -body {
    lassign [frequencies [list [methods::kit_job hd $corner $one 5000 1] [methods::kit_job hd $corner $one 5000 2]]] first second
    set job [methods::kit_job hd $corner $one 5000 1]
    dict set job name [dict get $job name]/again
    set again [lindex [frequencies [list $job]] 0]
    set a [dict get $first inv_std 0.900]
    set b [dict get $second inv_std 0.900]
    puts [format "  sample 1 %.6g Hz, sample 2 %.6g Hz, sample 1 again %.6g Hz" $a $b [dict get $again inv_std 0.900]]
    list [expr {abs($a / $b - 1.0) > 1e-3}] [expr {$a == [dict get $again inv_std 0.900]}]
} -result {1 1}

test kit-shared-draws "a sample's ring at 0.90 V gives the same frequency within 0.01% in a deck that ran it at 1.80 V first, so the supplies share its draws" -body {
    set both_job [methods::kit_job hd $corner $two 5000 4]
    dict set both_job name [dict get $both_job name]/both
    lassign [frequencies [list [methods::kit_job hd $corner $one 5000 4] $both_job]] alone both
    set error [expr {100.0 * ([dict get $both inv_std 0.900] / [dict get $alone inv_std 0.900] - 1.0)}]
    puts [format "  alone %.8g Hz, after 1.80 V %.8g Hz, %+.5f%%" [dict get $alone inv_std 0.900] [dict get $both inv_std 0.900] $error]
    expr {abs($error) < 0.01}
} -result 1

test kit-nominal "with the mismatch off the deck gives the ring sweep's period of the hd INV-STD ring at 0.90 V within 0.1%" -body {
    set kit [lindex [frequencies [list [methods::kit_job hd $corner $one 5000 1 0]]] 0]
    set period [dict get [ring::period hd $corner 0.9 1.505e-8 -ring inv_std] period]
    set error [expr {100.0 * ([dict get $kit inv_std 0.900] * $period - 1.0)}]
    puts [format "  deck %.8g Hz, ring sweep %.8g Hz, %+.4f%%" [dict get $kit inv_std 0.900] [expr {1.0 / $period}] $error]
    expr {abs($error) < 0.1}
} -result 1

test kit-slow-retried "a sample three times slower than its window expects runs once more with windows three times as long" -body {
    set job [methods::kit_job hd $corner {inv_std {0.900 5.0e-9}} 5000 6]
    set figures [lindex [frequencies [list $job]] 0]
    puts [format "  %.6g Hz from a window planned for 200 MHz" [dict get $figures inv_std 0.900]]
    expr {[dict get $figures inv_std 0.900] < 1e8}
} -result 1

test kit-stopped "a sample whose ring stops short of its crossings even in the longer window fails the deck with its number" -body {
    frequencies [list [methods::kit_job hd $corner {inv_std {0.900 1.5e-9}} 5000 7]]
} -returnCodes error -match glob -result {job hd/tt_025C_1v80/kit-montecarlo/sample7 failed: *}

test kit-no-period "a job's figures without a period fail and name the sample, ring and supply" -body {
    methods::kit_frequencies [methods::kit_job hd $corner $one 5000 8] {reached_inv_std_1 1e-7 swing_inv_std_1 0.9}
} -returnCodes error -result {methods: sample 8 of the hd INV-STD ring at 0.90 V gives no period}

test kit-no-swing "a run that swings less than 80% of the supply fails as not oscillating" -body {
    methods::kit_frequencies [methods::kit_job hd $corner $one 5000 8] {reached_inv_std_1 1e-7 period_inv_std_1 1.5e-8 swing_inv_std_1 0.5}
} -returnCodes error -result {methods: sample 8 of the hd INV-STD ring at 0.90 V does not oscillate: its output swings 0.5 V}

test kit-garbled "a garbled period fails" -body {
    methods::kit_frequencies [methods::kit_job hd $corner $one 5000 8] {reached_inv_std_1 1e-7 period_inv_std_1 abc swing_inv_std_1 0.9}
} -returnCodes error -result {table: 'abc' is not a number}

cleanupTests
