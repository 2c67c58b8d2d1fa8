# NLDM characterisation

namespace eval nldm {
    # Midpoint rule of the refinement
    variable refine_percent 2.0
    variable refine_seconds 1e-12
    variable refine_rounds 2
    variable refine_points 13

    # Arc bound of the specification, for the check after the last round
    variable arc_percent 5.0
    variable arc_seconds 2e-12

    # Start of the first ramp and the settling limit as a share of the supply
    variable start 10e-12
    variable settle_share 0.01

    # How many times longer each retry's settling time is, and how many retries a deck has
    variable settle_retry_factor 4
    variable settle_retries 3

    # Steps across the expected output edge, and how many times shorter than a slow input
    # ramp the output edge is expected to be
    variable edge_steps 50
    variable ramp_gain 20.0

    # Fewest steps in the windows of a load's two runs together, the rising and the falling
    # input. A long window comes from a long settling time, and its output edge is slow, so
    # the step from the expected edge would hold tens of thousands of steps in one run where
    # a few thousand resolve the edge.
    variable window_steps 4000

    # Fewest steps across a measured output edge between the slew thresholds
    variable span_steps 25

    # Largest change of a delay or slew when the step is halved
    variable step_percent 0.2
    variable step_seconds 0.1e-12

    # Fractions of each grid interval where the final check judges the tables
    variable check_fractions {0.25 0.5 0.75}

    # Farthest a table point may lie from its neighbours' line, in their own magnitude
    variable outlier_limit 1.0
}

# Gather what every deck of a cell needs, on a netlist view of kit::subckt
proc nldm::context {library corner cell {view extracted}} {
    set corners [lucidring::config corners corners]
    if {![dict exists $corners $corner]} {
        error "nldm: unknown corner $corner"
    }
    set vdd [dict get $corners $corner vdd]

    # Take the header and grid of the kit corner, moved to this supply where the kit has none
    set kit_corner $corner
    if {[dict exists $corners $corner header]} {
        set kit_corner [dict get $corners $corner header]
    }
    set header [kit::liberty_header $library $kit_corner]
    if {$kit_corner ne $corner} {
        set header [header_at $header $corner $vdd [dict get $corners $corner temp]]
    }
    if {abs($vdd - [dict get $header nom_voltage]) > 1e-9} {
        error "nldm: corner $corner is at $vdd V, but the kit Liberty says [dict get $header nom_voltage] V"
    }
    set subckt [kit::subckt $library $cell $view]
    set name [dict get $subckt name]

    # Take the kit grid into seconds and farads
    set grid [kit::grid $library $kit_corner $cell]
    set time [kit::unit_scale [dict get $header time_unit]]
    set capacitance [kit::unit_scale [dict get $header capacitive_load_unit]]
    set grid [dict create \
        index_1 [lmap value [dict get $grid index_1] {expr {$value * $time}}] \
        index_2 [lmap value [dict get $grid index_2] {expr {$value * $capacitance}}]]
    set context [dict create library $library corner $corner cell $name vdd $vdd view $view \
        header $header subckt $subckt function [kit::function $library $cell] \
        grid $grid models [deck::models $corner] only {}]

    # Keep only the ring arc at a corner that is written for the Eq. (1) check alone
    if {[dict exists $corners $corner arcs] && [dict get $corners $corner arcs] eq "ring"} {
        dict set context only [ring_arcs $context $cell]
    }
    return $context
}

# Return the name of the arc that a ring of a cell times: its ring pin to its output, in the
# group whose side states hold the ring's ties
proc nldm::ring_arcs {context cell} {
    set ring_cells [lucidring::config cells ring_cells]
    if {![dict exists $ring_cells $cell]} {
        error "nldm: $cell has no ring in config/cells.tcl, so it has no ring arc at [dict get $context corner]"
    }
    set pins [dict get $ring_cells $cell]
    set names {}
    foreach arc [arcs [dict get $context function]] {
        if {[dict get $arc input] ne [dict get $pins input] || [dict get $arc output] ne [dict get $pins output]} continue
        foreach state [dict get $arc states] {
            set held 1
            dict for {pin value} [dict get $pins ties] {
                if {![dict exists $state sides $pin] || [dict get $state sides $pin] != $value} {
                    set held 0
                }
            }
            if {$held} {
                lappend names [dict get $arc name]
                break
            }
        }
    }
    if {[llength $names] != 1} {
        error "nldm: the ring of $cell gives [llength $names] arcs from [dict get $pins input] to [dict get $pins output] with its ties instead of one"
    }
    return $names
}

# Return the arcs of a context: every arc of its function, or those it keeps
proc nldm::context_arcs {context} {
    set arcs [arcs [dict get $context function]]
    if {![dict exists $context only] || ![llength [dict get $context only]]} {
        return $arcs
    }
    return [lmap arc $arcs {expr {[dict get $arc name] in [dict get $context only] ? $arc : [continue]}}]
}

# Name a view other than the extracted one in deck titles and job names. The extracted view
# adds nothing, so that its decks and their cache keys stay as they were.
proc nldm::view_label {context {form title}} {
    if {![dict exists $context view] || [dict get $context view] eq "extracted"} {
        return ""
    }
    if {$form eq "title"} {
        return ", [dict get $context view] view"
    }
    return "/[dict get $context view]"
}

# Move a kit header to another supply and temperature
proc nldm::header_at {header corner vdd temp} {
    set old [dict get $header nom_voltage]
    dict set header nom_voltage $vdd
    dict set header nom_temperature $temp
    set conditions [dict values [dict get $header operating_conditions]]
    set condition [lindex $conditions 0]
    dict set condition voltage $vdd
    dict set condition temperature $temp
    dict set header operating_conditions [dict create $corner $condition]
    dict set header default_operating_conditions $corner
    set map {}
    foreach pair [dict get $header voltage_map] {
        lassign $pair name value
        lappend map [list $name [expr {abs($value - $old) < 1e-9 ? $vdd : $value}]]
    }
    dict set header voltage_map $map
    return $header
}

