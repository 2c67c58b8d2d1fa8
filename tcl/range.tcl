# Ring range study

namespace eval range {
    # Shift of each sensitive device toward the slow side, in its own kit sigma
    variable sigma_multiple 4.0

    # Supply margin below the lowest allowed supply, in volts
    variable margin 0.1
}

# Return the study's supplies from high to low
proc range::supplies {} {
    set study [lucidring::config sweep range_study]
    foreach key {high low step first_estimate} {
        if {![dict exists $study $key]} {
            error "range: config/sweep.tcl gives no range_study $key"
        }
    }
    set high [expr {round([dict get $study high] * 1000)}]
    set low [expr {round([dict get $study low] * 1000)}]
    set step [expr {round([dict get $study step] * 1000)}]
    if {$step <= 0 || $low > $high} {
        error "range: config/sweep.tcl gives a range_study from $low mV to $high mV in steps of $step mV"
    }
    set supplies {}
    for {set millivolts $high} {$millivolts >= $low} {incr millivolts -$step} {
        lappend supplies [format %.3f [expr {$millivolts / 1000.0}]]
    }
    return $supplies
}

# Return the delvto shifts that move a ring's sensitive devices toward the slow side
proc range::slow_shifts {library corner type sigmas multiple} {
    set cells [ring::stage_cells [ring::options [list -ring $type]]]
    set context [ring::context $library $corner $cells]
    set shifts {}
    foreach device [ring::sensitive $context 1] {
        set shift [expr {$multiple * [variation::kit_sigma $sigmas $device]}]

        # Slow a pMOS with a negative delvto, because its vth0 is negative
        if {[dict get $device type] eq "p"} {
            set shift [expr {-$shift}]
        }
        lappend shifts [dict get $device path] $shift
    }
    return $shifts
}

# Build a range job that reports a ring that stops instead of failing the run
proc range::job {library corner type vdd estimate args} {
    set job [ring::job $library $corner $vdd $estimate -ring $type -share 1 {*}$args]
    dict set job may_stop 1
    return $job
}

# Read a range job's figures: a period and share, or the reason it stopped
proc range::outcome {job results} {
    if {[dict exists $results stopped]} {
        return [dict create stopped [dict get $results stopped]]
    }
    try {
        return [ring::result $job $results]
    } trap {RING SWING} {message} {
        return [dict create stopped $message]
    }
}

