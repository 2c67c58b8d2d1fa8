# Extraction methods and the kit-shaped model

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

# Keep this file's cache and run folders apart from the build; no test here runs ngspice
set work [file join $here work methods]
file delete -force $work
set ::cache::folder [file join $work cache]
set ::pool::folder [file join $work run]
set required {inv_std npass_i ppass_i}

# Return samples of mean 1 whose sample variance is exactly the one given
proc alternating {variance count} {
    set deviation [expr {sqrt($variance * ($count - 1.0) / $count)}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$index % 2 ? 1.0 - $deviation : 1.0 + $deviation}]
    }
    return $values
}

puts "methods: the two-unknown kit-shaped fit"

# Devices of unequal geometry and fingers, with the kit's own sigma of one finger of each
set kit_sigmas [dict create \
    [kitsigma::key sky130_fd_pr__nfet_01v8 0.65 0.15] 0.030 \
    [kitsigma::key sky130_fd_pr__nfet_01v8 0.42 0.15] 0.055 \
    [kitsigma::key sky130_fd_pr__pfet_01v8_hvt 1.0 0.15] 0.015]
proc device {key type model w m s_vth} {
    dict create key $key name $key type $type model $model w $w l 0.15 m $m mult 1 s_vth $s_vth s_l 1e15
}
set rings {
    inv_std {{X0 n sky130_fd_pr__nfet_01v8 0.65 1 -2.7e8} {X1 p sky130_fd_pr__pfet_01v8_hvt 1.0 1 3.4e8}}
    npass_i {{Xn n sky130_fd_pr__nfet_01v8 0.42 2 -1.1e8} {Xp p sky130_fd_pr__pfet_01v8_hvt 1.0 1 0.6e8} {Xpass n sky130_fd_pr__nfet_01v8 0.65 4 -5.0e8}}
    ppass_i {{Xn n sky130_fd_pr__nfet_01v8 0.65 1 -0.4e8} {Xp p sky130_fd_pr__pfet_01v8_hvt 1.0 2 2.0e8} {Xpass p sky130_fd_pr__pfet_01v8_hvt 1.0 1 6.0e8}}
}

# Build noise-free rows at two supplies of each ring, the second with its sensitivities scaled
proc kit_rows {truths} {
    global rings kit_sigmas
    set rows {}
    dict for {type list} $rings {
        foreach scale {1.0 0.6} vdd {1.800 0.900} {
            set devices [lmap entry $list {
                lassign $entry key kind model w m s_vth
                device stage1.$key $kind $model $w $m [expr {$s_vth * ($kind eq "n" ? $scale : 1.0 / $scale)}]
            }]
            set columns [extraction::columns kit_shaped $devices 1e9 1 $kit_sigmas]
            set variance [expr {[dict get $columns n] * [dict get $truths n] ** 2 + [dict get $columns p] * [dict get $truths p] ** 2}]
            lappend rows [dict create key [list hd $type $vdd] type $type columns $columns \
                values [alternating $variance 200] floor 0.02]
        }
    }
    return $rows
}

test two-unknown-noise-free "noise-free kit-shaped rows of cards with m = 1, 2 and 4 give k_N = 1.2 and k_P = 0.9 back within 0.1%" -body {
    set result [extraction::fit [kit_rows {n 1.2 p 0.9}] {n p} $required]
    set errors [list [expr {100 * ([dict get $result n sigma] / 1.2 - 1)}] [expr {100 * ([dict get $result p sigma] / 0.9 - 1)}]]
    puts [format "  k_N %.6f, k_P %.6f" [dict get $result n sigma] [dict get $result p sigma]]
    lmap error $errors {expr {abs($error) < 0.1}}
} -result {1 1}

test two-unknown-noise-free-swapped "the same rows with the truths exchanged give k_N = 0.9 and k_P = 1.2 back, so the fit keeps the two apart" -body {
    set result [extraction::fit [kit_rows {n 0.9 p 1.2}] {n p} $required]
    list [format %.4f [dict get $result n sigma]] [format %.4f [dict get $result p sigma]]
} -result {0.9000 1.2000}

puts "methods: the synthetic two-unknown sets of the kit-shaped case"

# Read the generated kit-shaped case: the kit rule's devices, with sigma L at zero
set kit_case [lucidring::read_variables [file join $here cases extraction kit.tcl]]

test two-unknown-synthetic "200 synthetic sets of hd under the kit rule with the measured paired errors recover k_N and k_P within 15% in at least 95% of sets" -body {
    set plan [dict create hd [dict get $kit_case plan hd]]
    set summary [extraction::budget $plan [dict get $kit_case truths] {n p} $required 200 200 40000 15.0 kit_shaped [dict get $kit_case kit_sigmas]]
    foreach unknown {n p} {
        set entry [dict get $summary $unknown]
        puts [format "  %s: bias %+.2f%%, spread %.2f%%, missed in %.1f%% of %d sets" [dict get $methods::names $unknown] \
            [dict get $entry bias] [dict get $entry spread] [dict get $entry miss_percent] [dict get $entry sets]]
    }
    lmap unknown {n p} {expr {[dict get $summary $unknown miss_percent] <= 5.0}}
} -result {1 1}

test two-unknown-sigma-l-zero "the kit-shaped case draws no length deviation, since the kit rule has sigma L at 0" -body {
    set lengths {}
    dict for {type entry} [dict get $kit_case plan hd] {
        foreach device [dict get $entry devices] {
            lappend lengths [dict get $device sigma_l]
        }
    }
    lsort -unique -real $lengths
} -result 0.0

puts "methods: which k factors the committed LVF may use"