# List the arcs of a function, each with its sensitising side states. States of one sense
# share an arc; where states give opposite senses, each sense is an arc of its own with the
# condition of its states.
proc nldm::arcs {function} {
    set inputs [dict get $function inputs]
    set arcs {}
    dict for {output expression} [dict get $function outputs] {
        foreach input $inputs {
            set sides [lmap pin $inputs {expr {$pin eq $input ? [continue] : $pin}}]
            set by_sense [dict create]
            foreach state [side_states $sides] {
                set low [kit::evaluate $expression [dict merge $state [dict create $input 0]]]
                set high [kit::evaluate $expression [dict merge $state [dict create $input 1]]]
                if {$low == $high} {
                    continue
                }
                set sense [expr {$high > $low ? "positive" : "negative"}]
                dict lappend by_sense $sense [dict create sides $state sense $sense]
            }
            set split [expr {[dict size $by_sense] > 1}]
            foreach sense {positive negative} {
                if {![dict exists $by_sense $sense]} continue
                set states [dict get $by_sense $sense]
                set arc [dict create input $input output $output sense ${sense}_unate states $states \
                    when "" sdf_cond "" name $input-$output]
                if {$split} {
                    dict set arc when [condition $states when]
                    dict set arc sdf_cond [condition $states sdf_cond]
                    dict set arc name $input-$output/$sense
                }
                lappend arcs $arc
            }
        }
    }
    return $arcs
}

# Write the side states of an arc as a Liberty when or sdf_cond expression
proc nldm::condition {states form} {
    set terms {}
    foreach state $states {
        set factors {}
        dict for {pin value} [dict get $state sides] {
            if {$form eq "when"} {
                lappend factors [expr {$value ? $pin : "!$pin"}]
            } else {
                lappend factors "$pin==1'b$value"
            }
        }
        lappend terms [join $factors [expr {$form eq "when" ? "&" : "&&"}]]
    }
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    set joined [lmap term $terms {string cat ( $term )}]
    return [join $joined [expr {$form eq "when" ? "|" : "||"}]]
}

# Enumerate every assignment of a list of pins
proc nldm::side_states {pins} {
    set states [list [dict create]]
    foreach pin $pins {
        set next {}
        foreach state $states {
            lappend next [dict merge $state [dict create $pin 0]] [dict merge $state [dict create $pin 1]]
        }
        set states $next
    }
    return $states
}

# Connect the ports of the cell to deck nodes
proc nldm::connections {context input output {nodes {}}} {
    set function [dict get $context function]
    set names {}
    foreach port [dict get $context subckt ports] {
        switch -- $port {
            VPWR - VPB { lappend names vpwr }
            VGND - VNB { lappend names 0 }
            default {
                if {$port eq $input} {
                    lappend names in
                } elseif {$port eq $output} {
                    lappend names out
                } elseif {$port in [dict get $function inputs]} {
                    lappend names side_$port
                } elseif {[dict exists [dict get $function outputs] $port]} {
                    lappend names open_$port
                } else {
                    error "nldm: [dict get $context cell] has port $port, which is neither a pin nor a supply"
                }
            }
        }
    }
    return [join $names]
}

# Write DC sources for the side pins
proc nldm::side_sources {context sides} {
    set vdd [dict get $context vdd]
    set lines {}
    dict for {pin value} $sides {
        lappend lines "vside_$pin side_$pin 0 [expr {$value ? $vdd : 0}]"
    }
    return [join $lines \n]
}

# Return the full ramp time whose threshold time is the index times the derate
proc nldm::ramp {header slew edge} {
    set lower [dict get $header slew_lower_threshold_pct_$edge]
    set upper [dict get $header slew_upper_threshold_pct_$edge]
    set derate [dict get $header slew_derate_from_library]
    return [expr {$slew * $derate * 100.0 / ($upper - $lower)}]
}

# Return the timing window of one deck
proc nldm::window {header slew load} {
    variable start
    variable edge_steps
    variable ramp_gain
    set rise [ramp $header $slew rise]
    set fall [ramp $header $slew fall]

    # Expect the output edge from a 5 kohm drive, or from the input ramp sharpened by the
    # cell's gain. The input crossings need no steps of their own, because the ramp's
    # corners are breakpoints and the ramp is straight between them.
    set edge [expr {max(5e3 * $load, max($rise, $fall) / $ramp_gain, 10e-12)}]
    set settle [expr {0.2e-9 + 5e4 * $load}]
    set step [expr {$edge / $edge_steps}]
    return [dict create start $start rise $rise fall $fall settle $settle step $step]
}

# Return the step of a load's runs: the expected edge's, or a share of the two runs' windows
# together where that is coarser
proc nldm::window_step {window settle} {
    variable window_steps
    set length [expr {[dict get $window start] + [dict get $window rise] + [dict get $window fall] + 2.01 * $settle}]
    return [expr {max([dict get $window step], $length / $window_steps)}]
}

# Gather the deck values of one arc and side state that every load shares
proc nldm::arc_values {context arc state} {
    variable settle_share
    set header [dict get $context header]
    set vdd [dict get $context vdd]

    # Output edges follow the state's sense
    if {[dict get $state sense] eq "positive"} {
        set edges {rise fall}
    } else {
        set edges {fall rise}
    }
    set values [dict create \
        label "[dict get $context cell] [dict get $arc input] to [dict get $arc output] [state_label $state], [dict get $context library][view_label $context], [dict get $context corner]" \
        models [dict get $context models] subckt [dict get $context subckt text] \
        cell [dict get $context cell] vdd $vdd \
        sides [side_sources $context [dict get $state sides]] \
        connections [connections $context [dict get $arc input] [dict get $arc output]] \
        settle_limit [expr {$settle_share * $vdd}] \
        derate [dict get $header slew_derate_from_library] \
        input_rise [expr {$vdd * [dict get $header input_threshold_pct_rise] / 100.0}] \
        input_fall [expr {$vdd * [dict get $header input_threshold_pct_fall] / 100.0}]]
    foreach number {1 2} edge $edges {
        dict set values edge_$number $edge
        dict set values output_$number [expr {$vdd * [dict get $header output_threshold_pct_$edge] / 100.0}]
        dict set values lower_$number [expr {$vdd * [dict get $header slew_lower_threshold_pct_$edge] / 100.0}]
        dict set values upper_$number [expr {$vdd * [dict get $header slew_upper_threshold_pct_$edge] / 100.0}]
        dict set values final_$number [expr {$edge eq "rise" ? $vdd : 0}]
    }
    return [list $values $edges]
}

# Build the job of one arc, side state and grid point in a deck of its own, whose two input
# edges are each a run of its own from the DC operating point of its initial input level
proc nldm::arc_job {context arc state slew load {settle_factor 1}} {
    set window [window [dict get $context header] $slew $load]
    if {$settle_factor != 1} {
        dict set window settle [expr {$settle_factor * [dict get $window settle]}]
    }
    lassign [arc_values $context $arc $state] values edges
    dict set values title "[dict get $values label], slew $slew load $load"
    dict set values load $load
    set values [timing_values [dict merge $values $window]]
    return [dict create name [job_name $context $arc $state arc $slew $load] template arc values $values \
        expect {delay_1 slew_1 supply_1 swing_1 delay_2 slew_2 supply_2 swing_2 static_high static_low} \
        retry [settle_retry $context] edges $edges]
}

