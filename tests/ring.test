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

# Keep the configured ring cells, which the wiring tests change in memory
set ring_cells [lucidring::config cells ring_cells]
proc restore_ring_cells {} {
    dict set ::lucidring::config cells ring_cells $::ring_cells
}

# Tie the side pins of one ring cell otherwise in memory
proc tie {cell ties} {
    dict set ::lucidring::config cells ring_cells $cell ties $ties
}

puts "ring: settings and decks"
test supplies {both libraries sweep 1.8 V down to 1.0 V in 0.1 V steps} -body {
    list [ring::supplies hd] [ring::supplies hdll]
} -result {{1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0} {1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0}}

test ring-cells {make sweeps the rings of six kit cells, and make sample inv_1 of both libraries and mux2_1 of hd} -body {
    list [lucidring::config cells homogeneous_rings] [study::by_library cells sample_homogeneous_rings]
} -result {{inv_1 nand2_2 a21oi_1 mux2_1 xor2_1 buf_8} {hd {inv_1 mux2_1} hdll {inv_1}}}

test supplies-every-cell {every ring cell sweeps 1.8 V down to 1.0 V in 0.1 V steps in both libraries} -body {
    lsort -unique [concat {*}[lmap cell [lucidring::config cells homogeneous_rings] {
        list [ring::supplies hd $cell] [ring::supplies hdll $cell]
    }]]
} -result {{1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0}}

test supplies-missing {a ring cell with no supplies fails with its name} -body {
    ring::supplies hd inv_npass_i
} -returnCodes error -result {ring: config/sweep.tcl gives no supplies for the hd inv_npass_i ring}

puts "ring: stage wiring against the kit function"
test wiring-rows {the six configured rings invert in both libraries, buf_8 through its closing inv_1} -body {
    ring::check_stages {hd hdll} [lucidring::config cells homogeneous_rings]
} -result {{hd inv_1: Y = !A with no ties} {hdll inv_1: Y = !A with no ties} {hd nand2_2: Y = !A with B = 1} {hdll nand2_2: Y = !A with B = 1} {hd a21oi_1: Y = !A1 with A2 = 1, B1 = 0} {hdll a21oi_1: Y = !A1 with A2 = 1, B1 = 0} {hd mux2_1: X = !S with A0 = 1, A1 = 0} {hdll mux2_1: X = !S with A0 = 1, A1 = 0} {hd xor2_1: X = !A with B = 1} {hdll xor2_1: X = !A with B = 1} {hd buf_8: X = A with no ties, closed by inv_1: Y = !A with no ties} {hdll buf_8: X = A with no ties, closed by inv_1: Y = !A with no ties}}

test wiring-study-passes {the six rings pass the check in study::rings, which then stops at the first missing library} -body {
    study::rings "lucidring rings" "test run" [study::every_library [lucidring::config cells homogeneous_rings]] [file join $work noliberty] [file join $work noliberty]
} -returnCodes error -result "no written library [file join $work noliberty lucidring_sky130_fd_sc_hd__tt_025C_1v80.lib]; run lucidring liberty first"

test wiring-mux-both-low {mux2_1 with A0 and A1 both tied to 0 stops study::rings with the ring's name and ties before any deck} -setup {
    tie mux2_1 {A0 0 A1 0}
} -body {
    study::rings "lucidring rings" "test run" [study::every_library {inv_1 mux2_1}] [file join $work noliberty] [file join $work noliberty]
} -cleanup restore_ring_cells -returnCodes error -result {ring: the hd mux2_1 ring does not invert with the ties A0 = 0, A1 = 0 of config/cells.tcl: X = (A0&!S) | (A1&S) gives X = 0 at S = 0 and X = 0 at S = 1}

test wiring-mux-swapped {mux2_1 with A0 tied to 0 and A1 to 1 follows S and stops study::rings} -setup {
    tie mux2_1 {A0 0 A1 1}
} -body {
    study::rings "lucidring rings" "test run" [study::every_library {mux2_1}] [file join $work noliberty] [file join $work noliberty]
} -cleanup restore_ring_cells -returnCodes error -result {ring: the hd mux2_1 ring does not invert with the ties A0 = 0, A1 = 1 of config/cells.tcl: X = (A0&!S) | (A1&S) gives X = 0 at S = 0 and X = 1 at S = 1}

