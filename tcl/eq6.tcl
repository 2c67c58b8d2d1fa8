# Frequency variance, Eq. (6)

namespace eval eq6 {}

# Return the predicted variance of F in Hz^2: the sum over devices of the squared
# sensitivities times the squared sigmas, for Vth and L. A device that stands for
# several equal stages counts once for each.
proc eq6::variance {devices} {
    set sum 0.0
    foreach device $devices {
        set count [expr {[dict exists $device stands_for] ? [dict get $device stands_for] : 1}]
        foreach {sensitivity sigma} {s_vth sigma_vth s_l sigma_l} {
            foreach key [list $sensitivity $sigma] {
                if {![dict exists $device $key]} {
                    error "eq6: device [dict get $device key] gives no $key"
                }
            }
            set sum [expr {$sum + $count * [dict get $device $sensitivity] ** 2 * [dict get $device $sigma] ** 2}]
        }
    }
    return $sum
}

# Return the share of a predicted variance taken by the nMOS and pMOS thresholds and by the lengths
proc eq6::shares {devices} {
    set parts [dict create vth_n 0.0 vth_p 0.0 l 0.0]
    foreach device $devices {
        set count [expr {[dict exists $device stands_for] ? [dict get $device stands_for] : 1}]
        set type vth_[dict get $device type]
        dict set parts $type [expr {[dict get $parts $type] + $count * [dict get $device s_vth] ** 2 * [dict get $device sigma_vth] ** 2}]
        dict set parts l [expr {[dict get $parts l] + $count * [dict get $device s_l] ** 2 * [dict get $device sigma_l] ** 2}]
    }
    set total [expr {[dict get $parts vth_n] + [dict get $parts vth_p] + [dict get $parts l]}]
    if {$total <= 0} {
        error "eq6: the predicted variance is $total, so it has no shares"
    }
    return [dict map {name part} $parts {expr {$part / $total}}]
}

# Compare a predicted variance with a reference variance: the error of the predicted sigma
# in percent, and whether it is within the limit. A negative or non-numeric predicted
# variance is a failed comparison with its own message.
proc eq6::compare {predicted reference limit_percent} {
    if {![string is double -strict $predicted] || [regexp -nocase {nan|inf} $predicted]} {
        return [dict create passed 0 message "Eq. (6) gives a non-numeric variance '$predicted'"]
    }
    if {$predicted < 0} {
        return [dict create passed 0 message "Eq. (6) gives a negative variance ([format %.6g $predicted] Hz^2)"]
    }
    foreach value [list $reference $limit_percent] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "eq6: '$value' is not a number"
        }
    }
    if {$reference <= 0} {
        error "eq6: the reference variance $reference must be positive"
    }
    set percent [expr {100.0 * (sqrt($predicted / $reference) - 1.0)}]
    set passed [expr {abs($percent) <= $limit_percent}]
    set message [format "Eq. (6) sigma is %+.4g%% off the reference sigma (limit %g%%)" $percent $limit_percent]
    return [dict create passed $passed error_percent $percent message $message]
}

# Attach each device's sigmas under a model, and the number of equal stages it stands for
proc eq6::devices {devices model kit_sigmas stands_for} {
    return [lmap device $devices {
        set sigmas [variation::sigmas $model $device $kit_sigmas]
        dict merge $device [dict create sigma_vth [dict get $sigmas vth] sigma_l [dict get $sigmas l] stands_for $stands_for]
    }]
}

# Return how many stages each perturbed device of a ring type stands for: all of them
# where only some stages of a ring of equal stages are perturbed, else one
proc eq6::stands_for {type} {
    set cells [ring::stage_cells [ring::options [list -ring $type]]]
    set stages [sensitivity::perturbed $type [llength $cells]]
    if {[llength $stages] == [llength $cells]} {
        return 1
    }
    if {[llength [lsort -unique $cells]] != 1} {
        error "eq6: the $type ring has unequal stages, so its unperturbed stages have no sensitivities"
    }
    return [expr {double([llength $cells]) / [llength $stages]}]
}

