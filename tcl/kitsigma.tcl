# Kit sigma probe

namespace eval kitsigma {
    # Libraries whose kit cells (kit_cells of config/cells.tcl) are probed
    variable libraries {hd hdll}

    # Corner of the probe decks
    variable corner tt_025C_1v80

    # Largest seed that ngspice takes
    variable seed_limit 2147483647
}

# Return the base seed and sample count of config/seeds.tcl
proc kitsigma::settings {} {
    set settings [lucidring::config seeds kit_sigma]
    foreach key {seed samples} {
        if {![dict exists $settings $key]} {
            error "kitsigma: config/seeds.tcl gives no kit_sigma $key"
        }
    }
    return $settings
}

# Return the kit model lines with mismatch on
proc kitsigma::models {} {
    variable corner
    set lines [deck::models $corner]
    if {[regsub -all {\mMC_MM_SWITCH=0\M} $lines MC_MM_SWITCH=1 lines] != 1} {
        error "kitsigma: the model lines of $corner do not set MC_MM_SWITCH=0 once"
    }
    return $lines
}

# Return the device models of the kit model files that draw mismatch
proc kitsigma::drawn_models {models} {
    set path [lsearch -inline -glob [deck::includes $models] */models_fet.spice]
    if {$path eq ""} {
        error "kitsigma: the model lines include no models_fet.spice"
    }
    return [dict get [deck::fet_models $path] drawn]
}

# Round a length in microns to 0.1 nm, so that both netlist forms give one key
proc kitsigma::length {value} {
    return [expr {double([format %.4f $value])}]
}

# Return the key of one geometry: model, width and length
proc kitsigma::key {model w l} {
    return [list $model [length $w] [length $l]]
}

# Return the geometries of a set of subckts, keyed by model, width and length, each with the cells that use it
proc kitsigma::geometries {subckts} {
    set found [dict create]
    foreach subckt $subckts {
        set cell [dict get $subckt name]
        foreach device [dict get $subckt devices] {
            set key [key [dict get $device model] [dict get $device w] [dict get $device l]]
            if {![dict exists $found $key] || $cell ni [dict get $found $key]} {
                dict lappend found $key $cell
            }
        }
    }

    # Sort by model, then width, then length
    set keys [lsort -index 0 [lsort -real -index 1 [lsort -real -index 2 [dict keys $found]]]]
    set geometries [dict create]
    foreach key $keys {
        dict set geometries $key [dict get $found $key]
    }
    return $geometries
}

# Describe a geometry for messages
proc kitsigma::label {key} {
    lassign $key model w l
    return "$model w=$w l=$l"
}

# Derive the seed of one geometry from the base seed
proc kitsigma::seed {base key} {
    variable seed_limit

    # ngspice runs a seed outside 1 to 2^31-1 as no seed at all, with only a warning
    if {![string is wideinteger -strict $base] || $base < 1 || $base > $seed_limit} {
        error "kitsigma: the seed of [label $key] must be an integer from 1 to $seed_limit, not '$base'"
    }

    # Add a checksum of the geometry, so that each draws its own deviates
    # and a new cell leaves the seeds of the others alone
    return [expr {($base - 1 + [zlib crc32 $key]) % $seed_limit + 1}]
}

# Build the probe job of one geometry
proc kitsigma::job {key base samples} {
    variable corner
    set label [label $key]
    lassign $key model w l
    if {![string is integer -strict $samples] || $samples < 2} {
        error "kitsigma: a sigma of $label needs at least 2 samples, not '$samples'"
    }
    set seed [seed $base $key]

    # Check the model against the kit
    set models [models]
    if {$model ni [drawn_models $models]} {
        error "kitsigma: $label has an unknown model; the kit has no such device that draws mismatch"
    }
    if {![regexp {^sky130_fd_pr__([np])fet_} $model -> type]} {
        error "kitsigma: $label has an unknown model; it is neither an nfet nor a pfet"
    }

    # Bias each copy on, the drain and gate of an nfet at the supply and those of a pfet at ground
    set nodes [expr {$type eq "n" ? "supply supply 0 0" : "0 0 supply supply"}]
    set devices {}
    set reads {}
    set expect {}
    for {set copy 1} {$copy <= $samples} {incr copy} {
        lappend devices "x$copy $nodes $model w=$w l=$l mult=1"
        lappend reads "let delvto_$copy = @m.x$copy.m$model\[delvto\]" "print delvto_$copy"
        lappend expect delvto_$copy
    }
    set vdd [dict get [lucidring::config corners corners] $corner vdd]
    set values [dict create title "Kit sigma of $label, $corner, seed $seed" models $models \
        seed $seed vdd $vdd devices [join $devices \n] reads [join $reads \n]]
    return [dict create name "kit sigma $label" template kit_sigma values $values expect $expect \
        geometry $key]
}