test wiring-nand-low {nand2_2 with B tied to 0 stops study::rings with the ring's name and tie} -setup {
    tie nand2_2 {B 0}
} -body {
    study::rings "lucidring rings" "test run" [study::every_library {nand2_2}] [file join $work noliberty] [file join $work noliberty]
} -cleanup restore_ring_cells -returnCodes error -result {ring: the hd nand2_2 ring does not invert with the ties B = 0 of config/cells.tcl: Y = !(B&A) gives Y = 1 at A = 0 and Y = 1 at A = 1}

test wiring-a21oi-b1-high {a21oi_1 with B1 tied to 1 stops the check with the ring's name and ties} -setup {
    tie a21oi_1 {A2 1 B1 1}
} -body {
    ring::check_stages {hd} {a21oi_1}
} -cleanup restore_ring_cells -returnCodes error -result {ring: the hd a21oi_1 ring does not invert with the ties A2 = 1, B1 = 1 of config/cells.tcl: Y = !(B1|(A1&A2)) gives Y = 0 at A1 = 0 and Y = 0 at A1 = 1}

test wiring-xor-low {xor2_1 with B tied to 0 follows A, so its ring of seven does not invert, and stops study::rings with the ring's name and tie before any deck} -setup {
    tie xor2_1 {B 0}
} -body {
    study::rings "lucidring rings" "test run" [study::every_library {inv_1 xor2_1}] [file join $work noliberty] [file join $work noliberty]
} -cleanup restore_ring_cells -returnCodes error -result {ring: the hd xor2_1 ring does not invert with the ties B = 0 of config/cells.tcl: X = B^A gives X = 0 at A = 0 and X = 1 at A = 1}

test wiring-untied {a side pin left untied fails} -setup {
    tie nand2_2 {}
} -body {
    ring::check_stages {hdll} {nand2_2}
} -cleanup restore_ring_cells -returnCodes error -result {ring: pin B of the hdll nand2_2 ring is neither its ring pin nor tied in config/cells.tcl}

test wiring-garbled-level {a tie to a level other than 0 or 1 fails} -setup {
    tie nand2_2 {B high}
} -body {
    ring::check_stages {hd} {nand2_2}
} -cleanup restore_ring_cells -returnCodes error -result {ring: config/cells.tcl ties pin B of the hd nand2_2 ring to 'high', not 0 or 1}

test wiring-garbled-pairs {ties that are not pairs fail} -setup {
    tie nand2_2 {B}
} -body {
    ring::check_stages {hd} {nand2_2}
} -cleanup restore_ring_cells -returnCodes error -result {ring: config/cells.tcl gives the hd nand2_2 ring the ties 'B', which are not pairs of a pin and 0 or 1}

test wiring-unknown-pin {a tie on a pin the cell lacks fails} -setup {
    tie nand2_2 {B 1 C 1}
} -body {
    ring::check_stages {hd} {nand2_2}
} -cleanup restore_ring_cells -returnCodes error -result {ring: config/cells.tcl ties pin C of the hd nand2_2 ring, which is not a side input of sky130_fd_sc_hd__nand2_2 (A, B)}

test wiring-ring-pin-tied {a tie on the ring pin fails} -setup {
    tie nand2_2 {A 1 B 1}
} -body {
    ring::check_stages {hd} {nand2_2}
} -cleanup restore_ring_cells -returnCodes error -result {ring: config/cells.tcl ties pin A of the hd nand2_2 ring, which is not a side input of sky130_fd_sc_hd__nand2_2 (A, B)}

test wiring-missing-ties {a ring cell without ties in the configuration fails} -setup {
    dict set ::lucidring::config cells ring_cells nand2_2 {input A output Y sensitive *}
} -body {
    ring::check_stages {hd} {nand2_2}
} -cleanup restore_ring_cells -returnCodes error -result {ring: config/cells.tcl gives the hd nand2_2 ring no ties}

