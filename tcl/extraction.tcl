# Extraction of device sigmas from ring frequency sigmas

namespace eval extraction {
    # Unknowns of a fit in column order, and their titles
    variable unknowns {n p l}
    variable titles {n sigma_VthN p sigma_VthP l {sigma L}}
}

# Return one setting of config/extraction.tcl
proc extraction::setting {name} {
    return [lucidring::config extraction $name]
}

# Return the columns of one row under a rule, by unknown: the sums over devices of the squared
# sensitivities times each device's shape factor, over F0 squared. The shape factor is 1/m under
# the uniform rule and the kit's sigma of one finger squared over m under the kit-shaped rule. A
# device that stands for several equal stages counts once for each.
proc extraction::columns {rule devices f0 stands_for {kit_sigmas {}}} {
    table::check_number $f0
    if {$f0 <= 0} {
        error "extraction: a row needs a positive F0, not $f0"
    }
    if {$rule ni {uniform kit_shaped}} {
        error "extraction: no columns for the rule '$rule'; use uniform or kit_shaped"
    }
    set sums [dict create n 0.0 p 0.0 l 0.0]
    foreach device $devices {
        set fingers [variation::fingers $device]
        switch -- $rule {
            uniform { set weight [expr {1.0 / $fingers}] }
            kit_shaped { set weight [expr {[variation::kit_sigma $kit_sigmas $device] ** 2}] }
        }
        set type [dict get $device type]
        if {$type ni {n p}} {
            error "extraction: device [dict get $device key] has the type '$type', not n or p"
        }
        dict set sums $type [expr {[dict get $sums $type] + $stands_for * [dict get $device s_vth] ** 2 * $weight}]
        dict set sums l [expr {[dict get $sums l] + $stands_for * [dict get $device s_l] ** 2 / $fingers}]
    }
    return [dict map {unknown sum} $sums {expr {$sum / $f0 ** 2}}]
}

# Check the rows of a fit: numbers, equal sample counts, and every required ring type
proc extraction::check_rows {rows required} {
    if {![llength $rows]} {
        error "extraction: no rows to fit"
    }
    set count ""
    set types {}
    foreach row $rows {
        foreach key {key type columns values floor} {
            if {![dict exists $row $key]} {
                error "extraction: a row gives no $key"
            }
        }
        set values [dict get $row values]
        if {$count eq ""} {
            set count [llength $values]
        }
        if {[llength $values] != $count} {
            error "extraction: row [dict get $row key] has [llength $values] samples where the first row has $count"
        }
        foreach value [concat $values [dict values [dict get $row columns]] [list [dict get $row floor]]] {
            table::check_number $value
        }
        lappend types [dict get $row type]
    }
    if {$count < 3} {
        error "extraction: a fit needs at least three samples a row, not $count"
    }
    set missing [lmap type $required {expr {$type in $types ? [continue] : [sensitivity::ring_title $type]}}]
    if {[llength $missing]} {
        error "extraction: the rows have no [join $missing {, }] ring, which the fit needs"
    }
    return $count
}

# Return the sample variance of each row and the per-sample squared deviations from the row mean
proc extraction::moments {rows} {
    set variances {}
    set squares {}
    foreach row $rows {
        set values [dict get $row values]
        set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        set deviations [lmap value $values {expr {($value - $mean) ** 2}}]
        lappend variances [expr {[tcl::mathop::+ {*}$deviations] / ([llength $values] - 1.0)}]
        lappend squares $deviations
    }
    return [list $variances $squares]
}

# Return the covariance of the row variances: the sample covariance of the per-sample squared
# deviations over the sample count, plus the model error of each row, its floor times its
# variance, squared on the diagonal
proc extraction::covariance {variances squares floors} {
    set count [llength [lindex $squares 0]]
    set means [lmap list $squares {expr {[tcl::mathop::+ {*}$list] / double($count)}}]
    set centred [lmap list $squares mean $means {lmap value $list {expr {$value - $mean}}}]
    set size [llength $variances]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    for {set row 0} {$row < $size} {incr row} {
        set first [lindex $centred $row]
        for {set column $row} {$column < $size} {incr column} {
            set sum 0.0
            foreach a $first b [lindex $centred $column] {
                set sum [expr {$sum + $a * $b}]
            }
            set value [expr {$sum / (($count - 1.0) * $count)}]
            if {$row == $column} {
                set value [expr {$value + ([lindex $floors $row] * [lindex $variances $row]) ** 2}]
            }
            lset matrix $row $column $value
            lset matrix $column $row $value
        }
    }
    return $matrix
}

# Fit the unknowns to rows by generalised least squares under a row covariance, and return the
# variance of each unknown with its standard error and its sigma, or unresolved where the
# variance is not positive
proc extraction::solve {rows unknowns variances covariance} {
    package require math::linearalgebra
    set size [llength $rows]
    if {$size < [llength $unknowns]} {
        error "extraction: [llength $unknowns] unknowns need at least as many rows, not $size"
    }
    foreach unknown $unknowns {
        set carried 0
        foreach row $rows {
            if {[dict get $row columns $unknown] != 0} {
                set carried 1
                break
            }
        }
        if {!$carried} {
            error "extraction: no row carries the [dict get $::extraction::titles $unknown] column, so it can't be fitted"
        }
    }

    # Whiten the columns and the variances by the Cholesky factor of the covariance
    set lower [math::linearalgebra::choleski $covariance]
    for {set index 0} {$index < $size} {incr index} {
        if {[lindex $lower $index $index] <= 0} {
            error "extraction: the row covariance is not positive definite at row [dict get [lindex $rows $index] key]"
        }
    }
    set right [lmap row $rows variance $variances {
        concat [lmap unknown $unknowns {dict get $row columns $unknown}] [list $variance]
    }]
    set white [math::linearalgebra::solveTriangular $lower $right L]

    # Solve the normal equations
    set count [llength $unknowns]
    set normal [lrepeat $count [lrepeat $count 0.0]]
    set projected [lrepeat $count 0.0]
    foreach line $white {
        for {set a 0} {$a < $count} {incr a} {
            lset projected $a [expr {[lindex $projected $a] + [lindex $line $a] * [lindex $line end]}]
            for {set b 0} {$b < $count} {incr b} {
                lset normal $a $b [expr {[lindex $normal $a $b] + [lindex $line $a] * [lindex $line $b]}]
            }
        }
    }
    set identity [math::linearalgebra::mkIdentity $count]
    if {[catch {math::linearalgebra::solveGauss $normal $identity} inverse]} {
        error "extraction: the normal equations of the fit are singular ($inverse), so the columns of [join [lmap unknown $unknowns {dict get $::extraction::titles $unknown}] {, }] can't be told apart by these rows"
    }
    foreach line $inverse {
        foreach value $line {
            if {![table::is_number $value]} {
                error "extraction: the normal equations of the fit are singular, so the columns of [join [lmap unknown $unknowns {dict get $::extraction::titles $unknown}] {, }] can't be told apart by these rows"
            }
        }
    }
    set solution [math::linearalgebra::matmul $inverse $projected]
    set result [dict create]
    foreach unknown $unknowns value $solution index [table::sequence $count] {
        table::check_number $value
        set error [expr {sqrt(max(0.0, [lindex $inverse $index $index]))}]
        set entry [dict create variance $value variance_error $error resolved [expr {$value > 0}]]
        if {$value > 0} {
            dict set entry sigma [expr {sqrt($value)}]
            dict set entry sigma_error [expr {$error / (2.0 * sqrt($value))}]
        }
        dict set result $unknown $entry
    }
    return $result
}