# Predict the relative frequency sigma and the variance shares of every ring, library and supply under each model
proc eq6::predict {study models kit_sigmas} {
    set predictions [dict create]
    dict for {library types} [dict get $study points] {
        dict for {type sweep} $types {
            set stands_for [stands_for $type]
            dict for {vdd point} $sweep {
                foreach name $models {
                    set devices [devices [dict get $point devices] [variation::model $name] $kit_sigmas $stands_for]
                    set variance [variance $devices]
                    dict set predictions $name $library $type $vdd [dict create variance $variance \
                        relative [expr {sqrt($variance) / [dict get $point f0]}] shares [shares $devices]]
                }
            }
        }
    }
    return $predictions
}

# Write the Markdown report of the predicted frequency sigma
proc eq6::report {path predictions command run} {
    set lines [list "# Predicted frequency sigma, Eq. (6)" "" \
        "The variance of the ring frequency is the sum over devices of (dF/dVth)^2 sigma_Vth^2 + (dF/dL)^2 sigma_L^2, after Eq. (6) of *Inhomogeneous Ring Oscillator for Within-Die Variability and RTN Characterization*, with the sensitivities of the sensitivity report. Stage 1 of INV-STD stands for each of its seven stages. Each device's sigmas come from a variation model of config/variation, with the sigma of a card of m fingers divided by the root of m. The tables give sigma_F / F0 in percent. The comparison with Monte Carlo is not built yet." "" \
        "| Model | Rule | sigma_Vth | sigma_L |" "|---|---|---|---|"]
    foreach name [dict keys $predictions] {
        set model [variation::model $name]
        switch -- [dict get $model rule] {
            uniform {
                set vth [format "%g mV (n), %g mV (p)" [expr {1e3 * [dict get $model sigma_vth n]}] [expr {1e3 * [dict get $model sigma_vth p]}]]
                set l [format "%g nm" [expr {1e9 * [dict get $model sigma_l]}]]
            }
            kit_shaped {
                set vth [format "the kit's own, times %g (n) and %g (p)" [dict get $model k n] [dict get $model k p]]
                set l [format "%g nm" [expr {1e9 * [dict get $model sigma_l]}]]
            }
            kit {
                set vth "the kit's own"
                set l "0"
            }
        }
        lappend lines "| $name | [dict get $model rule] | $vth | $l |"
    }
    foreach name [dict keys $predictions] {
        set libraries [dict get $predictions $name]
        set head "| Supply (V) |"
        set rule "|---|"
        set supplies {}
        dict for {library types} $libraries {
            dict for {type sweep} $types {
                append head " $library [sensitivity::ring_title $type] |"
                append rule "---|"
                lappend supplies {*}[dict keys $sweep]
            }
        }
        lappend lines "" "## $name: sigma_F / F0 (%)" "" $head $rule
        foreach vdd [lsort -real -decreasing -unique $supplies] {
            set row "| [format %.2f $vdd] |"
            dict for {library types} $libraries {
                dict for {type sweep} $types {
                    append row [expr {[dict exists $sweep $vdd] ? [format " %.3f |" [expr {100 * [dict get $sweep $vdd relative]}]] : " |"}]
                }
            }
            lappend lines $row
        }
        lappend lines "" "Share of the variance from VthN, VthP and L (%):" "" $head $rule
        foreach vdd [lsort -real -decreasing -unique $supplies] {
            set row "| [format %.2f $vdd] |"
            dict for {library types} $libraries {
                dict for {type sweep} $types {
                    if {[dict exists $sweep $vdd]} {
                        set shares [dict get $sweep $vdd shares]
                        append row [format " %.0f / %.0f / %.0f |" [expr {100 * [dict get $shares vth_n]}] \
                            [expr {100 * [dict get $shares vth_p]}] [expr {100 * [dict get $shares l]}]]
                    } else {
                        append row " |"
                    }
                }
            }
            lappend lines $row
        }
    }
    lappend lines "" "This report was made by `$command` in run $run."
    return [stage::write_report eq6 $path $lines]
}
