# Monte Carlo of the extraction rings

namespace eval montecarlo {
    # State of the deviate generator
    variable state 0

    # Sigma units of the histogram bin edges, from the mean
    variable edges {-4 -3 -2 -1.5 -1 -0.5 0 0.5 1 1.5 2 3 4}
}

# Return one setting of config/montecarlo.tcl
proc montecarlo::setting {name} {
    return [lucidring::config montecarlo $name]
}

# Judge a saved-state period against the same sample's long-window period: the error in percent
# of the period, and whether it stays below a share of the Monte Carlo sigma in percent
proc montecarlo::window_error {long saved sigma_percent share} {
    foreach value [list $long $saved $sigma_percent $share] {
        table::check_number $value
    }
    if {$long <= 0 || $sigma_percent <= 0} {
        error "montecarlo: a window check needs a positive period and sigma, not $long s and $sigma_percent%"
    }
    set percent [expr {100.0 * ($saved - $long) / $long}]
    return [dict create error_percent $percent passed [expr {abs($percent) < $share * $sigma_percent}]]
}

# Return the base seed of config/seeds.tcl
proc montecarlo::base_seed {} {
    set settings [lucidring::config seeds montecarlo]
    if {![dict exists $settings seed] || ![string is integer -strict [dict get $settings seed]] || [dict get $settings seed] < 1} {
        error "montecarlo: config/seeds.tcl gives no positive integer montecarlo seed"
    }
    return [dict get $settings seed]
}

# Seed the generator. SplitMix64 is used instead of Tcl's rand, whose first draws
# after seeds one apart lie almost together.
proc montecarlo::seed {value} {
    variable state
    if {![string is wideinteger -strict $value]} {
        error "montecarlo: the seed must be an integer, not '$value'"
    }
    set state [expr {$value & 0xFFFFFFFFFFFFFFFF}]
}

# Return the next 64-bit output of SplitMix64
proc montecarlo::next {} {
    variable state
    set mask 0xFFFFFFFFFFFFFFFF
    set state [expr {($state + 0x9E3779B97F4A7C15) & $mask}]
    set z $state
    set z [expr {(($z ^ ($z >> 30)) * 0xBF58476D1CE4E5B9) & $mask}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $mask}]
    return [expr {$z ^ ($z >> 31)}]
}

# Return a uniform deviate in (0, 1)
proc montecarlo::uniform {} {
    return [expr {(([next] >> 11) + 0.5) / 9007199254740992.0}]
}

# Draw one standard normal deviate by the Box-Muller method
proc montecarlo::normal {} {
    return [expr {sqrt(-2.0 * log([uniform])) * cos(2.0 * acos(-1.0) * [uniform])}]
}

# Draw the deviations of one sample: a delvto in volts and an xl in metres for every device,
# in sorted order of ring type and device key, from the base seed plus the sample number
proc montecarlo::draws {base sample rings} {
    seed [expr {$base + $sample}]
    set draws [dict create]
    foreach type [lsort [dict keys $rings]] {
        foreach device [lsort -command {apply {{a b} {string compare [dict get $a key] [dict get $b key]}}} [dict get $rings $type]] {
            dict set draws $type [dict get $device key] [dict create \
                vth [expr {[normal] * [dict get $device sigma_vth]}] l [expr {[normal] * [dict get $device sigma_l]}]]
        }
    }
    return $draws
}

# Build the run of one sample: every device of the ring at its own values plus its deviations
proc montecarlo::run {sample devices draws} {
    set lines {}
    set number 0
    foreach device $devices {
        incr number
        set draw [dict get $draws [dict get $device key]]
        lappend lines [ring::delvto_line [dict get $device path] own_vth_$number [dict get $draw vth]] \
            [sensitivity::xl_line [dict get $device card] own_xl_$number [dict get $draw l]]
    }
    return [dict create label "sample $sample" set $lines restore {} sample $sample]
}

