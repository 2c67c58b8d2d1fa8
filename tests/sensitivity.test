# Sensitivity tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

# Keep this file's cache and run folders apart from the build
set work [file join $here work sensitivity]
file delete -force $work
file mkdir $work
set ::cache::folder [file join $work cache]
set ::pool::folder [file join $work run]
set ::pool::quiet 1
set corner tt_025C_1v80

puts "sensitivity: central differences, agreement and medians"
test difference "a central difference of 1.02 and 0.98 over a step of 0.01 is 2" -body {
    format %.6f [sensitivity::difference 1.02 0.98 0.01]
} -result 2.000000

test difference-step "a step of zero fails" -body {
    sensitivity::difference 1.02 0.98 0
} -returnCodes error -result {sensitivity: the step 0 must be positive}

test difference-garbled "a garbled frequency fails" -body {
    sensitivity::difference 1.02 nan 0.01
} -returnCodes error -result {sensitivity: 'nan' is not a number}

foreach {name reference value limit passed} {
    inside-larger -2.0e8 -2.0198e8 1.0 1
    past-larger -2.0e8 -2.0202e8 1.0 0
    inside-smaller 3.0e8 2.9703e8 1.0 1
    past-smaller 3.0e8 2.9697e8 1.0 0
} {
    test agreement-$name "a sensitivity [format %.2f [expr {100.0 * ($value - $reference) / abs($reference)}]]% off its reference against $limit%" -body {
        dict get [sensitivity::agreement $reference $value $limit] passed
    } -result $passed
}

test agreement-zero "a reference of zero fails instead of dividing by it" -body {
    sensitivity::agreement 0 1e5 1.0
} -returnCodes error -result {sensitivity: a reference sensitivity of zero has no relative change}

test agreement-garbled "a garbled sensitivity fails" -body {
    sensitivity::agreement 1e8 abc 1.0
} -returnCodes error -result {sensitivity: 'abc' is not a number}

test ratios "each ratio is |dF/dVth| over the median of the standard stages, whatever the sign" -body {
    set devices [list \
        [dict create cell slow s_vth -5e7] [dict create cell inv_1 s_vth -1e5] \
        [dict create cell inv_1 s_vth 3e5] [dict create cell inv_1 s_vth -2e5]]
    lmap ratio [sensitivity::ratios $devices slow] {format %.1f $ratio}
} -result {250.0 0.5 1.5 1.0}

test ratios-no-standard "a ring of own cells only has no standard stage" -body {
    sensitivity::ratios [list [dict create cell slow s_vth 1]] slow
} -returnCodes error -result {sensitivity: the ring has no standard stage to compare with}

puts "sensitivity: the configuration"
test supplies "the allowed sweep of 0.90 V to 1.80 V gives ten supplies, highest first" -body {
    set supplies [sensitivity::supplies hd npass_i]
    list [llength $supplies] [lindex $supplies 0] [lindex $supplies end]
} -result {10 1.800 0.900}

test perturbed-unknown "a ring type with no perturbed stages fails" -body {
    sensitivity::perturbed nokit_ring 7
} -returnCodes error -result {sensitivity: config/sensitivity.tcl names no perturbed stages for the nokit_ring ring}

test perturbed-range "a perturbed stage beyond the ring fails" -body {
    set saved [lucidring::config sensitivity perturbed]
    dict set ::lucidring::config sensitivity perturbed inv_std {8}
    set code [catch {sensitivity::perturbed inv_std 7} message]
    dict set ::lucidring::config sensitivity perturbed $saved
    list $code $message
} -result {1 {sensitivity: stage 8 of the inv_std ring is not a stage from 1 to 7}}

test perturbed-all "every stage of an inhomogeneous ring is perturbed" -body {
    sensitivity::perturbed npass_i 7
} -result {1 2 3 4 5 6 7}