# Build the batched job of one arc, side state and slew: for each entry of a list of loads,
# each a load and the factor on its first settling time, one run with the input rising and
# one with it falling, each from the DC operating point of its initial input level
proc nldm::batch_job {context arc state slew loads} {
    if {![llength $loads]} {
        error "nldm: a batched arc job needs at least one load"
    }
    set header [dict get $context header]
    lassign [arc_values $context $arc $state] values edges
    set run_list {}
    foreach pair $loads {
        lassign $pair load factor
        set window [window $header $slew $load]
        set settle [expr {$factor * [dict get $window settle]}]
        set step [window_step $window $settle]
        foreach input {1 2} {
            lappend run_list [dict create load $load step $step settle $settle input $input]
        }
    }

    # The ramps depend on the slew alone, so every run shares them
    set window [window $header $slew [lindex $loads 0 0]]
    foreach key {start rise fall} {
        dict set values $key [dict get $window $key]
    }
    dict set values slew $slew
    dict set values run_list $run_list
    dict set values settle_scale 1
    set runs [llength $run_list]
    set expect {static_high static_low}
    for {set run 1} {$run <= $runs} {incr run} {
        lappend expect reached_r$run window_r$run
    }
    set retry [settle_retry $context]
    dict set retry var settle_scale
    dict set retry refill nldm::fill_runs
    return [dict create name [job_name $context $arc $state runs $slew] template arc_runs \
        values [fill_runs $values] expect $expect optional {delay_* slew_* supply_* swing_*} \
        runs $runs run_expect {delay slew supply swing} \
        retry $retry edges $edges state $state]
}

# Return the values of one run of a batched arc deck, with its own timing
proc nldm::run_values {values number} {
    set run [lindex [dict get $values run_list] $number-1]
    set values [dict merge $values $run]
    dict set values settle [expr {[dict get $values settle_scale] * [dict get $run settle]}]
    return [timing_values $values]
}

# Write the title, the first run's netlist values and the control lines of every run of a
# batched arc deck from its values
proc nldm::fill_runs {values} {
    set vdd [dict get $values vdd]
    set count [llength [dict get $values run_list]]
    set lines {}
    for {set number 1} {$number <= $count} {incr number} {
        set run [run_values $values $number]
        foreach key {load step start input derate settle_limit} {
            set $key [dict get $run $key]
        }
        foreach key {end stop finish edge output lower upper final} {
            set $key [dict get $run ${key}_$input]
        }
        if {$input == 1} {
            set ramp "0 0 $start 0 $end $vdd"
            set crossing "v(in)=[dict get $run input_rise] rise=1"
            set label "input rising from the DC operating point of its input low"
        } else {
            set ramp "0 $vdd $start $vdd $end 0"
            set crossing "v(in)=[dict get $run input_fall] fall=1"
            set label "input falling from the DC operating point of its input high"
        }
        if {$number == 1} {
            dict set values ramp $ramp
            dict set values load $load
        }
        set tag _r$number
        lappend lines "" "* Run $number, load $load, $label" \
            "alter cload $load" \
            "alter @vin\[pwl\] = \[ $ramp \]" \
            "tran $step $finish 0 $step" \
            "let reached$tag = time\[length(time)-1\]" \
            "let window$tag = $finish" \
            "print reached$tag window$tag" \
            "meas tran cross_in$tag when $crossing" \
            "meas tran cross_out$tag when v(out)=$output $edge=1" \
            "meas tran lower$tag when v(out)=$lower $edge=1" \
            "meas tran upper$tag when v(out)=$upper $edge=1" \
            "meas tran charge$tag integ i(vdd) from=$start to=$stop" \
            "meas tran first$tag find v(out) at=$start" \
            "meas tran last$tag find v(out) at=$stop" \
            "let settle$tag = abs(last$tag - $final)" \
            "if settle$tag < $settle_limit" \
            "  let delay$tag = cross_out$tag - cross_in$tag" \
            "  let slew$tag = abs(upper$tag - lower$tag) / $derate" \
            "  let supply$tag = -$vdd * charge$tag" \
            "  let swing$tag = last$tag - first$tag" \
            "  print delay$tag slew$tag supply$tag swing$tag" \
            "end" \
            "destroy all"
    }
    dict set values runs [join $lines \n]

    # Name the load of a deck of one load, and the count of a longer one
    set slew [dict get $values slew]
    set loads [lsort -unique -real [lmap run [dict get $values run_list] {dict get $run load}]]
    if {[llength $loads] == 1} {
        dict set values title "[dict get $values label], slew $slew load [dict get $values load]"
    } else {
        dict set values title "[dict get $values label], slew $slew, [llength $loads] loads"
    }
    return $values
}

# Place the runs of the two input edges from the ramps and the settling time: edge 1 rises
# and edge 2 falls, each from the start, and each window ends a settling time after its ramp
proc nldm::timing_values {values} {
    set settle [dict get $values settle]
    set start [dict get $values start]
    foreach number {1 2} ramp {rise fall} {
        dict set values end_$number [expr {$start + [dict get $values $ramp]}]
        dict set values stop_$number [expr {[dict get $values end_$number] + $settle}]

        # Run a little past the last measurement, which ngspice refuses at the very end
        dict set values finish_$number [expr {[dict get $values stop_$number] + 0.01 * $settle}]
    }
    return $values
}

# Retry a deck whose output did not settle with a longer window
proc nldm::settle_retry {context} {
    variable settle_retry_factor
    variable settle_retries
    return [dict create var settle factor $settle_retry_factor count $settle_retries refill nldm::timing_values \
        message "the output of [dict get $context cell] did not settle"]
}

# Name a job after its cell, arc, state and point, or its slew alone for a batched job
proc nldm::job_name {context arc state kind slew {load ""}} {
    set name [format "%s%s/%s/%s/%s-%s/%s/%s/%.6g" [dict get $context library] [view_label $context name] \
        [dict get $context corner] [dict get $context cell] [dict get $arc input] [dict get $arc output] \
        [state_label $state] $kind $slew]
    if {$load ne ""} {
        append name [format /%.6g $load]
    }
    return $name
}

