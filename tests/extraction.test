# Extraction tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

# Keep this file's scratch files, cache and run folders apart from the build
set work [file join $here work extraction]
file delete -force $work
file mkdir $work
set ::cache::folder [file join $work cache]
set ::pool::folder [file join $work run]
set ::pool::quiet 1
set required {inv_std npass_i ppass_i}

# Return an even count of values 1 + d and 1 - d in turn, whose sample variance is exactly the one given
proc alternating {variance count} {
    set deviation [expr {sqrt($variance * ($count - 1.0) / $count)}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$index % 2 ? 1.0 - $deviation : 1.0 + $deviation}]
    }
    return $values
}

# Return the variance that some columns give under true sigmas
proc exact_variance {columns truths} {
    set sum 0.0
    dict for {unknown truth} $truths {
        set sum [expr {$sum + [dict get $columns $unknown] * $truth ** 2}]
    }
    return $sum
}

# Return a row of a fit whose sample variance is exactly the one that its columns give
proc exact_row {key type columns truths floor} {
    return [dict create key $key type $type columns $columns \
        values [alternating [exact_variance $columns $truths] 200] floor $floor]
}

# Return the relative change of a value against a reference in percent
proc change {value reference} {
    return [expr {100.0 * ($value / $reference - 1.0)}]
}

puts "extraction: the columns of a row"

# Three hdll cards of one stage with one, two and four fingers, at an F0 of 1 GHz
set cards {
    {key stage1.X0 name X0 type n model sky130_fd_pr__nfet_01v8 w 0.65 l 0.15 m 1 mult 1 s_vth -2e8 s_l -6e14}
    {key stage1.X1 name X1 type p model sky130_fd_pr__pfet_01v8_hvt w 1.0 l 0.18 m 2 mult 1 s_vth 3e8 s_l -8e14}
    {key stage1.X2 name X2 type n model sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.15 m 4 mult 1 s_vth -1e9 s_l 5e14}
}
set kit_sigmas [dict create \
    [kitsigma::key sky130_fd_pr__nfet_01v8 0.65 0.15] 0.030 \
    [kitsigma::key sky130_fd_pr__pfet_01v8_hvt 1.0 0.18] 0.016 \
    [kitsigma::key sky130_fd_pr__nfet_01v8_lvt 0.42 0.15] 0.040]

# Format the columns of a row for comparison
proc columns_text {columns} {
    return [lmap unknown {n p l} {format %.6g [dict get $columns $unknown]}]
}

# By hand, over F0^2 = 1e18: n (2e8^2 / 1 + 1e9^2 / 4), p 3e8^2 / 2, l (6e14^2 / 1 + 8e14^2 / 2 + 5e14^2 / 4)
test columns-unequal-m "the uniform columns of cards with m = 1, 2 and 4 weigh each squared sensitivity by 1/m: 0.29, 0.045 and 7.425e11" -body {
    columns_text [extraction::columns uniform $cards 1e9 1]
} -result {0.29 0.045 7.425e+11}

test columns-unequal-m-stands-for "a card that stands for seven equal stages counts seven times: 2.03, 0.315 and 5.1975e12" -body {
    columns_text [extraction::columns uniform $cards 1e9 7]
} -result {2.03 0.315 5.1975e+12}

test columns-mult "a card of m = 2 and mult = 2 weighs as four fingers, as one of m = 4 does" -body {
    set four [list [dict replace [lindex $cards 2] m 2 mult 2]]
    expr {[extraction::columns uniform $four 1e9 1] eq [extraction::columns uniform [list [lindex $cards 2]] 1e9 1]}
} -result 1

# By hand: n (2e8^2 x 0.030^2 / 1 + 1e9^2 x 0.040^2 / 4), p 3e8^2 x 0.016^2 / 2, and l as under the uniform rule, all x 7 / 1e18
test columns-kit-shaped "the kit-shaped columns weigh each squared Vth sensitivity by the kit finger sigma squared over m: 3.052e-3 and 8.064e-5" -body {
    columns_text [extraction::columns kit_shaped $cards 1e9 7 $kit_sigmas]
} -result {0.003052 8.064e-05 5.1975e+12}

test columns-kit-missing "a card whose geometry the kit sigma probe lacks fails under the kit-shaped rule" -body {
    extraction::columns kit_shaped $cards 1e9 7 [dict remove $kit_sigmas [kitsigma::key sky130_fd_pr__nfet_01v8_lvt 0.42 0.15]]
} -returnCodes error -match glob -result {variation: the kit sigma probe gives no sigma for *}

test columns-rule "an unknown rule fails and names the rules" -body {
    extraction::columns gaussian $cards 1e9 1
} -returnCodes error -result {extraction: no columns for the rule 'gaussian'; use uniform or kit_shaped}

