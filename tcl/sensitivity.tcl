# Transistor sensitivities, Eq. (5)

namespace eval sensitivity {}

# Return one setting of config/sensitivity.tcl
proc sensitivity::setting {name} {
    return [lucidring::config sensitivity $name]
}

# Return the central-difference step of a parameter, vth in volts or l in metres
proc sensitivity::step {parameter} {
    set steps [setting steps]
    if {![dict exists $steps $parameter]} {
        error "sensitivity: config/sensitivity.tcl gives no step for $parameter"
    }
    set step [dict get $steps $parameter]
    if {![string is double -strict $step] || $step <= 0} {
        error "sensitivity: the $parameter step must be a positive number, not '$step'"
    }
    return $step
}

# Return one limit in percent
proc sensitivity::limit {name} {
    set limits [setting limits]
    if {![dict exists $limits $name]} {
        error "sensitivity: config/sensitivity.tcl gives no $name limit"
    }
    return [dict get $limits $name]
}

# Return the binned model names inside a device subcircuit of the continuous model file
proc sensitivity::model_names {device} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]
    set bins [dict get [deck::fet_models $path] bins]
    set device [string tolower $device]
    if {![dict exists $bins $device]} {
        error "sensitivity: the device model file $path has no binned models for $device"
    }
    return [dict get $bins $device]
}

# Build a probe job that asks every bin of each device's model. Each device gives
# a key, its ngspice instance and its model subcircuit.
proc sensitivity::probe_job {name title corner netlist devices} {
    set probes {}
    set candidates {}
    set number 0
    foreach device $devices {
        incr number
        set names [model_names [dict get $device model]]
        dict set candidates $number [dict create key [dict get $device key] bins $names]
        set index 0
        foreach model $names {
            incr index
            lappend probes "let bin_${number}_$index = @[dict get $device instance]:$model\[lmin\]" \
                "print bin_${number}_$index"
        }
    }
    set vdd [dict get [lucidring::config corners corners] $corner vdd]
    set values [dict create title $title models [deck::models $corner] vdd $vdd \
        netlist $netlist probes [join $probes \n]]
    return [dict create name $name template bin_probe values $values \
        expect {supply} optional {bin_*} candidates $candidates]
}

# Run probe jobs and return the bin of each device, by job name and device key
proc sensitivity::probe_bins {jobs} {
    set results [pool::run $jobs]
    set bins [dict create]
    foreach job $jobs {
        set found [dict get $results [dict get $job name]]
        dict for {number candidate} [dict get $job candidates] {
            set answered {}
            set index 0
            foreach model [dict get $candidate bins] {
                incr index
                if {[dict exists $found bin_${number}_$index]} {
                    lappend answered $model
                }
            }
            if {[llength $answered] != 1} {
                error "sensitivity: the bin probe [dict get $job name] finds [llength $answered] model bins for device [dict get $candidate key], not one"
            }
            dict set bins [dict get $job name] [dict get $candidate key] [lindex $answered 0]
        }
    }
    return $bins
}

# Build the probe job of one ring cell: one instance with its supply pins at VDD and every other pin at ground
proc sensitivity::bin_job {library corner cell} {
    set context [ring::context $library $corner [list $cell]]
    set view [dict get $context views $cell]
    set ports [lmap port [dict get $view subckt ports] {expr {$port in {VPWR VPB} ? "vpwr" : "0"}}]
    set devices [lmap device [dict get $view subckt devices] {
        dict create key [dict get $device name] instance "xcell.[string tolower [dict get $device name]]" \
            model [dict get $device model]
    }]
    return [probe_job "$library/$corner/$cell/bins" "$cell model bins, [dict get [kit::table] $library prefix], $corner" \
        $corner "[dict get $context subckt]\nxcell [join $ports] [dict get $view name]" $devices]
}

# Find the model bin of every device of each cell, as a dict of cell and device name to model name
proc sensitivity::bins {library corner cells} {
    set cells [lsort -unique $cells]
    set jobs [lmap cell $cells {bin_job $library $corner $cell}]
    set found [probe_bins $jobs]
    set bins [dict create]
    foreach cell $cells job $jobs {
        dict set bins $cell [dict get $found [dict get $job name]]
    }
    return $bins
}

# Write the control line that sets a model copy's xl to a base value plus a shift in metres
proc sensitivity::xl_line {card base shift} {
    if {![string is double -strict $shift]} {
        error "sensitivity: the xl shift of $card must be a number of metres, not '$shift'"
    }
    return "altermod @${card}\[xl\] = $base + [format %.10g $shift]"
}

# List the perturbed devices of a ring in stage and name order, each with its instance path and model copy
proc sensitivity::devices {context stages bins} {
    set devices {}
    foreach stage $stages {
        foreach device [lsort -command {apply {{a b} {string compare [dict get $a name] [dict get $b name]}}} \
                [ring::devices $context $stage]] {
            set cell [dict get $device cell]
            set name [dict get $device name]
            if {![dict exists $bins $cell $name]} {
                error "sensitivity: no model bin is known for device $name of $cell"
            }
            dict set device card "[dict get $device instance]:[dict get $bins $cell $name]"
            dict set device key "stage$stage.$name"
            lappend devices $device
        }
    }
    return $devices
}

# Return the own-value expressions that a deck reads before its runs
proc sensitivity::own_values {devices} {
    set own {}
    set number 0
    foreach device $devices {
        incr number
        lappend own own_vth_$number "@[dict get $device path]\[delvto\]" own_xl_$number "@[dict get $device card]\[xl\]"
    }
    return $own
}

