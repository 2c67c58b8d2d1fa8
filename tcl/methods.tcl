# Extraction methods and the kit-shaped model

namespace eval methods {
    # Ring types of each method, and whether it reads the whole allowed sweep or one supply
    variable methods {
        paper {types {inv_std npass_i ppass_i} supplies sweep}
        single {types {inv_std npass_i ppass_i} supplies one}
        homogeneous {types {inv_std nand2_2 a21oi_1 mux2_1 xor2_1 buf_8} supplies sweep}
    }

    # Names of the k factors of the kit-shaped rule, by unknown
    variable names {n k_N p k_P}
}

# Return the ring types of a method
proc methods::types {method} {
    variable methods
    if {![dict exists $methods $method]} {
        error "methods: no method '$method'; the methods are [join [dict keys $methods] {, }]"
    }
    return [dict get $methods $method types]
}

# Keep the rows of a method from rows keyed by library, ring type and supply: its ring types, at
# every supply or at the one given, and fail where they are too few for its unknowns
proc methods::rows {method rows unknowns {supply ""}} {
    variable methods
    set types [types $method]
    set one [expr {[dict get $methods $method supplies] eq "one"}]
    if {$one && $supply eq ""} {
        error "methods: the $method method reads one supply, and none was given"
    }
    set kept {}
    foreach row $rows {
        lassign [dict get $row key] library type vdd
        if {$type ni $types} continue
        if {$one && abs($vdd - $supply) > 1e-6} continue
        lappend kept $row
    }
    if {[llength $kept] < [llength $unknowns]} {
        error "methods: the $method method keeps [llength $kept] rows for [llength $unknowns] unknowns, too few to fit"
    }
    return $kept
}

# Judge whether a k factor of a kit-shaped fit may stand in the committed LVF: it must be
# resolved, within the limit in percent of 1, and have both ends of its bootstrap interval
# inside the same band. Return each factor's value, verdict and reason.
proc methods::usable {result bootstrap limit} {
    variable names
    set low [expr {1.0 - $limit / 100.0}]
    set high [expr {1.0 + $limit / 100.0}]
    set verdicts [dict create]
    foreach unknown {n p} {
        set name [dict get $names $unknown]
        if {![dict exists $result $unknown] || ![dict exists $bootstrap $unknown]} {
            error "methods: the fit gives no $name"
        }
        set entry [dict get $result $unknown]
        set spread [dict get $bootstrap $unknown]
        if {![dict get $entry resolved]} {
            dict set verdicts $unknown [dict create usable 0 reason [format "%s is unresolved (k squared %.4g)" $name [dict get $entry variance]]]
            continue
        }
        set k [table::check_number [dict get $entry sigma]]
        dict set verdicts $unknown [dict create usable 1 value $k reason [format "%s = %.4f" $name $k]]
        if {$k < $low || $k > $high} {
            dict set verdicts $unknown [dict create usable 0 value $k \
                reason [format "%s = %.4f lies more than %g%% from 1" $name $k $limit]]
            continue
        }
        if {![dict exists $spread low] || [dict get $spread unresolved]} {
            dict set verdicts $unknown [dict create usable 0 value $k \
                reason [format "%s = %.4f has no bootstrap interval of resolved resamples" $name $k]]
            continue
        }
        set from [table::check_number [dict get $spread low]]
        set to [table::check_number [dict get $spread high]]
        if {$from < $low || $to > $high} {
            dict set verdicts $unknown [dict create usable 0 value $k \
                reason [format "%s = %.4f has a bootstrap interval of %.4f to %.4f, not inside ±%g%%" $name $k $from $to $limit]]
        }
    }
    return $verdicts
}

