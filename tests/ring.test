# Ring oscillator tests

package require tcltest
namespace import tcltest::*
set auto_path [linsert $auto_path 0 [file normalize [file join [file dirname [info script]] .. tcl]]]
package require lucidring

set work [file normalize [file join [file dirname [info script]] work ring]]
file delete -force $work
file mkdir $work
set cache::folder [file join $work cache]
set corner tt_025C_1v80

puts "ring: settings and decks"
test supplies {both libraries sweep 1.8 V down to 1.0 V in 0.1 V steps} -body {
    list [ring::supplies hd] [ring::supplies hdll]
} -result {{1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0} {1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0}}

test deck-state {seven stages, and every output but the ring input node starts at a logic level} -body {
    set job [ring::job hd $corner 1.2 1e-9]
    set values [dict get $job values]
    list [llength [split [dict get $values stages] \n]] [dict get $values state] [dict get $values ring]
} -result {7 {v(stage1)=1.2 v(stage2)=0 v(stage3)=1.2 v(stage4)=0 v(stage5)=1.2 v(stage6)=0} stage7}

test deck-step {the maximum step is the estimate over the step fraction} -body {
    set values [dict get [ring::job hd $corner 1.2 1e-9 -step_fraction 400] values]
    list [dict get $values step] [dict get $values window] [dict get $values first] [dict get $values last]
} -result {2.5e-12 1.2e-08 7 17}

test deck-title {the deck starts with its title and closes the ring on stage 7} -body {
    set text [deck::fill ring [dict get [ring::job hdll $corner 1.2 1e-9] values]]
    list [lindex [split $text \n] 0] [regexp {xstage1 stage7 0 0 vpwr vpwr stage1 sky130_fd_sc_hdll__inv_1} $text]
} -result {{* inv_1 ring, sky130_fd_sc_hdll extracted netlists, tt_025C_1v80, 1.20 V} 1}

test bad-option {an unknown option fails} -body {
    ring::job hd $corner 1.8 1e-9 -steps 200
} -returnCodes error -result {ring: unknown option -steps; use -step_fraction, -cell, -ring, -shifts, -share, -view, -tolerances}

test tolerance-line {the tolerances are written as option assignments in their order} -body {
    ring::tolerance_line {reltol 1e-7 vntol 1e-9}
} -result {reltol=1e-7 vntol=1e-9}

test tolerance-deck {a ring deck carries its tolerances beside gear integration} -body {
    set text [deck::fill ring [dict get [ring::job hd $corner 1.8 1e-9 -tolerances {reltol 1e-7 vntol 1e-9}] values]]
    list [regexp -line {^option method=gear reltol=1e-7 vntol=1e-9$} $text] \
        [regexp -line {^option method=gear reltol=1e-5$} [deck::fill ring [dict get [ring::job hd $corner 1.8 1e-9] values]]]
} -result {1 1}

foreach {name tolerances} {
    odd {reltol}
    unknown {gmin 1e-12}
    zero {reltol 0}
    garbled {reltol 1e-7x}
    empty {}
} {
    test tolerance-$name "the tolerances '$tolerances' are refused" -body {
        ring::job hd $corner 1.8 1e-9 -tolerances $tolerances
    } -returnCodes error -match glob -result {ring: the tolerance*}
}

test bad-estimate {a period estimate that is not positive fails} -body {
    ring::job hd $corner 1.8 0
} -returnCodes error -result {ring: the period estimate must be a positive number of seconds, not '0'}

test next-estimate {lower supplies are extrapolated log-linearly} -body {
    set points {{vdd 1.8 period 1e-9} {vdd 1.7 period 2e-9}}
    list [ring::next_estimate {} 1.8 5e-10] [ring::next_estimate [lrange $points 0 0] 1.7 5e-10] \
        [expr {round([ring::next_estimate $points 1.6 5e-10] * 1e12)}]
} -result {5e-10 1e-9 4000}

puts "ring: hd inv_1 ring at 1.8 V"
test oscillates {the hd inv_1 ring oscillates at 1.8 V} -body {
    set start [clock milliseconds]
    set nominal [ring::period hd $corner 1.8 0.4e-9]
    set period [dict get $nominal period]
    puts [format "ring: hd inv_1 at 1.8 V, period %.4f ns, frequency %.2f MHz, run %d ms" \
        [expr {$period * 1e9}] [expr {[dict get $nominal frequency] * 1e-6}] [expr {[clock milliseconds] - $start}]]
    expr {$period > 0.1e-9 && $period < 2e-9}
} -result 1