# Build the run list: the nominal run, then plus and minus each step of some parameters on every device
proc sensitivity::runs {devices scale {parameters {vth l}}} {
    set runs [list [dict create label nominal set {} restore {}]]
    set number 0
    foreach device $devices {
        incr number
        set path [dict get $device path]
        set card [dict get $device card]
        foreach parameter $parameters {
            set step [expr {$scale * [step $parameter]}]
            foreach sign {1 -1} {
                set shift [expr {$sign * $step}]
                if {$parameter eq "vth"} {
                    set set [ring::delvto_line $path own_vth_$number $shift]
                    set restore [ring::delvto_line $path own_vth_$number 0]
                    set label [format "%s delvto %+g mV" [dict get $device key] [expr {1e3 * $shift}]]
                } else {
                    set set [xl_line $card own_xl_$number $shift]
                    set restore [xl_line $card own_xl_$number 0]
                    set label [format "%s xl %+g nm" [dict get $device key] [expr {1e9 * $shift}]]
                }
                lappend runs [dict create label $label set [list $set] restore [list $restore] \
                    device $number parameter $parameter sign $sign step $step]
            }
        }
    }
    return $runs
}

# Return the stages perturbed in a ring type
proc sensitivity::perturbed {type count} {
    set perturbed [setting perturbed]
    if {![dict exists $perturbed $type]} {
        error "sensitivity: config/sensitivity.tcl names no perturbed stages for the $type ring"
    }
    set stages [dict get $perturbed $type]
    if {$stages eq "*"} {
        set stages {}
        for {set stage 1} {$stage <= $count} {incr stage} {
            lappend stages $stage
        }
    }
    foreach stage $stages {
        if {![string is integer -strict $stage] || $stage < 1 || $stage > $count} {
            error "sensitivity: stage $stage of the $type ring is not a stage from 1 to $count"
        }
    }
    return $stages
}

# Build the batched job of one ring at one supply: every step of every device of some stages
proc sensitivity::job {library corner type vdd estimate stages bins args} {
    set options [dict merge [dict create -scale 1 -step_fraction "" -parameters {vth l} -tolerances [setting tolerances]] $args]
    set scale [dict get $options -scale]
    set parameters [dict get $options -parameters]
    if {![llength $parameters] || [llength [lsort -unique $parameters]] != [llength $parameters]
            || [llength [lmap parameter $parameters {expr {$parameter in {vth l} ? [continue] : $parameter}}]]} {
        error "sensitivity: the perturbed parameters must be vth, l or both, not '$parameters'"
    }
    set fraction [dict get $options -step_fraction]
    if {$fraction eq ""} {
        set fraction [dict get [ring::settings] steps_per_period]
    }
    set cells [ring::stage_cells [ring::options [list -ring $type]]]
    set context [ring::context $library $corner $cells]
    set devices [devices $context $stages $bins]
    if {[dict exists $options -devices]} {
        set wanted [dict get $options -devices]
        set devices [lmap device $devices {expr {[dict get $device key] in $wanted ? $device : [continue]}}]
        if {[llength $devices] != [llength $wanted]} {
            error "sensitivity: the $library $type ring has no device among [join $wanted {, }]"
        }
    }
    set runs [runs $devices $scale $parameters]
    set tag "sens-x$scale-stages[join $stages -]"
    if {$parameters ne {vth l}} {
        append tag "-[join $parameters ,]"
    }
    if {[dict get $options -tolerances] ne [setting tolerances]} {
        append tag "-[join [dict get $options -tolerances] {}]"
    }
    if {[dict exists $options -devices]} {
        append tag "-[join [dict get $options -devices] ,]"
    }
    set job [ring::batch_job $library $corner $vdd $estimate $runs -ring $type -step_fraction $fraction \
        -own [own_values $devices] -tag $tag -tolerances [dict get $options -tolerances]]
    dict set job devices $devices
    dict set job type $type
    dict set job parameters $parameters
    return $job
}

# Turn a sensitivity job's results into F0 and each device's dF/dVth in Hz/V and dF/dL in Hz/m
proc sensitivity::result {job results} {
    set runs [ring::batch_results $job $results]
    set frequencies [dict create]
    foreach run [dict get $job values run_list] outcome $runs {
        if {![dict exists $run device]} {
            set f0 [dict get $outcome frequency]
            continue
        }
        dict set frequencies [dict get $run device] [dict get $run parameter] [dict get $run sign] [dict get $outcome frequency]
        dict set frequencies [dict get $run device] [dict get $run parameter] step [dict get $run step]
    }
    set devices {}
    set number 0
    foreach device [dict get $job devices] {
        incr number
        foreach parameter [dict get $job parameters] {
            set entry [dict get $frequencies $number $parameter]
            dict set device s_$parameter [difference [dict get $entry 1] [dict get $entry -1] [dict get $entry step]]
        }
        dict set device own_vth [dict get $results own_vth_$number]
        dict set device own_xl [dict get $results own_xl_$number]
        lappend devices $device
    }
    return [dict create f0 $f0 devices $devices]
}

# Refuse a value that is not a finite number
proc sensitivity::check_number {value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "sensitivity: '$value' is not a number"
    }
    return $value
}