# Return the rule that the committed LVF must use: the kit-shaped rule with the recovered k_N and
# k_P where both are usable, else the kit rule, with the reason
proc methods::lvf_model {verdicts} {
    set reasons {}
    foreach unknown {n p} {
        if {![dict get $verdicts $unknown usable]} {
            lappend reasons [dict get $verdicts $unknown reason]
        }
    }
    if {[llength $reasons]} {
        return [dict create rule kit k {n 1.0 p 1.0} sigma_l 0.0 reason "the kit rule, because [join $reasons { and }]"]
    }
    return [dict create rule kit_shaped k [dict create n [dict get $verdicts n value] p [dict get $verdicts p value]] \
        sigma_l 0.0 reason "the kit-shaped rule with the recovered k_N and k_P"]
}

# Return a ring's stage lines and logic state with its nodes, instances and supply renamed after
# its type, so that several rings share one deck
proc methods::ring_lines {library corner type vdd} {
    set cells [ring::stage_cells [ring::options [list -ring $type]]]
    set context [ring::context $library $corner $cells]
    lassign [ring::stages $context $vdd] instances state
    set map [list xstage x${type}_stage stage ${type}_stage vpwr vpwr_$type]
    return [list [string map $map $instances] [string map $map $state] [llength $cells]]
}

# Build the kit-mismatch job of one sample: every extraction ring at every supply of its plan,
# with the kit's own mismatch switched on under the base seed plus the sample number. The plan
# gives each ring type its supplies and the expected period at each. A deck whose ring is too
# slow for its window runs once more with every window three times as long.
proc methods::kit_job {library corner plan base sample {mismatch 1}} {
    set settings [ring::settings]
    set kit [setting kit_montecarlo]

    # Draw every ring once, each on its own supply
    set cells {}
    set supplies {}
    set stages {}
    set initial {}
    set counts [dict create]
    dict for {type sweep} $plan {
        lappend cells {*}[ring::stage_cells [ring::options [list -ring $type]]]
        set top [lindex [dict keys $sweep] 0]
        lassign [ring_lines $library $corner $type $top] lines state count
        dict set counts $type $count
        lappend supplies "v$type vpwr_$type 0 $top"
        lappend stages "* $type" $lines
        lappend initial ".ic $state"
    }
    set context [ring::context $library $corner $cells]
    set seed [expr {$base + $sample}]
    set values [dict create title "Extraction rings with the kit's mismatch, [dict get [kit::table] $library prefix] extracted netlists, $corner, sample $sample" \
        models [expr {$mismatch ? [kitsigma::models] : [deck::models $corner]}] seed $seed subckt [dict get $context subckt] \
        supplies [join $supplies \n] stages [join $stages \n] initial [join $initial \n] \
        tolerances [ring::tolerance_line [dict get $settings tolerances]] \
        plan $plan counts $counts scale 1 window_periods [dict get $kit window_periods] measured [dict get $kit measured_periods] \
        first [expr {2 * [dict get $settings startup_periods] + 1}] fraction [dict get $settings steps_per_period]]
    set values [kit_runs $values]
    set expect {}
    dict for {type sweep} $plan {
        for {set index 1} {$index <= [dict size $sweep]} {incr index} {
            lappend expect reached_${type}_$index period_${type}_$index swing_${type}_$index
        }
    }
    return [dict create name "$library/$corner/kit-montecarlo/sample$sample" template kit_rings values $values \
        expect $expect retry [dict create var scale factor 3 count 1 refill methods::kit_runs] \
        plan $plan library $library sample $sample seed $seed]
}