# Label a side state, such as B=1
proc nldm::state_label {state} {
    set sides [dict get $state sides]
    if {![dict size $sides]} {
        return "alone"
    }
    return [join [lmap {pin value} $sides {string cat $pin = $value}] ,]
}

# Turn a job's printed figures into its output edges: both edges of a deck of one point, or
# the one edge of a run of a batched deck, whose figures run_results names by its input edge
proc nldm::edge_results {job results} {
    set values [dict get $job values]
    set vdd [dict get $values vdd]
    set load [dict get $values load]
    set start [dict get $values start]

    # Edge 1 ends with the input high and edge 2 with it low
    set out [dict create]
    foreach number {1 2} edge [dict get $job edges] static {static_high static_low} {
        if {![dict exists $results delay_$number]} continue
        set window [expr {[dict get $values stop_$number] - $start}]
        set energy [expr {[dict get $results supply_$number] - [dict get $results $static] * $window}]

        # Take out what the supply gave the load, from the output's own swing
        if {$edge eq "rise"} {
            set energy [expr {$energy - $load * $vdd * [dict get $results swing_$number]}]
        }
        dict set out $edge [dict create delay [dict get $results delay_$number] \
            slew [dict get $results slew_$number] energy $energy]
    }
    if {![dict size $out]} {
        error "nldm: job [dict get $job name] gives no output edge"
    }
    return $out
}

# Return a finer step where a measured output edge holds too few steps, or nothing
proc nldm::finer_step {job results} {
    variable span_steps
    set values [dict get $job values]
    set step [dict get $values step]
    set derate [dict get $values derate]
    set slews [lmap number {1 2} {expr {[dict exists $results slew_$number] ? [dict get $results slew_$number] : [continue]}}]
    if {![llength $slews]} {
        error "nldm: no slew to judge the step of [expr {[dict exists $job name] ? [dict get $job name] : {a job}}] by"
    }
    set span [expr {[tcl::mathfunc::min {*}$slews] * $derate}]
    if {$span >= $span_steps * $step} {
        return ""
    }
    return [expr {$span / (2.0 * $span_steps)}]
}

# Return how far a delay or slew moved when the step was halved, as a share of its limit
proc nldm::step_change {coarse fine} {
    variable step_percent
    variable step_seconds
    set worst -1.0
    set worst_change ""
    foreach edge {rise fall} {
        foreach figure {delay slew} {
            set before [dict get $coarse $edge $figure]
            set after [dict get $fine $edge $figure]
            foreach value [list $before $after] {
                if {![table::is_number $value]} {
                    error "nldm: the $edge $figure '$value' is not a number"
                }
            }
            set change [expr {abs($after - $before)}]
            set excess [expr {$change / max($step_percent / 100.0 * abs($after), $step_seconds)}]
            if {$excess > $worst} {
                set worst $excess
                set worst_change [dict create edge $edge figure $figure coarse $before fine $after]
            }
        }
    }
    return [list $worst $worst_change]
}

# Pick the side state with the greatest delay; ties keep the first. The slew is the greatest
# of every state's, because the states' slews cross at other loads than their delays, so the
# slew of the slowest state alone would jump where the slowest state changes.
proc nldm::slowest {candidates} {
    if {![llength $candidates]} {
        error "nldm: no side state to pick from"
    }
    set best [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        if {[dict get $candidate delay] > [dict get $best delay]} {
            set best $candidate
        }
    }
    if {![dict exists $best slew]} {
        return $best
    }
    set widest [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        if {[dict get $candidate slew] > [dict get $widest slew]} {
            set widest $candidate
        }
    }
    dict set best slew [dict get $widest slew]
    if {[dict exists $widest label]} {
        dict set best slew_label [dict get $widest label]
    }
    return $best
}

# Make a job of one run of a batched arc job, its settling time a factor longer, with the
# settle retries that the run has not used yet
proc nldm::single_run {job number factor used} {
    variable settle_retries
    set values [dict get $job values]
    set run [lindex [dict get $values run_list] $number-1]
    dict set run settle [expr {$factor * [dict get $values settle_scale] * [dict get $run settle]}]
    dict set values run_list [list $run]
    dict set values settle_scale 1
    dict set job values [fill_runs $values]
    dict set job name "[dict get $job name]/run$number"
    dict set job runs 1
    dict set job expect {static_high static_low reached_r1 window_r1}
    dict set job retry count [expr {$settle_retries - $used}]
    dict set job retry message "[dict get $job retry message] in run $number, alone after its batched deck"
    return $job
}

# Return the job of one run of a batched arc job, as edge_results and finer_step read it
proc nldm::run_job {job number} {
    return [dict create name "[dict get $job name]/run$number" values [run_values [dict get $job values] $number] \
        edges [dict get $job edges]]
}

# Return the figures of one run of a batched arc job under the names of its input edge in a
# deck of one point (delay_1 for the rising input, delay_2 for the falling one), with the
# number of longer settling times that the run needed. The pool retries a deck of
# one run as a whole, so its count is the deck's own.
proc nldm::run_results {job results number} {
    set out [dict create static_high [dict get $results static_high] static_low [dict get $results static_low]]
    set runs [dict get $job values run_list]
    if {$number < 1 || $number > [llength $runs]} {
        error "nldm: job [dict get $job name] has no run $number"
    }
    set input [dict get [lindex $runs $number-1] input]
    foreach name [dict get $job run_expect] {
        if {![dict exists $results ${name}_r$number]} {
            error "nldm: run $number of job [dict get $job name] gives no $name"
        }
        dict set out ${name}_$input [dict get $results ${name}_r$number]
    }
    if {[dict exists $results tries_r$number]} {
        dict set out tries [dict get $results tries_r$number]
    } elseif {[dict get $job runs] == 1 && [dict exists $results tries]} {
        dict set out tries [dict get $results tries]
    } else {
        dict set out tries 0
    }
    return $out
}

# Run single-run jobs and put their figures into the results of their batched jobs, adding
# the longer settling times that each needed to those that the run had used
proc nldm::merge_singles {results singles} {
    if {![llength $singles]} {
        return $results
    }
    set more [pool::run [lmap entry $singles {lindex $entry 3}]]
    foreach entry $singles {
        lassign $entry name number used single
        set figures [dict get $more [dict get $single name]]
        foreach item [dict get $single run_expect] {
            if {![dict exists $figures ${item}_r1]} {
                error "nldm: job [dict get $single name] gives no $item"
            }
            dict set results $name ${item}_r$number [dict get $figures ${item}_r1]
        }
        set tries [expr {[dict exists $figures tries] ? [dict get $figures tries] : 0}]
        dict set results $name tries_r$number [expr {$used + $tries}]
    }
    return $results
}

