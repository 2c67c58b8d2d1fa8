# Monte Carlo tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

# Keep this file's cache and run folders apart from the build
set work [file join $here work montecarlo]
file delete -force $work
file mkdir $work
set ::cache::folder [file join $work cache]
set ::pool::folder [file join $work run]
set ::pool::quiet 1
set corner tt_025C_1v80

puts "montecarlo: the deviate generator"
test splitmix-reference "seed 0 gives the published first two SplitMix64 outputs" -body {
    montecarlo::seed 0
    list [format %llX [montecarlo::next]] [format %llX [montecarlo::next]]
} -result {E220A8397B1DCDAF 6E789E6AA1B965F4}

test normal-moments "20,000 normal deviates from seed 1 have a mean within 0.03 of 0 and a sigma within 0.02 of 1" -body {
    montecarlo::seed 1
    set values {}
    for {set index 0} {$index < 20000} {incr index} {
        lappend values [montecarlo::normal]
    }
    set mean [montecarlo::mean $values]
    set sigma [expr {sqrt([montecarlo::variance $values])}]
    puts [format "  mean %+.4f, sigma %.4f" $mean $sigma]
    list [expr {abs($mean) < 0.03}] [expr {abs($sigma - 1) < 0.02}]
} -result {1 1}

# Two made-up rings of two devices each, with sigmas of 10 mV and 1 nm
set rings [dict create \
    ring_a [list [dict create key stage1.X0 sigma_vth 0.01 sigma_l 1e-9] [dict create key stage1.X1 sigma_vth 0.01 sigma_l 1e-9]] \
    ring_b [list [dict create key stage1.X0 sigma_vth 0.01 sigma_l 1e-9] [dict create key stage2.X0 sigma_vth 0.01 sigma_l 1e-9]]]

test draws-seed "sample 3 under base 1000 draws what seed 1003 draws" -body {
    expr {[montecarlo::draws 1000 3 $rings] eq [montecarlo::draws 1002 1 $rings]}
} -result 1

test draws-order "the draws follow the sorted device order whatever order the devices come in" -body {
    set reversed [dict map {type devices} $rings {lreverse $devices}]
    expr {[montecarlo::draws 1000 1 $rings] eq [montecarlo::draws 1000 1 $reversed]}
} -result 1

test draws-added-ring "a ring type sorted after the others leaves their draws alone" -body {
    set more [dict merge $rings [dict create ring_z [list [dict create key stage1.X0 sigma_vth 0.02 sigma_l 1e-9]]]]
    set draws [montecarlo::draws 1000 1 $more]
    expr {[dict remove $draws ring_z] eq [montecarlo::draws 1000 1 $rings]}
} -result 1

test draws-independent "the first deviate of 200 consecutive samples is spread as a normal deviate and not tied to the next sample" -body {
    set first {}
    for {set sample 1} {$sample <= 200} {incr sample} {
        lappend first [expr {[dict get [montecarlo::draws 1000 $sample $rings] ring_a stage1.X0 vth] / 0.01}]
    }
    set mean [montecarlo::mean $first]
    set sigma [expr {sqrt([montecarlo::variance $first])}]
    set sum 0.0
    foreach this [lrange $first 0 end-1] next [lrange $first 1 end] {
        set sum [expr {$sum + ($this - $mean) * ($next - $mean)}]
    }
    set correlation [expr {$sum / (199 * $sigma ** 2)}]
    puts [format "  mean %+.3f, sigma %.3f, correlation of neighbours %+.3f" $mean $sigma $correlation]
    list [expr {abs($mean) < 0.25}] [expr {abs($sigma - 1) < 0.15}] [expr {abs($correlation) < 0.2}]
} -result {1 1 1}

test run-lines "a sample sets each device's delvto and xl to its own value plus its deviation" -body {
    set devices [list [dict create key stage1.X0 path m.xstage1.x0.msky130_fd_pr__nfet_01v8 card xstage1.x0:nshort_model.40]]
    set draws [dict create stage1.X0 [dict create vth 0.0125 l -1.5e-9]]
    dict get [montecarlo::run 7 $devices $draws] set
} -result {{alter @m.xstage1.x0.msky130_fd_pr__nfet_01v8[delvto] = own_vth_1 + 0.0125} {altermod @xstage1.x0:nshort_model.40[xl] = own_xl_1 + -1.5e-09}}