# Fit some unknowns to rows of ring frequencies, each row a dict of its key, ring type, columns,
# values (F / F0 of every sample, the samples shared across rows) and floor
proc extraction::fit {rows unknowns required} {
    check_rows $rows $required
    lassign [moments $rows] variances squares
    set covariance [covariance $variances $squares [lmap row $rows {dict get $row floor}]]
    return [solve $rows $unknowns $variances $covariance]
}

# Draw the sample numbers of one bootstrap resample
proc extraction::resample {count} {
    set picks {}
    for {set index 0} {$index < $count} {incr index} {
        lappend picks [expr {min($count - 1, int([montecarlo::uniform] * $count))}]
    }
    return $picks
}

# Fit resamples of the samples, drawn with replacement under a fixed seed and shared by every
# row, and return for each unknown the spread of the recovered sigma, its 2.5% and 97.5%
# points, and the number of resamples that left it unresolved
proc extraction::bootstrap {rows unknowns required resamples seed} {
    set count [check_rows $rows $required]
    montecarlo::seed $seed
    set sigmas [dict create]
    set unresolved [dict create]
    foreach unknown $unknowns {
        dict set sigmas $unknown {}
        dict set unresolved $unknown 0
    }
    for {set index 0} {$index < $resamples} {incr index} {
        set picks [resample $count]
        set drawn [lmap row $rows {
            set values [dict get $row values]
            dict set row values [lmap pick $picks {lindex $values $pick}]
        }]
        set result [fit $drawn $unknowns $required]
        foreach unknown $unknowns {
            if {[dict get $result $unknown resolved]} {
                dict lappend sigmas $unknown [dict get $result $unknown sigma]
            } else {
                dict incr unresolved $unknown
            }
        }
    }
    set summary [dict create]
    foreach unknown $unknowns {
        set list [lsort -real [dict get $sigmas $unknown]]
        set entry [dict create resamples $resamples unresolved [dict get $unresolved $unknown]]
        if {[llength $list] >= 2} {
            dict set entry spread [expr {sqrt([montecarlo::variance $list])}]
            dict set entry low [lindex $list [expr {int(floor(0.025 * ([llength $list] - 1)))}]]
            dict set entry high [lindex $list [expr {int(ceil(0.975 * ([llength $list] - 1)))}]]
        }
        dict set summary $unknown $entry
    }
    return $summary
}

# Return the relative error of a recovered sigma against the truth in percent, or "unresolved"
proc extraction::error_percent {result truth} {
    if {![dict get $result resolved]} {
        return unresolved
    }
    if {$truth <= 0} {
        error "extraction: the true sigma must be positive, not $truth"
    }
    return [expr {100.0 * ([dict get $result sigma] / $truth - 1.0)}]
}

# Judge recovered sigmas against the truth: each within the limit in percent, an unresolved one a miss
proc extraction::judge {results truths limit} {
    set judged [dict create]
    dict for {unknown truth} $truths {
        set error [error_percent [dict get $results $unknown] $truth]
        dict set judged $unknown [dict create error_percent $error \
            passed [expr {$error ne "unresolved" && abs($error) <= $limit}]]
    }
    return $judged
}

# Return the true values of the unknowns of a uniform model: sigma_VthN, sigma_VthP and sigma L
proc extraction::truths {model} {
    if {[dict get $model rule] ne "uniform"} {
        error "extraction: the model [dict get $model name] has the rule [dict get $model rule]; a recovery case injects a uniform model"
    }
    return [dict create n [dict get $model sigma_vth n] p [dict get $model sigma_vth p] l [dict get $model sigma_l]]
}

# Build the rows of one ring and library from frequencies by supply: its columns under a rule,
# F / F0 of every sample, and its floor
proc extraction::ring_rows {library type points frequencies floors rule kit_sigmas} {
    set stands_for [eq6::stands_for $type]
    set rows {}
    foreach vdd [lsort -real -decreasing [dict keys $frequencies]] {
        set point [dict get $points $vdd]
        set f0 [dict get $point f0]
        lappend rows [dict create key [list $library $type $vdd] type $type \
            columns [columns $rule [dict get $point devices] $f0 $stands_for $kit_sigmas] \
            values [lmap frequency [dict get $frequencies $vdd] {expr {$frequency / $f0}}] \
            floor [dict get $floors $vdd]]
    }
    return $rows
}

# Return the model error of a row's sigma as a share: the largest of its measured paired error, the
# sensitivity tolerance and the error that its step and time-step checks show
proc extraction::model_error {paired_percent {check_error 0.0}} {
    table::check_number $paired_percent
    table::check_number $check_error
    return [expr {max(abs($paired_percent) / 100.0, [setting sensitivity_error], $check_error)}]
}

# Return the floor of a row: the least floor, or twice its model error where that is more, since
# an error of sigma is twice as large a share of the variance
proc extraction::floor {paired_percent {check_error 0.0}} {
    return [expr {max([setting floor], 2.0 * [model_error $paired_percent $check_error])}]
}