# Return the mean and sigma of one probe's printed samples
proc kitsigma::statistics {job results} {
    set label [label [dict get $job geometry]]
    set values {}
    foreach name [dict get $job expect] {
        if {![dict exists $results $name]} {
            error "kitsigma: the probe of $label printed no $name"
        }
        lappend values [dict get $results $name]
    }
    set count [llength $values]
    if {$count < 2} {
        error "kitsigma: a sigma of $label needs at least 2 samples, not $count"
    }

    # Take the sample deviation about the sample mean, because some flavours have a nominal shift
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [dict create mean $mean sigma [expr {sqrt($squares / ($count - 1))}] samples $count]
}

# Probe each geometry and return its mean and sigma in volts, keyed by model, width and length
proc kitsigma::probe {geometries base samples} {
    set jobs [lmap key [dict keys $geometries] {job $key $base $samples}]
    set results [pool::run $jobs]
    set figures [dict create]
    foreach job $jobs {
        dict set figures [dict get $job geometry] [statistics $job [dict get $results [dict get $job name]]]
    }
    return $figures
}

# Write the report of a probe run
proc kitsigma::report {path geometries figures settings command run} {
    variable corner
    set samples [dict get $settings samples]

    # Describe the method
    set lines [list "# Kit sigma of delvto" ""]
    lappend lines "Each row is one device of the kit at one width and length, with one finger (m=1, mult=1); an m on a cell's card is left out, and ngspice does not pass it to the kit's mult, so the fingers of such a card share one draw with the sigma of one finger. The kit cells are read from their extracted layouts, where every finger is its own device. A deck holds $samples copies of the device at $corner with the kit's mismatch switched on (MC_MM_SWITCH=1), so that each copy draws its own AGAUSS deviate. ngspice seeds the draws by `.option seed`, which is the base seed [dict get $settings seed] of config/seeds.tcl plus a checksum of the model, width and length: every row has its own draws, and a rerun gives the same ones. An operating point reads back the delvto of each copy, the threshold shift that the kit applies to it. The mean is over the copies, and the sigma is their sample standard deviation about that mean, because some flavours carry a non-zero nominal shift. With $samples copies, one standard error of a sigma is [format %.1f [expr {100.0 / sqrt(2.0 * ($samples - 1))}]]% of it." ""

    # Tabulate the geometries
    lappend lines "| Model | W (um) | L (um) | Cells | Mean delvto (mV) | Sigma delvto (mV) |" \
        "|---|---|---|---|---|---|"
    dict for {key cells} $geometries {
        if {![dict exists $figures $key]} {
            error "kitsigma: no figures for [label $key]"
        }
        lassign $key model w l
        set figure [dict get $figures $key]
        lappend lines [format "| %s | %s | %s | %s | %.2f | %.2f |" $model $w $l [join $cells {, }] \
            [expr {[dict get $figure mean] * 1e3}] [expr {[dict get $figure sigma] * 1e3}]]
    }
    lappend lines "" "This report was made by `$command` in run $run."
    return [stage::write_report kit-sigma $path $lines]
}

# Probe the devices of the kit cells and the project's cells, and return the geometries, figures and settings
proc kitsigma::figures {} {
    variable libraries
    set subckts {}
    foreach library $libraries {
        foreach cell [lucidring::config cells kit_cells] {
            lappend subckts [kit::subckt $library $cell]
        }
    }

    # Add the project's own cells that exist
    foreach path [lsort [glob -nocomplain -directory [lucidring::path cells] *.spice]] {
        lappend subckts [kit::read_netlist_file $path spice [file rootname [file tail $path]]]
    }

    set settings [settings]
    set geometries [geometries $subckts]
    set figures [probe $geometries [dict get $settings seed] [dict get $settings samples]]
    return [list $geometries $figures $settings]
}

# Return the kit sigma of every geometry
proc kitsigma::sigmas {} {
    lassign [figures] geometries figures
    return [dict map {key figure} $figures {dict get $figure sigma}]
}

# Probe the devices, write the report and return each sigma
proc kitsigma::study {command run} {
    lassign [figures] geometries figures settings
    report [lucidring::report_path kit_sigma.md] $geometries $figures $settings $command $run
    return [dict map {key figure} $figures {dict get $figure sigma}]
}