# Sweep every ring from high to low supply, with and without the slow shifts. A build that
# needs the nominal periods and not the range rule gives -shifts 0 and a -floor in volts
# where the sweep ends; every deck that it runs is the whole study's own.
proc range::study {corners libraries types sigmas args} {
    variable sigma_multiple
    set options [dict merge [dict create -shifts 1 -floor ""] $args]
    if {[dict size $options] != 2} {
        error "range: unknown option among [join [dict keys $args] {, }]"
    }
    set with_shifts [dict get $options -shifts]
    if {$with_shifts ni {0 1}} {
        error "range: -shifts must be 0 or 1, not '$with_shifts'"
    }
    set floor [dict get $options -floor]
    if {$floor ne "" && (![string is double -strict $floor] || $floor <= 0)} {
        error "range: the floor of a sweep must be a supply in volts, not '$floor'"
    }
    set supplies [supplies]
    if {$floor ne ""} {
        set supplies [lmap vdd $supplies {if {$vdd < $floor - 1e-9} continue; set vdd}]
        if {![llength $supplies]} {
            error "range: no supply of the study lies at or above the floor of $floor V"
        }
    }
    set first_estimate [dict get [lucidring::config sweep range_study] first_estimate]

    # Start every sweep, each keyed by library, type and corner
    set sweeps [dict create]
    foreach corner $corners {
        foreach library $libraries {
            foreach type $types {
                dict set sweeps [list $library $type $corner] [dict create points {} live 1 shifted_live 1 \
                    shifts [slow_shifts $library $corner $type $sigmas $sigma_multiple]]
            }
        }
    }

    foreach vdd $supplies {
        # Run every live ring at this supply, the first supply twice to settle its estimate
        set passes [expr {$vdd eq [lindex $supplies 0] ? 2 : 1}]
        set nominal [dict create]
        for {set pass 0} {$pass < $passes} {incr pass} {
            set jobs [dict create]
            dict for {key sweep} $sweeps {
                if {![dict get $sweep live]} continue
                lassign $key library type corner
                set points [dict get $sweep points]
                if {$pass == 0} {
                    set estimate [ring::next_estimate $points $vdd $first_estimate]
                } elseif {[dict exists $nominal $key stopped]} {
                    continue
                } else {
                    set estimate [dict get $nominal $key period]
                }
                dict set jobs $key [job $library $corner $type $vdd $estimate]
            }
            set results [pool::run [dict values $jobs]]
            dict for {key job} $jobs {
                dict set nominal $key [outcome $job [dict get $results [dict get $job name]]]
            }
        }

        # Run the shifted ring up to the corner's own supply, where the nominal one oscillates
        # and no higher supply failed
        set jobs [dict create]
        dict for {key sweep} $sweeps {
            if {!$with_shifts} break
            if {![dict exists $nominal $key] || [dict exists $nominal $key stopped] || ![dict get $sweep shifted_live]} continue
            lassign $key library type corner
            if {$vdd > [dict get [lucidring::config corners corners] $corner vdd] + 1e-9} continue
            dict set jobs $key [job $library $corner $type $vdd [dict get $nominal $key period] -shifts [dict get $sweep shifts]]
        }
        set results [pool::run [dict values $jobs]]

        # Record each point, and end the sweeps whose ring stopped
        dict for {key outcome} $nominal {
            set point [dict merge [dict create vdd $vdd] $outcome]
            if {[dict exists $outcome stopped]} {
                dict set sweeps $key live 0
                dict set sweeps $key stopped $point
                continue
            }
            if {[dict exists $jobs $key]} {
                set job [dict get $jobs $key]
                set shifted [outcome $job [dict get $results [dict get $job name]]]
                dict set point shifted $shifted
                if {[dict exists $shifted stopped]} {
                    dict set sweeps $key shifted_live 0
                }
            }
            dict set sweeps $key points [linsert [dict get $sweeps $key points] end $point]
        }
    }
    return $sweeps
}

# Return the lowest supply from which the range rule holds up to the top, or nothing
proc range::lowest {sweep top} {
    variable margin

    # Find the lowest supply reached without a gap from the top of the study
    set floor ""
    foreach vdd [supplies] {
        if {[point_at $sweep $vdd] eq ""} break
        set floor $vdd
    }
    if {$floor eq ""} {
        return ""
    }

    # Walk down from the top while the shifted ring oscillates and the margin stays reached
    set lowest ""
    foreach vdd [supplies] {
        if {$vdd > $top + 1e-9} continue
        set point [point_at $sweep $vdd]
        if {$point eq "" || ![dict exists $point shifted] || [dict exists $point shifted stopped]} break
        if {$vdd - $margin < $floor - 1e-9} break
        set lowest $vdd
    }
    return $lowest
}

# Format a figure, or give a word where there is none
proc range::figure {value form empty} {
    if {$value eq ""} {
        return $empty
    }
    return [format $form $value]
}

# Return the point of a sweep at one supply, or nothing
proc range::point_at {sweep vdd} {
    foreach point [dict get $sweep points] {
        if {abs([dict get $point vdd] - $vdd) < 1e-6} {
            return $point
        }
    }
    return ""
}