# Return the error of a row's sigma that its step and time-step checks show, as a share: the change
# of each checked sensitivity, the larger of its two checks, weighted by the device's share of the
# row's variance under the devices' sigmas. A row without checks gives zero.
proc extraction::check_error {devices checks library type vdd} {
    set total [eq6::variance $devices]
    if {$total <= 0} {
        error "extraction: the $library $type ring at $vdd V has a predicted variance of $total"
    }
    set worst [dict create]
    foreach check $checks {
        if {[dict get $check library] ne $library || [dict get $check type] ne $type
                || abs([dict get $check vdd] - $vdd) > 1e-6} continue
        set key [list [dict get $check device] [dict get $check parameter]]
        set change [expr {abs([table::check_number [dict get $check change_percent]]) / 100.0}]
        if {![dict exists $worst $key] || $change > [dict get $worst $key]} {
            dict set worst $key $change
        }
    }
    set error 0.0
    foreach device $devices {
        set count [expr {[dict exists $device stands_for] ? [dict get $device stands_for] : 1}]
        foreach parameter {vth l} {
            set key [list [dict get $device key] $parameter]
            if {![dict exists $worst $key]} continue
            set share [expr {$count * [dict get $device s_$parameter] ** 2 * [dict get $device sigma_$parameter] ** 2 / $total}]
            set error [expr {$error + $share * [dict get $worst $key]}]
        }
    }
    return $error
}

# Draw one synthetic Monte Carlo set through the linear model F0 + sum S_i Δ_i of every kept row,
# with the draws of a ring shared by its supplies, each row's deviations scaled by a draw of its
# model error and every sensitivity off by a draw of the sensitivity tolerance. Return the frequencies
# by library, type and supply.
proc extraction::synthetic {plan samples seed {tolerance ""}} {
    montecarlo::seed $seed
    if {$tolerance eq ""} {
        set tolerance [setting sensitivity_error]
    }
    set frequencies [dict create]
    dict for {library types} $plan {
        dict for {type entry} $types {
            set devices [dict get $entry devices]

            # Draw every sample of the ring
            set draws {}
            for {set sample 0} {$sample < $samples} {incr sample} {
                set draw [dict create]
                foreach device $devices {
                    dict set draw [dict get $device key] [list [expr {[montecarlo::normal] * [dict get $device sigma_vth]}] \
                        [expr {[montecarlo::normal] * [dict get $device sigma_l]}]]
                }
                lappend draws $draw
            }

            # Evaluate each supply with its sensitivities off by the tolerance
            dict for {vdd row} [dict get $entry rows] {
                set slopes [dict create]
                foreach device [dict get $row devices] {
                    dict set slopes [dict get $device key] [list \
                        [expr {[dict get $device s_vth] * (1.0 + $tolerance * [montecarlo::normal])}] \
                        [expr {[dict get $device s_l] * (1.0 + $tolerance * [montecarlo::normal])}]]
                }
                set scale [expr {1.0 + [dict get $row model_error] * [montecarlo::normal]}]
                set f0 [dict get $row f0]
                set values {}
                foreach draw $draws {
                    set shift 0.0
                    foreach device $devices {
                        set key [dict get $device key]
                        set slope_key [expr {[dict exists $slopes $key] ? $key : "stage1.[dict get $device name]"}]
                        if {![dict exists $slopes $slope_key]} {
                            error "extraction: no sensitivity of device $key in the $library $type ring at $vdd V"
                        }
                        lassign [dict get $slopes $slope_key] s_vth s_l
                        lassign [dict get $draw $key] vth l
                        set shift [expr {$shift + $s_vth * $vth + $s_l * $l}]
                    }
                    lappend values [expr {$f0 + $scale * $shift}]
                }
                dict set frequencies $library $type $vdd $values
            }
        }
    }
    return $frequencies
}

# Fit many synthetic sets of one case and return, for each unknown, the bias and spread of the
# recovered sigma in percent of the truth, and the share of sets that miss the limit or leave
# it unresolved
proc extraction::budget {plan truths unknowns required sets samples seed limit rule kit_sigmas {tolerance ""}} {
    set errors [dict create]
    set misses [dict create]
    foreach unknown $unknowns {
        dict set errors $unknown {}
        dict set misses $unknown 0
    }
    for {set set 0} {$set < $sets} {incr set} {
        set frequencies [synthetic $plan $samples [expr {$seed + $set * ($samples + 1)}] $tolerance]
        set rows {}
        dict for {library types} $plan {
            dict for {type entry} $types {
                set floors [dict map {vdd row} [dict get $entry rows] {dict get $row floor}]
                set points [dict map {vdd row} [dict get $entry rows] {dict create f0 [dict get $row f0] devices [dict get $row devices]}]
                lappend rows {*}[ring_rows $library $type $points [dict get $frequencies $library $type] $floors $rule $kit_sigmas]
            }
        }
        set result [fit $rows $unknowns $required]
        foreach unknown $unknowns {
            set error [error_percent [dict get $result $unknown] [dict get $truths $unknown]]
            if {$error eq "unresolved"} {
                dict incr misses $unknown
                continue
            }
            dict lappend errors $unknown $error
            if {abs($error) > $limit} {
                dict incr misses $unknown
            }
        }
    }
    set summary [dict create]
    foreach unknown $unknowns {
        set list [dict get $errors $unknown]
        set entry [dict create sets $sets resolved [llength $list] miss_percent [expr {100.0 * [dict get $misses $unknown] / $sets}]]
        if {[llength $list] >= 2} {
            dict set entry bias [montecarlo::mean $list]
            dict set entry spread [expr {sqrt([montecarlo::variance $list])}]
        }
        dict set summary $unknown $entry
    }
    return $summary
}

# Predict the linearisation error of a ring's sigma at a model's spreads from the second and third
# derivatives of F in each parameter, which the runs at the step and at twice the step give:
# the squared second derivative and the product of the first and third add to the variance
proc extraction::linearisation {devices stands_for} {
    set linear 0.0
    set added 0.0
    foreach device $devices {
        foreach parameter {vth l} {
            set sigma [dict get $device sigma_$parameter]
            set slope [dict get $device s_$parameter]
            set second [dict get $device second_$parameter]
            set third [dict get $device third_$parameter]
            set linear [expr {$linear + $stands_for * $slope ** 2 * $sigma ** 2}]
            set added [expr {$added + $stands_for * ($slope * $third + 0.5 * $second ** 2) * $sigma ** 4}]
        }
    }
    if {$linear <= 0} {
        error "extraction: the linear variance is $linear, so no linearisation error can be predicted"
    }
    set ratio [expr {1.0 + $added / $linear}]
    if {$ratio <= 0} {
        return -100.0
    }
    return [expr {100.0 * (sqrt($ratio) - 1.0)}]
}