# Return a central difference
proc sensitivity::difference {plus minus step} {
    foreach value [list $plus $minus $step] {
        check_number $value
    }
    if {$step <= 0} {
        error "sensitivity: the step $step must be positive"
    }
    return [expr {($plus - $minus) / (2.0 * $step)}]
}

# Compare a sensitivity with its reference: the change in percent of the reference's magnitude
proc sensitivity::agreement {reference value limit_percent} {
    foreach number [list $reference $value $limit_percent] {
        check_number $number
    }
    if {$reference == 0} {
        error "sensitivity: a reference sensitivity of zero has no relative change"
    }
    set percent [expr {100.0 * ($value - $reference) / abs($reference)}]
    return [dict create change_percent $percent passed [expr {abs($percent) <= $limit_percent}]]
}

# Return the supplies of a ring type's allowed sweep, highest first
proc sensitivity::supplies {library type} {
    lassign [ring::allowed $library $type] low high
    set step [setting supply_step]
    set supplies {}
    for {set index 0} {$high - $index * $step >= $low - 1e-9} {incr index} {
        lappend supplies [format %.3f [expr {$high - $index * $step}]]
    }
    return $supplies
}

# Say which supplies the study ran under a scope
proc sensitivity::supplies_sentence {scope} {
    set sentence "The supplies are the allowed sweep of each ring type in steps of [setting supply_step] V"
    if {[llength $scope]} {
        return "$sentence, kept to the supplies of the gated comparisons and the two ends of each sweep, as this build names them."
    }
    return "$sentence."
}

# Return the supplies that the study runs for one ring under a scope of {library type vdd} entries:
# the allowed sweep for an empty scope, or else the supplies that the scope names and the two ends
# of the sweep, where the checks run. make sample scopes the study to the gated comparisons.
proc sensitivity::studied {library type scope} {
    set supplies [supplies $library $type]
    if {![llength $scope]} {
        return $supplies
    }
    set kept [list [lindex $supplies 0] [lindex $supplies end]]
    foreach entry $scope {
        lassign $entry named_library named_type vdd
        if {$named_library ne $library || $named_type ne $type} continue
        if {![string is double -strict $vdd] || [format %.3f $vdd] ni $supplies} {
            error "sensitivity: $vdd V is not a supply of the $library $type sweep ([join $supplies {, }])"
        }
        lappend kept [format %.3f $vdd]
    }
    set studied {}
    foreach vdd $supplies {
        if {$vdd in $kept} {
            lappend studied $vdd
        }
    }
    return $studied
}

# Return the ratio of each device's |dF/dVth| to the median of the standard stages' devices
proc sensitivity::ratios {devices own_cells} {
    set standard [lmap device $devices {
        expr {[dict get $device cell] in $own_cells ? [continue] : abs([dict get $device s_vth])}
    }]
    if {![llength $standard]} {
        error "sensitivity: the ring has no standard stage to compare with"
    }
    set median [table::median $standard]
    if {$median <= 0} {
        error "sensitivity: the median sensitivity of the standard stages is $median"
    }
    return [lmap device $devices {expr {abs([dict get $device s_vth]) / $median}}]
}

# Write the netlist lines of bench devices: the gate and drain of each at the rail opposite its
# source. A device may carry more instance keys, such as sa, sb and sd, as a dict under keys.
proc sensitivity::bench_netlist {vdd devices} {
    set lines {}
    set number 0
    foreach device $devices {
        incr number
        if {[dict get $device type] eq "n"} {
            lassign [list 0 $vdd $vdd] source gate drain
        } else {
            lassign [list $vdd 0 0] source gate drain
        }
        set card "xdut_$number drain_$number gate_$number source_$number source_$number [dict get $device model] w=[dict get $device w] l=[dict get $device l]"

        # Add the extra instance keys
        if {[dict exists $device keys]} {
            set keys [dict get $device keys]
            if {[llength $keys] % 2} {
                error "sensitivity: the bench keys of [dict get $device key] must be pairs of a name and a value, not '$keys'"
            }
            foreach {name value} $keys {
                if {![regexp {^[a-z][a-z0-9_]*$} $name] || $name in {w l}} {
                    error "sensitivity: '$name' is not an extra instance key of bench device [dict get $device key]"
                }
                check_number $value
                append card " $name=[format %.10g $value]"
            }
        }
        lappend lines "vsource_$number source_$number 0 $source" "vgate_$number gate_$number 0 $gate" \
            "vdrain_$number drain_$number 0 $drain" $card
    }
    return [join $lines \n]
}

# Build the single-device DC bench. Each device is shifted in delvto (volts) or xl
# (metres) by the same writers as the ring decks.
proc sensitivity::bench_job {corner vdd devices bins} {
    set own {}
    set nominal {}
    set shift {}
    set shifted {}
    set expect {}
    set number 0
    foreach device $devices {
        incr number
        set path "m.xdut_$number.m[dict get $device model]"
        set value [dict get $device shift]
        switch -- [dict get $device parameter] {
            vth {
                set target "@$path\[delvto\]"
                set line [ring::delvto_line $path own_$number $value]
            }
            l {
                set target "@xdut_$number:[dict get $bins [dict get $device key]]\[xl\]"
                set line [xl_line "xdut_$number:[dict get $bins [dict get $device key]]" own_$number $value]
            }
            default {
                error "sensitivity: the bench shifts vth or l, not '[dict get $device parameter]'"
            }
        }
        lappend own "let own_$number = $target" "print own_$number"
        lappend nominal "let id_nominal_$number = abs(i(vdrain_$number))" "let gm_$number = @$path\[gm\]" \
            "print id_nominal_$number" "print gm_$number"
        lappend shift $line
        lappend shifted "let id_shifted_$number = abs(i(vdrain_$number))" "let applied_$number = $target" \
            "print id_shifted_$number" "print applied_$number"
        lappend expect own_$number id_nominal_$number gm_$number id_shifted_$number applied_$number
    }
    set values [dict create title "single-device DC bench, $corner, [format %.2f $vdd] V" \
        models [deck::models $corner] devices [bench_netlist $vdd $devices] \
        own [join $own \n] nominal [join $nominal \n] shift [join $shift \n] shifted [join $shifted \n]]
    return [dict create name "bench/$corner/[format %.3f $vdd]V/[join [lmap device $devices {dict get $device key}] ,]" \
        template dc_bench values $values expect $expect]
}