test job-parameters "a job of dF/dVth alone holds the nominal run and two runs a device, with the sensitivity decks' tolerances" -body {
    set bins {inv_1 {X0 sky130_fd_pr__nfet_01v8__model.0 X1 sky130_fd_pr__pfet_01v8_hvt__model.0}}
    set job [sensitivity::job hd $corner inv_std 1.8 0.5e-9 {1} $bins -parameters {vth}]
    list [llength [dict get $job values run_list]] [dict get $job parameters] \
        [regexp -line {^option method=gear reltol=1e-7 vntol=1e-9$} [deck::fill ring_runs [dict get $job values]]]
} -result {5 vth 1}

foreach {name parameters} {unknown {vth q} twice {vth vth} none {}} {
    test job-parameters-$name "the perturbed parameters '$parameters' are refused" -body {
        set bins {inv_1 {X0 sky130_fd_pr__nfet_01v8__model.0 X1 sky130_fd_pr__pfet_01v8_hvt__model.0}}
        sensitivity::job hd $corner inv_std 1.8 0.5e-9 {1} $bins -parameters $parameters
    } -returnCodes error -result "sensitivity: the perturbed parameters must be vth, l or both, not '$parameters'"
}

test largest-change "the greatest change in magnitude is picked with its sign, in either order" -body {
    set small {device a change_percent 0.4}
    set large {device b change_percent -2.5}
    list [dict get [sensitivity::largest_change [list $small $large]] device] \
        [dict get [sensitivity::largest_change [list $large $small]] device]
} -result {b b}

test largest-change-empty "no changes to pick from fails" -body {
    sensitivity::largest_change {}
} -returnCodes error -result {sensitivity: no changes to pick from}

test largest-change-garbled "a garbled change fails" -body {
    sensitivity::largest_change {{device a change_percent 0.4} {device b change_percent nan}}
} -returnCodes error -result {sensitivity: 'nan' is not a number}

test job-tolerances "a job at other tolerances carries them in its deck and its name" -body {
    set bins {inv_1 {X0 sky130_fd_pr__nfet_01v8__model.0 X1 sky130_fd_pr__pfet_01v8_hvt__model.0}}
    set job [sensitivity::job hd $corner inv_std 1.8 0.5e-9 {1} $bins -parameters {vth} -tolerances {reltol 1e-5}]
    list [regexp -line {^option method=gear reltol=1e-5$} [deck::fill ring_runs [dict get $job values]]] \
        [string match *-vth-reltol1e-5 [dict get $job name]]
} -result {1 1}

test model-unknown "a device with no binned models fails" -body {
    sensitivity::model_names sky130_fd_pr__nokit
} -returnCodes error -match glob -result {sensitivity: the device model file * has no binned models for sky130_fd_pr__nokit}

# Build two made-up checks, the second missing its limit
set made_up_checks [list \
    [dict create library hd type npass_i vdd 0.9 device stage1.Xpass parameter vth kind step change_percent 0.4 passed 1] \
    [dict create library hd type npass_i vdd 0.9 device stage1.Xn parameter l kind timestep change_percent -1.2 passed 0]]

test check-listed "a missed check listed in the pending list passes, and the passed one needs no row" -body {
    sensitivity::check_checks $made_up_checks {miss:sensitivity/hd/npass_i/0.90/stage1.Xn/l/timestep}
} -result {checked 2 missed 1}

test check-unlisted "a missed check missing from the pending list stops the study and names the device" -body {
    sensitivity::check_checks $made_up_checks {}
} -returnCodes error -result {sensitivity: checks miss their limits and are not in signoff/pending: miss:sensitivity/hd/npass_i/0.90/stage1.Xn/l/timestep (-1.200%)}

test check-stale "a pending row whose check now passes stops the study" -body {
    sensitivity::check_checks $made_up_checks {miss:sensitivity/hd/npass_i/0.90/stage1.Xn/l/timestep miss:sensitivity/hd/npass_i/0.90/stage1.Xpass/vth/step}
} -returnCodes error -result {sensitivity: signoff/pending lists checks that no longer miss: miss:sensitivity/hd/npass_i/0.90/stage1.Xpass/vth/step}