test step-guard {halving the maximum step moves F by less than 0.2%} -body {
    set coarse [ring::period hd $corner 1.8 $period]
    set fine [ring::period hd $corner 1.8 $period -step_fraction 400]
    set check [ring::step_check [dict get $coarse frequency] [dict get $fine frequency]]
    puts [format "ring: T/200 to T/400 moves F by %.3f%%" [dict get $check change_percent]]
    dict get $check passed
} -result 1

puts "ring: step check limits"
test step-check-inside {0.19% passes in both signs} -body {
    list [dict get [ring::step_check 1.0 1.0019] passed] [dict get [ring::step_check 1.0 0.9981] passed]
} -result {1 1}

test step-check-past {0.21% fails in both signs} -body {
    list [dict get [ring::step_check 1.0 1.0021] passed] [dict get [ring::step_check 1.0 0.9979] passed]
} -result {0 0}

puts "ring: Eq. (1) check limits"
test eq1-check-inside {9.99% passes in both signs} -body {
    set high [ring::eq1_check 1e-9 1.0999e-9]
    set low [ring::eq1_check 1e-9 0.9001e-9]
    list [format %.2f [dict get $high error_percent]] [dict get $high passed] \
        [format %.2f [dict get $low error_percent]] [dict get $low passed]
} -result {9.99 1 -9.99 1}

test eq1-check-past {10.01% fails in both signs} -body {
    list [dict get [ring::eq1_check 1e-9 1.1001e-9] passed] [dict get [ring::eq1_check 1e-9 0.8999e-9] passed]
} -result {0 0}

test eq1-check-limit {the limit can be given} -body {
    list [dict get [ring::eq1_check 1e-9 1.04e-9 5] passed] [dict get [ring::eq1_check 1e-9 1.06e-9 5] passed]
} -result {1 0}

# Run the retry cases at a coarse step fraction to keep them short. The window
# grows by 4 at each retry while the step stays fixed, so the step count of the
# last try is 64 times that of the first.
puts "ring: window retries"
test retry-inside {an estimate of 1/50 of the period needs exactly three retries} -body {
    set estimate [expr {$period / 50.0}]
    set retried [ring::period hd $corner 1.8 $estimate -step_fraction 50]
    set window_periods [dict get [ring::settings] window_periods]
    set change [expr {100.0 * abs([dict get $retried period] - $period) / $period}]
    puts [format "ring: after retries, period %.4f ns, %.3f%% from the first run" [expr {[dict get $retried period] * 1e9}] $change]
    list [expr {round([dict get $retried window] / ($window_periods * $estimate))}] [expr {$change < 0.5}]
} -result {64 1}

test retry-past {an estimate of 1/100 of the period would need a fourth retry, and fails} -body {
    ring::period hd $corner 1.8 [expr {$period / 100.0}] -step_fraction 50
} -returnCodes error -match glob -result {job hd/tt_025C_1v80/inv_1/ring/1.800V/step50 failed: the hd inv_1 ring at 1.8 V (tt_025C_1v80) shows fewer than 17 crossings of VDD/2*3 retries with a 4 times longer window did not help; deck and log in *}

puts "ring: a ring that cannot oscillate"
test no-oscillation {the ring at 0.05 V fails with a message naming the ring and supply} -body {
    ring::period hd $corner 0.05 1e-9 -step_fraction 50
} -returnCodes error -match glob -result {job hd/tt_025C_1v80/inv_1/ring/0.050V/step50 failed: the hd inv_1 ring at 0.05 V (tt_025C_1v80) shows fewer than 17 crossings of VDD/2, so it does not oscillate*}

test small-swing {crossings without a full swing fail} -body {
    set job [ring::job hd $corner 1.2 1e-9]
    ring::result $job {period 1e-9 swing 0.3 window 1.2e-8}
} -returnCodes error -result {ring: the hd inv_1 ring at 1.2 V (tt_025C_1v80) does not oscillate: its output swings 0.3 V between the measured crossings}

test swing-within {a swing of 81% of the supply passes} -body {
    set job [ring::job hd $corner 1.2 1e-9]
    dict get [ring::result $job {period 1e-9 swing 0.972 window 1.2e-8}] period
} -result 1e-9