# Run the DC bench and return, for each device key, its own and applied values,
# its drain current before and after the shift, and its gm
proc sensitivity::bench {corner vdd devices} {
    set probed [lmap device $devices {expr {[dict get $device parameter] eq "l" ? $device : [continue]}}]
    set bins [dict create]
    if {[llength $probed]} {
        set instances {}
        set number 0
        foreach device $devices {
            incr number
            if {[dict get $device parameter] eq "l"} {
                lappend instances [dict create key [dict get $device key] instance xdut_$number model [dict get $device model]]
            }
        }
        set probe [probe_job "bench/$corner/bins/[join [lmap device $probed {dict get $device key}] ,]" \
            "bench model bins, $corner" $corner [bench_netlist $vdd $devices] $instances]
        set bins [dict get [probe_bins [list $probe]] [dict get $probe name]]
    }
    set job [bench_job $corner $vdd $devices $bins]
    set results [dict get [pool::run [list $job]] [dict get $job name]]
    set out [dict create]
    set number 0
    foreach device $devices {
        incr number
        foreach name {own applied id_nominal id_shifted gm} {
            dict set out [dict get $device key] $name [dict get $results ${name}_$number]
        }
    }
    return $out
}

# Compare a device's current shift with gm times its delvto step. A higher Vth lowers
# an nMOS current; a positive delvto lowers a pMOS |Vth| and raises its current.
proc sensitivity::bench_check {type result step limit_percent} {
    foreach name {id_nominal id_shifted gm} {
        if {![dict exists $result $name]} {
            error "sensitivity: the bench result gives no $name"
        }
        check_number [dict get $result $name]
    }
    foreach number [list $step $limit_percent] {
        check_number $number
    }
    switch -- $type {
        n { set sense -1.0 }
        p { set sense 1.0 }
        default { error "sensitivity: a device type is n or p, not '$type'" }
    }
    set hand [expr {$sense * [dict get $result gm] * $step}]
    if {$hand == 0} {
        error "sensitivity: gm times the step is zero, so the bench has nothing to compare"
    }
    set measured [expr {[dict get $result id_shifted] - [dict get $result id_nominal]}]
    set percent [expr {100.0 * ($measured - $hand) / abs($hand)}]
    return [dict create measured $measured hand $hand error_percent $percent passed [expr {abs($percent) <= $limit_percent}]]
}

# Compare a device's measured current shift, in percent of its current without the stress keys,
# with an expected shift, within a limit in percent of the expected shift's magnitude
proc sensitivity::stress_check {result expected_percent limit_percent} {
    foreach name {id_plain id_stress} {
        if {![dict exists $result $name]} {
            error "sensitivity: the stress bench result gives no $name"
        }
        check_number [dict get $result $name]
    }
    foreach number [list $expected_percent $limit_percent] {
        check_number $number
    }
    set plain [dict get $result id_plain]
    if {$plain <= 0} {
        error "sensitivity: the current without the stress keys is $plain, so the bench has no shift to give"
    }
    if {$expected_percent == 0} {
        error "sensitivity: an expected shift of zero has no magnitude to compare with"
    }
    set measured [expr {100.0 * ([dict get $result id_stress] - $plain) / $plain}]
    set percent [expr {100.0 * ($measured - $expected_percent) / abs($expected_percent)}]
    return [dict create measured_percent $measured expected_percent $expected_percent \
        error_percent $percent passed [expr {abs($percent) <= $limit_percent}]]
}

# Take the nominal period of each ring type, library and supply from the range study's sweep at the
# corner, whose decks are cached wherever the range study has run
proc sensitivity::nominal {corner libraries types scope} {
    # Sweep the nominal rings alone down to the lowest studied supply under a scope
    set options {}
    if {[llength $scope]} {
        set lowest {}
        foreach library $libraries {
            foreach type $types {
                lappend lowest {*}[studied $library $type $scope]
            }
        }
        set options [list -shifts 0 -floor [lindex [lsort -real $lowest] 0]]
    }
    set sweeps [range::study [list $corner] $libraries $types [kitsigma::sigmas] {*}$options]
    set periods [dict create]
    foreach library $libraries {
        foreach type $types {
            set points [dict get $sweeps [list $library $type $corner] points]
            foreach vdd [studied $library $type $scope] {
                set found [lmap point $points {expr {abs([dict get $point vdd] - $vdd) < 1e-6 ? $point : [continue]}}]
                if {[llength $found] != 1} {
                    error "sensitivity: the range study of the $library $type ring has no point at $vdd V"
                }
                dict set periods $library $type $vdd [dict get [lindex $found 0] period]
            }
        }
    }
    return $periods
}