# Make a fit and bootstrap of k_N and k_P, or unresolved where a value is empty
proc made_up {k_n low_n high_n k_p low_p high_p} {
    set result [dict create]
    set bootstrap [dict create]
    foreach unknown {n p} k [list $k_n $k_p] low [list $low_n $low_p] high [list $high_n $high_p] {
        if {$k eq ""} {
            dict set result $unknown [dict create variance -0.02 variance_error 0.05 resolved 0]
        } else {
            dict set result $unknown [dict create variance [expr {$k ** 2}] variance_error 0.01 resolved 1 sigma $k sigma_error 0.01]
        }
        dict set bootstrap $unknown [dict create resamples 200 unresolved 0 spread 0.03 low $low high $high]
    }
    return [list $result $bootstrap]
}

test usable-inside "k_N = 1.02 and k_P = 0.97 with intervals inside ±15% are both usable, and the LVF takes them" -body {
    lassign [made_up 1.02 0.96 1.08 0.97 0.90 1.04] result bootstrap
    set verdicts [methods::usable $result $bootstrap 15.0]
    set model [methods::lvf_model $verdicts]
    list [dict get $verdicts n usable] [dict get $verdicts p usable] [dict get $model rule] [dict get $model k]
} -result {1 1 kit_shaped {n 1.02 p 0.97}}

test usable-k-0.3 "a report with k_N = 0.3 marks it unusable, and the LVF falls back to the kit rule and says why" -body {
    lassign [made_up 0.3 0.25 0.35 1.0 0.95 1.05] result bootstrap
    set verdicts [methods::usable $result $bootstrap 15.0]
    set model [methods::lvf_model $verdicts]
    list [dict get $verdicts n usable] [dict get $verdicts p usable] [dict get $model rule] [dict get $model reason]
} -result {0 1 kit {the kit rule, because k_N = 0.3000 lies more than 15% from 1}}

test usable-k-0.3-other "k_P = 0.3 with k_N usable falls back the same way, naming k_P" -body {
    lassign [made_up 1.0 0.95 1.05 0.3 0.25 0.35] result bootstrap
    dict get [methods::lvf_model [methods::usable $result $bootstrap 15.0]] reason
} -result {the kit rule, because k_P = 0.3000 lies more than 15% from 1}

test usable-bound "k at 1.15 is usable and k at 1.1501 is not" -body {
    lassign [made_up 1.15 1.10 1.15 1.1501 1.10 1.15] result bootstrap
    set verdicts [methods::usable $result $bootstrap 15.0]
    list [dict get $verdicts n usable] [dict get $verdicts p usable]
} -result {1 0}

test usable-interval "an interval that reaches 0.8499 or 1.1501 makes a central k unusable" -body {
    lassign [made_up 1.0 0.8499 1.05 1.0 0.95 1.1501] result bootstrap
    set verdicts [methods::usable $result $bootstrap 15.0]
    list [dict get $verdicts n usable] [dict get $verdicts p usable] [dict get $verdicts n reason]
} -result {0 0 {k_N = 1.0000 has a bootstrap interval of 0.8499 to 1.0500, not inside ±15%}}

test usable-unresolved "an unresolved k is unusable and named with its negative square" -body {
    lassign [made_up "" 0.9 1.1 1.0 0.95 1.05] result bootstrap
    dict get [methods::usable $result $bootstrap 15.0] n reason
} -result {k_N is unresolved (k squared -0.02)}

test usable-missing "a fit without k_P fails" -body {
    lassign [made_up 1.0 0.95 1.05 1.0 0.95 1.05] result bootstrap
    methods::usable [dict remove $result p] $bootstrap 15.0
} -returnCodes error -result {methods: the fit gives no k_P}

test usable-garbled "a garbled k fails" -body {
    lassign [made_up 1.0 0.95 1.05 1.0 0.95 1.05] result bootstrap
    dict set result n sigma abc
    methods::usable $result $bootstrap 15.0
} -returnCodes error -result {table: 'abc' is not a number}

puts "methods: the rows of each method"

set all_rows [kit_rows {n 1.0 p 1.0}]

test rows-paper "the paper's method keeps the three rings at every supply" -body {
    llength [methods::rows paper $all_rows {n p l}]
} -result 6

test rows-single "the single-supply method keeps the three rings at 0.90 V" -body {
    lmap row [methods::rows single $all_rows {n p l} 0.9] {lindex [dict get $row key] 1}
} -result {inv_std npass_i ppass_i}

test rows-single-too-few "the single-supply method at a supply of two rings fails for three unknowns" -body {
    methods::rows single [lrange $all_rows 0 3] {n p l} 0.9
} -returnCodes error -result {methods: the single method keeps 2 rows for 3 unknowns, too few to fit}

test rows-single-inside "two rows are enough for the two-unknown fit" -body {
    llength [methods::rows single [lrange $all_rows 0 3] {n p} 0.9]
} -result 2

test rows-single-no-supply "the single-supply method without a supply fails" -body {
    methods::rows single $all_rows {n p l}
} -returnCodes error -result {methods: the single method reads one supply, and none was given}

test rows-homogeneous "the homogeneous method keeps only INV-STD of these rows, too few for three unknowns" -body {
    methods::rows homogeneous $all_rows {n p l}
} -returnCodes error -result {methods: the homogeneous method keeps 2 rows for 3 unknowns, too few to fit}

test rows-unknown-method "an unknown method fails and names the methods" -body {
    methods::rows nokit $all_rows {n p}
} -returnCodes error -result {methods: no method 'nokit'; the methods are paper, single, homogeneous}

test no-ngspice "no test ran ngspice, so this file's cache and run folders were never made" -body {
    list [file exists $::cache::folder] [file exists $::pool::folder]
} -result {0 0}

cleanupTests