# Return every device of a ring type with its model bin and its sigmas under a model
proc montecarlo::devices {library corner type bins model kit_sigmas} {
    set cells [ring::stage_cells [ring::options [list -ring $type]]]
    set context [ring::context $library $corner $cells]
    set stages {}
    for {set stage 1} {$stage <= [llength $cells]} {incr stage} {
        lappend stages $stage
    }
    return [lmap device [sensitivity::devices $context $stages $bins] {
        set sigmas [variation::sigmas $model $device $kit_sigmas]
        dict merge $device [dict create sigma_vth [dict get $sigmas vth] sigma_l [dict get $sigmas l]]
    }]
}

# Build one library's jobs: one batched job for each ring type and supply, holding a run at
# the own values and then every sample. The plan gives each ring type its supplies and the
# expected period at each.
proc montecarlo::jobs {library corner plan model kit_sigmas samples} {
    set cells {}
    dict for {type supplies} $plan {
        lappend cells {*}[ring::stage_cells [ring::options [list -ring $type]]]
    }
    set bins [sensitivity::bins $library $corner $cells]
    set rings [dict create]
    dict for {type supplies} $plan {
        dict set rings $type [devices $library $corner $type $bins $model $kit_sigmas]
    }

    # Draw every sample once, so that all rings and supplies of a sample share its draws
    set base [base_seed]
    set draws {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        lappend draws [draws $base $sample $rings]
    }

    # Lead each deck with a run at the own values, whose state every sample starts from
    set jobs {}
    dict for {type supplies} $plan {
        set devices [dict get $rings $type]
        set runs [list [dict create label nominal set {} restore {}]]
        set sample 0
        foreach draw $draws {
            lappend runs [run [incr sample] $devices [dict get $draw $type]]
        }
        dict for {vdd period} $supplies {
            set job [ring::batch_job $library $corner $vdd $period $runs -ring $type \
                -own [sensitivity::own_values $devices] -tag "mc-[dict get $model name]-$samples" -saved [setting window]]
            dict set job montecarlo [dict create library $library type $type vdd $vdd devices $devices \
                draws [lmap draw $draws {dict get $draw $type}]]
            lappend jobs $job
        }
    }
    return $jobs
}

# Return the sample variance of a list of numbers
proc montecarlo::variance {values} {
    if {[llength $values] < 2} {
        error "montecarlo: a variance needs at least two values, not [llength $values]"
    }
    foreach value $values {
        sensitivity::check_number $value
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {$sum / ([llength $values] - 1)}]
}