# Compute the sensitivities of every ring type of every library over its allowed sweep, or the
# supplies of a scope
proc sensitivity::study {corner libraries types scope args} {
    set options [dict merge [dict create -select {}] $args]
    set periods [nominal $corner $libraries $types $scope]

    # Find the model bins once for each library
    set bins [dict create]
    foreach library $libraries {
        set cells {}
        foreach type $types {
            lappend cells {*}[ring::stage_cells [ring::options [list -ring $type]]]
        }
        dict set bins $library [sensitivity::bins $library $corner $cells]
    }

    # Run every step of every perturbed device, one deck for each ring and supply
    set jobs {}
    foreach library $libraries {
        foreach type $types {
            set count [llength [ring::stage_cells [ring::options [list -ring $type]]]]
            dict for {vdd period} [dict get $periods $library $type] {
                lappend jobs [job $library $corner $type $vdd $period [perturbed $type $count] [dict get $bins $library]]
            }
        }
    }
    set results [ring::run_batches $jobs]
    set points [dict create]
    foreach job $jobs {
        set point [result $job [dict get $results [dict get $job name]]]
        dict set point vdd [dict get $job vdd]
        dict set points [lindex [split [dict get $job name] /] 0] [dict get $job type] [format %.3f [dict get $job vdd]] $point
    }

    # Keep the first run of each ring and supply, whose saved state the checks at twice the step
    # start from, so that their decks do not run the same long first run again. The checks at half
    # the time step share one first run of their own at that step, because from the study's state
    # one of their central differences moved by more than 1%.
    set firsts [dict create]
    set nominal [pool::run [lmap job $jobs {ring::nominal_job $job}]]
    foreach job $jobs {
        dict set firsts [lindex [split [dict get $job name] /] 0] [dict get $job type] [format %.3f [dict get $job vdd]] \
            [dict get $nominal [dict get $job name]/nominal]
    }

    # Check every device, or those that a selection command picks from the sensitivities
    set selected {}
    if {[dict get $options -select] ne ""} {
        set selected [{*}[dict get $options -select] $points]
    }
    set checks [checks $corner $libraries $types $periods $bins $points $firsts $selected]

    # Compare with the looser tolerances in the whole study alone, because it is a report and not a check
    set loose {}
    if {![llength $scope]} {
        set loose [loose $corner $libraries $types $periods $bins $points]
    }
    return [dict create corner $corner scope $scope points $points checks $checks loose $loose selected $selected]
}

# Compare every dF/dVth at both ends of each allowed sweep with the one at the ring sweeps'
# looser tolerances, to show which devices need the tighter ones. Reported, not a check.
proc sensitivity::loose {corner libraries types periods bins points} {
    set tolerances [dict get [ring::settings] tolerances]
    set jobs {}
    foreach library $libraries {
        foreach type $types {
            set cells [ring::stage_cells [ring::options [list -ring $type]]]
            set context [ring::context $library $corner $cells]
            set sensitive [lmap device [ring::sensitive $context 1] {string cat stage1. [dict get $device name]}]
            set supplies [supplies $library $type]
            foreach vdd [lsort -unique [list [lindex $supplies 0] [lindex $supplies end]]] {
                set job [job $library $corner $type $vdd [dict get $periods $library $type $vdd] [perturbed $type [llength $cells]] \
                    [dict get $bins $library] -parameters {vth} -tolerances $tolerances]
                dict set job compared [dict create library $library type $type vdd $vdd sensitive $sensitive]
                lappend jobs $job
            }
        }
    }
    set results [ring::run_batches $jobs]
    set entries {}
    foreach job $jobs {
        set compared [dict get $job compared]
        set reference [dict get $points [dict get $compared library] [dict get $compared type] [dict get $compared vdd] devices]
        foreach device [dict get [result $job [dict get $results [dict get $job name]]] devices] reference_device $reference {
            if {[dict get $device key] ne [dict get $reference_device key]} {
                error "sensitivity: the loose-tolerance deck of [dict get $job name] lists [dict get $device key] where the study has [dict get $reference_device key]"
            }
            set base [dict get $reference_device s_vth]
            set value [dict get $device s_vth]
            set key [dict get $device key]
            lappend entries [dict merge [dict remove $compared sensitive] [dict create device $key \
                sensitive [expr {$key in [dict get $compared sensitive]}] \
                reference $base value $value change_percent [dict get [agreement $base $value 0] change_percent]]]
        }
    }
    return $entries
}

# Return the greatest change in magnitude of some entries, with its sign; ties keep the first
proc sensitivity::largest_change {entries} {
    if {![llength $entries]} {
        error "sensitivity: no changes to pick from"
    }
    set largest [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {abs([check_number [dict get $entry change_percent]]) > abs([check_number [dict get $largest change_percent]])} {
            set largest $entry
        }
    }
    return $largest
}