# Run batched arc jobs. A run whose output did not settle runs again alone with a longer
# settling time, and then a run whose output edge held too few steps runs again alone
# with a finer step and the settling time that it ended with.
proc nldm::run_batches {jobs} {
    variable settle_retry_factor
    variable span_steps
    set results [pool::run $jobs]

    # Rerun alone each run whose output did not settle
    set singles {}
    foreach job $jobs {
        set name [dict get $job name]
        foreach number [dict get $results $name short] {
            lappend singles [list $name $number 1 [single_run $job $number $settle_retry_factor 1]]
        }
    }
    set results [merge_singles $results $singles]

    # Rerun alone with a finer step each run whose output edge held too few steps
    set singles {}
    set owners [dict create]
    foreach job $jobs {
        set name [dict get $job name]
        for {set number 1} {$number <= [dict get $job runs]} {incr number} {
            set figures [run_results $job [dict get $results $name] $number]
            set step [finer_step [run_job $job $number] $figures]
            if {$step eq ""} continue
            set used [dict get $figures tries]
            set single [single_run $job $number [expr {$settle_retry_factor ** $used}] $used]
            set values [dict get $single values]
            set run [lindex [dict get $values run_list] 0]
            dict set run step $step
            dict set values run_list [list $run]
            dict set single values [fill_runs $values]
            dict set single name "[dict get $single name]/finer"
            lappend singles [list $name $number $used $single]
            dict set owners $name $job
        }
    }
    set results [merge_singles $results $singles]
    foreach entry $singles {
        lassign $entry name number used single
        set figures [run_results [dict get $owners $name] [dict get $results $name] $number]
        if {[finer_step [run_job $single 1] $figures] ne ""} {
            error "nldm: job [dict get $single name] still holds fewer than $span_steps steps across its output edge at a step of [dict get [lindex [dict get $single values run_list] 0] step] s"
        }
    }
    return $results
}

# Simulate points of every arc, each a slew, a load and the factor on its first settling
# time; return arc -> point -> edge -> figures, with the point's settle factor and the
# greatest number of longer windows that a state of it needed
proc nldm::simulate {context arcs requests} {
    # Gather the loads of each arc and slew in the order asked
    set groups [dict create]
    set index 0
    foreach arc $arcs {
        foreach request [dict get $requests $index] {
            lassign $request slew load factor
            if {$factor eq ""} {
                set factor 1
            }
            set key [list $index $slew]
            if {![dict exists $groups $key $load]} {
                dict set groups $key $load $factor
            }
        }
        incr index
    }

    # Build one deck for each arc, side state and slew
    set jobs {}
    set owners [dict create]
    dict for {key loads} $groups {
        lassign $key index slew
        set arc [lindex $arcs $index]
        foreach state [dict get $arc states] {
            set job [batch_job $context $arc $state $slew [lmap {load factor} $loads {list $load $factor}]]
            dict set owners [dict get $job name] [list $index $slew $job]
            lappend jobs $job
        }
    }
    set results [run_batches $jobs]

    # Keep the slowest state at each point and edge
    set collected [dict create]
    set settling [dict create]
    dict for {name owner} $owners {
        lassign $owner index slew job
        set count 0
        foreach {load factor} [dict get $groups [list $index $slew]] {
            incr count
            set point [list $slew $load]

            # The runs of the rising and the falling input at this load
            foreach number [list [expr {2 * $count - 1}] [expr {2 * $count}]] {
                set result [run_results $job [dict get $results $name] $number]
                set figures [edge_results [run_job $job $number] $result]
                dict for {edge values} $figures {
                    dict lappend collected [list $index $point $edge] [dict merge $values \
                        [dict create state $name/run$number label [state_label [dict get $job state]]]]
                }
                set tries [dict get $result tries]
                set key [list $index $point]
                if {![dict exists $settling $key] || $tries > [lindex [dict get $settling $key] 1]} {
                    dict set settling $key [list $factor $tries]
                }
            }
        }
    }
    set points [dict create]
    for {set index 0} {$index < [llength $arcs]} {incr index} {
        dict set points $index [dict create]
    }
    dict for {key candidates} $collected {
        lassign $key index point edge
        dict set points $index $point $edge [slowest $candidates]
    }
    dict for {key pair} $settling {
        lassign $key index point
        lassign $pair factor tries
        dict set points $index $point settle_factor $factor
        dict set points $index $point tries $tries
    }
    return $points
}

# Return the factor on the first settling time of each requested point that is not yet
# simulated. A point already simulated is left out and keeps the figures of its own deck,
# because a deck holds every load of a slew, and asking for the point again in another list
# of loads would make another deck. A new point takes the greatest settling time that the
# grid points around it ended with, because a settling time too short costs a deck of its
# own before the longer window.
proc nldm::settle_requests {points first second requested} {
    variable settle_retry_factor
    set requests {}
    foreach point $requested {
        lassign $point x y
        if {[dict exists $points [list $x $y] settle_factor]} continue
        set factor 1
        foreach corner_x [table::enclosing $first $x] {
            foreach corner_y [table::enclosing $second $y] {
                if {![dict exists $points [list $corner_x $corner_y] tries]} continue
                set corner [dict get $points [list $corner_x $corner_y]]
                set ended [expr {[dict get $corner settle_factor] * $settle_retry_factor ** [dict get $corner tries]}]
                set factor [expr {max($factor, $ended)}]
            }
        }
        lappend requests [list $x $y $factor]
    }
    return $requests
}

# Return the points of a grid and the midpoints that test it
proc nldm::grid_points {first second} {
    set points {}
    foreach x $first {
        foreach y $second {
            lappend points [list $x $y]
        }
    }
    return $points
}

proc nldm::midpoints {first second} {
    set middle_first [table::midpoints $first]
    set middle_second [table::midpoints $second]
    set points {}
    foreach x $middle_first {
        foreach y $second {
            lappend points [list $x $y first]
        }
    }
    foreach x $first {
        foreach y $middle_second {
            lappend points [list $x $y second]
        }
    }
    foreach x $middle_first {
        foreach y $middle_second {
            lappend points [list $x $y both]
        }
    }
    return $points
}

# Build a table of one figure from simulated points
proc nldm::build_table {points first second edge figure} {
    set values {}
    foreach x $first {
        set row {}
        foreach y $second {
            lappend row [dict get $points [list $x $y] $edge $figure]
        }
        lappend values $row
    }
    return [dict create index_1 $first index_2 $second values $values]
}