puts "sensitivity: model bins"
test studied-all "with no supplies named the study runs the whole allowed sweep" -body {
    sensitivity::studied hd npass_i {}
} -result {1.800 1.700 1.600 1.500 1.400 1.300 1.200 1.100 1.000 0.900}

test studied-named "named supplies are kept with the two ends of the sweep, in the sweep's order" -body {
    set scope {{hd npass_i 1.2} {hd inv_std 1.5} {hd npass_i 0.9}}
    list [sensitivity::studied hd npass_i $scope] [sensitivity::studied hd inv_std $scope] [sensitivity::studied hdll npass_i $scope]
} -result {{1.800 1.200 0.900} {1.800 1.500 0.900} {1.800 0.900}}

test studied-outside "a named supply outside the sweep fails with the ring's name" -body {
    sensitivity::studied hd npass_i {{hd npass_i 0.5}}
} -returnCodes error -result {sensitivity: 0.5 V is not a supply of the hd npass_i sweep (1.800, 1.700, 1.600, 1.500, 1.400, 1.300, 1.200, 1.100, 1.000, 0.900)}

test studied-garbled "a named supply that is not a number fails" -body {
    sensitivity::studied hd npass_i {{hd npass_i nokit}}
} -returnCodes error -match glob -result {sensitivity: nokit V is not a supply of the hd npass_i sweep*}

test bins-hd "the probe finds one bin for each device of the hd inv_1 and the NPASS-I cell" -body {
    set bins [sensitivity::bins hd $corner {inv_1 inv_npass_i}]
    list [dict get $bins inv_1] [dict get $bins inv_npass_i]
} -result {{X0 nshort_model.40 X1 phighvt_model.40} {Xpass nlowvt_model.40 Xn nshort_model.40 Xp phighvt_model.40}}

test bins-hdll "the probe finds the bin of the hdll pMOS drawn at 0.18 um" -body {
    dict get [sensitivity::bins hdll $corner {inv_1}] inv_1
} -result {X0 nshort_model.40 X1 phighvt_model.40}

puts "sensitivity: batched ring decks"

# Return the period of every run of a batched job
proc run_periods {job} {
    set results [ring::run_batches [list $job]]
    return [lmap run [ring::batch_results $job [dict get $results [dict get $job name]]] {dict get $run period}]
}

# Build a run that changes the delvto of stage 1's nMOS and puts it back
proc nmos_run {label shift {extra {}}} {
    set path m.xstage1.x0.msky130_fd_pr__nfet_01v8
    return [dict create label $label set [list {*}$extra [ring::delvto_line $path own_n $shift]] \
        restore [list [ring::delvto_line $path own_n 0] "delete all"]]
}
set own_n {own_n @m.xstage1.x0.msky130_fd_pr__nfet_01v8[delvto]}

# The runs after the first start from its saved state and measure a shorter window, so a
# restored run is compared with a saved-state run of the same parameters
test batch-equal-single "the first run of a batched deck equals the single ring deck, and a restored run equals a saved-state run of the same parameters" -body {
    set single [ring::period hd $corner 1.8 0.53e-9 -ring inv_std]
    set periods [run_periods [ring::batch_job hd $corner 1.8 0.53e-9 \
        [list [nmos_run nominal 0] [nmos_run same 0] [nmos_run up 0.01] [nmos_run again 0]] -ring inv_std -own $own_n -tag equal]]
    puts "  single [dict get $single period] s, batched $periods"
    list [expr {[lindex $periods 0] == [dict get $single period]}] [expr {[lindex $periods 3] == [lindex $periods 1]}] \
        [expr {[lindex $periods 2] > [lindex $periods 1]}]
} -result {1 1 1}