# Return the second and third derivatives of F in one parameter from the frequencies at plus and
# minus the step and twice the step
proc extraction::derivatives {plus minus plus_2 minus_2 step} {
    foreach value [list $plus $minus $plus_2 $minus_2 $step] {
        table::check_number $value
    }
    if {$step <= 0} {
        error "extraction: the step must be positive, not $step"
    }
    set first [expr {($plus - $minus) / (2.0 * $step)}]
    set first_2 [expr {($plus_2 - $minus_2) / (4.0 * $step)}]
    set second [expr {(($plus_2 + $minus_2) - ($plus + $minus)) / (3.0 * $step ** 2)}]
    set third [expr {2.0 * ($first_2 - $first) / $step ** 2}]
    return [dict create second $second third $third]
}

# Return each run's frequency of a sensitivity job by device number, parameter and sign
proc extraction::step_frequencies {job results} {
    set frequencies [dict create]
    foreach run [dict get $job values run_list] outcome [ring::batch_results $job $results] {
        if {[dict exists $run device]} {
            dict set frequencies [dict get $run device] [dict get $run parameter] [dict get $run sign] [dict get $outcome frequency]
            dict set frequencies [dict get $run device] [dict get $run parameter] step [dict get $run step]
        }
    }
    return $frequencies
}

# Run every device of the extraction rings at the step and at twice the step at every supply of
# the allowed sweep, from the study's own first runs, and return by library, type and supply
# F0 and each device with its sensitivities and its second and third derivatives
proc extraction::curvature {corner libraries types} {
    set periods [sensitivity::nominal $corner $libraries $types {}]
    set bins [dict create]
    foreach library $libraries {
        set cells {}
        foreach type $types {
            lappend cells {*}[ring::stage_cells [ring::options [list -ring $type]]]
        }
        dict set bins $library [sensitivity::bins $library $corner $cells]
    }

    # Build the study's own jobs and the jobs at twice the step
    set jobs {}
    set doubled {}
    foreach library $libraries {
        foreach type $types {
            set stages [sensitivity::perturbed $type [llength [ring::stage_cells [ring::options [list -ring $type]]]]]
            dict for {vdd period} [dict get $periods $library $type] {
                set job [sensitivity::job $library $corner $type $vdd $period $stages [dict get $bins $library]]
                dict set job row [list $library $type [format %.3f $vdd]]
                lappend jobs $job
                set job [sensitivity::job $library $corner $type $vdd $period $stages [dict get $bins $library] -scale 2]
                dict set job row [list $library $type [format %.3f $vdd]]
                lappend doubled $job
            }
        }
    }

    # Start the runs at twice the step from the study's first runs
    set results [ring::run_batches $jobs]
    set nominal [pool::run [lmap job $jobs {ring::nominal_job $job}]]
    set given [dict create]
    foreach job $jobs twice $doubled {
        dict set given [dict get $twice name] [dict get $nominal [dict get $job name]/nominal]
    }
    set twice_results [ring::run_batches $doubled $given]

    # Take the derivatives of every device
    set points [dict create]
    foreach job $jobs twice $doubled {
        set once [step_frequencies $job [dict get $results [dict get $job name]]]
        set more [step_frequencies $twice [dict get $twice_results [dict get $twice name]]]
        set point [sensitivity::result $job [dict get $results [dict get $job name]]]
        set devices {}
        set number 0
        foreach device [dict get $point devices] {
            incr number
            foreach parameter {vth l} {
                set a [dict get $once $number $parameter]
                set b [dict get $more $number $parameter]
                set found [derivatives [dict get $a 1] [dict get $a -1] [dict get $b 1] [dict get $b -1] [dict get $a step]]
                dict set device second_$parameter [dict get $found second]
                dict set device third_$parameter [dict get $found third]
            }
            lappend devices $device
        }
        dict set points {*}[dict get $job row] [dict create f0 [dict get $point f0] devices $devices]
    }
    return $points
}

# Predict the linearisation error of every ring and supply under each case's model and keep the
# rows within the limit, by case, library and type
proc extraction::choose_rows {points cases kit_sigmas} {
    set limit [dict get [setting limits] linear]
    set predicted [dict create]
    set kept [dict create]
    dict for {case settings} $cases {
        set model [variation::model [dict get $settings model]]
        dict for {library types} $points {
            dict for {type sweep} $types {
                set stands_for [eq6::stands_for $type]
                set supplies {}
                foreach vdd [lsort -real -decreasing [dict keys $sweep]] {
                    set devices [eq6::devices [dict get $sweep $vdd devices] $model $kit_sigmas $stands_for]
                    set error [linearisation $devices $stands_for]
                    dict set predicted $case $library $type $vdd $error
                    if {abs($error) <= $limit} {
                        lappend supplies $vdd
                    }
                }
                dict set kept $case $library $type $supplies
            }
        }
    }
    return [dict create predicted $predicted kept $kept]
}