puts "montecarlo: statistics"
test variance-hand "the sample variance of 1, 2, 3 and 6 is 14/3" -body {
    format %.6f [montecarlo::variance {1 2 3 6}]
} -result [format %.6f [expr {14.0 / 3}]]

test variance-short "one value has no variance" -body {
    montecarlo::variance {1.0}
} -returnCodes error -result {montecarlo: a variance needs at least two values, not 1}

test variance-garbled "a garbled frequency fails" -body {
    montecarlo::variance {1.0 x 2.0}
} -returnCodes error -result {sensitivity: 'x' is not a number}

test linear-hand "the linear model adds each device's sensitivities times its deviations, stage 1 standing for an equal stage" -body {
    set sensitivities [list [dict create key stage1.X0 name X0 s_vth -2e8 s_l -1e15]]
    set devices [list [dict create key stage1.X0 name X0] [dict create key stage2.X0 name X0]]
    set draws [list [dict create stage1.X0 {vth 0.01 l 1e-9} stage2.X0 {vth -0.02 l 0}]]
    montecarlo::linear 1e9 $sensitivities $devices $draws 7.0
} -result [expr {1e9 - 2e8 * 0.01 - 1e15 * 1e-9 - 2e8 * -0.02}]

test linear-missing "a device without sensitivities in a ring of unequal stages fails" -body {
    set sensitivities [list [dict create key stage1.X0 name X0 s_vth -2e8 s_l -1e15]]
    set devices [list [dict create key stage2.X0 name X0]]
    montecarlo::linear 1e9 $sensitivities $devices [list [dict create stage2.X0 {vth 0 l 0}]] 1
} -returnCodes error -result {montecarlo: no sensitivity of device stage2.X0}

test probability-hand "a ratio of 1 from three samples has the probability 2 exp(-1), two degrees of freedom" -body {
    format %.6f [montecarlo::probability 1.0 3]
} -result [format %.6f [expr {2 * exp(-1)}]]

test probability-low "a ratio of 0.2 from three samples has the probability 2 (1 - exp(-0.2))" -body {
    format %.6f [montecarlo::probability 0.2 3]
} -result [format %.6f [expr {2 * (1 - exp(-0.2))}]]

test probability-zero "a ratio of zero fails" -body {
    montecarlo::probability 0 200
} -returnCodes error -result {montecarlo: the variance ratio 0 must be positive}

test figures-paired "a linear model equal to the Monte Carlo has no paired error, and Eq. (6) is judged on sigma" -body {
    set frequencies {0.9e9 1.0e9 1.1e9 1.0e9}
    set figures [montecarlo::figures 1e9 $frequencies $frequencies [expr {[montecarlo::variance $frequencies] * 1.21}]]
    list [format %.3f [dict get $figures paired_percent]] [format %.3f [dict get $figures eq6 error_percent]] \
        [dict get $figures eq6 passed] [dict get $figures linear]
} -result {0.000 10.000 1 1}

test figures-negative "a negative predicted variance is a failed comparison with its own message and no probability" -body {
    set frequencies {0.9e9 1.0e9 1.1e9}
    set figures [montecarlo::figures 1e9 $frequencies $frequencies -5.0]
    list [dict get $figures eq6 message] [dict exists $figures probability]
} -result {{Eq. (6) gives a negative variance (-5 Hz^2)} 0}

puts "montecarlo: histograms"
test histogram-hand "six values counted by hand into three bins, with one below and one above" -body {
    table::histogram {-2.5 -0.5 0.2 0.9 1.0 3.0} {-1 0 1 2}
} -result {counts {1 2 1} below 1 above 1}

test histogram-order "two unequal values give the same counts in either order" -body {
    list [table::histogram {0.3 1.7} {0 1 2}] [table::histogram {1.7 0.3} {0 1 2}]
} -result {{counts {1 1} below 0 above 0} {counts {1 1} below 0 above 0}}

test histogram-edges "edges that do not rise fail" -body {
    table::histogram {0.5} {0 2 1}
} -returnCodes error -result {table: histogram edges must rise, not '0 2 1'}