test columns-type "a device of a type other than n or p fails and names the device" -body {
    extraction::columns uniform [list [dict replace [lindex $cards 0] type x]] 1e9 1
} -returnCodes error -result {extraction: device stage1.X0 has the type 'x', not n or p}

test columns-f0 "an F0 of zero fails" -body {
    extraction::columns uniform $cards 0 1
} -returnCodes error -result {extraction: a row needs a positive F0, not 0}

test columns-f0-garbled "a garbled F0 fails" -body {
    extraction::columns uniform $cards abc 1
} -returnCodes error -result {table: 'abc' is not a number}

puts "extraction: moments and the row covariance"
test moments-hand "the samples 1, 2, 3, 4 have a variance of 5/3 and squared deviations 2.25, 0.25, 0.25, 2.25" -body {
    lassign [extraction::moments [list [dict create values {1 2 3 4}]]] variances squares
    list [format %.6f [lindex $variances 0]] [lindex $squares 0]
} -result {1.666667 {2.25 0.25 0.25 2.25}}

# By hand: centred squares (1, -1, -1, 1) and (4, -4, -4, 4) over 3 x 4, plus (0.02 x 5/3)^2 and (0.02 x 20/3)^2
test covariance-hand "the row covariance of two hand rows is 1/3 + 1/900, 4/3 and 16/3 + 4/225" -body {
    lassign [extraction::moments [list [dict create values {1 2 3 4}] [dict create values {2 4 6 8}]]] variances squares
    set matrix [extraction::covariance $variances $squares {0.02 0.02}]
    lmap line $matrix {lmap value $line {format %.6f $value}}
} -result [list [list [format %.6f [expr {1.0 / 3 + 1.0 / 900}]] [format %.6f [expr {4.0 / 3}]]] \
    [list [format %.6f [expr {4.0 / 3}]] [format %.6f [expr {16.0 / 3 + 4.0 / 225}]]]]

puts "extraction: fits of hand rows"

# Return the variance of F / F0 that some devices give where each draws its type's sigma over the
# root of its fingers, counted once for each stage it stands for
proc device_variance {devices f0 stands_for truths} {
    set sum 0.0
    foreach device $devices {
        set fingers [expr {[dict get $device m] * [dict get $device mult]}]
        set sum [expr {$sum + $stands_for * ([dict get $device s_vth] ** 2 * [dict get $truths [dict get $device type]] ** 2
            + [dict get $device s_l] ** 2 * [dict get $truths l] ** 2) / $fingers}]
    }
    return [expr {$sum / $f0 ** 2}]
}

# Return a row of a fit from devices, with samples whose variance is exactly the one the devices give
proc device_row {key type devices f0 truths floor} {
    set stands_for [eq6::stands_for $type]
    return [dict create key $key type $type columns [extraction::columns uniform $devices $f0 $stands_for] \
        values [alternating [device_variance $devices $f0 $stands_for $truths] 200] floor $floor]
}

# Rows of the three ring types from devices with unequal m, and the recovery model's sigmas
set truths {n 0.015 p 0.010 l 5e-9}
set hand_rows [list \
    [device_row {hd inv_std 1.800} inv_std {
        {key stage1.X0 type n m 1 mult 1 s_vth -2.0e8 s_l -6.4e14}
        {key stage1.X1 type p m 2 mult 1 s_vth 2.6e8 s_l -9.4e14}
    } 1.9e9 $truths 0.02] \
    [device_row {hd inv_std 0.900} inv_std {
        {key stage1.X0 type n m 1 mult 1 s_vth -3.1e7 s_l -4.0e13}
        {key stage1.X1 type p m 2 mult 1 s_vth 2.9e7 s_l -9.0e13}
    } 6.6e7 $truths 0.03] \
    [device_row {hd npass_i 1.800} npass_i {
        {key stage1.Xn type n m 1 mult 1 s_vth -1.35e9 s_l -5.7e14}
        {key stage1.Xp type p m 2 mult 1 s_vth 1.1e8 s_l -9.7e14}
        {key stage1.Xpass type n m 4 mult 1 s_vth -1.1e9 s_l 4.8e14}
        {key stage2.X0 type n m 1 mult 1 s_vth -1.2e8 s_l -7.5e14}
    } 1.67e9 $truths 0.02] \
    [device_row {hd ppass_i 1.800} ppass_i {
        {key stage1.Xn type n m 2 mult 1 s_vth 9.9e8 s_l -5.8e14}
        {key stage1.Xp type p m 4 mult 1 s_vth 9.1e8 s_l -3.1e15}
        {key stage1.Xpass type p m 1 mult 1 s_vth 1.2e9 s_l -2.8e15}
    } 9.0e8 $truths 0.02]]