test swing-past {a swing of 79% of the supply fails} -body {
    set job [ring::job hd $corner 1.2 1e-9]
    ring::result $job {period 1e-9 swing 0.948 window 1.2e-8}
} -returnCodes error -match glob -result {ring: the hd inv_1 ring at 1.2 V (tt_025C_1v80) does not oscillate*}

puts "ring: both libraries at 1.8 V and 1.7 V"
test sweep-both {a sweep runs both libraries together from high to low supply} -body {
    set plan [dict create hd [dict create supplies {1.7 1.8} estimate $period] \
        hdll [dict create supplies {1.7 1.8} estimate $period]]
    set results [ring::sweeps $corner $plan]
    dict for {library points} $results {
        foreach point $points {
            puts [format "ring: %s inv_1 at %.1f V, period %.4f ns" $library [dict get $point vdd] [expr {[dict get $point period] * 1e9}]]
        }
    }
    set shape {}
    dict for {library points} $results {
        set periods [lmap point $points {dict get $point period}]
        lappend shape $library [lmap point $points {dict get $point vdd}] [expr {[lindex $periods 1] > [lindex $periods 0]}]
    }
    set shape
} -result {hd {1.8 1.7} 1 hdll {1.8 1.7} 1}

test report {the report tabulates both libraries by supply} -body {
    set path [ring::report [file join $work rings.md] $corner $results "lucidring rings" "test run"]
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [regexp -line {^\| Supply \(V\) \| hd period \(ns\) \| hd frequency \(MHz\) \| hdll period \(ns\) \| hdll frequency \(MHz\) \|$} $text] \
        [regexp -all -line {^\| 1\.[78]0 \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \|$} $text] \
        [regexp {made by `lucidring rings` in run test run\.} $text]
} -result {1 2 1}

test plain-slower-less {the extracted inv_1 ring is slower than the plain one, whose netlist has no junction or wiring capacitance} -body {
    set ratios {}
    foreach library {hd hdll} {
        set extracted [dict get [lindex [dict get $results $library] 0] period]
        set plain [dict get [ring::period $library $corner 1.8 $extracted -view plain] period]
        puts [format "ring: %s inv_1 at 1.8 V, extracted %.4f ns, plain %.4f ns, ratio %.3f" $library \
            [expr {$extracted * 1e9}] [expr {$plain * 1e9}] [expr {$extracted / $plain}]]
        dict set plain_results $library [list [dict create vdd 1.8 period $plain frequency [expr {1.0 / $plain}]]]
        lappend ratios [expr {$extracted / $plain > 1.1}]
    }
    set ratios
} -result {1 1}

test deck-view {the deck title names the netlist view, and an unknown view is refused} -body {
    set plain [dict get [ring::job hd $corner 1.2 1e-9 -view plain] values title]
    set extracted [dict get [ring::job hd $corner 1.2 1e-9] values title]
    list $extracted $plain [catch {ring::job hd $corner 1.2 1e-9 -view nokit} message] $message
} -result {{inv_1 ring, sky130_fd_sc_hd extracted netlists, tt_025C_1v80, 1.20 V} {inv_1 ring, sky130_fd_sc_hd plain netlists, tt_025C_1v80, 1.20 V} 1 {ring: the netlist view must be extracted, stress or plain, not 'nokit'}}

test deck-extracted-key {the deck holds the extracted netlist with its capacitors, so the cache key follows its text} -body {
    set job [ring::job hd $corner 1.2 1e-9]
    set text [pool::deck_text $job]
    set plain [pool::deck_text [ring::job hd $corner 1.2 1e-9 -view plain]]

    # The same deck with one wiring capacitor of the netlist changed
    set changed [regsub -line {^(Cw0 \S+ \S+) \S+$} $text {\1 1e-15}]
    list [regexp -all -line {^Cw[0-9]+ } $text] [regexp -all -line {^Cw[0-9]+ } $plain] \
        [string equal $changed $text] [string equal [cache::key $changed] [cache::key $text]] \
        [string equal [cache::key $plain] [cache::key $text]]
} -result {15 0 0 0 0}