# Return the mean of a list of numbers
proc montecarlo::mean {values} {
    if {![llength $values]} {
        error "montecarlo: the mean of no values"
    }
    foreach value $values {
        sensitivity::check_number $value
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Evaluate the linear model F0 + sum of S_i times the deviations on each sample's draws. A device
# that the sensitivities lack takes those of its namesake in stage 1, where all stages are equal.
proc montecarlo::linear {f0 sensitivities devices draws stands_for} {
    set slopes [dict create]
    foreach device $sensitivities {
        dict set slopes [dict get $device key] [list [dict get $device s_vth] [dict get $device s_l]]
    }
    set values {}
    foreach draw $draws {
        set value $f0
        foreach device $devices {
            set key [dict get $device key]
            if {![dict exists $slopes $key]} {
                set namesake stage1.[dict get $device name]
                if {$stands_for <= 1 || ![dict exists $slopes $namesake]} {
                    error "montecarlo: no sensitivity of device $key"
                }
                set key $namesake
            }
            lassign [dict get $slopes $key] s_vth s_l
            set deviation [dict get $draw [dict get $device key]]
            set value [expr {$value + $s_vth * [dict get $deviation vth] + $s_l * [dict get $deviation l]}]
        }
        lappend values $value
    }
    return $values
}

# Return the two-sided chi-square probability of a variance ratio at least as far from 1,
# for a sample variance of count values
proc montecarlo::probability {ratio count} {
    package require math::statistics
    sensitivity::check_number $ratio
    if {![string is integer -strict $count] || $count < 2} {
        error "montecarlo: a probability needs at least two samples, not '$count'"
    }
    if {$ratio <= 0} {
        error "montecarlo: the variance ratio $ratio must be positive"
    }
    set degrees [expr {$count - 1}]
    set below [::math::statistics::cdf-chisquare $degrees [expr {$degrees * $ratio}]]
    return [expr {min(1.0, 2.0 * min($below, 1.0 - $below))}]
}

# Compare the Monte Carlo frequencies of one ring and supply with Eq. (6) and with the linear model
proc montecarlo::figures {f0 frequencies linear predicted} {
    set limits [setting limits]
    set count [llength $frequencies]
    set variance [variance $frequencies]
    set figures [dict create count $count f0 $f0 mean [mean $frequencies] variance $variance \
        sigma [expr {sqrt($variance)}] predicted $predicted]
    set eq6 [eq6::compare $predicted $variance [dict get $limits eq6]]
    dict set figures eq6 $eq6
    if {[dict exists $eq6 error_percent]} {
        dict set figures probability [probability [expr {$variance / $predicted}] $count]
    }
    set paired [expr {100.0 * (sqrt([variance $linear] / $variance) - 1.0)}]
    dict set figures paired_percent $paired
    dict set figures linear [expr {abs($paired) <= [dict get $limits paired]}]
    return $figures
}


# Run the injected Monte Carlo of every library and ring type at the planned supplies and compare it
proc montecarlo::study {corner sensitivity plan model_name samples} {
    set model [variation::model $model_name]
    set kit_sigmas [kitsigma::sigmas]
    set jobs {}
    foreach library [dict keys $plan] {
        set library_plan [dict create]
        dict for {type supplies} [dict get $plan $library] {
            foreach vdd $supplies {
                if {![dict exists $sensitivity points $library $type $vdd]} {
                    error "montecarlo: the sensitivity study has no $library $type point at $vdd V"
                }
                dict set library_plan $type $vdd [expr {1.0 / [dict get $sensitivity points $library $type $vdd f0]}]
            }
        }
        lappend jobs {*}[jobs $library $corner $library_plan $model $kit_sigmas $samples]
    }
    set results [ring::run_batches $jobs]

    # Compare each ring and supply
    set points [dict create]
    foreach job $jobs {
        set entry [dict get $job montecarlo]
        dict with entry {}
        set runs [ring::batch_results $job [dict get $results [dict get $job name]]]
        set frequencies [lmap run [lrange $runs 1 end] {dict get $run frequency}]
        set point [dict get $sensitivity points $library $type $vdd]
        set stands_for [eq6::stands_for $type]
        set predicted [eq6::variance [eq6::devices [dict get $point devices] $model $kit_sigmas $stands_for]]
        set linear [linear [dict get $point f0] [dict get $point devices] $devices $draws $stands_for]
        dict set points $library $type $vdd [dict merge [figures [dict get $point f0] $frequencies $linear $predicted] \
            [dict create frequencies $frequencies]]
    }
    return [dict create corner $corner model $model_name samples $samples points $points]
}

# Return the gated comparisons of config/comparisons.tcl as library, ring type and supply
proc montecarlo::gated {{variable rings}} {
    set gated [lucidring::config comparisons $variable]
    foreach entry $gated {
        if {[llength $entry] != 3 || ![string is double -strict [lindex $entry 2]]} {
            error "montecarlo: config/comparisons.tcl has the entry '$entry', not a library, ring type and supply"
        }
    }
    return $gated
}

# Fail where a gated comparison is missing or misses the Eq. (6) bound
proc montecarlo::check_gated {study gated} {
    set misses {}
    foreach entry $gated {
        lassign $entry library type vdd
        set vdd [format %.3f $vdd]
        if {![dict exists $study points $library $type $vdd]} {
            lappend misses "$library $type $vdd V has no Monte Carlo"
            continue
        }
        set eq6 [dict get $study points $library $type $vdd eq6]
        if {![dict get $eq6 passed]} {
            lappend misses "$library $type $vdd V: [dict get $eq6 message]"
        }
    }
    if {[llength $misses]} {
        error "montecarlo: gated comparisons fail: [join $misses {; }]"
    }
    return [llength $gated]
}

# Write the text histogram of one ring and library, and its gnuplot data and PNG plot
proc montecarlo::plot {folder library type sweep} {
    variable edges
    file mkdir $folder
    set stem [file join $folder montecarlo_${library}_$type]
    set data [open $stem.dat w]
    set columns {}
    set vdds [lsort -real -decreasing [dict keys $sweep]]
    set rows [lrepeat [expr {[llength $edges] - 1}] {}]
    foreach vdd $vdds {
        set point [dict get $sweep $vdd]
        set mean [dict get $point mean]
        set sigma [dict get $point sigma]
        set counted [table::histogram [lmap value [dict get $point frequencies] {expr {($value - $mean) / $sigma}}] $edges]
        lappend columns [dict create vdd $vdd counted $counted]
        puts $data "# [format %.2f $vdd] V: bin centre in sigma, share of samples per sigma"
        foreach count [dict get $counted counts] low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
            puts $data [format "%.3f %.5f" [expr {($low + $high) / 2.0}] [expr {$count / double([dict get $point count]) / ($high - $low)}]]
        }
        puts $data "\n"
    }
    close $data

    # Draw every supply as one line
    set script [open $stem.gp w]
    puts $script "set terminal pngcairo size 800,500\nset output '$stem.png'"
    puts $script "set title '$library [sensitivity::ring_title $type] ring, injected Monte Carlo'"
    puts $script "set xlabel '(F - mean) / sigma'\nset ylabel 'share of samples per sigma'\nset key outside right"
    set plots [lmap vdd $vdds index [table::sequence [llength $vdds]] {format "'%s.dat' index %d with linespoints title '%.2f V'" $stem $index $vdd}]
    puts $script "plot [join $plots {, }]"
    close $script
    if {[catch {exec gnuplot $stem.gp 2>@1} message]} {
        error "montecarlo: gnuplot failed on $stem.gp: $message"
    }
    if {![file exists $stem.png] || [file size $stem.png] == 0} {
        error "montecarlo: gnuplot wrote no plot $stem.png"
    }
    return [dict create png $stem.png columns $columns]
}

# Write the Markdown report of the Monte Carlo and its comparisons
proc montecarlo::report {path study plots_folder command run} {
    variable edges
    set limits [setting limits]
    set gated [lmap entry [gated] {list [lindex $entry 0] [lindex $entry 1] [format %.3f [lindex $entry 2]]}]
    set model [variation::model [dict get $study model]]
    set lines [list "# Monte Carlo and Eq. (6)" "" \
        "Each sample draws a Gaussian `delvto` and `xl` deviation for every device of the three extraction rings in Tcl, under the base seed of config/seeds.tcl plus the sample number, in sorted order of ring type and device. The deviations come from the variation model `[dict get $study model]` ([format "%g mV for an nMOS, %g mV for a pMOS and %g nm for L" [expr {1e3 * [dict get $model sigma_vth n]}] [expr {1e3 * [dict get $model sigma_vth p]}] [expr {1e9 * [dict get $model sigma_l]}]], each over the root of a card's fingers). The samples of one ring at one supply follow a run at the own values, and every ring and supply of a sample shares its draws. [ring::saved_sentence [setting window] "which a test holds on samples 1 to 5 at both ends of each sweep within [format %g [expr {100.0 * [setting window_limit]}]]% of the ring and supply's Monte Carlo sigma, against the same sample's period in the long window"] Each sample sets every device to its own values plus the deviations with `alter` and `altermod`. A sample whose ring stops fails its deck and the study. [dict get $study samples] samples were run at [dict get $study corner]." "" \
        "| Figure | Definition | Bound |" "|---|---|---|" \
        "| Eq. (6) error | Eq. (6) sigma, from the sensitivity report, against the Monte Carlo sigma | [dict get $limits eq6]% on the gated comparisons of config/comparisons.tcl |" \
        "| paired error | sigma of the linear model F0 + sum of S_i times the deviations on the same draws, against the Monte Carlo sigma | [dict get $limits paired]%; beyond it the ring and supply are outside the linear range |" \
        "| probability | the chi-square probability ([expr {[dict get $study samples] - 1}] degrees of freedom) of a sigma ratio at least as far from 1 | reported |" "" \
        "| Library | Ring | Supply (V) | Gated | F0 (MHz) | Mean (MHz) | Monte Carlo sigma (%) | Eq. (6) sigma (%) | Eq. (6) error (%) | Paired error (%) | Probability |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    set outside {}
    dict for {library types} [dict get $study points] {
        dict for {type sweep} $types {
            foreach vdd [lsort -real -decreasing [dict keys $sweep]] {
                set point [dict get $sweep $vdd]
                set eq6 [dict get $point eq6]
                set is_gated [expr {[list $library $type $vdd] in $gated}]
                if {[dict exists $eq6 error_percent]} {
                    set error [format %+.2f [dict get $eq6 error_percent]]
                    set probability [format %.3f [dict get $point probability]]
                } else {
                    set error [dict get $eq6 message]
                    set probability ""
                }
                set predicted "n/a"
                if {[dict get $point predicted] >= 0} {
                    set predicted [format %.3f [expr {100 * sqrt([dict get $point predicted]) / [dict get $point f0]}]]
                }
                lappend lines [format "| %s | %s | %.2f | %s | %.3f | %.3f | %.3f | %s | %s | %+.2f | %s |" $library \
                    [sensitivity::ring_title $type] $vdd [expr {$is_gated ? "yes" : "no"}] [expr {1e-6 * [dict get $point f0]}] \
                    [expr {1e-6 * [dict get $point mean]}] [expr {100 * [dict get $point sigma] / [dict get $point f0]}] \
                    $predicted $error \
                    [dict get $point paired_percent] $probability]
                if {![dict get $point linear]} {
                    lappend outside [format "%s %s at %.2f V (paired error %+.2f%%)" $library [sensitivity::ring_title $type] $vdd [dict get $point paired_percent]]
                }
            }
        }
    }
    lappend lines "" [expr {[llength $outside] ? "Outside the linear range, and left out of the extraction: [join $outside {, }]." : "Every ring and supply lies within the linear range."}]

    # Tabulate the histograms and draw their plots
    lappend lines "" "## Histograms" "" \
        "Each table counts the samples of one ring by (F - mean) / sigma at every supply, with the counts beyond the outer edges apart. The PNG plots drawn by gnuplot are in `[file tail $plots_folder]/` of the build folder, one for each library and ring."
    dict for {library types} [dict get $study points] {
        dict for {type sweep} $types {
            set plot [plot $plots_folder $library $type $sweep]
            set columns [dict get $plot columns]
            set head "| (F - mean) / sigma |"
            set rule "|---|"
            foreach column $columns {
                append head " [format %.2f [dict get $column vdd]] V |"
                append rule "---|"
            }
            lappend lines "" "### $library [sensitivity::ring_title $type]" "" "Plot: [file tail [dict get $plot png]]" "" $head $rule
            set row "| below [lindex $edges 0] |"
            foreach column $columns {
                append row " [dict get $column counted below] |"
            }
            lappend lines $row
            foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] index [table::sequence [expr {[llength $edges] - 1}]] {
                set row "| $low to $high |"
                foreach column $columns {
                    append row " [lindex [dict get $column counted counts] $index] |"
                }
                lappend lines $row
            }
            set row "| [lindex $edges end] and above |"
            foreach column $columns {
                append row " [dict get $column counted above] |"
            }
            lappend lines $row
        }
    }
    lappend lines "" "This report was made by `$command` in run $run."
    return [stage::write_report montecarlo $path $lines]
}