test batch-abort-middle "a middle run that stops short of its window fails the deck at once with its number" -body {
    set job [ring::batch_job hd $corner 1.8 0.53e-9 \
        [list [nmos_run first 0] [nmos_run cut 0 {"stop when time > 1e-9"}] [nmos_run last 0]] \
        -ring inv_std -own $own_n -tag abort]
    run_periods $job
} -returnCodes error -match glob -result {job hd/tt_025C_1v80/inv_std/runs/1.800V/step200/abort/saved failed: run 2 stopped at 1.0* s of its 2.64*e-09 s window*}

test batch-short-alone "a run with too few crossings from the saved state runs again alone with a longer window" -body {
    set job [ring::batch_job hd $corner 1.8 0.53e-9 \
        [list [nmos_run nominal 0] [nmos_run slow 0.9] [nmos_run last 0]] -ring inv_std -own $own_n -tag short]
    set nominal [pool::run [list [ring::nominal_job $job]]]
    set saved [ring::saved_job $job [dict get $nominal [dict get $job name]/nominal]]
    set first [dict get [pool::run [list $saved]] [dict get $saved name] short]
    set periods [run_periods $job]
    puts "  short runs $first, periods $periods"
    list $first [expr {[lindex $periods 1] > 1.5 * [lindex $periods 0]}] [dict get [ring::saved_check [lindex $periods 0] [lindex $periods 2]] passed]
} -result {2 1 1}

test batch-given-first "a check deck given the first run of another deck of the same ring and supply runs no long first run, and its runs keep their own values" -body {
    set study [ring::batch_job hd $corner 1.8 0.53e-9 [list [nmos_run nominal 0] [nmos_run up 0.01]] -ring inv_std -own $own_n -tag given-study]
    set first [dict get [pool::run [list [ring::nominal_job $study]]] [dict get $study name]/nominal]
    set check [ring::batch_job hd $corner 1.8 0.53e-9 [list [nmos_run nominal 0] [nmos_run up 0.01]] -ring inv_std -own $own_n -tag given-check]
    rename pool::run pool::real_run
    proc pool::run {jobs} {
        lappend ::given_names {*}[lmap job $jobs {dict get $job name}]
        pool::real_run $jobs
    }
    set ::given_names {}
    try {
        set results [dict get [ring::run_batches [list $check] [dict create [dict get $check name] $first]] [dict get $check name]]
    } finally {
        rename pool::run {}
        rename pool::real_run pool::run
    }
    set periods [lmap run [ring::batch_results $check $results] {dict get $run period}]
    set own [run_periods $check]
    puts "  decks run: $::given_names; periods $periods, with its own first run $own"
    list [lmap name $::given_names {expr {[string match */nominal $name] ? $name : [continue]}}] \
        [dict exists $results own_n] [dict get [ring::saved_check [lindex $own 1] [lindex $periods 1]] passed]
} -result {{} 1 1}

test shared-firsts "three checks at half the time step of two rings and supplies run two first runs, the first job's of each, in either order" -body {
    set jobs {}
    foreach {tag type vdd} {a inv_std 1.8 b inv_std 1.8 c npass_i 0.9} {
        set job [ring::batch_job hd $corner $vdd 0.53e-9 [list [nmos_run nominal 0] [nmos_run up 0.01]] -ring inv_std -own $own_n -tag shared-$tag]
        dict set job check [dict create library hd type $type vdd $vdd kind timestep]
        lappend jobs $job
    }
    rename pool::run pool::real_run
    proc pool::run {jobs} {
        set results [dict create]
        foreach job $jobs {
            lappend ::shared_names [dict get $job name]
            dict set results [dict get $job name] [dict create from [dict get $job name]]
        }
        return $results
    }
    set outcome {}
    try {
        foreach order [list $jobs [lreverse $jobs]] {
            set ::shared_names {}
            set firsts [sensitivity::shared_firsts $order]
            puts "  decks run: $::shared_names"
            lappend outcome [llength $::shared_names] [dict get $firsts hd inv_std 1.800 from] [dict get $firsts hd npass_i 0.900 from]
        }
    } finally {
        rename pool::run {}
        rename pool::real_run pool::run
    }
    set outcome
} -match glob -result {2 */shared-a/nominal */shared-c/nominal 2 */shared-b/nominal */shared-c/nominal}