test histogram-garbled "a garbled value fails" -body {
    table::histogram {0.5 nan} {0 1}
} -returnCodes error -result {table: 'nan' is not a number}

puts "montecarlo: gated comparisons"
set made_up [dict create points [dict create hd [dict create \
    inv_std [dict create 1.800 [dict create eq6 {passed 1 error_percent 2.0 message ok}]] \
    npass_i [dict create 1.800 [dict create eq6 {passed 0 error_percent 16.0 message {Eq. (6) sigma is +16% off the reference sigma (limit 15%)}}]]]]]

test gated-pass "a gated comparison within the bound passes" -body {
    montecarlo::check_gated $made_up {{hd inv_std 1.80}}
} -result 1

test gated-miss "a gated comparison past the bound fails with its message" -body {
    montecarlo::check_gated $made_up {{hd inv_std 1.80} {hd npass_i 1.80}}
} -returnCodes error -result {montecarlo: gated comparisons fail: hd npass_i 1.800 V: Eq. (6) sigma is +16% off the reference sigma (limit 15%)}

test gated-missing "a gated comparison with no Monte Carlo fails" -body {
    montecarlo::check_gated $made_up {{hd ppass_i 0.90}}
} -returnCodes error -result {montecarlo: gated comparisons fail: hd ppass_i 0.900 V has no Monte Carlo}

test gated-garbled "a garbled entry of the gated list fails" -body {
    set saved [lucidring::config comparisons rings]
    dict set ::lucidring::config comparisons rings {{hd inv_std}}
    set code [catch {montecarlo::gated} message]
    dict set ::lucidring::config comparisons rings $saved
    list $code $message
} -result {1 {montecarlo: config/comparisons.tcl has the entry 'hd inv_std', not a library, ring type and supply}}

test results-missing "a sample that printed no period fails its deck" -body {
    set job [dict create vdd 1.8 runs 2 label "the hd inv_std ring" values [dict create run_list {{label {sample 1}} {label {sample 2}}}]]
    ring::batch_results $job {period_r1 1e-9 swing_r1 1.8 swing_r2 1.8}
} -returnCodes error -result {ring: the hd inv_std ring, run 2 (sample 2) gives no period}

puts "montecarlo: a ring that stops"

# Add a ring whose slow stage has its pass gate tied off
lucidring::config cells ring_cells
dict set ::lucidring::config cells ring_cells inv_npass_off \
    {input A output Y ties {} own tests/cases/ring/inv_npass_off.spice sensitive {Xpass Xn}}
dict set ::lucidring::config cells ring_types npass_off [concat inv_npass_off [lrepeat 6 inv_1]]

# The run at the own values leads every deck and runs in a deck of its own, so a ring that
# cannot oscillate stops there, before any sample
test nominal-stops "a ring that stops at its own values fails the deck of its first run and the study, naming the ring" -body {
    set jobs [montecarlo::jobs hd $corner [dict create npass_off [dict create 1.800 0.5e-9]] [variation::model uniform] {} 2]
    ring::run_batches $jobs
} -returnCodes error -match glob -result {job hd/tt_025C_1v80/npass_off/runs/1.800V/step200/mc-uniform-2/nominal failed: the hd npass_off ring at 1.8 V (tt_025C_1v80) shows fewer than 17 crossings*}

test sample-stops "a sample whose pass gate is held off fails its job and the study, naming the ring and the run" -body {
    set job [lindex [montecarlo::jobs hd $corner [dict create npass_i [dict create 1.800 0.5984e-9]] [variation::model uniform] {} 2] 0]
    set devices [dict get $job montecarlo devices]
    set number [lsearch -exact [lmap device $devices {dict get $device key}] stage1.Xpass]
    set pass [lindex $devices $number]
    set values [dict get $job values]
    set runs [dict get $values run_list]
    lset runs 2 [dict replace [lindex $runs 2] set \
        [list {*}[dict get [lindex $runs 2] set] [ring::delvto_line [dict get $pass path] own_vth_[incr number] 1.5]]]
    dict set job values [ring::fill_runs [dict replace $values run_list $runs]]
    ring::run_batches [list $job]
} -returnCodes error -match glob -result "job hd/tt_025C_1v80/npass_i/runs/1.800V/step200/mc-uniform-2/saved/run3 failed: the hd npass_i ring at 1.8 V (tt_025C_1v80) shows fewer than [expr {2 * ([dict get [montecarlo::setting window] settling] + [dict get [montecarlo::setting window] measured])}] crossings of VDD/2 from the saved state*"