# Check at both ends of each allowed sweep, at twice the step and at half the maximum time step: both
# parameters of the sensitive devices, and dF/dVth of every other perturbed device, which the ratios use
proc sensitivity::checks {corner libraries types periods bins points firsts {selected {}}} {
    set fraction [dict get [ring::settings] steps_per_period]
    set jobs {}
    foreach library $libraries {
        foreach type $types {
            set cells [ring::stage_cells [ring::options [list -ring $type]]]
            set context [ring::context $library $corner $cells]
            set stages [perturbed $type [llength $cells]]
            set sensitive [lmap device [ring::sensitive $context 1] {string cat stage1. [dict get $device name]}]
            set others {}
            foreach device [devices $context $stages [dict get $bins $library]] {
                if {[dict get $device key] ni $sensitive} {
                    lappend others [dict get $device key]
                }
            }
            set groups [list {1} $sensitive {vth l}]
            if {[llength $others]} {
                lappend groups $stages $others {vth}
            }
            set supplies [supplies $library $type]
            foreach vdd [lsort -unique [list [lindex $supplies 0] [lindex $supplies end]]] {
                set period [dict get $periods $library $type $vdd]
                set kept $groups
                if {[llength $selected]} {
                    if {![dict exists $selected $library $type $vdd]} {
                        error "sensitivity: the check selection names no devices of the $library $type ring at $vdd V, an end of its sweep"
                    }
                    set kept [select_groups $groups [dict get $selected $library $type $vdd]]
                }
                foreach {kind options} [list step {-scale 2} timestep [list -step_fraction [expr {2 * $fraction}]]] {
                    foreach {group_stages keys parameters} $kept {
                        set job [job $library $corner $type $vdd $period $group_stages [dict get $bins $library] \
                            {*}$options -devices $keys -parameters $parameters]
                        dict set job check [dict create library $library type $type vdd $vdd kind $kind]
                        lappend jobs $job
                    }
                }
            }
        }
    }
    # Start the checks at twice the step from the study's first runs, and the checks at half the
    # time step of one ring and supply from one first run of their own at that step
    set step_jobs [lmap job $jobs {expr {[dict get $job check kind] eq "step" ? $job : [continue]}}]
    set timestep_jobs [lmap job $jobs {expr {[dict get $job check kind] eq "timestep" ? $job : [continue]}}]
    set given [given_firsts $step_jobs $firsts check]
    dict for {name first} [given_firsts $timestep_jobs [shared_firsts $timestep_jobs] check] {
        dict set given $name $first
    }
    set results [ring::run_batches $jobs $given]
    set checks {}
    foreach job $jobs {
        set check [dict get $job check]
        set outcome [result $job [dict get $results [dict get $job name]]]
        set reference [dict get $points [dict get $check library] [dict get $check type] [dict get $check vdd] devices]
        foreach device [dict get $outcome devices] {
            set key [dict get $device key]
            set match [lmap entry $reference {expr {[dict get $entry key] eq $key ? $entry : [continue]}}]
            if {[llength $match] != 1} {
                error "sensitivity: the check of [dict get $job name] has device $key, which the study has [llength $match] times"
            }
            foreach parameter [dict get $job parameters] {
                set base [dict get [lindex $match 0] s_$parameter]
                set value [dict get $device s_$parameter]
                set agreement [agreement $base $value [limit [dict get $check kind]]]
                lappend checks [dict merge $check [dict create device $key parameter $parameter \
                    reference $base value $value] $agreement]
            }
        }
    }
    return $checks
}

# Name, for each job, the first run of the study's own job of the same ring and supply, from
# whose saved state the job's runs start, by the job's entry of library, type and supply. The
# jobs must share that first run's time step and tolerances.
proc sensitivity::given_firsts {jobs firsts entry} {
    set given [dict create]
    foreach job $jobs {
        set key [dict get $job $entry]
        set path [list [dict get $key library] [dict get $key type] [format %.3f [dict get $key vdd]]]
        if {![dict exists $firsts {*}$path]} {
            error "sensitivity: the study has no first run of the [join $path { }] V ring that [dict get $job name] starts from"
        }
        dict set given [dict get $job name] [dict get $firsts {*}$path]
    }
    return $given
}

# Run the first run of the first job of each ring and supply among some jobs, which the
# others of that ring and supply share, and return them by library, type and supply
proc sensitivity::shared_firsts {jobs} {
    set leaders [dict create]
    foreach job $jobs {
        set check [dict get $job check]
        set path [list [dict get $check library] [dict get $check type] [format %.3f [dict get $check vdd]]]
        if {![dict exists $leaders $path]} {
            dict set leaders $path [ring::nominal_job $job]
        }
    }
    set nominal [pool::run [dict values $leaders]]
    set firsts [dict create]
    dict for {path first} $leaders {
        dict set firsts {*}$path [dict get $nominal [dict get $first name]]
    }
    return $firsts
}

# Say which devices a build checked, where it checked only a selection
proc sensitivity::selection_sentence {study} {
    if {![dict exists $study selected] || ![dict size [dict get $study selected]]} {
        return ""
    }
    set share [format %g [expr {100.0 * [lucidring::config comparisons sample_check_share]}]]
    return " This build ran the checks again only for the devices that carry at least $share% of the Eq. (6) variance of a gated comparison that it ran, under the Monte Carlo's variation model. The checks of the other devices stand in the committed report of make."
}

# Keep the devices of some check groups that a selection names, and drop the groups left empty
proc sensitivity::select_groups {groups keys} {
    set kept {}
    foreach {stages devices parameters} $groups {
        set devices [lmap device $devices {expr {$device in $keys ? $device : [continue]}}]
        if {[llength $devices]} {
            lappend kept $stages $devices $parameters
        }
    }
    return $kept
}

# Name a ring type as the paper does
proc sensitivity::ring_title {type} {
    return [dict get {inv_std INV-STD npass_i NPASS-I ppass_i PPASS-I} $type]
}