# Judge made-up printed output of a batched deck
proc judge_made_up {text runs} {
    set job [dict create runs $runs run_expect {period swing} tries 0 \
        expect [list window {*}[lmap run [table::sequence $runs] {string cat reached_r [incr run]}]] optional {period_r* swing_r*}]
    return [pool::judge $job $text ok]
}

test judge-reached "a run that reached its window is kept" -body {
    judge_made_up "window = 1e-08\nreached_r1 = 1e-08\nperiod_r1 = 1e-9\nswing_r1 = 1.8\n" 1
} -result {ok {window 1e-8 reached_r1 1e-8 period_r1 1e-9 swing_r1 1.8 short {}}}

test judge-reached-short "a run that stopped 1 ppm short of its window fails the deck" -body {
    judge_made_up "window = 1e-08\nreached_r1 = 0.999999e-08\nperiod_r1 = 1e-9\nswing_r1 = 1.8\n" 1
} -result {fail {run 1 stopped at 9.99999e-09 s of its 1e-08 s window}}

test judge-crossings-short "a run with no period is named as short" -body {
    judge_made_up "window = 1e-08\nreached_r1 = 1e-08\nperiod_r1 = 1e-9\nswing_r1 = 1.8\nreached_r2 = 1e-08\n" 2
} -result {ok {window 1e-8 reached_r1 1e-8 period_r1 1e-9 swing_r1 1.8 reached_r2 1e-8 short 2}}

test judge-garbled "a garbled reached time fails" -body {
    judge_made_up "window = 1e-08\nreached_r1 = 1e-0x8\n" 1
} -result {fail {measure: reached_r1 has the value '1e-0x8'}}

test judge-missing "a run that printed no reached time fails" -body {
    judge_made_up "window = 1e-08\nreached_r1 = 1e-08\n" 2
} -result {fail {measure: missing reached_r2}}

# Judge made-up printed output of a deck of runs 2 and 3
proc judge_numbered {text} {
    set job [dict create runs 2 numbers {2 3} run_expect {period swing} tries 0 \
        expect {window reached_r2 reached_r3} optional {period_r* swing_r*}]
    return [pool::judge $job $text ok]
}

test judge-numbered-short "a deck of runs 2 and 3 names run 3, which gave no period, as short" -body {
    judge_numbered "window = 1e-08\nreached_r2 = 1e-08\nperiod_r2 = 1e-9\nswing_r2 = 1.8\nreached_r3 = 1e-08\n"
} -result {ok {window 1e-8 reached_r2 1e-8 period_r2 1e-9 swing_r2 1.8 reached_r3 1e-8 short 3}}

test judge-numbered-stopped "a deck of runs 2 and 3 fails with the number of the run that stopped" -body {
    judge_numbered "window = 1e-08\nreached_r2 = 1e-08\nperiod_r2 = 1e-9\nswing_r2 = 1.8\nreached_r3 = 0.5e-08\n"
} -result {fail {run 3 stopped at 5e-09 s of its 1e-08 s window}}

puts "sensitivity: stage 1 against stage 4, a second simulation and cards of two fingers"
foreach library {hd hdll} {
    set bins [sensitivity::bins $library $corner {inv_1}]
    foreach vdd [ring::allowed $library inv_std] {
        test stage-4-$library-$vdd "stage 4 of the $library INV-STD ring agrees with stage 1 within 2% at $vdd V" -body {
            set period [dict get [ring::period $library $corner $vdd 1e-9 -ring inv_std] period]
            set job [sensitivity::job $library $corner inv_std $vdd $period {1 4} $bins]
            set devices [dict get [sensitivity::result $job [dict get [ring::run_batches [list $job]] [dict get $job name]]] devices]
            set worst 0
            foreach first [lrange $devices 0 1] fourth [lrange $devices 2 3] {
                foreach parameter {vth l} {
                    set agreement [sensitivity::agreement [dict get $first s_$parameter] [dict get $fourth s_$parameter] [sensitivity::limit stage]]
                    puts [format "  %s %s: stage 1 %.4e, stage 4 %.4e, %+.3f%%" [dict get $first name] $parameter \
                        [dict get $first s_$parameter] [dict get $fourth s_$parameter] [dict get $agreement change_percent]]
                    if {![dict get $agreement passed]} {
                        incr worst
                    }
                }
            }
            set worst
        } -result 0
    }
}