test report-plain {the report gives the plain period and the ratio beside each extracted one} -body {
    set path [ring::report [file join $work rings_plain.md] $corner $results "lucidring rings" "test run" {} $plain_results]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set hd [dict get [lindex [dict get $results hd] 0] period]
    set hd_plain [dict get [lindex [dict get $plain_results hd] 0] period]
    list [regexp -line {^\| Supply \(V\) \| hd period \(ns\) \| hd frequency \(MHz\) \| hd plain period \(ns\) \| hd extracted / plain \| hdll period} $text] \
        [expr {[string first [format "| %.4f | %.3f |" [expr {$hd_plain * 1e9}] [expr {$hd / $hd_plain}]] $text] > 0}] \
        [regexp -line {^\| 1\.70 \| [0-9.]+ \| [0-9.]+ \| \| \| [0-9.]+ \| [0-9.]+ \| \| \|$} $text]
} -result {1 1 1}

test deck-stress {the stress deck is the extracted deck with the CDL's sa, sb and sd on each device card and its view in the title} -body {
    set extracted [pool::deck_text [ring::job hd $corner 1.2 1e-9]]
    set stress [pool::deck_text [ring::job hd $corner 1.2 1e-9 -view stress]]
    set back [string map {" sa=0.265 sb=0.265 sd=0.28" "" "hd stress netlists" "hd extracted netlists"} $stress]
    list [regexp -all -line {^X\S+ .* sa=0.265 sb=0.265 sd=0.28$} $stress] [string equal $back $extracted] \
        [lindex [split $stress \n] 0]
} -result {2 1 {* inv_1 ring, sky130_fd_sc_hd stress netlists, tt_025C_1v80, 1.20 V}}

test stress-ring {the inv_1 ring of both libraries oscillates on the stress view at 1.8 V} -body {
    set oscillates {}
    foreach library {hd hdll} {
        set extracted [dict get [lindex [dict get $results $library] 0] period]
        set stress [dict get [ring::period $library $corner 1.8 $extracted -view stress] period]
        puts [format "ring: %s inv_1 at 1.8 V, extracted %.4f ns, stress %.4f ns, stress / extracted %.4f" $library \
            [expr {$extracted * 1e9}] [expr {$stress * 1e9}] [expr {$stress / $extracted}]]
        dict set stress_results $library [list [dict create vdd 1.8 period $stress frequency [expr {1.0 / $stress}]]]
        lappend oscillates [expr {$stress > 0.1e-9 && $stress < 2e-9}]
    }
    set oscillates
} -result {1 1}

test report-stress {the report gives the stress period and the stress / extracted ratio beside each extracted one, and says which view the libraries use} -body {
    set path [ring::report [file join $work rings_stress.md] $corner $results "lucidring rings" "test run" {} $plain_results $stress_results]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set hd [dict get [lindex [dict get $results hd] 0] period]
    set hd_stress [dict get [lindex [dict get $stress_results hd] 0] period]
    list [regexp -line {^\| Supply \(V\) \| hd period \(ns\) \| hd frequency \(MHz\) \| hd stress period \(ns\) \| hd stress / extracted \| hd plain period \(ns\) \| hd extracted / plain \| hdll period} $text] \
        [expr {[string first [format "| %.4f | %.3f |" [expr {$hd_stress * 1e9}] [expr {$hd_stress / $hd}]] $text] > 0}] \
        [regexp -line {^\| 1\.70 \| [0-9.]+ \| [0-9.]+ \| \| \| \| \| [0-9.]+ \| [0-9.]+ \| \| \| \| \|$} $text] \
        [regexp {The libraries and this study simulate the extracted netlists as written, because signoff's arcs check simulates exactly those with `parasitics = "c"`} $text] \
        [regexp {Silicon carries the stress, so the ring periods that the shuttle team predicts from the extracted columns move by the stress / extracted ratio} $text]
} -result {1 1 1 1 1}

test report-stress-unknown {stress periods of a library with no extracted ring are refused} -body {
    ring::report [file join $work rings_bad.md] $corner [dict create hd [dict get $results hd]] "lucidring rings" "test run" {} {} $stress_results
} -returnCodes error -result {ring: stress periods of hdll, which has no extracted ring}

test report-plain-unknown {plain periods of a library with no extracted ring are refused} -body {
    ring::report [file join $work rings_bad.md] $corner [dict create hd [dict get $results hd]] "lucidring rings" "test run" {} $plain_results
} -returnCodes error -result {ring: plain periods of hdll, which has no extracted ring}

tcltest::cleanupTests