# Build the delay and slew tables of an arc from simulated points
proc nldm::timing_tables {points first second} {
    set tables [dict create]
    foreach {name edge figure} {cell_rise rise delay cell_fall fall delay
                                rise_transition rise slew fall_transition fall slew} {
        dict set tables $name [dict create edge $edge figure $figure \
            table [build_table $points $first $second $edge $figure]]
    }
    return $tables
}

# Judge one point against every timing table; return each table's excess and error
proc nldm::point_errors {tables points point percent seconds} {
    lassign $point x y
    set errors [dict create]
    dict for {name entry} $tables {
        set edge [dict get $entry edge]
        set figure [dict get $entry figure]
        set simulated [dict get $points [list $x $y] $edge $figure]
        set interpolated [table::bilinear [dict get $entry table] $x $y]
        set error [expr {abs($interpolated - $simulated)}]
        set allowed [expr {max($percent / 100.0 * abs($simulated), $seconds)}]
        dict set errors $name [dict create excess [expr {$error / $allowed}] edge $edge figure $figure \
            slew $x load $y table $interpolated ngspice $simulated \
            percent [expr {100.0 * $error / abs($simulated)}]]
    }
    return $errors
}

# Return the greatest excess of a dict of errors and its error; ties keep the first
proc nldm::worst_error {errors} {
    set worst -1.0
    set worst_error ""
    dict for {name error} $errors {
        if {[dict get $error excess] > $worst} {
            set worst [dict get $error excess]
            set worst_error [dict merge $error [dict create table_name $name]]
        }
    }
    return [list $worst $worst_error]
}

# Judge one midpoint against the tables of an arc; return the worst excess and error
proc nldm::midpoint_error {points first second midpoint percent seconds} {
    set tables [timing_tables $points $first $second]
    return [worst_error [point_errors $tables $points $midpoint $percent $seconds]]
}

# Return the points of an index axis at the check fractions of every interval
proc nldm::check_axis {index} {
    variable check_fractions
    set values [list [list [lindex $index 0] grid]]
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        foreach fraction $check_fractions {
            lappend values [list [table::between $low $high $fraction] inside]
        }
        lappend values [list $high grid]
    }
    return $values
}

# Return every point of the check lattice that is not a grid point
proc nldm::check_points {first second} {
    set points {}
    foreach pair_x [check_axis $first] {
        lassign $pair_x x kind_x
        foreach pair_y [check_axis $second] {
            lassign $pair_y y kind_y
            if {$kind_x eq "grid" && $kind_y eq "grid"} continue
            lappend points [list $x $y]
        }
    }
    return $points
}

# Judge the check lattice against every table; return each table's worst and the arc's
proc nldm::final_check {points first second percent seconds {check {}}} {
    return [lattice_check [timing_tables $points $first $second] $points $first $second $percent $seconds $check]
}

# Judge given timing tables at the check lattice of their grid, or at a given list of points
proc nldm::lattice_check {tables points first second percent seconds {check {}}} {
    if {![llength $check]} {
        set check [check_points $first $second]
    }
    set worst_tables [dict create]
    foreach point $check {
        dict for {name error} [point_errors $tables $points $point $percent $seconds] {
            if {![dict exists $worst_tables $name] || [dict get $error excess] > [dict get $worst_tables $name excess]} {
                dict set worst_tables $name $error
            }
        }
    }
    lassign [worst_error $worst_tables] worst error
    return [dict create first [llength $first] second [llength $second] points [llength $check] \
        worst $worst error $error tables $worst_tables passed [expr {$worst <= 1.0}]]
}

# Refine the index of every arc of a cell by the midpoint rule and check the final grid at
# the quarter-point lattice; return each arc with its index, check and slowest side states
proc nldm::search {context} {
    variable refine_percent
    variable refine_seconds
    variable refine_rounds
    variable refine_points
    variable arc_percent
    variable arc_seconds

    set arcs [context_arcs $context]
    set count [llength $arcs]
    set grids {}
    foreach arc $arcs {
        lappend grids [list [dict get $context grid index_1] [dict get $context grid index_2]]
    }
    set points [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict set points $index [dict create]
    }

    # Refine each index by the midpoint rule
    for {set round 0} {$round < $refine_rounds} {incr round} {
        set requests [dict create]
        for {set index 0} {$index < $count} {incr index} {
            lassign [lindex $grids $index] first second
            dict set requests $index [settle_requests [dict get $points $index] $first $second \
                [concat [grid_points $first $second] [lmap point [midpoints $first $second] {lrange $point 0 1}]]]
        }
        set points [merge_points $points [simulate $context $arcs $requests] $count]

        for {set index 0} {$index < $count} {incr index} {
            lassign [lindex $grids $index] first second
            set arc_points [dict get $points $index]
            set tables [timing_tables $arc_points $first $second]
            set add_first [dict create]
            set add_second [dict create]
            foreach midpoint [midpoints $first $second] {
                set errors [point_errors $tables $arc_points $midpoint $refine_percent $refine_seconds]
                set excess [lindex [worst_error $errors] 0]
                if {$excess <= 1.0} continue
                lassign $midpoint x y axis
                if {$axis in {first both}} {
                    dict set add_first $x [expr {max($excess, [dict exists $add_first $x] ? [dict get $add_first $x] : 0)}]
                }
                if {$axis in {second both}} {
                    dict set add_second $y [expr {max($excess, [dict exists $add_second $y] ? [dict get $add_second $y] : 0)}]
                }
            }
            set first [grow $first $add_first $refine_points]
            set second [grow $second $add_second $refine_points]
            lset grids $index [list $first $second]
        }
    }

    # Check the final grid at the quarter-point lattice against the arc bound
    set requests [dict create]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $grids $index] first second
        dict set requests $index [settle_requests [dict get $points $index] $first $second \
            [concat [grid_points $first $second] [check_points $first $second]]]
    }
    set points [merge_points $points [simulate $context $arcs $requests] $count]
    set out {}
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $grids $index] first second
        set arc_points [dict get $points $index]
        lappend out [dict merge [lindex $arcs $index] [dict create index_1 $first index_2 $second \
            settle [settle_factors $arc_points $first $second] \
            check [final_check $arc_points $first $second $arc_percent $arc_seconds] \
            slowest [slowest_states $arc_points $first $second]]]
    }
    return $out
}