test second-simulation "the batched nMOS dF/dVth equals two single ring decks with the same shifts within 0.1%" -body {
    set bins [sensitivity::bins hd $corner {inv_1}]
    set period [dict get [ring::period hd $corner 1.2 1e-9 -ring inv_std] period]
    set job [sensitivity::job hd $corner inv_std 1.2 $period {1} $bins]
    set devices [dict get [sensitivity::result $job [dict get [ring::run_batches [list $job]] [dict get $job name]]] devices]
    set path m.xstage1.x0.msky130_fd_pr__nfet_01v8
    set tolerances [sensitivity::setting tolerances]
    set plus [ring::period hd $corner 1.2 $period -ring inv_std -shifts [list $path 0.01] -tolerances $tolerances]
    set minus [ring::period hd $corner 1.2 $period -ring inv_std -shifts [list $path -0.01] -tolerances $tolerances]
    set single [sensitivity::difference [dict get $plus frequency] [dict get $minus frequency] 0.01]
    set batched [dict get [lindex $devices 0] s_vth]
    puts [format "  batched %.5e Hz/V, single decks %.5e Hz/V" $batched $single]
    dict get [sensitivity::agreement $single $batched 0.1] passed
} -result 1

# Add rings of an inverter whose nMOS is one card of two fingers, and of its split twin
lucidring::config cells ring_cells
dict set ::lucidring::config cells ring_cells inv_m2 {input A output Y ties {} own tests/cases/ring/inv_m2.spice sensitive *}
dict set ::lucidring::config cells ring_cells inv_m2_split {input A output Y ties {} own tests/cases/ring/inv_m2_split.spice sensitive *}
dict set ::lucidring::config cells ring_types m2 [lrepeat 7 inv_m2]
dict set ::lucidring::config cells ring_types m2_split [lrepeat 7 inv_m2_split]

test card-fingers "a card of two fingers is perturbed whole: its sensitivities equal the sum of its split twin's within 1%" -body {
    set card [dict get [ring::period hd $corner 1.8 0.4e-9 -ring m2] period]
    set split [dict get [ring::period hd $corner 1.8 0.4e-9 -ring m2_split] period]
    set results {}
    foreach type {m2 m2_split} cell {inv_m2 inv_m2_split} period [list $card $split] {
        set bins [sensitivity::bins hd $corner [list $cell]]
        set job [sensitivity::job hd $corner $type 1.8 $period {1} $bins]
        lappend results [dict get [sensitivity::result $job [dict get [ring::run_batches [list $job]] [dict get $job name]]] devices]
    }
    lassign $results card_devices split_devices
    set failed {}
    foreach parameter {vth l} {
        set whole [dict get [lindex $card_devices 0] s_$parameter]
        set sum [expr {[dict get [lindex $split_devices 0] s_$parameter] + [dict get [lindex $split_devices 1] s_$parameter]}]
        set agreement [sensitivity::agreement $sum $whole 1.0]
        puts [format "  %s: card of m = %g %.4e, split sum %.4e, %+.3f%%" $parameter [dict get [lindex $card_devices 0] m] \
            $whole $sum [dict get $agreement change_percent]]
        if {![dict get $agreement passed]} {
            lappend failed $parameter
        }
    }
    puts [format "  period of the card ring over the split ring %.8f" [expr {$card / $split}]]
    list [expr {abs($card / $split - 1) < 1e-4}] [dict get [lindex $card_devices 0] m] $failed
} -result {1 2.0 {}}

cleanupTests
