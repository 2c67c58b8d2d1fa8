# Kit table comparison

namespace eval kittables {
    # Timing tables by the edge and figure of the simulated points
    variable tables {
        cell_rise {rise delay}
        cell_fall {fall delay}
        rise_transition {rise slew}
        fall_transition {fall slew}
    }

    # Tables whose excess the stress view is measured against
    variable excess_tables {cell_rise rise_transition}

    # Netlist views, the one that the libraries use first
    variable views {extracted stress}
}

# Return the signed error of a value in percent of a positive reference
proc kittables::error_percent {value reference} {
    foreach number [list $value $reference] {
        table::check_number $number
    }
    if {$reference <= 0} {
        error "kittables: the kit value $reference is not positive, so it has no error in percent"
    }
    return [expr {100.0 * ($value - $reference) / $reference}]
}

# Return the error of every point of a simulated table against the kit's table on the same index
proc kittables::errors {simulated kit} {
    foreach axis {index_1 index_2} {
        if {[dict get $simulated $axis] ne [dict get $kit $axis]} {
            error "kittables: the simulated $axis differs from the kit's"
        }
    }
    set errors {}
    foreach slew [dict get $kit index_1] simulated_row [dict get $simulated values] kit_row [dict get $kit values] {
        foreach load [dict get $kit index_2] value $simulated_row reference $kit_row {
            lappend errors [dict create slew $slew load $load kit $reference ngspice $value \
                percent [error_percent $value $reference]]
        }
    }
    return $errors
}

# Return the median error and the worst one, the greatest in magnitude with its sign; ties keep the first
proc kittables::summary {errors} {
    if {![llength $errors]} {
        error "kittables: no errors to sum up"
    }
    set worst {}
    foreach error $errors {
        set percent [table::check_number [dict get $error percent]]
        if {$worst eq "" || abs($percent) > abs([dict get $worst percent])} {
            set worst $error
        }
    }
    set median [table::median [lmap error $errors {dict get $error percent}]]
    return [dict create median $median worst $worst points [llength $errors]]
}

# Return the share of the extracted view's median excess that the stress view removes
proc kittables::share {extracted stress} {
    foreach number [list $extracted $stress] {
        table::check_number $number
    }
    if {$extracted <= 0} {
        error "kittables: the extracted median error $extracted% is no excess over the kit"
    }
    return [expr {1.0 - $stress / $extracted}]
}

# Simulate a cell on the kit's own grid of each arc and compare each timing table with the kit's
proc kittables::measure {library corner cell} {
    variable tables
    variable views
    set entries {}
    set contexts [dict create]
    foreach view $views {
        dict set contexts $view [nldm::context $library $corner $cell $view]
    }
    set arcs [nldm::arcs [dict get $contexts extracted function]]
    foreach arc $arcs {
        set input [dict get $arc input]
        set output [dict get $arc output]

        # Read the kit tables, which must share one index
        set kit [dict create]
        dict for {name -} $tables {
            dict set kit $name [kit::timing_table $library $corner $cell $output $input $name]
        }
        set first [dict get $kit cell_rise index_1]
        set second [dict get $kit cell_rise index_2]
        dict for {name table} $kit {
            if {[dict get $table index_1] ne $first || [dict get $table index_2] ne $second} {
                error "kittables: the kit's $name of $library $cell from $input to $output has an index of its own"
            }
        }

        # Simulate the kit grid on every view and compare
        set compared [dict create]
        foreach view $views {
            puts "kit tables: $library $cell $input to $output, $view view, [llength $first] x [llength $second] kit points"
            flush stdout
            set context [dict get $contexts $view]
            set points [dict get [nldm::simulate $context [list $arc] [dict create 0 [nldm::grid_points $first $second]]] 0]
            dict for {name pair} $tables {
                lassign $pair edge figure
                set simulated [nldm::build_table $points $first $second $edge $figure]
                dict set compared $view $name [summary [errors $simulated [dict get $kit $name]]]
            }
        }
        lappend entries [dict create library $library corner $corner cell $cell \
            input $input output $output views $compared]
    }
    return $entries
}

# Measure a cell of several libraries
proc kittables::study {corner libraries cell} {
    set entries {}
    foreach library $libraries {
        lappend entries {*}[measure $library $corner $cell]
    }
    return $entries
}

# Write the Markdown report of the comparison
proc kittables::report {path entries command run} {
    variable tables
    variable excess_tables
    variable views
    if {![llength $entries]} {
        error "kittables: nothing to report"
    }
    set corner [dict get [lindex $entries 0] corner]
    set cells [join [lsort -unique [lmap entry $entries {dict get $entry cell}]] {, }]
    set lines [list "# Kit tables against the extracted and stress views" "" \
        "Each library's $cells is simulated at $corner on the kit cell's own grid of input slew and output load, with the same arc decks as the written libraries, once on the extracted netlist as written and once on the stress view, which is the extracted netlist with the kit CDL's `sa`, `sb` and `sd` added to each device. The kit's own cell_rise, cell_fall, rise_transition and fall_transition tables of the same arc are read from the kit Liberty. The error at each grid point is the simulated value less the kit's, in percent of the kit's. The kit's transitions and the simulated slews are both the time between the slew thresholds divided by `slew_derate_from_library`." "" \
        "The written libraries use the extracted netlists as written, because signoff's arcs check simulates exactly those with `parasitics = \"c\"`. The stress view is measured here because silicon carries the stress." "" \
        "| Library | Arc | View | Table | Points | Median error (%) | Worst error (%) | Worst at slew (ns) | Worst at load (fF) | Kit (ps) | ngspice (ps) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach entry $entries {
        foreach view $views {
            dict for {name -} $tables {
                set figures [dict get $entry views $view $name]
                set worst [dict get $figures worst]
                lappend lines [format "| %s | %s to %s | %s | %s | %d | %+.2f | %+.2f | %.5g | %.5g | %.3f | %.3f |" \
                    [dict get $entry library] [dict get $entry input] [dict get $entry output] $view $name \
                    [dict get $figures points] [dict get $figures median] [dict get $worst percent] \
                    [expr {[dict get $worst slew] * 1e9}] [expr {[dict get $worst load] * 1e15}] \
                    [expr {[dict get $worst kit] * 1e12}] [expr {[dict get $worst ngspice] * 1e12}]]
            }
        }
    }

    # Give the share of each excess that the stress keys remove
    lappend lines "" "The share of the excess removed is 1 - median_stress / median_extracted, the part of the extracted view's median error over the kit's table that the stress keys take away." "" \
        "| Library | Arc | Table | Extracted median (%) | Stress median (%) | Share of the excess removed |" \
        "|---|---|---|---|---|---|"
    foreach entry $entries {
        foreach name $excess_tables {
            set extracted [dict get $entry views extracted $name median]
            set stress [dict get $entry views stress $name median]
            lappend lines [format "| %s | %s to %s | %s | %+.2f | %+.2f | %.3f |" [dict get $entry library] \
                [dict get $entry input] [dict get $entry output] $name $extracted $stress [share $extracted $stress]]
        }
    }
    lappend lines "" "This report was made by `$command` in run $run."
    return [stage::write_report kit-tables $path $lines]
}