# Write the Markdown report of the range study
proc range::report {path sweeps types command run} {
    variable sigma_multiple
    variable margin
    set corners [lucidring::config corners corners]
    set keys [dict keys $sweeps]
    set libraries [lsort -unique [lmap key $keys {lindex $key 0}]]
    set study_corners [lsort -unique [lmap key $keys {lindex $key 2}]]
    set supplies [supplies]

    set lines [list "# Ring range" "" \
        "Each extraction ring is swept from [lindex $supplies 0] V down to [lindex $supplies end] V in steps of [dict get [lucidring::config sweep range_study] step] V at every corner, until it stops. A ring stops when it shows fewer crossings of VDD/2 than the period needs within [dict get [ring::settings] retries] windows each [dict get [ring::settings] retry_factor] times longer than the one before, the first being [dict get [ring::settings] window_periods] expected periods, or when its measured node swings less than [expr {round(100 * $ring::swing_share)}]% of the supply. At each supply up to the corner's own the ring is also run with its sensitive devices shifted by [format %g $sigma_multiple] times their kit sigma toward the slow side (an nMOS up, a pMOS down), with the nominal period as the expected one. The sensitive devices are the pass gate and the inverter device of the slow edge in the project's cells, and both devices of the first stage in INV-STD." "" \
        "The range rule allows a supply when the nominal ring oscillates there and at every higher supply up to the corner's own, when it still oscillates [format %g $margin] V lower, and when the shifted ring oscillates there and at every higher supply. The study's lowest supply is [lindex $supplies end] V, so no supply below [format %.2f [expr {[lindex $supplies end] + $margin}]] V can be allowed. The slow stage's share is its delay from input to output at VDD/2, over a rising and a falling edge, divided by the period. The inv_1 stages are the kit cell's layout, extracted by `signoff extract`. The project's cells are simulated from their schematics, because they have no layout." ""]

    # Summarise the range of every ring
    lappend lines "## Ranges" "" "| Library | Ring | Corner | Lowest allowed supply (V) | Highest allowed supply, the corner's own (V) | Lowest oscillating supply (V) | Slow stage share at the lowest allowed supply |" "|---|---|---|---|---|---|---|"
    foreach library $libraries {
        foreach type $types {
            foreach corner $study_corners {
                set key [list $library $type $corner]
                if {![dict exists $sweeps $key]} continue
                set sweep [dict get $sweeps $key]
                set top [dict get $corners $corner vdd]
                set lowest [lowest $sweep $top]
                set oscillating [lmap point [dict get $sweep points] {dict get $point vdd}]
                set share ""
                if {$lowest ne ""} {
                    set share [format %.2f [dict get [point_at $sweep $lowest] share]]
                }
                lappend lines [format "| %s | %s | %s | %s | %.2f | %s | %s |" $library $type $corner \
                    [figure $lowest %.2f none] $top [figure [lindex $oscillating end] %.2f none] [figure $share %s -]]
            }
        }
    }

    # Tabulate every supply of each library and corner
    foreach library $libraries {
        foreach corner $study_corners {
            lappend lines "" "## $library at $corner" ""
            set head "| Supply (V) |"
            set rule "|---|"
            foreach type $types {
                append head " $type period (ns) | $type share | $type shifted / nominal |"
                append rule "---|---|---|"
            }
            lappend lines $head $rule
            foreach vdd $supplies {
                set row "| $vdd |"
                set any 0
                foreach type $types {
                    set key [list $library $type $corner]
                    set sweep [dict get $sweeps $key]
                    set point [point_at $sweep $vdd]
                    if {$point eq ""} {
                        set stopped [expr {[dict exists $sweep stopped] && abs([dict get $sweep stopped vdd] - $vdd) < 1e-6}]
                        append row [expr {$stopped ? " stopped | | |" : " | | |"}]
                        continue
                    }
                    set any 1
                    set ratio ""
                    if {[dict exists $point shifted stopped]} {
                        set ratio stopped
                    } elseif {[dict exists $point shifted period]} {
                        set ratio [format %.2f [expr {[dict get $point shifted period] / [dict get $point period]}]]
                    }
                    append row [format " %.4g | %.2f | %s |" [expr {[dict get $point period] * 1e9}] [dict get $point share] $ratio]
                }
                lappend lines $row
            }
        }
    }
    lappend lines "" "This report was made by `$command` in run $run."
    return [stage::write_report range $path $lines]
}