# Write the Markdown report of the sensitivities
proc sensitivity::report {path study command run} {
    set points [dict get $study points]
    set corner [dict get $study corner]
    set own_cells [lmap {cell pins} [lucidring::config cells ring_cells] {expr {[dict exists $pins own] ? $cell : [continue]}}]
    set vth [format %g [expr {1e3 * [step vth]}]]
    set l [format %g [expr {1e9 * [step l]}]]
    set lines [list "# Transistor sensitivities" "" \
        "The sensitivity of the ring frequency F to each device is a central difference after Eq. (5) of *Inhomogeneous Ring Oscillator for Within-Die Variability and RTN Characterization*. The threshold step is ±$vth mV on the instance's `delvto`, set to its own value plus the step, the own value being read first because the kit gives some flavours a non-zero one. The length step is ±$l nm on `xl` of the instance's own model copy, whose bin a probe run finds, because the devices sit at the smallest bin and a shorter drawn length has no model. Every step of one ring at one supply runs after the nominal run, at $corner ([dict get [lucidring::config corners corners] $corner temp] C), with a maximum time step of one [dict get [ring::settings] steps_per_period]th of the nominal period that the range study measured at the same supply and the simulator tolerances [ring::tolerance_line [setting tolerances]], tighter than the ring sweeps' [ring::tolerance_line [dict get [ring::settings] tolerances]], because a far inv_1 device moves F by only a few parts in 10^4 over its step. [ring::saved_sentence] The INV-STD ring has seven equal stages, so only stage 1 is perturbed and its sensitivities stand for each stage. Every device of the NPASS-I and PPASS-I rings is perturbed. The inv_1 stages are the kit cell's layout, extracted by `signoff extract`, where every finger is its own device. The project's own cells are simulated from their schematics, because they have no layout." "" \
        "A positive `delvto` raises an nMOS threshold and lowers a pMOS |Vth|, because the pMOS models carry a negative `vth0`. An nMOS that slows the ring therefore has a negative dF/dVth and a pMOS a positive one. [supplies_sentence [dict get $study scope]]" ""]

    # Tabulate the nominal frequencies
    set libraries [dict keys $points]
    set head "| Supply (V) |"
    set rule "|---|"
    foreach library $libraries {
        foreach type [dict keys [dict get $points $library]] {
            append head " $library [ring_title $type] (MHz) |"
            append rule "---|"
        }
    }
    lappend lines "## Nominal frequency" "" $head $rule
    set supplies {}
    foreach library $libraries {
        foreach type [dict keys [dict get $points $library]] {
            lappend supplies {*}[dict keys [dict get $points $library $type]]
        }
    }
    foreach vdd [lsort -real -decreasing -unique $supplies] {
        set row "| [format %.2f $vdd] |"
        foreach library $libraries {
            foreach type [dict keys [dict get $points $library]] {
                if {[dict exists $points $library $type $vdd]} {
                    append row [format " %.3f |" [expr {1e-6 * [dict get $points $library $type $vdd f0]}]]
                } else {
                    append row " |"
                }
            }
        }
        lappend lines $row
    }

    # Tabulate each device's sensitivities over the sweep
    foreach library $libraries {
        foreach type [dict keys [dict get $points $library]] {
            set sweep [dict get $points $library $type]
            set vdds [lsort -real -decreasing [dict keys $sweep]]
            foreach {parameter title unit} {vth dF/dVth Hz/V l dF/dL Hz/m} {
                lappend lines "" "## $library [ring_title $type]: $title ($unit)" ""
                set head "| Device | Type | W/L (um) | m |"
                set rule "|---|---|---|---|"
                foreach vdd $vdds {
                    append head " [format %.2f $vdd] V |"
                    append rule "---|"
                }
                lappend lines $head $rule
                set first [dict get $sweep [lindex $vdds 0] devices]
                foreach device $first {
                    set key [dict get $device key]
                    set row [format "| %s (%s) | %s | %g/%g | %g |" $key [dict get $device cell] [dict get $device type] \
                        [dict get $device w] [dict get $device l] [dict get $device m]]
                    foreach vdd $vdds {
                        set entry [lmap item [dict get $sweep $vdd devices] {expr {[dict get $item key] eq $key ? $item : [continue]}}]
                        append row [format " %.3e |" [dict get [lindex $entry 0] s_$parameter]]
                    }
                    lappend lines $row
                }
            }
        }
    }

    # Compare the slow stage with the standard stages
    lappend lines "" "## Each device against the standard stages" "" \
        "Each ratio is the device's |dF/dVth| over the median |dF/dVth| of every perturbed device of the inv_1 stages of the same ring and supply: the six after the slow stage in NPASS-I and PPASS-I, and stage 1, which stands for all seven, in INV-STD. Every dF/dVth that a ratio or its median uses is checked at both ends of each sweep (see the last section), and a check that misses is listed in `signoff/pending`." "" \
        "The paper's figures are printed for comparison only and are never a pass mark: its INV-NPASS-O ring at 1.2 V gives 18 for the pass gate and the nMOSFET and 7 for the pMOSFET, more than 100 at 0.8 V, and its INV-NPASS-I ring about 50 for the nMOSFETs of the slow stage. Its rings, process and supplies differ from these." ""
    foreach library $libraries {
        foreach type [dict keys [dict get $points $library]] {
            set sweep [dict get $points $library $type]
            set vdds [lsort -real -decreasing [dict keys $sweep]]
            set keys [lmap device [dict get $sweep [lindex $vdds 0] devices] {dict get $device key}]
            set head "| $library [ring_title $type] |"
            set rule "|---|"
            foreach vdd $vdds {
                append head " [format %.2f $vdd] V |"
                append rule "---|"
            }
            lappend lines $head $rule
            foreach key $keys {
                set row "| $key |"
                foreach vdd $vdds {
                    set devices [dict get $sweep $vdd devices]
                    set ratios [ratios $devices $own_cells]
                    foreach device $devices ratio $ratios {
                        if {[dict get $device key] eq $key} {
                            append row [format " %.1f |" $ratio]
                        }
                    }
                }
                lappend lines $row
            }
            lappend lines ""
        }
    }

    # List the step and time-step checks
    lappend lines "## Step and time-step checks" "" \
        "The sensitive devices of each ring (both devices of INV-STD stage 1, the pass gate and the inverter device of the slow edge in the project's cells) are run again at both ends of each allowed sweep, in dF/dVth and dF/dL: once at twice the step, and once at half the maximum time step. Every other perturbed device of NPASS-I and PPASS-I, whose dF/dVth the ratios above use, is run again the same way in dF/dVth. Each sensitivity must stay within [limit step]% and [limit timestep]% of its own, as a share of the own magnitude.[selection_sentence $study]" "" \
        "| Library | Ring | Supply (V) | Device | Parameter | Check | Sensitivity | Checked | Change (%) | Within |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    foreach check [dict get $study checks] {
        lappend lines [format "| %s | %s | %.2f | %s | %s | %s | %.4e | %.4e | %+.3f | %s |" [dict get $check library] \
            [ring_title [dict get $check type]] [dict get $check vdd] [dict get $check device] [dict get $check parameter] \
            [dict get {step "twice the step" timestep "half the time step"} [dict get $check kind]] \
            [dict get $check reference] [dict get $check value] [dict get $check change_percent] \
            [expr {[dict get $check passed] ? "yes" : "no"}]]
    }
    # Compare with the ring sweeps' tolerances
    if {[llength [dict get $study scope]]} {
        lappend lines "" "## The tighter tolerances" "" \
            "The comparison with the ring sweeps' tolerances runs in the whole study (`make`) alone, so this build did not run it."
    } elseif {[dict exists $study loose] && [llength [dict get $study loose]]} {
        lappend lines "" "## The tighter tolerances" "" \
            "Every dF/dVth of each ring at both ends of its allowed sweep is run again at the ring sweeps' tolerances [ring::tolerance_line [dict get [ring::settings] tolerances]]. The table gives, for the sensitive devices (both devices of INV-STD stage 1, the pass gate and the inverter device of the slow edge in NPASS-I and PPASS-I) and for every other device apart, the device whose dF/dVth moves most from the one above, as a share of its magnitude. The sensitive devices carry almost all of the Eq. (6) variance of NPASS-I and PPASS-I, so a small change there leaves Eq. (6) as it was, while the other devices form the median of the ratios above." "" \
            "| Library | Ring | Supply (V) | Sensitive: device | Change (%) | Others: device | Change (%) |" \
            "|---|---|---|---|---|---|---|"
        set groups [dict create]
        foreach entry [dict get $study loose] {
            dict lappend groups [list [dict get $entry library] [dict get $entry type] [dict get $entry vdd]] $entry
        }
        dict for {group entries} $groups {
            lassign $group library type vdd
            set row [format "| %s | %s | %.2f |" $library [ring_title $type] $vdd]
            foreach side {1 0} {
                set chosen [lmap entry $entries {expr {[dict get $entry sensitive] == $side ? $entry : [continue]}}]
                if {[llength $chosen]} {
                    set largest [largest_change $chosen]
                    append row [format " %s | %+.3f |" [dict get $largest device] [dict get $largest change_percent]]
                } else {
                    append row " none | |"
                }
            }
            lappend lines $row
        }
    }
    lappend lines "" "This report was made by `$command` in run $run."
    return [stage::write_report sensitivity $path $lines]
}