# Write the control lines of a kit-mismatch deck: each ring at each supply with the others
# unpowered, in a window of the given nominal periods times the scale
proc methods::kit_runs {values} {
    set plan [dict get $values plan]
    set first [dict get $values first]
    set measured [dict get $values measured]
    set last [expr {$first + 2 * $measured}]
    set runs {}
    dict for {type sweep} $plan {
        set node ${type}_stage[dict get $values counts $type]
        set index 0
        dict for {vdd period} $sweep {
            incr index
            set name ${type}_$index
            set middle [expr {$vdd / 2.0}]
            set step [format %.10g [expr {$period / [dict get $values fraction]}]]
            set window [format %.10g [expr {[dict get $values window_periods] * $period * [dict get $values scale]}]]
            lappend runs "" "* [sensitivity::ring_title $type] at [format %.2f $vdd] V"
            dict for {other unused} $plan {
                lappend runs "alter v$other dc=[expr {$other eq $type ? $vdd : 0}]"
            }
            lappend runs "tran $step $window 0 $step" \
                "let reached_$name = time\[length(time)-1\]" "print reached_$name" \
                "meas tran first_$name when v($node)=$middle cross=$first" \
                "meas tran last_$name when v($node)=$middle cross=$last" \
                "meas tran span_$name trig v($node) val=$middle cross=$first targ v($node) val=$middle cross=$last" \
                "meas tran highest_$name max v($node) from=\$&first_$name to=\$&last_$name" \
                "meas tran lowest_$name min v($node) from=\$&first_$name to=\$&last_$name" \
                "let period_$name = span_$name / $measured" "let swing_$name = highest_$name - lowest_$name" \
                "print period_$name" "print swing_$name" "destroy all"
        }
    }
    dict set values runs [join $runs \n]
    return $values
}

# Plan the kit-mismatch runs of one library: every supply of each extraction ring's allowed sweep,
# with the period that the sensitivity study found there
proc methods::kit_plan {library sensitivity} {
    set plan [dict create]
    foreach type [setting ring_types] {
        foreach vdd [sensitivity::supplies $library $type] {
            if {![dict exists $sensitivity points $library $type $vdd f0]} {
                error "methods: the sensitivity study has no $library $type point at $vdd V"
            }
            dict set plan $type $vdd [format %.10g [expr {1.0 / [dict get $sensitivity points $library $type $vdd f0]}]]
        }
    }
    return $plan
}

# Run the kit-mismatch Monte Carlo of every library and return the frequencies of every sample,
# by library, ring type and supply
proc methods::kit_montecarlo {corner libraries sensitivity samples} {
    set base [dict get [setting kit_montecarlo] seed]
    set jobs {}
    foreach library $libraries {
        set plan [kit_plan $library $sensitivity]
        for {set sample 1} {$sample <= $samples} {incr sample} {
            lappend jobs [kit_job $library $corner $plan $base $sample]
        }
    }
    set results [pool::run $jobs]
    set frequencies [dict create]
    foreach job $jobs {
        dict for {type sweep} [kit_frequencies $job [dict get $results [dict get $job name]]] {
            dict for {vdd frequency} $sweep {
                dict lappend frequencies [list [dict get $job library] $type $vdd] $frequency
            }
        }
    }
    set nested [dict create]
    dict for {key values} $frequencies {
        dict set nested {*}$key $values
    }
    return $nested
}

# Return one setting of config/extraction.tcl
proc methods::setting {name} {
    return [extraction::setting $name]
}

# Turn a kit-mismatch job's printed figures into the frequency of every ring and supply, failing
# with the sample's number where a ring stopped or did not swing
proc methods::kit_frequencies {job results} {
    set frequencies [dict create]
    dict for {type sweep} [dict get $job plan] {
        set index 0
        dict for {vdd period} $sweep {
            incr index
            set name ${type}_$index
            set label "sample [dict get $job sample] of the [dict get $job library] [sensitivity::ring_title $type] ring at [format %.2f $vdd] V"
            foreach item {period swing} {
                if {![dict exists $results ${item}_$name]} {
                    error "methods: $label gives no $item"
                }
            }
            if {[dict get $results swing_$name] < $::ring::swing_share * $vdd} {
                error "methods: $label does not oscillate: its output swings [format %.3g [dict get $results swing_$name]] V"
            }
            dict set frequencies $type $vdd [expr {1.0 / [table::check_number [dict get $results period_$name]]}]
        }
    }
    return $frequencies
}