puts "montecarlo: the saved-state window"
foreach {name saved passed} {
    inside-longer 1.000449e-9 1
    past-longer 1.000451e-9 0
    inside-shorter 0.999551e-9 1
    past-shorter 0.999549e-9 0
} {
    test window-check-$name "a saved-state period [format %+.5f [expr {100.0 * ($saved - 1e-9) / 1e-9}]]% off the long window's against 1% of a 4.5% sigma" -body {
        dict get [montecarlo::window_error 1e-9 $saved 4.5 0.01] passed
    } -result $passed
}

test window-check-garbled "a garbled period fails" -body {
    montecarlo::window_error 1e-9 1.0e-9x 4.5 0.01
} -returnCodes error -result {table: '1.0e-9x' is not a number}

test window-check-no-sigma "a sigma of zero fails" -body {
    montecarlo::window_error 1e-9 1e-9 0 0.01
} -returnCodes error -result {montecarlo: a window check needs a positive period and sigma, not 1e-9 s and 0%}

# Return the period of every sample of a Monte Carlo job from the saved state, and of each
# sample alone in the long window
proc window_periods {job estimate count} {
    set results [dict get [ring::run_batches [list $job]] [dict get $job name]]
    set saved [lmap run [lrange [ring::batch_results $job $results] 1 end] {dict get $run period}]
    set long {}
    set runs [dict get $job values run_list]
    for {set sample 1} {$sample <= $count} {incr sample} {
        set single [ring::batch_job [dict get $job montecarlo library] $::corner [dict get $job vdd] $estimate \
            [list [lindex $runs $sample]] -ring [dict get $job montecarlo type] \
            -own [sensitivity::own_values [dict get $job montecarlo devices]] -tag "window-long-$sample"]
        set result [dict get [ring::run_batches [list $single]] [dict get $single name]]
        lappend long [dict get [lindex [ring::batch_results $single $result] 0] period]
    }
    return [list $saved $long]
}

# Run the expected periods of the range study at tt as the estimates, which set the step and the window
test window-held "samples 1 to 5 of each hd extraction ring at both ends of its sweep stay, from the saved state with the Monte Carlo window, within 1% of the committed Monte Carlo sigma of the long window's period" -body {
    set count 5
    set sigmas [dict create]
    foreach row [gate::table [lucidring::path reports montecarlo.md] {Library Ring {Supply (V)} {Monte Carlo sigma (%)}}] {
        dict set sigmas [dict get $row Library] [gate::type_name [dict get $row Ring]] [format %.3f [dict get $row {Supply (V)}]] \
            [dict get $row {Monte Carlo sigma (%)}]
    }
    set model [variation::model [montecarlo::setting model]]
    set estimates {inv_std {1.800 0.5283e-9 0.900 15.06e-9} npass_i {1.800 0.5984e-9 0.900 225.9e-9} ppass_i {1.800 1.109e-9 0.900 70.04e-9}}
    set misses {}
    foreach type [dict keys $estimates] {
        set plan [dict create $type [dict get $estimates $type]]
        foreach job [montecarlo::jobs hd $corner $plan $model [kitsigma::sigmas] $count] {
            set vdd [format %.3f [dict get $job vdd]]
            lassign [window_periods $job [dict get $estimates $type $vdd] $count] saved long
            set sigma [dict get $sigmas hd $type $vdd]
            set worst 0.0
            foreach from_state $saved alone $long {
                set check [montecarlo::window_error $alone $from_state $sigma [montecarlo::setting window_limit]]
                if {abs([dict get $check error_percent]) > abs($worst)} {
                    set worst [dict get $check error_percent]
                }
                if {![dict get $check passed]} {
                    lappend misses "$type $vdd V [format %+.5f [dict get $check error_percent]]%"
                }
            }
            puts [format "  hd %s %s V: worst %+.5f%% of the period against a bound of %.5f%%" $type $vdd $worst \
                [expr {[montecarlo::setting window_limit] * $sigma}]]
        }
    }
    set misses
} -result {}

cleanupTests