# Name a step or time-step check as its row of the pending list
proc sensitivity::miss_key {check} {
    return [format "miss:sensitivity/%s/%s/%.2f/%s/%s/%s" [dict get $check library] [dict get $check type] \
        [dict get $check vdd] [dict get $check device] [dict get $check parameter] [dict get $check kind]]
}

# Hold every missed check to its row of the pending list, and every such row to a missed check
proc sensitivity::check_checks {checks pending} {
    set misses {}
    set unlisted {}
    foreach check $checks {
        if {[dict get $check passed]} continue
        set key [miss_key $check]
        lappend misses $key
        if {$key ni $pending} {
            lappend unlisted [format "%s (%+.3f%%)" $key [dict get $check change_percent]]
        }
    }
    if {[llength $unlisted]} {
        error "sensitivity: checks miss their limits and are not in signoff/pending: [join $unlisted {, }]"
    }
    # Hold to a miss only the listed checks that this study ran, because make sample runs a part
    set ran [lmap check $checks {miss_key $check}]
    set stale [lmap key $pending {expr {$key in $ran && $key ni $misses ? $key : [continue]}}]
    if {[llength $stale]} {
        error "sensitivity: signoff/pending lists checks that no longer miss: [join $stale {, }]"
    }
    return [dict create checked [llength $checks] missed [llength $misses]]
}