# Write the kept rows with the digest of the step that chose them
proc extraction::write_rows {path kept digest command run} {
    set lines [list "# Rows of the extraction, kept by the linearisation rule" \
        "# Generated by lucidring extraction-rows from its own ngspice runs; do not edit." \
        "# Command: $command" "# Run: $run" "" \
        "# Digest of the inputs of the step that chose the rows" "set digest $digest" "" \
        "# Kept supplies in volts, by case, library and ring type" "set rows \{"]
    dict for {case libraries} $kept {
        lappend lines "    $case \{"
        dict for {library types} $libraries {
            lappend lines "        $library \{"
            dict for {type supplies} $types {
                lappend lines "            $type \{[join $supplies { }]\}"
            }
            lappend lines "        \}"
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    lucidring::write_report $path $lines
    return $path
}

# Read the kept rows of a case from config/extraction_rows.tcl, which must hold the current digest
# of the step that chose them and a supply list of each library and ring type
proc extraction::kept_rows {case {path ""}} {
    if {$path eq ""} {
        set path [lucidring::path config extraction_rows.tcl]
    }
    if {![file readable $path]} {
        error "extraction: no rows file [build::relative $path]; run lucidring extraction-rows"
    }
    set file [lucidring::read_variables $path]
    foreach key {digest rows} {
        if {![dict exists $file $key]} {
            error "extraction: [build::relative $path] gives no $key"
        }
    }
    if {[dict get $file digest] ne [stage::digest extraction-rows]} {
        error "extraction: [build::relative $path] was written for other inputs than the current ones; run lucidring extraction-rows"
    }
    if {[catch {dict exists [dict get $file rows] $case} exists]} {
        error "extraction: [build::relative $path] gives rows that are not a dict of cases: $exists"
    }
    if {!$exists} {
        error "extraction: [build::relative $path] gives no rows of the case $case"
    }
    set rows [dict get $file rows $case]
    if {[catch {dict keys $rows} libraries]} {
        error "extraction: [build::relative $path] gives rows of the case $case that are not a dict of libraries: $libraries"
    }
    foreach library $libraries {
        if {$library ni [kit::libraries]} {
            error "extraction: [build::relative $path] gives rows of the library '$library', which is none of [join [kit::libraries] {, }]"
        }
    }
    foreach library [kit::libraries] {
        foreach type [setting ring_types] {
            if {[catch {dict get $rows $library $type} supplies] || [catch {llength $supplies}]} {
                error "extraction: [build::relative $path] gives no $library $type rows of the case $case"
            }
            foreach vdd $supplies {
                if {![string is double -strict $vdd] || $vdd <= 0} {
                    error "extraction: [build::relative $path] gives the supply '$vdd' in the $library $type rows of the case $case"
                }
            }
        }
    }
    return $rows
}

# Return the Monte Carlo plan of some kept rows: supplies by library and type, highest first
proc extraction::plan {rows} {
    set plan [dict create]
    dict for {library types} $rows {
        dict for {type supplies} $types {
            set supplies [lmap vdd $supplies {format %.3f $vdd}]
            if {[dict exists $plan $library $type]} {
                lappend supplies {*}[dict get $plan $library $type]
            }
            dict set plan $library $type [lsort -real -decreasing -unique $supplies]
        }
    }
    return $plan
}

# Build the plan of one library's synthetic sets: every device of each ring with its sigmas under
# a model, and each kept supply's F0, sensitivities, floor and model error
proc extraction::synthetic_plan {corner library supplies sensitivity reference model kit_sigmas} {
    set checks [expr {[dict exists $sensitivity checks] ? [dict get $sensitivity checks] : {}}]
    set cells {}
    dict for {type list} $supplies {
        lappend cells {*}[ring::stage_cells [ring::options [list -ring $type]]]
    }
    set bins [sensitivity::bins $library $corner $cells]
    set plan [dict create]
    dict for {type list} $supplies {
        set rows [dict create]
        foreach vdd $list {
            set point [dict get $sensitivity points $library $type $vdd]
            set paired [dict get $reference points $library $type $vdd paired_percent]
            set devices [eq6::devices [dict get $point devices] $model $kit_sigmas [eq6::stands_for $type]]
            set check [check_error $devices $checks $library $type $vdd]
            dict set rows $vdd [dict create f0 [dict get $point f0] devices [dict get $point devices] \
                floor [floor $paired $check] model_error [model_error $paired $check] check_error $check]
        }
        dict set plan $library $type [dict create \
            devices [montecarlo::devices $library $corner $type $bins $model $kit_sigmas] rows $rows]
    }
    return $plan
}

# Run the recovery of every case: the budget of synthetic sets, the linearity run of the recovery
# case, the injected Monte Carlo of each case at its kept rows, and the fit of each library with
# its bootstrap
proc extraction::study {corner sensitivity} {
    set cases [setting cases]
    set kit_sigmas [kitsigma::sigmas]
    set required [setting ring_types]
    set limits [setting limits]
    set unknowns $::extraction::unknowns
    set kept [dict map {case settings} $cases {plan [kept_rows $case]}]

    # Measure each row's paired error on the Eq. (6) Monte Carlo, which sets its floor
    set union [dict create]
    dict for {case rows} $kept {
        dict for {library types} $rows {
            dict for {type supplies} $types {
                set known [expr {[dict exists $union $library $type] ? [dict get $union $library $type] : {}}]
                dict set union $library $type [concat $known $supplies]
            }
        }
    }
    set union [plan $union]
    set reference [montecarlo::study $corner $sensitivity $union [montecarlo::setting model] [montecarlo::setting samples]]

    set outcome [dict create corner $corner reference $reference kept $kept]
    dict for {case settings} $cases {
        if {[dict exists $settings source] && [dict get $settings source] eq "kit"} {
            set outcome [kit_case $corner $case $settings $sensitivity $reference $kit_sigmas $outcome]
            continue
        }
        set model [variation::model [dict get $settings model]]
        set truths [truths $model]
        set rows [dict get $kept $case]

        # Fit synthetic sets of each library before any Monte Carlo of the case
        set budget [setting budget]
        foreach library [dict keys $rows] {
            set synthetic [synthetic_plan $corner $library [dict get $rows $library] $sensitivity $reference $model $kit_sigmas]
            dict for {type entry} [dict get $synthetic $library] {
                dict for {vdd row} [dict get $entry rows] {
                    dict set outcome floors $case $library $type $vdd [dict get $row floor]
                }
            }
            puts "extraction: budget of the $case case, $library, [dict get $budget sets] synthetic sets"
            flush stdout
            dict set outcome budget $case $library [budget $synthetic $truths $unknowns $required \
                [dict get $budget sets] [dict get $budget samples] [dict get $budget seed] [dict get $limits recovery] uniform $kit_sigmas]
        }

        # Check the linearity of the case at its spreads on a short run
        if {[dict exists $settings linearity_samples]} {
            dict set outcome linearity $case [montecarlo::study $corner $sensitivity $rows [dict get $settings model] [dict get $settings linearity_samples]]
        }

        # Run the injected Monte Carlo of the case and fit each library
        set study [montecarlo::study $corner $sensitivity $rows [dict get $settings model] [montecarlo::setting samples]]
        dict set outcome montecarlo $case $study
        set path [lucidring::path build extraction $case.tcl]
        file mkdir [file dirname $path]
        write_frequencies $path [dict map {library types} [dict get $study points] {
            dict map {type sweep} $types {dict map {vdd point} $sweep {dict get $point frequencies}}
        }]
        set measured [read_frequencies $path]
        dict for {library types} $rows {
            set fit_rows {}
            dict for {type supplies} $types {
                set frequencies [dict create]
                set floors [dict create]
                foreach vdd $supplies {
                    if {![dict exists $measured $library $type $vdd]} {
                        error "extraction: [build::relative $path] has no samples of $library $type at $vdd V"
                    }
                    dict set frequencies $vdd [dict get $measured $library $type $vdd]
                    dict set floors $vdd [dict get $outcome floors $case $library $type $vdd]
                }
                lappend fit_rows {*}[ring_rows $library $type [dict get $sensitivity points $library $type] $frequencies $floors uniform $kit_sigmas]
            }
            set result [fit $fit_rows $unknowns $required]
            dict set outcome fits $case $library $result
            dict set outcome judged $case $library [judge $result $truths [dict get $limits recovery]]
            set settings_bootstrap [setting bootstrap]
            dict set outcome bootstrap $case $library [bootstrap $fit_rows $unknowns $required \
                [dict get $settings_bootstrap resamples] [dict get $settings_bootstrap seed]]
        }
    }
    return $outcome
}

# Write the per-sample frequencies of a case's Monte Carlo, by library, type and supply, to a file
# of the build
proc extraction::write_frequencies {path frequencies} {
    set lines [list "# Per-sample frequencies in Hz by library, ring type and supply" "set frequencies \{"]
    dict for {library types} $frequencies {
        dict for {type sweep} $types {
            dict for {vdd values} $sweep {
                lappend lines "    [list [list $library $type $vdd [lmap value $values {format %.10g $value}]]]"
            }
        }
    }
    lappend lines "\}"
    lucidring::write_report $path $lines
    return $path
}

# Read the per-sample frequencies of a file that write_frequencies wrote, failing on a missing
# file, a garbled entry or a supply whose sample count differs from the others
proc extraction::read_frequencies {path} {
    if {![file readable $path]} {
        error "extraction: no Monte Carlo result file [build::relative $path]"
    }
    if {[catch {lucidring::read_variables $path} file]} {
        error "extraction: [build::relative $path] can't be read: $file"
    }
    if {![dict exists $file frequencies]} {
        error "extraction: [build::relative $path] gives no frequencies"
    }
    set frequencies [dict create]
    set count ""
    foreach entry [dict get $file frequencies] {
        if {[llength $entry] != 4} {
            error "extraction: [build::relative $path] has the entry '[string range $entry 0 60]', not a library, ring type, supply and samples"
        }
        lassign $entry library type vdd values
        foreach value [concat [list $vdd] $values] {
            if {[catch {table::check_number $value}]} {
                error "extraction: [build::relative $path] gives '$value' in the $library $type entry at $vdd V, not a number"
            }
        }
        if {$count eq ""} {
            set count [llength $values]
        }
        if {[llength $values] < 3} {
            error "extraction: [build::relative $path] gives [llength $values] samples for $library $type at $vdd V, fewer than three"
        }
        if {[llength $values] != $count} {
            error "extraction: [build::relative $path] gives [llength $values] samples for $library $type at $vdd V where the first entry gives $count"
        }
        dict set frequencies $library $type $vdd $values
    }
    if {![dict size $frequencies]} {
        error "extraction: [build::relative $path] holds no samples"
    }
    return $frequencies
}

# Run the kit-mismatch case: the budget of the two-unknown fit under the kit rule, the kit's own
# Monte Carlo, and the fits of k_N, k_P and sigma L and of k_N and k_P alone with their bootstrap,
# and which k the committed LVF may use. Return the outcome with the case added.
proc extraction::kit_case {corner case settings sensitivity reference kit_sigmas outcome} {
    set model [variation::model [dict get $settings model]]
    set required [setting ring_types]
    set limits [setting limits]
    set rows [dict get $outcome kept $case]
    set truths {n 1.0 p 1.0}

    # Fit synthetic sets of the two-unknown model before the Monte Carlo
    set budget [setting budget]
    foreach library [dict keys $rows] {
        set synthetic [synthetic_plan $corner $library [dict get $rows $library] $sensitivity $reference $model $kit_sigmas]
        dict for {type entry} [dict get $synthetic $library] {
            dict for {vdd row} [dict get $entry rows] {
                dict set outcome floors $case $library $type $vdd [dict get $row floor]
            }
        }
        puts "extraction: budget of the $case case, $library, [dict get $budget sets] synthetic sets"
        flush stdout
        dict set outcome budget $case $library [budget $synthetic $truths {n p} $required \
            [dict get $budget sets] [dict get $budget samples] [dict get $budget seed] [dict get $limits recovery] kit_shaped $kit_sigmas]
    }

    # Run the kit's own mismatch and read its frequencies back from the build
    set path [lucidring::path build extraction $case.tcl]
    file mkdir [file dirname $path]
    write_frequencies $path [methods::kit_montecarlo $corner [dict keys $rows] $sensitivity [montecarlo::setting samples]]
    set measured [read_frequencies $path]

    # Fit each library with and without sigma L
    set resamples [dict get [setting bootstrap] resamples]
    set seed [dict get [setting bootstrap] seed]
    dict for {library types} $rows {
        set fit_rows {}
        dict for {type supplies} $types {
            set frequencies [dict create]
            foreach vdd $supplies {
                if {![dict exists $measured $library $type $vdd]} {
                    error "extraction: [build::relative $path] has no samples of $library $type at $vdd V"
                }
                dict set frequencies $vdd [dict get $measured $library $type $vdd]
            }
            lappend fit_rows {*}[ring_rows $library $type [dict get $sensitivity points $library $type] $frequencies \
                [dict get $outcome floors $case $library $type] kit_shaped $kit_sigmas]
        }
        foreach {fit unknowns} {three {n p l} two {n p}} {
            set result [fit $fit_rows $unknowns $required]
            dict set outcome kit $library $fit result $result
            dict set outcome kit $library $fit bootstrap [bootstrap $fit_rows $unknowns $required $resamples $seed]
        }
        set verdicts [methods::usable [dict get $outcome kit $library two result] [dict get $outcome kit $library two bootstrap] \
            [dict get $limits recovery]]
        dict set outcome kit $library verdicts $verdicts
        dict set outcome kit $library model [methods::lvf_model $verdicts]
    }
    return $outcome
}

# Return the pending key of a recovered sigma, a budget or a kept row that misses
proc extraction::miss_key {kind args} {
    return "miss:extraction/[join [concat $kind $args] /]"
}

# Format a percentage with its sign, or pass a word through
proc extraction::signed {value} {
    if {[string is double -strict $value]} {
        return [format %+.2f $value]
    }
    return $value
}

# Format a sigma of an unknown in its unit: mV for a threshold, nm for a length
proc extraction::sigma_text {unknown value} {
    if {$unknown eq "l"} {
        return [format %.3f [expr {1e9 * $value}]]
    }
    return [format %.3f [expr {1e3 * $value}]]
}

# Write the Markdown report of the recovery
proc extraction::report {path outcome command run} {
    variable titles
    set limits [setting limits]
    set cases [setting cases]
    set budget [setting budget]
    set bootstrap [setting bootstrap]
    set unknowns $::extraction::unknowns
    set lines [list "# Extraction of sigma VthN, sigma VthP and sigma L" "" \
        "Each kept ring and supply gives one row: y = sigma_F^2 / F0^2 of the injected Monte Carlo, against the columns (the sum over nMOS of S_Vth^2 / m, the sum over pMOS of S_Vth^2 / m, the sum over all devices of S_L^2 / m) / F0^2 of the sensitivity report, where stage 1 of INV-STD stands for each of its seven stages. All supplies of a ring share its draws, so the rows are fitted by generalised least squares whose row covariance is the sample covariance of the per-sample squared deviations, over the sample count, plus (f y)^2 on the diagonal. The floor f of a row is [format %g [expr {100 * [setting floor]}]]% of its variance, or twice its model error where that is more. The model error is the largest of its paired error on the Eq. (6) Monte Carlo of config/montecarlo.tcl, the [format %g [expr {100 * [setting sensitivity_error]}]]% sensitivity tolerance, and, at the ends of the sweep where the step and time-step checks run, the change of each checked sensitivity weighted by the device's share of the row's variance under the case's model. The fit is solved with math::linearalgebra. A negative variance is written as unresolved with its value. The rows were chosen before any Monte Carlo by the linearisation rule of the extraction rows report, and stand in config/extraction_rows.tcl." "" \
        "| Case | Variation model | sigma_VthN (mV) | sigma_VthP (mV) | sigma L (nm) |" "|---|---|---|---|---|"]
    dict for {case settings} $cases {
        if {[dict exists $settings source] && [dict get $settings source] eq "kit"} {
            lappend lines "| $case | [dict get $settings model] | the kit's own | the kit's own | 0 |"
            continue
        }
        set truths [truths [variation::model [dict get $settings model]]]
        lappend lines [format "| %s | %s | %s | %s | %s |" $case [dict get $settings model] \
            {*}[lmap unknown $unknowns {sigma_text $unknown [dict get $truths $unknown]}]]
    }

    # Rows
    lappend lines "" "## Rows" "" \
        "The paired error is the sigma of the linear model F0 + sum S_i Δ_i on the same draws against the Monte Carlo sigma. A kept row whose paired error passes [dict get $limits linear]% in the case's linearity run or in its Monte Carlo is a listed miss." "" \
        "| Library | Ring | Supply (V) | Case | Paired error, Eq. (6) model (%) | Floor (%) | Paired error, linearity run (%) | Paired error, case (%) | Within |" \
        "|---|---|---|---|---|---|---|---|---|"
    set reference [dict get $outcome reference]
    dict for {case rows} [dict get $outcome kept] {
        if {![dict exists $outcome montecarlo $case]} continue
        dict for {library types} $rows {
            dict for {type supplies} $types {
                foreach vdd $supplies {
                    set paired [dict get $reference points $library $type $vdd paired_percent]
                    set linearity ""
                    if {[dict exists $outcome linearity $case]} {
                        set linearity [format %+.2f [dict get $outcome linearity $case points $library $type $vdd paired_percent]]
                    }
                    set case_paired [dict get $outcome montecarlo $case points $library $type $vdd paired_percent]
                    set within [expr {abs($case_paired) <= [dict get $limits linear]}]
                    if {$linearity ne "" && abs($linearity) > [dict get $limits linear]} {
                        set within 0
                    }
                    lappend lines [format "| %s | %s | %.2f | %s | %+.2f | %.1f | %s | %+.2f | %s |" $library \
                        [sensitivity::ring_title $type] $vdd $case $paired [expr {100 * [dict get $outcome floors $case $library $type $vdd]}] \
                        $linearity $case_paired [expr {$within ? "yes" : "no"}]]
                }
            }
        }
    }

    # Budget
    lappend lines "" "## Budget" "" \
        "Before any Monte Carlo of a case, [dict get $budget sets] synthetic sets of [dict get $budget samples] samples were drawn through the linear model of the committed sensitivities at the kept rows, with the draws of a ring shared by its supplies, under the seed [dict get $budget seed] plus a step for each set. Each row's deviations were scaled by a draw of its model error (above) and every sensitivity by a draw of the sensitivity tolerance, and each set was fitted by the estimator above. The miss chance is the share of sets whose sigma lies more than [dict get $limits recovery]% from the truth or is unresolved. The recovery case must keep it within [dict get $limits miss_chance]% for each sigma." "" \
        "| Library | Case | Sigma | Bias (%) | Spread (%) | Miss chance (%) | Within |" "|---|---|---|---|---|---|---|"
    dict for {case libraries} [dict get $outcome budget] {
        dict for {library summary} $libraries {
            foreach unknown [dict keys $summary] {
                set entry [dict get $summary $unknown]
                set bias n/a
                set spread n/a
                if {[dict exists $entry bias]} {
                    set bias [format %+.2f [dict get $entry bias]]
                    set spread [format %.2f [dict get $entry spread]]
                }
                set within [expr {$case ne "recovery" ? "reported" : ([dict get $entry miss_percent] <= [dict get $limits miss_chance] ? "yes" : "no")}]
                set title [expr {[dict exists $outcome kit] && $case ni [dict keys [dict get $outcome fits]] ? [dict get $::methods::names $unknown] : [dict get $titles $unknown]}]
                lappend lines [format "| %s | %s | %s | %s | %s | %.1f | %s |" $library $case $title \
                    $bias $spread [dict get $entry miss_percent] $within]
            }
        }
    }

    # Recovered sigmas
    lappend lines "" "## Recovered sigmas" "" \
        "The standard error comes from the row covariance. The bootstrap refits [dict get $bootstrap resamples] resamples of the samples, drawn with replacement under the seed [dict get $bootstrap seed] and shared by every row, and gives the spread of the recovered sigma and its 2.5% and 97.5% points. The recovery case must recover each sigma within [dict get $limits recovery]% of the injected one, the specification's bound; the kit-like case is reported." "" \
        "| Library | Case | Sigma | Injected | Recovered | Standard error | Bootstrap spread | Bootstrap interval | Error (%) | Within |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    dict for {case libraries} [dict get $outcome fits] {
        set truths [truths [variation::model [dict get $cases $case model]]]
        dict for {library result} $libraries {
            foreach unknown $unknowns {
                set entry [dict get $result $unknown]
                set spread [dict get $outcome bootstrap $case $library $unknown]
                set unit [expr {$unknown eq "l" ? "nm" : "mV"}]
                if {[dict get $entry resolved]} {
                    set recovered "[sigma_text $unknown [dict get $entry sigma]] $unit"
                    set error_text "[sigma_text $unknown [dict get $entry sigma_error]] $unit"
                } else {
                    set recovered [format "unresolved (variance %.4g)" [dict get $entry variance]]
                    set error_text [format "variance %.4g" [dict get $entry variance_error]]
                }
                set bootstrap_spread [expr {[dict exists $spread spread] ? "[sigma_text $unknown [dict get $spread spread]] $unit" : "n/a"}]
                set interval [expr {[dict exists $spread low] ? "[sigma_text $unknown [dict get $spread low]] to [sigma_text $unknown [dict get $spread high]] $unit" : "n/a"}]
                if {[dict get $spread unresolved]} {
                    append interval ", [dict get $spread unresolved] unresolved"
                }
                set judged [dict get $outcome judged $case $library $unknown]
                set error [dict get $judged error_percent]
                set within [expr {$case ne "recovery" ? "reported" : ([dict get $judged passed] ? "yes" : "no")}]
                lappend lines [format "| %s | %s | %s | %s %s | %s | %s | %s | %s | %s | %s |" $library $case [dict get $titles $unknown] \
                    [sigma_text $unknown [dict get $truths $unknown]] $unit $recovered $error_text $bootstrap_spread $interval \
                    [signed $error] $within]
            }
        }
    }
    if {[dict exists $outcome kit]} {
        lappend lines {*}[kit_lines $outcome]
    }
    lappend lines "" "This report was made by `$command` in run $run."
    return [stage::write_report extraction $path $lines]
}

# Return the report lines of the kit-mismatch case
proc extraction::kit_lines {outcome} {
    set limit [dict get [setting limits] recovery]
    set settings [dict get [setting kit_montecarlo]]
    set lines [list "" "## Kit mismatch" "" \
        "Each sample is one deck that holds the three extraction rings on the extracted netlists, with the kit's own mismatch switched on (MC_MM_SWITCH=1) under `.option seed` set to [dict get $settings seed] plus the sample number, so every finger draws its own deviates once and every ring and supply of the sample shares them. Each ring runs at each supply of its allowed sweep from its logic state, with the other rings unpowered, and its period is measured over [dict get $settings measured_periods] periods after the start-up in a window of [dict get $settings window_periods] nominal periods. A sample whose ring stops fails the deck. The per-sample frequencies stay in the build. The truth is the kit rule, the kit-shaped rule with k_N = k_P = 1 and no sigma L. Each library is fitted twice by the estimator above with the kit-shaped columns at the rows that the linearisation rule keeps under the kit rule: for k_N, k_P and sigma L, and for k_N and k_P with sigma L fixed at 0, which is the committed LVF model. A k is usable for LVF only where it is resolved, within $limit% of 1, and its bootstrap interval lies inside ±$limit%; otherwise LVF uses the kit rule and the k stands in signoff/pending." "" \
        "| Library | Fit | Factor | Recovered | Standard error | Bootstrap spread | Bootstrap interval | Error (%) | Usable |" \
        "|---|---|---|---|---|---|---|---|---|"]
    dict for {library entry} [dict get $outcome kit] {
        foreach fit {three two} title {{k_N, k_P and sigma L} {k_N and k_P}} {
            set result [dict get $entry $fit result]
            set spread [dict get $entry $fit bootstrap]
            foreach unknown [dict keys $result] {
                set value [dict get $result $unknown]
                set name [expr {$unknown eq "l" ? "sigma L" : [dict get $::methods::names $unknown]}]
                set scale [expr {$unknown eq "l" ? 1e9 : 1.0}]
                set unit [expr {$unknown eq "l" ? " nm" : ""}]
                if {[dict get $value resolved]} {
                    set recovered [format "%.4f%s" [expr {$scale * [dict get $value sigma]}] $unit]
                    set error_text [format "%.4f%s" [expr {$scale * [dict get $value sigma_error]}] $unit]
                } else {
                    set recovered [format "unresolved (square %.4g)" [dict get $value variance]]
                    set error_text [format "square %.4g" [dict get $value variance_error]]
                }
                set boot [dict get $spread $unknown]
                set boot_spread [expr {[dict exists $boot spread] ? [format "%.4f%s" [expr {$scale * [dict get $boot spread]}] $unit] : "n/a"}]
                set interval [expr {[dict exists $boot low] ? [format "%.4f to %.4f%s" [expr {$scale * [dict get $boot low]}] [expr {$scale * [dict get $boot high]}] $unit] : "n/a"}]
                if {[dict get $boot unresolved]} {
                    append interval ", [dict get $boot unresolved] unresolved"
                }
                set error n/a
                if {$unknown ne "l" && [dict get $value resolved]} {
                    set error [format %+.2f [expr {100.0 * ([dict get $value sigma] - 1.0)}]]
                } elseif {$unknown ne "l"} {
                    set error unresolved
                }
                set usable reported
                if {$fit eq "two"} {
                    set usable [expr {[dict get $entry verdicts $unknown usable] ? "yes" : "no"}]
                }
                lappend lines "| $library | $title | $name | $recovered | $error_text | $boot_spread | $interval | $error | $usable |"
            }
        }
    }
    lappend lines ""
    dict for {library entry} [dict get $outcome kit] {
        lappend lines "The committed LVF of $library would use [dict get $entry model reason]."
    }
    return $lines
}

# Write the Markdown report of the rows that the linearisation rule keeps
proc extraction::rows_report {path points chosen cases command run} {
    set limit [dict get [setting limits] linear]
    set lines [list "# Extraction rows" "" \
        "Every device of the three extraction rings was run at ±[format %g [expr {1e3 * [sensitivity::step vth]}]] mV and ±[format %g [expr {1e9 * [sensitivity::step l]}]] nm and at twice those steps, at every supply of the allowed sweep, with the sensitivity study's decks, from its first runs. The runs at both steps give the second derivative of F in each parameter of each device, ((F(+2h) + F(-2h)) - (F(+h) + F(-h))) / 3h^2, and the third, from the change of the central difference with the step. At a case's spreads they add sum of (S F''' + F''^2 / 2) sigma^4 to the variance of F, and a ring and supply whose sigma that moves by more than $limit% is left out of the case's rows. Mixed derivatives of two devices are not measured. The rule reads no Monte Carlo, so the rows do not depend on a seed. The kept rows are written to config/extraction_rows.tcl." "" \
        "| Library | Ring | Supply (V) | Case | Predicted linearisation error (%) | Kept |" "|---|---|---|---|---|---|"]
    dict for {case libraries} [dict get $chosen predicted] {
        dict for {library types} $libraries {
            dict for {type sweep} $types {
                dict for {vdd error} $sweep {
                    lappend lines [format "| %s | %s | %.2f | %s | %+.2f | %s |" $library [sensitivity::ring_title $type] $vdd $case $error \
                        [expr {$vdd in [dict get $chosen kept $case $library $type] ? "yes" : "no"}]]
                }
            }
        }
    }
    lappend lines "" "This report was made by `$command` in run $run."
    return [stage::write_report extraction-rows $path $lines]
}