# Return the factor on the first settling time that each grid point ended with, row by row,
# so that a build starts each point where the search found its output settled
proc nldm::settle_factors {points first second} {
    variable settle_retry_factor
    return [lmap point [grid_points $first $second] {
        set entry [dict get $points $point]
        expr {[dict get $entry settle_factor] * $settle_retry_factor ** [dict get $entry tries]}
    }]
}

# Count, for each output edge, the grid points at which each side state was the slowest
proc nldm::slowest_states {points first second} {
    set counts [dict create]
    foreach edge {rise fall} {
        set edge_counts [dict create]
        foreach point [grid_points $first $second] {
            dict incr edge_counts [dict get $points $point $edge label]
        }
        dict set counts $edge $edge_counts
    }
    return $counts
}

# Return the check points of a build: every edge midpoint and cell centre of the final grid
# (half), or every cell centre and the edge midpoints of the last interval of each axis (centres)
proc nldm::build_check_points {first second kind} {
    switch -- $kind {
        half {
            return [lmap point [midpoints $first $second] {lrange $point 0 1}]
        }
        centres {
            set middle_first [table::midpoints $first]
            set middle_second [table::midpoints $second]
            set points {}
            foreach x $middle_first {
                foreach y $middle_second {
                    lappend points [list $x $y]
                }
            }
            if {[llength $middle_first]} {
                foreach y $second {
                    lappend points [list [lindex $middle_first end] $y]
                }
            }
            if {[llength $middle_second]} {
                foreach x $first {
                    lappend points [list $x [lindex $middle_second end]]
                }
            }
            return $points
        }
        none {
            return {}
        }
        default {
            error "nldm: unknown check kind $kind; use half, centres or none"
        }
    }
}

# Characterise every arc of a cell on its committed index. The grid points run in decks of
# their own, apart from the check points, so that every build of the same index simulates
# the same grid decks. An arc whose committed search check missed stays failed. A check kind
# of none simulates no check point and keeps the committed search check.
proc nldm::arc_tables {context index kind} {
    variable arc_percent
    variable arc_seconds
    set arcs [context_arcs $context]
    set count [llength $arcs]
    set names [lmap arc $arcs {dict get $arc name}]
    set committed [dict keys [dict get $index arcs]]
    if {[lsort $names] ne [lsort $committed]} {
        error "index: the index [dict get $index path] of [dict get $context cell] holds the arcs\
            [join $committed {, }] where the function gives [join $names {, }]"
    }

    # Simulate the grids, then the check points
    set grids {}
    set requests [dict create]
    set index_number 0
    foreach arc $arcs {
        set entry [dict get $index arcs [dict get $arc name]]
        set first [dict get $entry index_1]
        set second [dict get $entry index_2]
        lappend grids [list $first $second]
        dict set requests $index_number [lmap point [grid_points $first $second] factor [dict get $entry settle] {
            list {*}$point $factor
        }]
        incr index_number
    }
    set points [simulate $context $arcs $requests]
    if {$kind ne "none"} {
        set requests [dict create]
        for {set number 0} {$number < $count} {incr number} {
            lassign [lindex $grids $number] first second
            dict set requests $number [settle_requests [dict get $points $number] $first $second \
                [build_check_points $first $second $kind]]
        }
        set points [merge_points $points [simulate $context $arcs $requests] $count]
    }

    # Judge and gather the tables of each arc
    set out {}
    for {set number 0} {$number < $count} {incr number} {
        lassign [lindex $grids $number] first second
        set arc [lindex $arcs $number]
        set arc_points [dict get $points $number]
        set search [dict get $index checks [dict get $arc name] check]
        if {$kind eq "none"} {
            set check $search
        } else {
            set check [final_check $arc_points $first $second $arc_percent $arc_seconds \
                [build_check_points $first $second $kind]]
            if {![dict get $search passed]} {
                dict set check passed 0
                dict set check search $search
            }
        }
        dict set check kind $kind
        set tables [dict create]
        foreach {name edge figure} {cell_rise rise delay cell_fall fall delay rise_transition rise slew
                                    fall_transition fall slew rise_power rise energy fall_power fall energy} {
            dict set tables $name [build_table $arc_points $first $second $edge $figure]
        }
        lappend out [dict merge $arc [dict create tables $tables check $check \
            slowest [dict get $index checks [dict get $arc name] slowest]]]
    }
    return $out
}

# Add newly simulated points to those of each arc
proc nldm::merge_points {points simulated count} {
    for {set index 0} {$index < $count} {incr index} {
        dict set points $index [dict merge [dict get $points $index] [dict get $simulated $index]]
    }
    return $points
}

# Add the worst new index values, keeping at most a given count
proc nldm::grow {index additions limit} {
    set room [expr {$limit - [llength $index]}]
    if {$room <= 0 || ![dict size $additions]} {
        return $index
    }
    set ranked [lsort -real -decreasing -stride 2 -index 1 $additions]
    foreach {value excess} [lrange $ranked 0 [expr {2 * $room - 1}]] {
        set index [table::merge_index $index $value]
    }
    return $index
}

# Measure rise and fall capacitance of every input pin
proc nldm::pin_capacitance {context} {
    set jobs [pin_jobs $context]
    set results [pool::run $jobs]

    # Take the greatest over the side states of each pin
    set capacitance [dict create]
    foreach job $jobs {
        set figures [dict get $results [dict get $job name]]
        dict lappend capacitance [dict get $job input] $figures
    }
    set out [dict create]
    dict for {input list} $capacitance {
        dict set out $input [greatest_capacitance $list]
    }
    return $out
}

# Return the greatest rise and fall capacitance of a pin over its side states, and their mean.
# A state that sensitises the pin's arc adds the charge that the output swing couples back
# through the gate, and a ring or path drives the pin in such a state, so the mean over every
# state would understate the load.
proc nldm::greatest_capacitance {figures_list} {
    if {![llength $figures_list]} {
        error "nldm: no side state to take a pin capacitance from"
    }
    set rise [tcl::mathfunc::max {*}[lmap figures $figures_list {dict get $figures capacitance_rise}]]
    set fall [tcl::mathfunc::max {*}[lmap figures $figures_list {dict get $figures capacitance_fall}]]
    return [dict create rise $rise fall $fall capacitance [expr {($rise + $fall) / 2.0}]]
}