test wiring-missing-cell {a cell that is not a ring cell fails} -body {
    ring::check_stages {hd} {nokit}
} -returnCodes error -result {ring: nokit is not a ring cell of config/cells.tcl}

test wiring-own-cell {one of the project's own cells has no kit function and fails} -body {
    ring::check_stages {hd} {inv_npass_i}
} -returnCodes error -result {ring: inv_npass_i is one of the project's own cells, which have no kit function, so the hd inv_npass_i ring cannot be checked}

# Close a ring cell's ring with another cell in memory, or leave it open
proc close_with {cell closing} {
    if {$closing eq ""} {
        dict unset ::lucidring::config cells ring_cells $cell closing
    } else {
        dict set ::lucidring::config cells ring_cells $cell closing $closing
    }
}

puts "ring: rings closed through a stage of another cell"
test closing-nand {buf_8 closed by nand2_2 with B = 1, an inverter of another cell, passes with both cells' wiring} -setup {
    close_with buf_8 nand2_2
} -body {
    ring::check_stages {hd} {buf_8}
} -cleanup restore_ring_cells -result {{hd buf_8: X = A with no ties, closed by nand2_2: Y = !A with B = 1}}

test closing-none {buf_8 without its closing cell is seven followers and stops with the ring's name} -setup {
    close_with buf_8 ""
} -body {
    ring::check_stages {hd} {buf_8}
} -cleanup restore_ring_cells -returnCodes error -result {ring: the hd buf_8 ring does not invert with no ties of config/cells.tcl: X = A gives X = 0 at A = 0 and X = 1 at A = 1}

test closing-follower {buf_8 closed by another buf_8 makes no inversion and stops} -setup {
    close_with buf_8 buf_8
} -body {
    ring::check_stages {hdll} {buf_8}
} -cleanup restore_ring_cells -returnCodes error -result {ring: the hdll buf_8 ring does not invert: its 7 stages of buf_8 (X = A with no ties) and its closing buf_8 (X = A with no ties) make 0 inversions, an even number}

test closing-eight-inverters {xor2_1 with B = 1 closed by inv_1 makes eight inversions and stops} -setup {
    close_with xor2_1 inv_1
} -body {
    ring::check_stages {hd} {xor2_1}
} -cleanup restore_ring_cells -returnCodes error -result {ring: the hd xor2_1 ring does not invert: its 7 stages of xor2_1 (X = !A with B = 1) and its closing inv_1 (Y = !A with no ties) make 8 inversions, an even number}

test closing-constant {a closing nand2_2 with B = 0, whose output is constant, stops with the closing cell and the ring named} -setup {
    close_with buf_8 nand2_2
    tie nand2_2 {B 0}
} -body {
    ring::check_stages {hd} {buf_8}
} -cleanup restore_ring_cells -returnCodes error -result {ring: the closing nand2_2 of the hd buf_8 ring neither inverts nor follows A with the ties B = 0 of config/cells.tcl: Y = !(B&A) gives Y = 1 at A = 0 and Y = 1 at A = 1}

test closing-unknown {a closing cell that is not a ring cell fails} -setup {
    close_with buf_8 nokit
} -body {
    ring::check_stages {hd} {buf_8}
} -cleanup restore_ring_cells -returnCodes error -result {ring: config/cells.tcl closes the buf_8 ring with nokit, which is not a ring cell}

test closing-own {a closing cell of the project's own, which has no kit function, cannot be checked} -setup {
    close_with buf_8 inv_npass_i
} -body {
    ring::check_stages {hd} {buf_8}
} -cleanup restore_ring_cells -returnCodes error -result {ring: inv_npass_i is one of the project's own cells, which have no kit function, so the closing inv_npass_i of the hd buf_8 ring cannot be checked}

puts "ring: decks of each ring"
test deck-ties {a nand2_2 ring ties B of every stage to the supply and names the tie in its label} -body {
    set job [ring::job hd $corner 1.2 1e-9 -cell nand2_2]
    set text [deck::fill ring [dict get $job values]]
    list [regexp -all -line {^xstage[1-7] stage[1-7] vpwr 0 0 vpwr vpwr stage[1-7] sky130_fd_sc_hd__nand2_2$} $text] \
        [regexp -line {^xstage1 stage7 vpwr 0 0 vpwr vpwr stage1 } $text] [dict get $job label]
} -result {7 1 {the hd nand2_2 ring with B = 1 at 1.2 V (tt_025C_1v80)}}

test deck-ties-mux {a mux2_1 ring ties A0 to the supply and A1 to ground and reads S} -body {
    set text [deck::fill ring [dict get [ring::job hdll $corner 1.2 1e-9 -cell mux2_1] values]]
    regexp -all -line {^xstage[1-7] vpwr 0 stage[1-7] 0 0 vpwr vpwr stage[1-7] sky130_fd_sc_hdll__mux2_1$} $text
} -result 7

test deck-state {seven stages, and every output but the ring input node starts at a logic level} -body {
    set job [ring::job hd $corner 1.2 1e-9]
    set values [dict get $job values]
    list [llength [split [dict get $values stages] \n]] [dict get $values state] [dict get $values ring]
} -result {7 {v(stage1)=1.2 v(stage2)=0 v(stage3)=1.2 v(stage4)=0 v(stage5)=1.2 v(stage6)=0} stage7}

test deck-xor-ties {an xor2_1 ring ties B of every stage to the supply and reads A} -body {
    set job [ring::job hd $corner 1.2 1e-9 -cell xor2_1]
    set text [deck::fill ring [dict get $job values]]
    list [regexp -all -line {^xstage[1-7] stage[1-7] vpwr 0 0 vpwr vpwr stage[1-7] sky130_fd_sc_hd__xor2_1$} $text] \
        [dict get $job values state] [dict get $job label]
} -result {7 {v(stage1)=1.2 v(stage2)=0 v(stage3)=1.2 v(stage4)=0 v(stage5)=1.2 v(stage6)=0} {the hd xor2_1 ring with B = 1 at 1.2 V (tt_025C_1v80)}}

test deck-buf8-stages {the buf_8 ring has its closing inv_1 as stage 1, reading the last of seven buf_8, whose output is the measured node} -body {
    set job [ring::job hdll $corner 1.2 1e-9 -cell buf_8]
    set text [deck::fill ring [dict get $job values]]
    list [ring::stage_cells [ring::options {-cell buf_8}]] \
        [regexp -line {^xstage1 stage8 0 0 vpwr vpwr stage1 sky130_fd_sc_hdll__inv_1$} $text] \
        [regexp -all -line {^xstage[2-8] stage[1-7] 0 0 vpwr vpwr stage[2-8] sky130_fd_sc_hdll__buf_8$} $text] \
        [regexp -all -line {^xstage} $text] [dict get $job values ring] [lindex [split $text \n] 0]
} -result {{inv_1 buf_8 buf_8 buf_8 buf_8 buf_8 buf_8 buf_8} 1 7 8 stage8 {* buf_8 ring, sky130_fd_sc_hdll extracted netlists, tt_025C_1v80, 1.20 V}}

test deck-buf8-state {the buf_8 ring starts with its inv_1 output high against a low ring node and every buf_8 output but the last at the level of its input} -body {
    dict get [ring::job hd $corner 1.2 1e-9 -cell buf_8] values state
} -result {v(stage1)=1.2 v(stage2)=1.2 v(stage3)=1.2 v(stage4)=1.2 v(stage5)=1.2 v(stage6)=1.2 v(stage7)=1.2}

test deck-mixed-state {a ring type that mixes followers and inverters holds each follower at its input's level and each inverter at the inverse} -setup {
    set saved_types [lucidring::config cells ring_types]
    dict set ::lucidring::config cells ring_types mixed {buf_8 inv_1 buf_8 inv_1 inv_1}
} -body {
    dict get [ring::job hd $corner 1.8 1e-9 -ring mixed] values state
} -cleanup {
    dict set ::lucidring::config cells ring_types $saved_types
} -result {v(stage1)=0 v(stage2)=1.8 v(stage3)=1.8 v(stage4)=0}

test deck-buf8-share {the share of the buf_8 ring times its closing inv_1 from the measured node to stage 1} -body {
    set values [dict get [ring::job hd $corner 1.8 1e-9 -cell buf_8 -share 1] values]
    regexp -all -line {^meas tran (enter_[12] when v\(stage8\)|leave_[12] when v\(stage1\))=0\.9 cross=} [dict get $values measures]
} -result 4

test deck-step {the maximum step is the estimate over the step fraction} -body {
    set values [dict get [ring::job hd $corner 1.2 1e-9 -step_fraction 400] values]
    list [dict get $values step] [dict get $values window] [dict get $values first] [dict get $values last]
} -result {2.5e-12 1.2e-08 7 17}

test deck-title {the deck starts with its title and closes the ring on stage 7} -body {
    set text [deck::fill ring [dict get [ring::job hdll $corner 1.2 1e-9] values]]
    list [lindex [split $text \n] 0] [regexp {xstage1 stage7 0 0 vpwr vpwr stage1 sky130_fd_sc_hdll__inv_1} $text]
} -result {{* inv_1 ring, sky130_fd_sc_hdll extracted netlists, tt_025C_1v80, 1.20 V} 1}

# Hold the decks of every existing ring to the digests that the ring code of the commit before
# the closing stage wrote (tests/cases/ring/existing_decks.sha256 and its generator)
package require sha256
set ring_cases [file normalize [file join [file dirname [info script]] cases ring]]
source [file join $ring_cases existing_requests.tcl]
proc existing_digests {path} {
    if {![file readable $path]} {
        error "ring: cannot read the deck digests $path"
    }
    set channel [open $path r]
    set digests [lmap line [split [string trim [read $channel]] \n] {expr {[string match #* $line] ? [continue] : $line}}]
    close $channel
    foreach digest $digests {
        if {![regexp {^[0-9a-f]{64}$} $digest]} {
            error "ring: $path holds '$digest', which is not a sha256"
        }
    }
    return $digests
}

test decks-unchanged {the decks of the inv_1, nand2_2, a21oi_1 and mux2_1 rings and of the three ring types are byte for byte those that the ring code before the closing stage wrote} -body {
    set committed [existing_digests [file join $ring_cases existing_decks.sha256]]
    set current [lmap request $existing_requests {sha2::sha256 -hex [pool::deck_text [eval $request]]}]
    set same [lmap digest $current base $committed {string equal $digest $base}]
    puts "ring: [llength $current] decks against [llength $committed] committed digests, [llength [lsearch -all $same 1]] equal"
    list [llength $current] [llength $committed] [lsort -unique $same]
} -result {13 13 1}

test decks-digests-garbled {a digest file with a line that is not a sha256 fails with its path} -body {
    set path [file join $work garbled.sha256]
    set channel [open $path w]
    puts $channel "# made up\n0123abcd"
    close $channel
    existing_digests $path
} -returnCodes error -match glob -result {ring: */garbled.sha256 holds '0123abcd', which is not a sha256}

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

# Run the wrong tie at a coarse step fraction to keep it short, as the retry cases do
puts "ring: a ring deck with a wrong tie"
test wrong-tie-deck {a nand2_2 ring deck with B tied to 0 fails as a job naming the ring and its tie after three retries} -setup {
    tie nand2_2 {B 0}
} -body {
    set start [clock milliseconds]
    set status [catch {ring::period hd $corner 1.8 1e-9 -cell nand2_2 -step_fraction 50} message]
    puts "ring: hd nand2_2 with B = 0 at 1.8 V failed after [expr {([clock milliseconds] - $start) / 1000.0}] s"
    list $status [string match {job hd/tt_025C_1v80/nand2_2/ring/1.800V/step50 failed: the hd nand2_2 ring with B = 0 at 1.8 V (tt_025C_1v80) shows fewer than 17 crossings of VDD/2, so it does not oscillate*; 3 retries with a 4 times longer window did not help; deck and log in *} $message]
} -cleanup restore_ring_cells -result {1 1}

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
    set path [ring::report [file join $work rings.md] $corner [dict create inv_1 $results] "lucidring rings" "test run"]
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
    set path [ring::report [file join $work rings_plain.md] $corner [dict create inv_1 $results] "lucidring rings" "test run" {} $plain_results]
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
    set path [ring::report [file join $work rings_stress.md] $corner [dict create inv_1 $results] "lucidring rings" "test run" {} $plain_results $stress_results]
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
    ring::report [file join $work rings_bad.md] $corner [dict create inv_1 [dict create hd [dict get $results hd]]] "lucidring rings" "test run" {} {} $stress_results
} -returnCodes error -result {ring: stress periods of hdll, which has no extracted inv_1 ring}

test report-plain-unknown {plain periods of a library with no extracted ring are refused} -body {
    ring::report [file join $work rings_bad.md] $corner [dict create inv_1 [dict create hd [dict get $results hd]]] "lucidring rings" "test run" {} $plain_results
} -returnCodes error -result {ring: plain periods of hdll, which has no extracted inv_1 ring}

test report-stress-no-inv {stress periods without an inv_1 sweep are refused} -body {
    ring::report [file join $work rings_bad.md] $corner [dict create nand2_2 $results] "lucidring rings" "test run" {} {} $stress_results
} -returnCodes error -result {ring: stress periods of hd, which has no extracted inv_1 ring}

# Made-up nand2_2 points stand beside the inv_1 sweep to check the layout of the report
puts "ring: report of several cells and the Eq. (1) table"
set made_up [dict create]
foreach library {hd hdll} base {0.66e-9 0.75e-9} {
    dict set made_up $library [list [dict create vdd 1.8 period $base frequency [expr {1.0 / $base}]] \
        [dict create vdd 1.2 period [expr {3 * $base}] frequency [expr {1.0 / (3 * $base)}]]]
}
set predicted [dict create nand2_2 [dict create hd {1.80 0.65e-9 1.20 2.0e-9} hdll {1.80 0.74e-9 1.20 2.26e-9}]]

test eq1-rows {every cell, library and supply gives one Eq. (1) row, in order, with its error and verdict} -body {
    set rows [ring::eq1_rows [dict create nand2_2 $made_up] $predicted]
    lmap row $rows {format "%s %s %.2f %+.2f %d" [dict get $row cell] [dict get $row library] [dict get $row vdd] \
        [dict get $row error] [dict get $row passed]}
} -result {{nand2_2 hd 1.80 -1.52 1} {nand2_2 hd 1.20 +1.01 1} {nand2_2 hdll 1.80 -1.33 1} {nand2_2 hdll 1.20 +0.44 1}}

test eq1-rows-past {an Eq. (1) period 10.01% above ngspice is a row that missed} -body {
    set rows [ring::eq1_rows [dict create nand2_2 $made_up] [dict create nand2_2 [dict create hd {1.80 0.726066e-9}]]]
    list [format %.2f [dict get [lindex $rows 0] error]] [dict get [lindex $rows 0] passed]
} -result {10.01 0}

test eq1-rows-missing-point {a supply the sweep did not run fails with the ring's name} -body {
    ring::eq1_rows [dict create nand2_2 $made_up] [dict create nand2_2 [dict create hd {1.30 1e-9}]]
} -returnCodes error -result {ring: the hd nand2_2 ring sweep has no point at 1.30 V for the Eq. (1) check}

test eq1-rows-missing-sweep {a prediction of a ring that was not swept fails} -body {
    ring::eq1_rows [dict create nand2_2 $made_up] [dict create mux2_1 [dict create hd {1.80 1e-9}]]
} -returnCodes error -result {ring: the hd mux2_1 ring has no sweep for the Eq. (1) check}

test report-cells {the report gives each cell's table, its wiring from config/cells.tcl and the Eq. (1) rows of every cell} -body {
    set all [dict create inv_1 $results nand2_2 $made_up]
    set rows [ring::eq1_rows $all [dict merge $predicted [dict create inv_1 [dict create hd {1.80 0.52e-9} hdll {1.80 0.60e-9}]]]]
    set path [ring::report [file join $work rings_cells.md] $corner $all "lucidring rings" "test run" \
        [list [ring::eq1_section $rows]] $plain_results $stress_results]
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [regexp -all -line {^## (inv_1|nand2_2)$} $text] \
        [regexp -line {^\| inv_1 \| A \| none \| Y \|$} $text] [regexp -line {^\| nand2_2 \| A \| B to VPWR \| Y \|$} $text] \
        [regexp -all -line {^\| Supply \(V\) \| hd period \(ns\) \| hd frequency \(MHz\) \| hd stress period} $text] \
        [regexp -all -line {^\| Supply \(V\) \| hd period \(ns\) \| hd frequency \(MHz\) \| hdll period \(ns\) \| hdll frequency \(MHz\) \|$} $text] \
        [regexp -all -line {^\| (inv_1|nand2_2) \| hdl?l? \| 1\.[28]0 \| [0-9.]+ \| [0-9.]+ \| [-+][0-9.]+ \| (yes|no) \|$} $text] \
        [regexp {made by `lucidring rings` in run test run\.$} [string trimright $text]]
} -result {2 1 1 1 1 6 1}

test report-wiring-mux {the wiring table follows the configuration of each cell} -body {
    set path [ring::report [file join $work rings_mux.md] $corner [dict create mux2_1 $made_up a21oi_1 $made_up] "lucidring rings" "test run"]
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [regexp -line {^\| mux2_1 \| S \| A0 to VPWR, A1 to VGND \| X \|$} $text] \
        [regexp -line {^\| a21oi_1 \| A1 \| A2 to VPWR, B1 to VGND \| Y \|$} $text] [regexp {stress} $text]
} -result {1 1 0}

# Made-up buf_8 points with the share of the closing inv_1 check the layout of its report
puts "ring: report of the buf_8 ring and its closing inv_1"
set buf8_points [dict create]
foreach library {hd hdll} base {1.05e-9 1.12e-9} share {0.31 0.29} {
    dict set buf8_points $library [list \
        [dict create vdd 1.8 period $base frequency [expr {1.0 / $base}] share $share] \
        [dict create vdd 1.2 period [expr {2.5 * $base}] frequency [expr {1.0 / (2.5 * $base)}] share [expr {$share + 0.02}]]]
}

test report-buf8-share {the buf_8 section gives the share of its closing inv_1 at every supply, and the method names the closing stage} -body {
    set rows [ring::eq1_rows [dict create buf_8 $buf8_points] [dict create buf_8 [dict create hd {1.80 1.0e-9}]]]
    set path [ring::report [file join $work rings_buf8.md] $corner [dict create inv_1 $made_up buf_8 $buf8_points] \
        "lucidring rings" "test run" [list [ring::eq1_section $rows]]]
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [regexp -line {^\| buf_8 \| A \| none \| X \|$} $text] \
        [regexp {The buf_8 ring is the exception\. buf_8 follows its ring pin, so its ring closes through one inv_1 of the same library, which is placed as stage 1} $text] \
        [regexp -line {^\| Supply \(V\) \| hd inv_1 share \(%\) \| hdll inv_1 share \(%\) \|$} $text] \
        [regexp -line {^\| 1\.80 \| 31\.00 \| 29\.00 \|$} $text] [regexp -line {^\| 1\.20 \| 33\.00 \| 31\.00 \|$} $text] \
        [regexp {An equal share of the 8 stages would be 12\.5%} $text] \
        [regexp {The buf_8 chain holds its closing inv_1 as its first stage} $text] \
        [regexp -all {share \(%\)} $text]
} -result {1 1 1 1 1 1 1 2}

test report-no-closing {a report without a ring that has a closing cell names no closing stage} -body {
    set path [ring::report [file join $work rings_plain_cells.md] $corner [dict create nand2_2 $made_up] "lucidring rings" "test run" \
        [list [ring::eq1_section [ring::eq1_rows [dict create nand2_2 $made_up] $predicted]]]]
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp {closing|share} $text
} -result 0

test report-buf8-no-share {a buf_8 point without the share of its closing inv_1 is refused with the ring and supply} -body {
    set points [dict create hd [list [dict create vdd 1.8 period 1e-9 frequency 1e9]]]
    ring::report [file join $work rings_bad.md] $corner [dict create buf_8 $points] "lucidring rings" "test run"
} -returnCodes error -result {ring: the hd buf_8 ring at 1.80 V gives no share of its closing inv_1}

tcltest::cleanupTests