test fit-noise-free-unequal-m "noise-free rows of all three ring types from cards with m = 1, 2 and 4 give 15 mV, 10 mV and 5 nm back within 0.1%" -body {
    set result [extraction::fit $hand_rows {n p l} $required]
    set within {}
    foreach unknown {n p l} {
        set error [extraction::error_percent [dict get $result $unknown] [dict get $truths $unknown]]
        puts [format "  %s %+.2e%%" [dict get $::extraction::titles $unknown] $error]
        lappend within [expr {abs($error) <= 0.1}]
    }
    set within
} -result {1 1 1}

# Columns chosen so that a negative length variance still gives every row a positive variance
set negative_truths {n 0.015 p 0.010}
set negative_rows [lmap {key type columns} {
    {hd inv_std 1.800} inv_std {n 1.0 p 0.1 l 1e12}
    {hd npass_i 1.800} npass_i {n 0.1 p 1.0 l 1e12}
    {hd ppass_i 1.800} ppass_i {n 0.5 p 0.5 l 4e12}
} {
    dict create key $key type $type columns $columns floor 0.02 \
        values [alternating [expr {[exact_variance $columns $negative_truths] + [dict get $columns l] * -5e-18}] 200]
}]

test fit-negative-variance "rows whose exact solution has sigma_L^2 = -5e-18 m^2 leave it unresolved with its negative variance, within 0.1%" -body {
    set result [extraction::fit $negative_rows {n p l} $required]
    set length [dict get $result l]
    puts [format "  sigma L^2 %.6g m^2, resolved %d" [dict get $length variance] [dict get $length resolved]]
    list [dict get $length resolved] [dict exists $length sigma] [expr {abs([change [dict get $length variance] -5e-18]) <= 0.1}] \
        [extraction::error_percent $length 5e-9] \
        [format %.3f [expr {1e3 * [dict get $result n sigma]}]] [format %.3f [expr {1e3 * [dict get $result p sigma]}]]
} -result {0 0 1 unresolved 15.000 10.000}

# Two rows that disagree, 15 mV and 20 mV, one with a floor of 2% and one of 100%
set agreeing [exact_row {hd inv_std 1.800} inv_std {n 1.0 p 0.0 l 0.0} {n 0.015} 0.02]
set disagreeing [exact_row {hd inv_std 1.700} inv_std {n 1.0 p 0.0 l 0.0} {n 0.020} 1.0]
set fits [dict create]
foreach {name rows} [list first [list $agreeing $disagreeing] last [list $disagreeing $agreeing]] {
    test fit-unequal-errors-$name "with the row of the smaller error $name, the fit lies within 0.1% of its 15 mV, not near the 20 mV of the other" -body {
        set sigma [dict get [extraction::fit $rows {n} {inv_std}] n sigma]
        dict set fits $name $sigma
        puts [format "  sigma_VthN %.6f mV" [expr {1e3 * $sigma}]]
        expr {abs([change $sigma 0.015]) <= 0.1}
    } -result 1
}

test fit-unequal-errors-order "both row orders give the same sigma within 1e-9 of it" -body {
    expr {abs([dict get $fits first] / [dict get $fits last] - 1.0) <= 1e-9}
} -result 1

test fit-unequal-errors-other-floor "with the floors exchanged, the fit lies within 0.1% of the 20 mV row instead" -body {
    set rows [list [dict replace $agreeing floor 1.0] [dict replace $disagreeing floor 0.02]]
    expr {abs([change [dict get [extraction::fit $rows {n} {inv_std}] n sigma] 0.020]) <= 0.1}
} -result 1

puts "extraction: rows that a fit refuses"
test fit-missing-type "rows of INV-STD alone fail and name both missing ring types" -body {
    extraction::fit [lrange $hand_rows 0 1] {n p l} $required
} -returnCodes error -result {extraction: the rows have no NPASS-I, PPASS-I ring, which the fit needs}