# Build the capacitance job of every input pin and side state
proc nldm::pin_jobs {context} {
    variable settle_share
    set function [dict get $context function]
    set header [dict get $context header]
    set vdd [dict get $context vdd]
    set slew [lindex [dict get $context grid index_1] 0]
    set load [lindex [dict get $context grid index_2] 0]
    set outputs [dict keys [dict get $function outputs]]
    set output [lindex $outputs 0]
    set jobs {}
    foreach input [dict get $function inputs] {
        set sides [lmap pin [dict get $function inputs] {expr {$pin eq $input ? [continue] : $pin}}]
        foreach sides_state [side_states $sides] {
            set state [dict create sides $sides_state sense none]
            set window [window $header $slew $load]
            set expression [dict get $function outputs $output]
            set high [kit::evaluate $expression [dict merge $sides_state [dict create $input 1]]]
            set low [kit::evaluate $expression [dict merge $sides_state [dict create $input 0]]]
            set arc [dict create input $input output $output]
            lappend jobs [dict create name [job_name $context $arc $state capacitance $slew $load] \
                template pincap input $input expect {capacitance_rise capacitance_fall} \
                retry [settle_retry $context] values [timing_values [dict merge $window [dict create \
                    title "[dict get $context cell] pin $input capacitance [state_label $state], [dict get $context library][view_label $context], [dict get $context corner]" \
                    models [dict get $context models] subckt [dict get $context subckt text] \
                    cell [dict get $context cell] vdd $vdd sides [side_sources $context $sides_state] \
                    connections [connections $context $input $output] load $load \
                    settle_limit [expr {$settle_share * $vdd}] \
                    final_rise [expr {$high ? $vdd : 0}] final_fall [expr {$low ? $vdd : 0}]]]]]
        }
    }
    return $jobs
}

# Measure the leakage of every input state
proc nldm::leakage {context} {
    set function [dict get $context function]
    set vdd [dict get $context vdd]
    set inputs [dict get $function inputs]
    set jobs {}
    foreach state [side_states $inputs] {
        set sources {}
        set power [list "-$vdd * i(vdd)"]
        dict for {pin value} $state {
            set level [expr {$value ? $vdd : 0}]
            lappend sources "vpin_$pin side_$pin 0 $level"
            if {$value} {
                lappend power "-$vdd * i(vpin_$pin)"
            }
        }
        set when [join [lmap {pin value} $state {expr {$value ? $pin : "!$pin"}}] &]
        set arc [dict create input all output state]
        lappend jobs [dict create name [job_name $context $arc [dict create sides $state] leakage 0 0] \
            template leakage when $when expect leakage values [dict create \
                title "[dict get $context cell] leakage $when, [dict get $context library][view_label $context], [dict get $context corner]" \
                models [dict get $context models] subckt [dict get $context subckt text] \
                cell [dict get $context cell] vdd $vdd sources [join $sources \n] \
                connections [connections $context "" ""] power [join $power " + "]]]
    }
    set results [pool::run $jobs]
    set out {}
    foreach job $jobs {
        lappend out [dict create when [dict get $job when] power [dict get $results [dict get $job name] leakage]]
    }
    return $out
}

# Return the mean of a list
proc nldm::mean {values} {
    if {![llength $values]} {
        error "nldm: mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Return the points of a written table far off their rows or columns. An energy table is judged
# on a quarter of its whole spread, because an energy is the small difference of larger supply
# terms, and its rows and columns may cross zero with a strong bend.
proc nldm::table_outliers {name table} {
    variable outlier_limit
    set least 0.0
    if {[string match *_power $name]} {
        set values [concat {*}[dict get $table values]]
        set least [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / 4.0}]
    }
    return [table::outliers $table $outlier_limit $least]
}

# Fail on a table point far off its row or column, which marks a broken measurement
proc nldm::check_outliers {context arc} {
    variable outlier_limit
    set found {}
    dict for {name table} [dict get $arc tables] {
        foreach hit [table_outliers $name $table] {
            lappend found [format "%s row %d column %d is %.6g where its %s gives %.6g" $name \
                [expr {[dict get $hit row] + 1}] [expr {[dict get $hit column] + 1}] \
                [dict get $hit value] [dict get $hit along] [dict get $hit reference]]
        }
    }
    if {[llength $found]} {
        error "nldm: [dict get $context library] [dict get $context corner] [dict get $context cell]\
            [dict get $arc input] to [dict get $arc output] has points far off their neighbours: [join $found {; }]"
    }
}

# Characterise one cell on its committed index into the writer's cell dict and a check record
proc nldm::characterise {library corner cell {kind half}} {
    set context [context $library $corner $cell]
    # Stop a cell whose netlist disagrees with its function
    truth::table $context
    set function [dict get $context function]
    set index [index::read $context]
    set arcs [arc_tables $context $index $kind]
    foreach arc $arcs {
        check_outliers $context $arc
    }
    set capacitance [pin_capacitance $context]
    set leakage [leakage $context]
    set slews [dict get $context grid index_1]

    # Input pins
    set pins {}
    foreach input [dict get $function inputs] {
        set figures [dict get $capacitance $input]
        lappend pins [dict create name $input direction input capacitance [dict get $figures capacitance] \
            rise_capacitance [dict get $figures rise] fall_capacitance [dict get $figures fall] \
            max_transition [lindex $slews end]]
    }

    # Output pins with the arcs that passed their check
    set left_out {}
    dict for {output expression} [dict get $function outputs] {
        set timing {}
        set power {}
        set loads {}
        foreach arc $arcs {
            if {[dict get $arc output] ne $output} continue
            set tables [dict get $arc tables]
            lappend loads {*}[dict get $tables cell_rise index_2]
            if {![dict get $arc check passed]} {
                lappend left_out [dict create library $library corner $corner cell [dict get $context cell] \
                    arc [dict get $arc name] check [dict get $arc check]]
                continue
            }
            lappend timing [dict create related_pin [dict get $arc input] timing_sense [dict get $arc sense] \
                timing_type combinational when [dict get $arc when] sdf_cond [dict get $arc sdf_cond] ocv {} \
                tables [dict filter $tables key cell_* *_transition]]
            lappend power [dict create related_pin [dict get $arc input] when [dict get $arc when] \
                rise_power [dict get $tables rise_power] fall_power [dict get $tables fall_power]]
        }
        lappend pins [dict create name $output direction output function "($expression)" \
            max_capacitance [tcl::mathfunc::max {*}$loads] timing $timing internal_power $power]
    }
    set cell_dict [dict create name [dict get $context cell] area [kit::area $library $cell] \
        leakage $leakage cell_leakage_power [mean [lmap state $leakage {dict get $state power}]] \
        pg_pins {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} pins $pins]
    return [dict create cell $cell_dict arcs [lmap arc $arcs {dict remove $arc tables}] left_out $left_out \
        header [dict get $context header] index [dict get $index path] digest [index::digest $context]]
}