# Fail where the allowed sweep of config/sweep.tcl differs from the range study at tt
proc range::check_allowed {sweeps corner} {
    set top [dict get [lucidring::config corners corners] $corner vdd]
    set misses {}
    dict for {key sweep} $sweeps {
        lassign $key library type study_corner
        if {$study_corner ne $corner} continue
        set lowest [lowest $sweep $top]
        lassign [ring::allowed $library $type] low high
        if {$lowest eq "" || abs($lowest - $low) > 1e-6 || abs($high - $top) > 1e-6} {
            lappend misses "$library $type: config/sweep.tcl allows $low V to $high V, the range study [expr {$lowest eq {} ? {allows no supply} : [format {%.2f V to %.2f V} $lowest $top]}]"
        }
    }
    if {[llength $misses]} {
        error "range: the allowed sweep differs from the range study at $corner: [join $misses {; }]"
    }
}

# Write the netlist of one candidate slow stage
proc range::candidate_netlist {cell name sizes path} {
    set sides [dict create inv_npass_i {gate VPWR bulk VNB} inv_ppass_i {gate VGND bulk VPB}]
    if {![dict exists $sides $cell]} {
        error "range: $cell is not a slow stage of the project"
    }
    foreach part {pass n p} {
        if {![dict exists $sizes $part] || [llength [dict get $sizes $part]] != 3} {
            error "range: the $cell candidate gives no model, W and L for its $part device"
        }
    }
    lassign [dict get $sizes pass] pass_model pass_w pass_l
    lassign [dict get $sizes n] n_model n_w n_l
    lassign [dict get $sizes p] p_model p_w p_l
    set lines [list "* $cell candidate $name" ".subckt ${cell}_$name A VGND VNB VPB VPWR Y" \
        "Xpass A [dict get $sides $cell gate] M [dict get $sides $cell bulk] sky130_fd_pr__$pass_model w=$pass_w l=$pass_l" \
        "Xn Y M VGND VNB sky130_fd_pr__$n_model w=$n_w l=$n_l" \
        "Xp Y M VPWR VPB sky130_fd_pr__$p_model w=$p_w l=$p_l" ".ends"]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Add candidate cells and their rings to the configuration held in memory
proc range::add_candidates {candidates folder} {
    variable ::lucidring::config
    lucidring::config cells ring_cells
    set types {}
    dict for {cell entries} $candidates {
        set pins [dict get $config cells ring_cells $cell]
        set stages [dict get $config cells ring_types [expr {$cell eq "inv_npass_i" ? "npass_i" : "ppass_i"}]]
        dict for {name sizes} $entries {
            set candidate_cell ${cell}_$name
            set path [candidate_netlist $cell $name $sizes [file join $folder $candidate_cell.spice]]
            set relative [string range $path [string length [lucidring::path]]+1 end]
            dict set config cells ring_cells $candidate_cell [dict replace $pins own $relative]
            dict set config cells ring_types $name [lmap stage $stages {expr {$stage eq $cell ? $candidate_cell : $stage}}]
            lappend types $name
        }
    }
    return $types
}

# Return the figures of one candidate at one corner for every library
proc range::candidate_figures {sweeps libraries type corner} {
    set top [dict get [lucidring::config corners corners] $corner vdd]
    set figures [dict create]
    foreach library $libraries {
        set sweep [dict get $sweeps [list $library $type $corner]]
        set lowest [lowest $sweep $top]
        set share ""
        if {$lowest ne ""} {
            set share [dict get [point_at $sweep $lowest] share]
        }
        dict set figures $library [dict create lowest $lowest share $share]
    }
    return $figures
}

# Rank the candidates of one cell; return them best first with their figures
proc range::rank {sweeps libraries types corners} {
    lassign $corners judged second
    set ranked {}
    foreach type $types {
        set figures [candidate_figures $sweeps $libraries $type $judged]
        set lowest [lmap library $libraries {dict get $figures $library lowest}]
        set shares [lmap library $libraries {dict get $figures $library share}]
        set usable [expr {"" ni $lowest && [tcl::mathfunc::min {*}$shares] >= 0.5}]
        set second_figures [candidate_figures $sweeps $libraries $type $second]
        set second_lowest [lmap library $libraries {dict get $second_figures $library lowest}]

        # Order by usability, the judged corner's range, the second corner's range and the share
        set worst [expr {"" in $lowest ? 99 : [tcl::mathfunc::max {*}$lowest]}]
        set second_worst [expr {"" in $second_lowest ? 99 : [tcl::mathfunc::max {*}$second_lowest]}]
        set least_share [expr {"" in $shares ? 0 : [tcl::mathfunc::min {*}$shares]}]
        lappend ranked [dict create type $type usable $usable lowest $worst second_lowest $second_worst \
            share $least_share figures [dict create $judged $figures $second $second_figures]]
    }
    return [lsort -command range::compare_candidates $ranked]
}

# Compare two candidates: usable first, then the lower judged range, the lower second range, the larger share
proc range::compare_candidates {a b} {
    foreach {key sense} {usable -1 lowest 1 second_lowest 1 share -1} {
        set difference [expr {[dict get $a $key] - [dict get $b $key]}]
        if {abs($difference) > 1e-9} {
            return [expr {$difference * $sense > 0 ? 1 : -1}]
        }
    }
    return 0
}

# Return the devices of a slow stage netlist as model, W and L by part
proc range::stage_sizes {subckt} {
    set sizes [dict create]
    foreach device [dict get $subckt devices] {
        set part [string tolower [string range [dict get $device name] 1 end]]
        set model [string range [dict get $device model] [string length sky130_fd_pr__] end]
        dict set sizes $part [list $model [format %g [dict get $device w]] [format %g [dict get $device l]]]
    }
    return $sizes
}

# Fail where a committed slow stage differs from the candidate the sweep chose
proc range::check_chosen {cell chosen} {
    set pins [dict get [lucidring::config cells ring_cells] $cell]
    set subckt [kit::read_netlist_file [lucidring::path {*}[file split [dict get $pins own]]] spice $cell]
    set committed [stage_sizes $subckt]
    foreach part {pass n p} {
        set want [lmap value [dict get $chosen $part] {expr {[string is double -strict $value] ? [format %g $value] : $value}}]
        if {![dict exists $committed $part] || [dict get $committed $part] ne $want} {
            error "range: [dict get $pins own] has [expr {[dict exists $committed $part] ? [dict get $committed $part] : {no device}}] as its $part device, where the sizing sweep chose $want"
        }
    }
}

# Write the Markdown report of the sizing sweep
proc range::sizing_report {path candidates ranked libraries corners command run} {
    lassign $corners judged second
    set lines [list "# Slow stage sizing" "" \
        "Each candidate slow stage closes a ring of six inv_1 stages of each library and is swept as in the range study, at $judged and at $second. A candidate is usable when the range rule allows a supply at $judged in both libraries and the slow stage holds at least half of the period at the lowest allowed supply in both. The usable candidates are ranked by the higher of the two libraries' lowest allowed supplies at $judged, then the same at $second, then the smaller of the two shares, and the first is the cell's netlist in cells/." ""]
    dict for {cell entries} $candidates {
        lappend lines "## $cell" "" \
            "| Candidate | Pass gate | Inverter nMOS | Inverter pMOS | Library | Lowest allowed at $judged (V) | Share there | Lowest allowed at $second (V) | Usable | Rank |" \
            "|---|---|---|---|---|---|---|---|---|---|"
        set rank 0
        foreach entry [dict get $ranked $cell] {
            incr rank
            set type [dict get $entry type]
            set sizes [dict get $entries $type]
            foreach library $libraries {
                set first [dict get $entry figures $judged $library]
                set other [dict get $entry figures $second $library]
                lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s | %d |" $type \
                    [join [dict get $sizes pass] " "] [join [dict get $sizes n] " "] [join [dict get $sizes p] " "] $library \
                    [figure [dict get $first lowest] %.2f none] [figure [dict get $first share] %.2f -] \
                    [figure [dict get $other lowest] %.2f none] [expr {[dict get $entry usable] ? "yes" : "no"}] $rank]
            }
        }
        lappend lines ""
    }
    lappend lines "This report was made by `$command` in run $run."
    return [stage::write_report sizing $path $lines]
}