test fit-missing-column "rows without a length column fail and name it" -body {
    set rows [lmap row $hand_rows {dict set row columns l 0.0}]
    extraction::fit $rows {n p l} $required
} -returnCodes error -result {extraction: no row carries the sigma L column, so it can't be fitted}

test fit-too-few-rows "two rows for three unknowns fail" -body {
    extraction::fit [lrange $hand_rows 1 2] {n p l} {inv_std npass_i}
} -returnCodes error -result {extraction: 3 unknowns need at least as many rows, not 2}

test fit-rows-inside "three rows for three unknowns fit" -body {
    dict keys [extraction::fit [lrange $hand_rows 1 3] {n p l} $required]
} -result {n p l}

test fit-unequal-samples "a row with one sample fewer than the first fails and names the row" -body {
    set rows $hand_rows
    lset rows 2 [dict replace [lindex $rows 2] values [lrange [dict get [lindex $rows 2] values] 0 end-1]]
    extraction::fit $rows {n p l} $required
} -returnCodes error -result {extraction: row hd npass_i 1.800 has 199 samples where the first row has 200}

test fit-samples-past "rows of two samples fail" -body {
    extraction::check_rows [lmap row $hand_rows {dict set row values {1.0 1.1}}] $required
} -returnCodes error -result {extraction: a fit needs at least three samples a row, not 2}

test fit-samples-inside "rows of three samples pass the check" -body {
    extraction::check_rows [lmap row $hand_rows {dict set row values {1.0 1.1 0.9}}] $required
} -result 3

test fit-collinear "rows whose columns are all proportional can't tell the unknowns apart and fail with a message" -body {
    set rows [lmap row $hand_rows {
        dict set row columns [dict create n 1.0 p 2.0 l 3e12]
    }]
    extraction::fit $rows {n p l} $required
} -returnCodes error -match glob -result {extraction: the normal equations of the fit are singular*, so the columns of sigma_VthN, sigma_VthP, sigma L can't be told apart by these rows}

test columns-rule-no-devices "an unknown rule fails even for no devices" -body {
    extraction::columns nokit {} 1e9 1
} -returnCodes error -result {extraction: no columns for the rule 'nokit'; use uniform or kit_shaped}

foreach {name value} {nan nan text abc} {
    test fit-garbled-$name "a sample '$value' fails" -body {
        set rows $hand_rows
        lset rows 1 [dict replace [lindex $rows 1] values [lreplace [dict get [lindex $rows 1] values] 5 5 $value]]
        extraction::fit $rows {n p l} $required
    } -returnCodes error -result "table: '$value' is not a number"
}

test fit-garbled-floor "a garbled floor fails" -body {
    extraction::fit [lreplace $hand_rows 0 0 [dict replace [lindex $hand_rows 0] floor abc]] {n p l} $required
} -returnCodes error -result {table: 'abc' is not a number}

test fit-no-floor "a row without a floor fails" -body {
    extraction::fit [lreplace $hand_rows 0 0 [dict remove [lindex $hand_rows 0] floor]] {n p l} $required
} -returnCodes error -result {extraction: a row gives no floor}

test fit-no-rows "no rows fail" -body {
    extraction::fit {} {n p l} $required
} -returnCodes error -result {extraction: no rows to fit}

puts "extraction: the synthetic recovery case"

# Read the generated case and draw one synthetic set of it under a fixed seed, once
set case_path [file join $here cases extraction recovery.tcl]
set case_seed 20000
set case_samples 200

# Return the rows of one library of the synthetic set, drawing it on the first call
proc case_rows {library} {
    global case_path case_seed case_samples case_set
    if {![info exists case_set]} {
        set case [lucidring::read_variables $case_path]
        set plan [dict get $case plan]
        set frequencies [extraction::synthetic $plan $case_samples $case_seed]
        set case_set [dict create truths [dict get $case truths] plan $plan frequencies $frequencies]
    }
    set rows {}
    dict for {type entry} [dict get $case_set plan $library] {
        set floors [dict map {vdd row} [dict get $entry rows] {dict get $row floor}]
        set points [dict map {vdd row} [dict get $entry rows] {dict create f0 [dict get $row f0] devices [dict get $row devices]}]
        lappend rows {*}[extraction::ring_rows $library $type $points [dict get $case_set frequencies $library $type] $floors uniform {}]
    }
    return $rows
}

test synthetic-recovery "one synthetic set of 200 samples at seed 20000 gives every sigma of hd and hdll within 15% of the truth" -body {
    set passed {}
    set swaps {}
    foreach library {hd hdll} {
        set result [extraction::fit [case_rows $library] {n p l} $required]
        set truths [dict get $case_set truths]
        set judged [extraction::judge $result $truths 15.0]
        foreach unknown {n p l} {
            set entry [dict get $result $unknown]
            set error [dict get $judged $unknown error_percent]
            if {[dict get $entry resolved]} {
                puts [format "  %s %s %s of %s, %s%%" $library [dict get $::extraction::titles $unknown] \
                    [extraction::sigma_text $unknown [dict get $entry sigma]] [extraction::sigma_text $unknown [dict get $truths $unknown]] \
                    [format %+.2f $error]]
            } else {
                puts [format "  %s %s unresolved, variance %.4g" $library [dict get $::extraction::titles $unknown] [dict get $entry variance]]
            }
            lappend passed [dict get $judged $unknown passed]
        }

        # Say so where each threshold sigma lies near the other's truth
        set swapped 1
        foreach {unknown other} {n p p n} {
            set entry [dict get $result $unknown]
            if {![dict get $entry resolved] || abs([change [dict get $entry sigma] [dict get $truths $other]]) > 15.0} {
                set swapped 0
            }
        }
        if {$swapped} {
            lappend swaps $library
        }
    }
    if {[llength $swaps]} {
        puts "extraction: VthN and VthP columns swapped"
    }
    set passed
} -result {1 1 1 1 1 1}

# Scale one row's deviations from its mean by 1.01, so that its sigma moves by 1%
foreach type $required {
    test fit-robust-$type "a 1% larger sigma of the highest-supply $type row of the synthetic set moves no recovered sigma of hd or hdll by more than 2%" -body {
        set moves {}
        foreach library {hd hdll} {
            set rows [case_rows $library]
            set base [extraction::fit $rows {n p l} $required]
            set index [lsearch -exact [lmap row $rows {dict get $row type}] $type]
            set row [lindex $rows $index]
            set values [dict get $row values]
            set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
            lset rows $index [dict replace $row values [lmap value $values {expr {$mean + 1.01 * ($value - $mean)}}]]
            set moved [extraction::fit $rows {n p l} $required]
            foreach unknown {n p l} {
                set move [change [dict get $moved $unknown sigma] [dict get $base $unknown sigma]]
                puts [format "  %s %s row %s: %s moves %+.3f%%" $library $type [lindex [dict get $row key] end] \
                    [dict get $::extraction::titles $unknown] $move]
                lappend moves [expr {abs($move) <= 2.0}]
            }
        }
        set moves
    } -result {1 1 1 1 1 1}
}

test bootstrap-repeat "ten resamples of the hd set under one seed give the same summary twice, with a spread and an interval of each sigma" -body {
    set rows [case_rows hd]
    set first [extraction::bootstrap $rows {n p l} $required 10 30000]
    set again [extraction::bootstrap $rows {n p l} $required 10 30000]
    set checks [list [expr {$first eq $again}]]
    foreach unknown {n p l} {
        set entry [dict get $first $unknown]
        puts [format "  %s spread %s, %s to %s" [dict get $::extraction::titles $unknown] [extraction::sigma_text $unknown [dict get $entry spread]] \
            [extraction::sigma_text $unknown [dict get $entry low]] [extraction::sigma_text $unknown [dict get $entry high]]]
        lappend checks [dict get $entry resamples] [dict get $entry unresolved] [expr {[dict get $entry spread] > 0}] \
            [expr {[dict get $entry low] < [dict get $entry high]}]
    }
    set checks
} -result {1 10 0 1 1 10 0 1 1 10 0 1 1}

puts "extraction: the budget by hand"

# One device standing for the seven stages of INV-STD, drawn with sqrt(7) times the sigma, as
# the sum of seven equal independent stages is one draw of that sigma
set budget_plan [dict create hd [dict create inv_std [dict create stands_for 7.0 \
    devices [list [dict create key stage1.X0 name X0 sigma_vth [expr {sqrt(7.0) * 0.015}] sigma_l 0.0]] \
    rows [dict create 1.800 [dict create f0 1.9e9 floor 0.02 model_error 0.0 \
        devices {{key stage1.X0 name X0 type n s_vth -2.0e8 s_l 0.0 m 1 mult 1}}]]]]]

test budget-hand-check "300 sets of 200 samples of one device give a sigma spread of 1/sqrt(2 x 199) = 5.0% of the truth, held within 4.0% to 6.2%, and a bias within 1.5%" -body {
    set summary [dict get [extraction::budget $budget_plan {n 0.015} {n} {inv_std} 300 200 40000 15.0 uniform {} 0] n]
    puts [format "  spread %.3f%% against %.3f%% by hand, bias %+.3f%%, miss chance %.1f%%" [dict get $summary spread] \
        [expr {100.0 / sqrt(2.0 * 199)}] [dict get $summary bias] [dict get $summary miss_percent]]
    list [dict get $summary sets] [dict get $summary resolved] \
        [expr {[dict get $summary spread] >= 4.0 && [dict get $summary spread] <= 6.2}] [expr {abs([dict get $summary bias]) <= 1.5}]
} -result {300 300 1 1}

puts "extraction: the per-sample frequencies file"
set frequencies [dict create \
    hd [dict create inv_std [dict create 1.800 {1.894904791e9 1.893e9 1.8962e9} 0.900 {66452000 66400000 66510000}]] \
    hdll [dict create npass_i [dict create 1.800 {1.504704760e9 1.5e9 1.51e9}]]]

test frequencies-round-trip "frequencies written with ten digits read back the same" -body {
    set path [extraction::write_frequencies [file join $work frequencies.tcl] $frequencies]
    set read [extraction::read_frequencies $path]
    set same 1
    dict for {library types} $frequencies {
        dict for {type sweep} $types {
            dict for {vdd values} $sweep {
                foreach value $values other [dict get $read $library $type $vdd] {
                    if {$value != $other} {
                        set same 0
                    }
                }
            }
        }
    }
    list $same [dict keys $read] [dict keys [dict get $read hd inv_std]]
} -result {1 {hd hdll} {1.800 0.900}}

test frequencies-missing "a missing file fails and names it" -body {
    extraction::read_frequencies [file join $work absent.tcl]
} -returnCodes error -result {extraction: no Monte Carlo result file tests/work/extraction/absent.tcl}

# Write a frequencies file of some text
proc write_file {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

foreach {name text message} {
    count {set frequencies {{hd inv_std 1.800}}}
        {extraction: tests/work/extraction/count.tcl has the entry 'hd inv_std 1.800', not a library, ring type, supply and samples}
    number {set frequencies {{hd inv_std 1.800 {1e9 abc 1e9}}}}
        {extraction: tests/work/extraction/number.tcl gives 'abc' in the hd inv_std entry at 1.800 V, not a number}
    supply {set frequencies {{hd inv_std high {1e9 1.1e9 1e9}}}}
        {extraction: tests/work/extraction/supply.tcl gives 'high' in the hd inv_std entry at high V, not a number}
    unequal {set frequencies {{hd inv_std 1.800 {1e9 1.1e9 1e9}} {hd inv_std 1.700 {1e9 1.1e9 1e9 0.9e9}}}}
        {extraction: tests/work/extraction/unequal.tcl gives 4 samples for hd inv_std at 1.700 V where the first entry gives 3}
    short {set frequencies {{hd inv_std 1.800 {1e9 1.1e9}}}}
        {extraction: tests/work/extraction/short.tcl gives 2 samples for hd inv_std at 1.800 V, fewer than three}
    no-frequencies {set samples {}}
        {extraction: tests/work/extraction/no-frequencies.tcl gives no frequencies}
    empty {set frequencies {}}
        {extraction: tests/work/extraction/empty.tcl holds no samples}
} {
    test frequencies-$name "a frequencies file with a garbled entry ($name) fails and names the file" -body {
        extraction::read_frequencies [write_file $name.tcl $text]
    } -returnCodes error -result $message
}

test frequencies-unreadable "a file that is not Tcl fails and names the file" -body {
    extraction::read_frequencies [write_file broken.tcl "set frequencies \{"]
} -returnCodes error -match glob -result {extraction: tests/work/extraction/broken.tcl can't be read: *}

puts "extraction: the kept rows file"
set digest [stage::digest extraction-rows]
set kept {
    recovery {
        hd {inv_std {1.8 1.7} npass_i {1.8} ppass_i {1.8 0.9}}
        hdll {inv_std {1.8} npass_i {1.8} ppass_i {1.8}}
    }
}

# Write a rows file of a digest and rows, leaving out either where it is empty
proc write_rows {name digest rows} {
    set lines {}
    if {$digest ne ""} {
        lappend lines [list set digest $digest]
    }
    if {$rows ne ""} {
        lappend lines [list set rows $rows]
    }
    return [write_file $name [join $lines \n]]
}

test kept-rows-inside "a rows file with the current digest gives the supplies of the case" -body {
    set rows [extraction::kept_rows recovery [write_rows good.tcl $digest $kept]]
    list [dict get $rows hd inv_std] [dict get $rows hd ppass_i] [dict keys $rows]
} -result {{1.8 1.7} {1.8 0.9} {hd hdll}}

test kept-rows-missing "a missing rows file fails and names it" -body {
    extraction::kept_rows recovery [file join $work absent_rows.tcl]
} -returnCodes error -result {extraction: no rows file tests/work/extraction/absent_rows.tcl; run lucidring extraction-rows}

# Return kept rows with one library's supplies of a ring type replaced, or left out where none are given
proc with_supplies {kept library type args} {
    set rows [dict get $kept recovery]
    if {[llength $args]} {
        dict set rows $library $type [lindex $args 0]
    } else {
        dict unset rows $library $type
    }
    return [dict create recovery $rows]
}

foreach {name title file_digest rows message} [list \
    no-digest "gives no digest" "" $kept {extraction: tests/work/extraction/no-digest.tcl gives no digest} \
    no-rows "gives no rows" $digest "" {extraction: tests/work/extraction/no-rows.tcl gives no rows} \
    stale "holds another digest" [string repeat 0 64] $kept \
        {extraction: tests/work/extraction/stale.tcl was written for other inputs than the current ones; run lucidring extraction-rows} \
    no-case "gives no rows of the case" $digest [dict create kit_like [dict get $kept recovery]] \
        {extraction: tests/work/extraction/no-case.tcl gives no rows of the case recovery} \
    no-library "lacks the library hdll" $digest [dict create recovery [dict remove [dict get $kept recovery] hdll]] \
        {extraction: tests/work/extraction/no-library.tcl gives no hdll inv_std rows of the case recovery} \
    no-type "lacks the hdll PPASS-I ring" $digest [with_supplies $kept hdll ppass_i] \
        {extraction: tests/work/extraction/no-type.tcl gives no hdll ppass_i rows of the case recovery} \
    garbled-supply "gives a supply abc" $digest [with_supplies $kept hd npass_i {1.8 abc}] \
        {extraction: tests/work/extraction/garbled-supply.tcl gives the supply 'abc' in the hd npass_i rows of the case recovery} \
    zero-supply "gives a supply of 0 V" $digest [with_supplies $kept hd npass_i {1.8 0}] \
        {extraction: tests/work/extraction/zero-supply.tcl gives the supply '0' in the hd npass_i rows of the case recovery} \
    other-library "adds the library nokit" $digest [dict create recovery [dict merge [dict get $kept recovery] {nokit {inv_std 1.8}}]] \
        {extraction: tests/work/extraction/other-library.tcl gives rows of the library 'nokit', which is none of hd, hdll} \
    unbalanced-supplies "gives a supply list that is no Tcl list" $digest [with_supplies $kept hd npass_i "1.8 \{"] \
        {extraction: tests/work/extraction/unbalanced-supplies.tcl gives no hd npass_i rows of the case recovery} \
    not-dict "gives rows that are no dict of cases" $digest {recovery} \
        {extraction: tests/work/extraction/not-dict.tcl gives no rows of the case recovery} \
] {
    test kept-rows-$name "a rows file that $title fails with its message" -body {
        extraction::kept_rows recovery [write_rows $name.tcl $file_digest $rows]
    } -returnCodes error -result $message
}

puts "extraction: derivatives and the linearisation error"

# F = F0 + a x + b x^2 + c x^3 at plus and minus a step of 10 mV and twice that
set polynomial {1.9e9 -2.0e10 4.0e11 -6.0e12}
proc polynomial {x} {
    lassign $::polynomial f0 a b c
    return [expr {$f0 + $a * $x + $b * $x ** 2 + $c * $x ** 3}]
}

test derivatives-hand "a cubic gives a second derivative of 2b = 8e11 and a third of 6c = -3.6e13 within 1e-6" -body {
    set step 0.01
    set found [extraction::derivatives [polynomial $step] [polynomial -$step] [polynomial [expr {2 * $step}]] [polynomial [expr {-2 * $step}]] $step]
    list [expr {abs([dict get $found second] / 8e11 - 1) <= 1e-6}] [expr {abs([dict get $found third] / -3.6e13 - 1) <= 1e-6}]
} -result {1 1}

test derivatives-garbled "a garbled frequency fails" -body {
    extraction::derivatives 1e9 nan 1e9 1e9 0.01
} -returnCodes error -result {table: 'nan' is not a number}

foreach {name step} {zero 0 negative -0.01} {
    test derivatives-step-$name "a step of $step fails" -body {
        extraction::derivatives 1.1e9 0.9e9 1.2e9 0.8e9 $step
    } -returnCodes error -result "extraction: the step must be positive, not $step"
}

test derivatives-step-inside "a step of 1e-12 is positive and gives derivatives" -body {
    dict keys [extraction::derivatives 1.1e9 0.9e9 1.2e9 0.8e9 1e-12]
} -result {second third}

set linear_device {s_vth -2.0e8 second_vth 0.0 third_vth 0.0 sigma_vth 0.015 s_l -6.0e14 second_l 0.0 third_l 0.0 sigma_l 5e-9}
test linearisation-linear "a device with no second or third derivative has no linearisation error" -body {
    format %.6f [extraction::linearisation [list $linear_device] 7]
} -result 0.000000

# By hand: the linear variance (2e8 x 0.015)^2 + (6e14 x 5e-9)^2 + (2.6e8 x 0.010)^2 = 2.476e13, the
# added ((-2e8) x (-6e10) + (4e9)^2 / 2) x 0.015^4 = 1.0125e12, and sqrt(1 + 1.0125e12 / 2.476e13) - 1
set curved [list [dict replace $linear_device second_vth 4.0e9 third_vth -6.0e10] \
    {s_vth 2.6e8 second_vth 0.0 third_vth 0.0 sigma_vth 0.010 s_l 0.0 second_l 0.0 third_l 0.0 sigma_l 5e-9}]
test linearisation-hand "two devices, one with F'' = 4e9 and F''' = -6e10 in Vth, give 2.0241%, whatever the stages they stand for" -body {
    set hand [expr {100.0 * (sqrt(1.0 + 1.0125e12 / 2.476e13) - 1.0)}]
    list [format %.4f $hand] [format %.4f [extraction::linearisation $curved 1]] [format %.4f [extraction::linearisation $curved 7]]
} -result {2.0241 2.0241 2.0241}

test linearisation-negative "an added variance below minus the linear one gives -100%" -body {
    extraction::linearisation [list [dict replace $linear_device third_vth 1e14]] 1
} -result -100.0

test linearisation-zero "a device of no sensitivity has no linear variance to compare with" -body {
    extraction::linearisation [list [dict replace $linear_device s_vth 0.0 s_l 0.0]] 1
} -returnCodes error -result {extraction: the linear variance is 0.0, so no linearisation error can be predicted}

puts "extraction: judging recovered sigmas and the floor of a row"
foreach {name factor passed} {
    inside-high 1.1499 1
    past-high 1.1501 0
    inside-low 0.8501 1
    past-low 0.8499 0
} {
    test judge-$name "a sigma [format %+.2f [expr {100 * ($factor - 1)}]]% off the truth against 15%" -body {
        set result [dict create n [dict create resolved 1 sigma [expr {0.015 * $factor}]]]
        dict get [extraction::judge $result {n 0.015} 15.0] n passed
    } -result $passed
}

test judge-unresolved "an unresolved sigma is a miss with its error unresolved" -body {
    extraction::judge {n {resolved 0 variance -1e-6}} {n 0.015} 15.0
} -result {n {error_percent unresolved passed 0}}

test error-percent-truth "a truth of zero fails" -body {
    extraction::error_percent {resolved 1 sigma 0.015} 0
} -returnCodes error -result {extraction: the true sigma must be positive, not 0}

test truths-recovery "the recovery model injects 15 mV, 10 mV and 5 nm" -body {
    extraction::truths [variation::model recovery]
} -result {n 0.015 p 0.010 l 5e-9}

test truths-kit "a model of the kit rule fails" -body {
    extraction::truths [variation::model kit]
} -returnCodes error -result {extraction: the model kit has the rule kit; a recovery case injects a uniform model}

foreach {name paired floor} {
    low 0.5 0.0200
    tolerance-inside 0.99 0.0200
    tolerance-past 1.01 0.0202
    high 1.5 0.0300
    high-negative -1.5 0.0300
} {
    test floor-$name "a paired error of $paired% gives a floor of $floor" -body {
        format %.4f [extraction::floor $paired]
    } -result $floor
}

test floor-garbled "a garbled paired error fails" -body {
    extraction::floor abc
} -returnCodes error -result {table: 'abc' is not a number}

test check-error-hand "a row's check error weighs each checked sensitivity's change by its device's variance share: 0.75 x 2% + 0.25 x 10% = 4%" -body {
    set devices {
        {key stage1.X0 s_vth 3.0 sigma_vth 1.0 s_l 0.0 sigma_l 0.0 stands_for 1}
        {key stage1.X1 s_vth 0.0 sigma_vth 1.0 s_l 1.224744871391589 sigma_l 1.0 stands_for 2}
    }
    set checks {
        {library hd type inv_std vdd 0.9 kind step device stage1.X0 parameter vth change_percent -2.0}
        {library hd type inv_std vdd 0.9 kind timestep device stage1.X0 parameter vth change_percent 0.5}
        {library hd type inv_std vdd 0.9 kind step device stage1.X1 parameter l change_percent 10.0}
        {library hd type inv_std vdd 1.8 kind step device stage1.X1 parameter vth change_percent 50.0}
        {library hdll type inv_std vdd 0.9 kind step device stage1.X1 parameter vth change_percent 50.0}
    }
    set forward [extraction::check_error $devices $checks hd inv_std 0.900]
    set backward [extraction::check_error $devices [lreverse $checks] hd inv_std 0.900]
    list [format %.6f $forward] [expr {$forward == $backward}]
} -result {0.040000 1}

test check-error-none "a row without checks has no check error" -body {
    extraction::check_error {{key stage1.X0 s_vth 3.0 sigma_vth 1.0 s_l 0.0 sigma_l 0.0}} {} hd inv_std 1.2
} -result 0.0

test check-error-garbled "a garbled change fails" -body {
    extraction::check_error {{key stage1.X0 s_vth 3.0 sigma_vth 1.0 s_l 0.0 sigma_l 0.0}} \
        {{library hd type inv_std vdd 1.2 kind step device stage1.X0 parameter vth change_percent abc}} hd inv_std 1.2
} -returnCodes error -result {table: 'abc' is not a number}

test floor-check-error "a check error of 4% raises the floor to 8%, past a paired error of 1.5%, in either order of the two" -body {
    list [extraction::floor 1.5 0.04] [extraction::floor 4.0 0.015] [extraction::model_error -1.5 0.04]
} -result {0.08 0.08 0.04}

test no-ngspice "no test ran ngspice, so this file's cache and run folders were never made" -body {
    list [file exists $::cache::folder] [file exists $::pool::folder]
} -result {0 0}

cleanupTests
