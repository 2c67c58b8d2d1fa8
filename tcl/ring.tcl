# Ring oscillators

namespace eval ring {
    # Smallest swing between the measured crossings, as a share of the supply
    variable swing_share 0.8

    # Comparison limits in percent
    variable eq1_limit 10.0
    variable step_limit 0.2
    variable saved_limit 0.01
}

# Return the ring run settings of config/sweep.tcl
proc ring::settings {} {
    set settings [lucidring::config sweep ring]
    foreach key {stages startup_periods measured_periods window_periods retries retry_factor steps_per_period tolerances
            saved_settling_periods saved_measured_periods saved_window_periods} {
        if {![dict exists $settings $key]} {
            error "ring: config/sweep.tcl gives no ring $key"
        }
    }
    return $settings
}

# Return the supplies of a ring in config/sweep.tcl
proc ring::supplies {library {cell inv_1}} {
    set supplies [lucidring::config sweep supplies]
    if {![dict exists $supplies $cell $library]} {
        error "ring: config/sweep.tcl gives no supplies for the $library $cell ring"
    }
    return [dict get $supplies $cell $library]
}

# Return the cells of a ring in stage order: a ring type of config/cells.tcl, or one cell
# throughout. The closing cell of a follower is stage 1, so that it reads the last stage and
# the ring's measured node stays the last stage's output.
proc ring::stage_cells {options} {
    set type [dict get $options -ring]
    if {$type eq ""} {
        set cell [dict get $options -cell]
        set cells [lrepeat [dict get [settings] stages] $cell]
        set closing [closing $cell]
        if {$closing ne ""} {
            set cells [linsert $cells 0 $closing]
        }
        return $cells
    }
    set types [lucidring::config cells ring_types]
    if {![dict exists $types $type]} {
        error "ring: $type is not a ring type of config/cells.tcl; use [join [dict keys $types] {, }]"
    }
    return [dict get $types $type]
}

# Return the cell that closes the ring of a cell that follows its ring pin, or nothing
proc ring::closing {cell} {
    set ring_cells [lucidring::config cells ring_cells]
    if {![dict exists $ring_cells $cell closing]} {
        return ""
    }
    set closing [dict get $ring_cells $cell closing]
    if {![dict exists $ring_cells $closing]} {
        error "ring: config/cells.tcl closes the $cell ring with $closing, which is not a ring cell"
    }
    return $closing
}

# Read the netlist of one ring cell: a kit cell's extracted layout (or the same with the kit
# CDL's stress keys, or its plain netlist, for comparison), or the schematic of one of the
# project's own cells, which have no layout
proc ring::cell_view {library cell {view extracted}} {
    set ring_cells [lucidring::config cells ring_cells]
    if {![dict exists $ring_cells $cell]} {
        error "ring: $cell is not a ring cell of config/cells.tcl"
    }
    set pins [dict get $ring_cells $cell]
    if {[dict exists $pins own]} {
        set subckt [kit::read_netlist_file [lucidring::path {*}[file split [dict get $pins own]]] spice $cell]
    } else {
        set subckt [kit::subckt $library $cell $view]
    }
    return [dict create subckt $subckt pins $pins name [dict get $subckt name]]
}

# Return the allowed sweep of an extraction ring at tt as its lowest and highest supply
proc ring::allowed {library type} {
    set allowed [lucidring::config sweep allowed]
    if {![dict exists $allowed $type $library]} {
        error "ring: config/sweep.tcl gives no allowed sweep for the $library $type ring"
    }
    set limits [dict get $allowed $type $library]
    if {[llength $limits] != 2 || ![string is double -strict [lindex $limits 0]]
            || ![string is double -strict [lindex $limits 1]] || [lindex $limits 0] > [lindex $limits 1]} {
        error "ring: config/sweep.tcl gives the $library $type ring the allowed sweep '$limits', which is not a lowest and highest supply"
    }
    return $limits
}

# Refuse a supply outside the allowed sweep of an extraction ring
proc ring::check_supply {library type vdd} {
    lassign [allowed $library $type] low high
    if {![string is double -strict $vdd] || $vdd < $low - 1e-9 || $vdd > $high + 1e-9} {
        error "ring: $vdd V is outside the allowed sweep of the $library $type ring, $low V to $high V"
    }
    return $vdd
}

# Gather what every deck of a ring needs
proc ring::context {library corner cells {view extracted}} {
    set corners [lucidring::config corners corners]
    if {![dict exists $corners $corner]} {
        error "ring: unknown corner $corner"
    }
    set views [dict create]
    foreach cell [lsort -unique $cells] {
        dict set views $cell [cell_view $library $cell $view]
        dict set views $cell follows [follows $library $cell]
    }
    return [dict create library $library corner $corner cells $cells views $views view $view \
        subckt [join [lmap cell [dict keys $views] {dict get $views $cell subckt text}] \n] \
        models [deck::models $corner]]
}

# Tell whether a ring cell follows its ring pin with its ties, by the kit function. The
# project's own cells have no kit function and are taken as inverting stages.
proc ring::follows {library cell} {
    set pins [dict get [lucidring::config cells ring_cells] $cell]
    if {[dict exists $pins own]} {
        return 0
    }
    return [expr {[levels [kit::function $library $cell] $pins] eq {0 1}}]
}

# Evaluate the output of a ring cell with its ties at both levels of its ring pin
proc ring::levels {function pins} {
    set input [dict get $pins input]
    set expression [dict get $function outputs [dict get $pins output]]
    return [lmap level {0 1} {kit::evaluate $expression [dict merge [dict get $pins ties] [dict create $input $level]]}]
}

# Connect the ports of one stage to the ring nodes
proc ring::connections {view input output} {
    set pins [dict get $view pins]
    set ties [dict get $pins ties]
    set names {}
    foreach port [dict get $view subckt ports] {
        if {$port in {VPWR VPB}} {
            lappend names vpwr
        } elseif {$port in {VGND VNB}} {
            lappend names 0
        } elseif {$port eq [dict get $pins input]} {
            lappend names $input
        } elseif {$port eq [dict get $pins output]} {
            lappend names $output
        } elseif {[dict exists $ties $port]} {
            lappend names [expr {[dict get $ties $port] ? "vpwr" : "0"}]
        } else {
            error "ring: port $port of [dict get $view name] is neither the ring pin, the output, a tie nor a supply"
        }
    }
    return [join $names]
}

# Write the stage instances and the initial state
proc ring::stages {context vdd} {
    set cells [dict get $context cells]
    set count [llength $cells]
    set lines {}
    set state {}
    set level 0
    for {set stage 1} {$stage <= $count} {incr stage} {
        set view [dict get $context views [lindex $cells $stage-1]]
        set input stage[expr {$stage == 1 ? $count : $stage - 1}]
        lappend lines "xstage$stage [connections $view $input stage$stage] [dict get $view name]"

        # Hold every stage output but the last at the level that a low ring input node gives it:
        # a follower's at its input's level, every other stage's at the inverse. The ring inverts,
        # so the last stage drives the ring input node high, which starts the ring.
        if {![dict get $view follows]} {
            set level [expr {!$level}]
        }
        if {$stage < $count} {
            lappend state "v(stage$stage)=[expr {$level ? $vdd : 0}]"
        }
    }
    return [list [join $lines \n] [join $state]]
}

# Return every device of a ring stage with its ngspice instance path
proc ring::devices {context stage} {
    set cell [lindex [dict get $context cells] $stage-1]
    set view [dict get $context views $cell]
    set devices {}
    foreach device [dict get $view subckt devices] {
        set name [dict get $device name]
        set model [dict get $device model]
        lappend devices [dict create name $name type [dict get $device type] model $model \
            w [dict get $device w] l [dict get $device l] m [dict get $device m] mult [dict get $device mult] \
            stage $stage cell $cell instance "xstage$stage.[string tolower $name]" \
            path "m.xstage$stage.[string tolower $name].m$model"]
    }
    return $devices
}

# Return the devices of a ring stage that its cell names as sensitive, as ngspice paths and types
proc ring::sensitive {context stage} {
    set cell [lindex [dict get $context cells] $stage-1]
    set view [dict get $context views $cell]
    if {![dict exists $view pins sensitive]} {
        error "ring: $cell names no sensitive devices in config/cells.tcl"
    }
    set names [dict get $view pins sensitive]
    set all [devices $context $stage]
    if {$names eq "*"} {
        return $all
    }
    set chosen {}
    foreach name $names {
        set found [lmap device $all {
            expr {[string equal -nocase [dict get $device name] $name] ? $device : [continue]}
        }]
        if {[llength $found] != 1} {
            error "ring: $cell has no device $name"
        }
        lappend chosen [lindex $found 0]
    }
    return $chosen
}

# Write the control line that sets a device's delvto to a base value plus a shift in volts
proc ring::delvto_line {path base shift} {
    if {![string is double -strict $shift]} {
        error "ring: the delvto shift of $path must be a number of volts, not '$shift'"
    }
    return "alter @${path}\[delvto\] = $base + [format %.10g $shift]"
}

# Write control lines that move each device's delvto from its own value by a shift in volts
proc ring::shift_lines {shifts} {
    set lines {}
    set number 0
    foreach {path shift} $shifts {
        incr number
        lappend lines "let own_shift_$number = @${path}\[delvto\]" [delvto_line $path own_shift_$number $shift]
    }
    return [join $lines \n]
}

# Read the options of a ring run
proc ring::options {arguments} {
    set options [dict create -step_fraction [dict get [settings] steps_per_period] -cell inv_1 -ring "" \
        -shifts {} -share 0 -view extracted -tolerances [dict get [settings] tolerances]]
    if {[llength $arguments] % 2} {
        error "ring: option [lindex $arguments end] has no value"
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            error "ring: unknown option $option; use [join [dict keys $options] {, }]"
        }
        dict set options $option $value
    }
    set fraction [dict get $options -step_fraction]
    if {![string is double -strict $fraction] || $fraction <= 0} {
        error "ring: the step fraction must be a positive number, not '$fraction'"
    }
    if {[dict get $options -view] ni {extracted stress plain}} {
        error "ring: the netlist view must be extracted, stress or plain, not '[dict get $options -view]'"
    }
    if {[llength [dict get $options -shifts]] % 2} {
        error "ring: the shifts must be pairs of a device path and a delvto shift"
    }
    tolerance_line [dict get $options -tolerances]
    return $options
}

# Write the simulator tolerances of a ring deck as option assignments
proc ring::tolerance_line {tolerances} {
    if {![llength $tolerances] || [llength $tolerances] % 2} {
        error "ring: the tolerances must be pairs of an option name and a value, not '$tolerances'"
    }
    set words {}
    foreach {name value} $tolerances {
        if {$name ni {reltol vntol abstol chgtol} || ![string is double -strict $value] || $value <= 0} {
            error "ring: the tolerance '$name $value' is not reltol, vntol, abstol or chgtol with a positive value"
        }
        lappend words $name=$value
    }
    return [join $words]
}

# Describe a ring for messages, with the ties of a ring of one cell that has side pins
proc ring::label {library cell corner vdd {ties {}}} {
    set wiring [expr {[llength $ties] ? " with [tie_text $ties]" : ""}]
    return "the $library $cell ring$wiring at [format %.3g $vdd] V ($corner)"
}

# Write ties as pin = level pairs
proc ring::tie_text {ties} {
    return [join [lmap {pin value} $ties {string cat $pin " = " $value}] {, }]
}

# Read the kit function of a ring cell and check its pins and ties of config/cells.tcl, naming
# the ring in every message. Return the pins, the output's expression and its levels at both
# levels of the ring pin.
proc ring::stage_function {library cell name} {
    set ring_cells [lucidring::config cells ring_cells]
    if {![dict exists $ring_cells $cell]} {
        error "ring: $cell is not a ring cell of config/cells.tcl"
    }
    set pins [dict get $ring_cells $cell]
    if {[dict exists $pins own]} {
        error "ring: $cell is one of the project's own cells, which have no kit function, so $name cannot be checked"
    }
    foreach key {input output ties} {
        if {![dict exists $pins $key]} {
            error "ring: config/cells.tcl gives $name no $key"
        }
    }
    set input [dict get $pins input]
    set output [dict get $pins output]
    set ties [dict get $pins ties]
    if {[llength $ties] % 2} {
        error "ring: config/cells.tcl gives $name the ties '$ties', which are not pairs of a pin and 0 or 1"
    }

    # Read the kit function and match its pins with the configuration
    if {[catch {kit::function $library $cell} function]} {
        error "ring: cannot read the function of $name: $function"
    }
    set kit_name [kit::cell_name $library $cell]
    set inputs [dict get $function inputs]
    if {![dict exists [dict get $function outputs] $output]} {
        error "ring: $output is not an output of $kit_name, so it cannot close $name"
    }
    if {$input ni $inputs} {
        error "ring: $input is not an input of $kit_name, so it cannot be the ring pin of $name"
    }
    foreach {pin value} $ties {
        if {$pin ni $inputs || $pin eq $input} {
            error "ring: config/cells.tcl ties pin $pin of $name, which is not a side input of $kit_name ([join $inputs {, }])"
        }
        if {$value ni {0 1}} {
            error "ring: config/cells.tcl ties pin $pin of $name to '$value', not 0 or 1"
        }
    }
    foreach pin $inputs {
        if {$pin ne $input && ![dict exists $ties $pin]} {
            error "ring: pin $pin of $name is neither its ring pin nor tied in config/cells.tcl"
        }
    }

    # Evaluate the output at both levels of the ring pin
    return [dict create input $input output $output ties $ties \
        expression [dict get $function outputs $output] levels [levels $function $pins]]
}

# Describe the ties of a checked stage
proc ring::wiring_text {stage} {
    set ties [dict get $stage ties]
    return [expr {[llength $ties] ? "the ties [tie_text $ties]" : "no ties"}]
}

# Describe the output of a checked stage at both levels of its ring pin
proc ring::levels_text {stage} {
    set input [dict get $stage input]
    set output [dict get $stage output]
    lassign [dict get $stage levels] low high
    return "$output = [dict get $stage expression] gives $output = $low at $input = 0 and $output = $high at $input = 1"
}

# Describe the function of a stage that inverts or follows its ring pin, with its ties
proc ring::function_text {stage} {
    set ties [dict get $stage ties]
    set sign [expr {[dict get $stage levels] eq {1 0} ? "!" : ""}]
    return "[dict get $stage output] = $sign[dict get $stage input] with [expr {[llength $ties] ? [tie_text $ties] : {no ties}}]"
}

# Check that a ring of one kit cell inverts with its ties of config/cells.tcl, by the kit's
# function of each cell at both levels of the ring pin. A ring of one cell throughout needs a
# cell that inverts. A follower's ring closes through its closing cell, and an odd number of
# its stages must then invert. Return the ring's wiring for progress lines.
proc ring::check_stage {library cell} {
    set name "the $library $cell ring"
    set stage [stage_function $library $cell $name]
    set closing [closing $cell]
    if {$closing eq ""} {
        if {[dict get $stage levels] ne {1 0}} {
            error "ring: $name does not invert with [wiring_text $stage] of config/cells.tcl: [levels_text $stage]"
        }
        return "$library $cell: [function_text $stage]"
    }

    # Check the closing cell, and that each cell inverts or follows
    set closing_name "the closing $closing of $name"
    set closing_stage [stage_function $library $closing $closing_name]
    foreach {label entry} [list $name $stage $closing_name $closing_stage] {
        if {[dict get $entry levels] ni {{1 0} {0 1}}} {
            error "ring: $label neither inverts nor follows [dict get $entry input] with [wiring_text $entry] of config/cells.tcl: [levels_text $entry]"
        }
    }

    # Count the inverting stages of the whole ring
    set stages [dict get [settings] stages]
    set inversions [expr {$stages * ([dict get $stage levels] eq {1 0}) + ([dict get $closing_stage levels] eq {1 0})}]
    if {$inversions % 2 == 0} {
        error "ring: $name does not invert: its $stages stages of $cell ([function_text $stage]) and its closing $closing ([function_text $closing_stage]) make $inversions inversions, an even number"
    }
    return "$library $cell: [function_text $stage], closed by $closing: [function_text $closing_stage]"
}

# Check the stages of the rings of some kit cells in some libraries before any deck is built
proc ring::check_stages {libraries cells} {
    set checked {}
    foreach cell $cells {
        foreach library $libraries {
            lappend checked [check_stage $library $cell]
        }
    }
    return $checked
}

# Gather the deck values that every ring job shares: the netlist, the crossings, the step and the window
proc ring::common {library corner vdd estimate options} {
    set settings [settings]
    set fraction [dict get $options -step_fraction]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "ring: the supply must be a positive number of volts, not '$vdd'"
    }
    if {![string is double -strict $estimate] || $estimate <= 0} {
        error "ring: the period estimate must be a positive number of seconds, not '$estimate'"
    }
    set cells [stage_cells $options]
    set name [expr {[dict get $options -ring] ne "" ? [dict get $options -ring] : [dict get $options -cell]}]
    set view [dict get $options -view]
    set context [context $library $corner $cells $view]
    set count [llength $cells]
    lassign [ring::stages $context $vdd] instances state

    # Count crossings both ways, two to a period
    set first [expr {2 * [dict get $settings startup_periods] + 1}]
    set periods [dict get $settings measured_periods]
    set ties {}
    if {[dict get $options -ring] eq ""} {
        set ties [dict get $context views [dict get $options -cell] pins ties]
    }
    set label [label $library $name $corner $vdd $ties]
    set values [dict create \
        title "$name ring, [dict get [kit::table] $library prefix] $view netlists, $corner, [format %.2f $vdd] V" \
        models [dict get $context models] subckt [dict get $context subckt] \
        vdd $vdd stages $instances state $state ring stage$count middle [expr {$vdd / 2.0}] \
        tolerances [tolerance_line [dict get $options -tolerances]] \
        first $first last [expr {$first + 2 * $periods}] periods $periods \
        step [format %.10g [expr {$estimate / $fraction}]] \
        window [format %.10g [expr {[dict get $settings window_periods] * $estimate}]]]
    set retry [dict create var window factor [dict get $settings retry_factor] count [dict get $settings retries]]
    return [dict create name $name count $count label $label values $values retry $retry context $context]
}

# List the nodes whose voltages hold a ring's state: every stage output and the inner nets of every stage
proc ring::state_nodes {context} {
    set cells [dict get $context cells]
    set nodes {}
    for {set stage 1} {$stage <= [llength $cells]} {incr stage} {
        lappend nodes stage$stage
    }
    for {set stage 1} {$stage <= [llength $cells]} {incr stage} {
        foreach net [inner_nets [dict get $context views [lindex $cells $stage-1] subckt]] {
            lappend nodes xstage$stage.$net
        }
    }
    return $nodes
}

# Return the nets of a subcircuit that are none of its ports, in lower case as ngspice names them.
# An element other than a device or a capacitor fails, because a net that it alone reaches would
# be left out of the saved state.
proc ring::inner_nets {subckt} {
    set nets {}
    foreach device [dict get $subckt devices] {
        foreach terminal {drain gate source bulk} {
            lappend nets [dict get $device $terminal]
        }
    }
    foreach line [split [dict get $subckt text] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            "" - .* - x* { continue }
            c* { lappend nets {*}[lrange $words 1 2] }
            default { error "ring: [dict get $subckt name] has the element '$line', whose nets the saved state cannot name" }
        }
    }
    set ports [lmap port [dict get $subckt ports] {string tolower $port}]
    return [lsort -unique [lmap net $nets {
        set net [string tolower $net]
        expr {$net in $ports || $net eq "0" ? [continue] : $net}
    }]]
}

# Write the message of a ring that shows too few crossings
proc ring::short_message {label values} {
    set from [expr {[dict exists $values delay] ? " from the saved state" : ""}]
    return "$label shows fewer than [dict get $values last] crossings of VDD/2$from, so it does not oscillate or its period is far beyond the estimate"
}

# Build the job of one ring at one supply
proc ring::job {library corner vdd estimate args} {
    set options [options $args]
    set common [common $library $corner $vdd $estimate $options]
    set values [dict get $common values]
    set count [dict get $common count]
    set name [dict get $common name]
    set fraction [dict get $options -step_fraction]

    # Time one stage over two edges where its share of the period is asked for
    set expect {period swing window}
    set measures ""
    set timed [dict get $options -share]
    if {![string is integer -strict $timed] || $timed < 0 || $timed > $count} {
        error "ring: the timed stage must be a stage number from 1 to $count, or 0 for none, not '$timed'"
    }
    if {$timed} {
        set input stage[expr {$timed == 1 ? $count : $timed - 1}]
        set middle [dict get $values middle]
        set first [dict get $values first]
        set measures [join [list \
            "meas tran enter_1 when v($input)=$middle cross=$first" \
            "meas tran leave_1 when v(stage$timed)=$middle cross=1 td=\$&enter_1" \
            "meas tran enter_2 when v($input)=$middle cross=[expr {$first + 1}]" \
            "meas tran leave_2 when v(stage$timed)=$middle cross=1 td=\$&enter_2" \
            "let stage_delay = (leave_1 - enter_1) + (leave_2 - enter_2)" \
            "print stage_delay"] \n]
        lappend expect stage_delay
    }

    set shifts [dict get $options -shifts]
    dict set values shifts [shift_lines $shifts]
    dict set values measures $measures
    set label [dict get $common label]
    set job_name [format "%s/%s/%s/ring/%.3fV/step%s" $library $corner $name $vdd $fraction]
    if {[llength $shifts]} {
        append job_name "/shift" [join [lmap {path shift} $shifts {format %s=%.4g $path $shift}] ,]
        append label " with delvto shifts [join [lmap {path shift} $shifts {format {%s %+.4g V} $path $shift}] {, }]"
    }
    set retry [dict get $common retry]
    dict set retry message [short_message $label $values]
    return [dict create name $job_name template ring values $values expect $expect \
        retry $retry label $label vdd $vdd]
}

# Turn a ring job's printed figures into its period and frequency
proc ring::result {job results} {
    variable swing_share
    set vdd [dict get $job vdd]
    set swing [dict get $results swing]
    if {$swing < $swing_share * $vdd} {
        return -code error -errorcode {RING SWING} \
            "ring: [dict get $job label] does not oscillate: its output swings [format %.3g $swing] V between the measured crossings"
    }
    set period [dict get $results period]
    if {$period <= 0} {
        error "ring: [dict get $job label] gives the period $period s"
    }
    set out [dict create period $period frequency [expr {1.0 / $period}] window [dict get $results window]]
    if {[dict exists $results stage_delay]} {
        dict set out share [expr {[dict get $results stage_delay] / $period}]
    }
    return $out
}

# Simulate one ring and return its period, frequency and window
proc ring::period {library corner vdd estimate args} {
    set job [job $library $corner $vdd $estimate {*}$args]
    set results [pool::run [list $job]]
    return [result $job [dict get $results [dict get $job name]]]
}

# Write the control lines of every run of a batched ring deck from its values. Each run keeps
# its number in the batch, and a deck that saves the state measures it after its one run.
proc ring::fill_runs {values} {
    set ring [dict get $values ring]
    set middle [dict get $values middle]
    set first [dict get $values first]
    set last [dict get $values last]
    set step [dict get $values step]
    set window [dict get $values window]
    set delay [expr {[dict exists $values delay] ? " td=[dict get $values delay]" : ""}]
    set nodes [expr {[dict exists $values save_nodes] ? [dict get $values save_nodes] : {}}]
    if {[llength $nodes] && [llength [dict get $values run_list]] != 1} {
        error "ring: a deck that saves the state holds one run, not [llength [dict get $values run_list]]"
    }
    set lines {}
    set index 0
    foreach run [dict get $values run_list] {
        incr index
        set number [expr {[dict exists $run number] ? [dict get $run number] : $index}]
        lappend lines "" "* Run $number, [dict get $run label]" {*}[dict get $run set] \
            "tran $step $window 0 $step" \
            "let reached_r$number = time\[length(time)-1\]" \
            "print reached_r$number" \
            "meas tran first_r$number when v($ring)=$middle$delay cross=$first" \
            "meas tran last_r$number when v($ring)=$middle$delay cross=$last" \
            "meas tran span_r$number trig v($ring) val=$middle$delay cross=$first targ v($ring) val=$middle$delay cross=$last" \
            "meas tran highest_r$number max v($ring) from=\$&first_r$number to=\$&last_r$number" \
            "meas tran lowest_r$number min v($ring) from=\$&first_r$number to=\$&last_r$number" \
            "let period_r$number = span_r$number / [dict get $values periods]" \
            "let swing_r$number = highest_r$number - lowest_r$number" \
            "print period_r$number" \
            "print swing_r$number"

        # Measure every state node at the last crossing
        set node_index 0
        foreach node $nodes {
            incr node_index
            lappend lines "meas tran node_$node_index find v($node) at=\$&last_r$number" \
                "let state_$node_index = node_$node_index" "print state_$node_index"
        }
        lappend lines {*}[dict get $run restore] "destroy all"
    }
    dict set values runs [join $lines \n]
    return $values
}

# Build a job that runs one ring at one supply once for each entry of a run list.
# Each run gives its label and the control lines that set and restore its parameters;
# -own names the values read before the first run, as pairs of a name and an expression.
# The job itself runs every run the long way from the logic state, while ring::run_batches
# runs the first run that way and every other run from the first run's state at a crossing.
proc ring::batch_job {library corner vdd estimate run_list args} {
    set own {}
    set tag runs
    set saved {}
    set rest {}
    foreach {option value} $args {
        switch -- $option {
            -own { set own $value }
            -tag { set tag $value }
            -saved { set saved $value }
            default { lappend rest $option $value }
        }
    }
    set options [options $rest]
    if {![llength $run_list]} {
        error "ring: a batched ring job needs at least one run"
    }
    set common [common $library $corner $vdd $estimate $options]
    set values [dict get $common values]

    # Read the own values first and print them
    set own_lines {}
    set expect {window}
    foreach {own_name expression} $own {
        lappend own_lines "let $own_name = $expression" "print $own_name"
        lappend expect $own_name
    }
    for {set run 1} {$run <= [llength $run_list]} {incr run} {
        lappend expect reached_r$run
    }

    # Number the runs in batch order
    set number 0
    set run_list [lmap run $run_list {dict set run number [incr number]}]
    set title [dict get $values title]
    dict append values title ", [llength $run_list] runs"
    dict set values own [join $own_lines \n]
    dict set values run_list $run_list
    dict set values initial ".ic [dict get $values state]"
    dict set values initial_note "One valid logic state on every stage output but the ring input node"
    set retry [dict get $common retry]
    dict set retry message [short_message [dict get $common label] $values]
    dict set retry refill ring::fill_runs
    return [dict create \
        name [format "%s/%s/%s/runs/%.3fV/step%s/%s" $library $corner [dict get $common name] $vdd [dict get $options -step_fraction] $tag] \
        template ring_runs values [fill_runs $values] expect $expect optional {period_r* swing_r*} \
        runs [llength $run_list] run_expect {period swing} own [dict keys $own] saved $saved \
        title $title nodes [state_nodes [dict get $common context]] retry $retry label [dict get $common label] vdd $vdd]
}

# Make the deck of a batched job's first run, which runs the long way from the logic state
# and measures every state node at its last crossing
proc ring::nominal_job {job} {
    set values [dict get $job values]
    dict set values run_list [lrange [dict get $values run_list] 0 0]
    dict set values save_nodes [dict get $job nodes]
    dict set values title "[dict get $job title], run 1 of [dict get $job runs], saving its state"
    return [dict merge $job [dict create name [dict get $job name]/nominal values [fill_runs $values] \
        expect [list window {*}[dict get $job own] reached_r1] optional {period_r* swing_r* state_*} \
        runs 1 numbers 1]]
}

# Make the deck of every other run of a batched job, each starting from the state that the
# first run gave at its last crossing, then settling and measuring for fewer periods
proc ring::saved_job {job nominal} {
    set settings [saved_settings $job]
    set label [dict get $job label]
    set values [dict get $job values]
    set run_list [lrange [dict get $values run_list] 1 end]
    if {![llength $run_list]} {
        error "ring: $label has no run after the first to start from its state"
    }
    if {![dict exists $nominal period_r1] || ![string is double -strict [dict get $nominal period_r1]]
            || [dict get $nominal period_r1] <= 0} {
        error "ring: the first run of $label gives no period for the runs from its state"
    }
    set period [dict get $nominal period_r1]

    # Hold every state node at its value at the first run's last crossing
    set lines {}
    set index 0
    foreach node [dict get $job nodes] {
        incr index
        if {![dict exists $nominal state_$index] || ![string is double -strict [dict get $nominal state_$index]]} {
            error "ring: the first run of $label gives no state of node $node"
        }
        lappend lines ".ic v($node)=[format %.10g [dict get $nominal state_$index]]"
    }
    dict set values initial [join $lines \n]
    dict set values initial_note "State of run 1 at crossing [dict get $values last] of the ring input node"

    # Count crossings from a quarter period on, so that the saved crossing at time zero is never
    # counted and each two crossings settle one period
    set first [expr {2 * [dict get $settings saved_settling_periods]}]
    set periods [dict get $settings saved_measured_periods]
    dict set values first $first
    dict set values last [expr {$first + 2 * $periods}]
    dict set values periods $periods
    dict set values delay [format %.10g [expr {$period / 4.0}]]
    dict set values window [format %.10g [expr {[dict get $settings saved_window_periods] * $period}]]
    dict set values run_list $run_list
    dict set values title "[dict get $job title], runs 2 to [dict get $job runs] from the state of run 1"

    set numbers [lmap run $run_list {dict get $run number}]
    set retry [dict get $job retry]
    dict set retry message [short_message $label $values]
    return [dict merge $job [dict create name [dict get $job name]/saved values [fill_runs $values] \
        expect [list window {*}[dict get $job own] {*}[lmap number $numbers {string cat reached_r $number}]] \
        optional {period_r* swing_r*} runs [llength $run_list] numbers $numbers retry $retry]]
}

# Make a job of one run of a batched deck, with a window the retry factor longer
proc ring::single_run {job run} {
    set retry [dict get $job retry]
    set values [dict get $job values]
    set index [lsearch -exact [dict get $job numbers] $run]
    if {$index < 0} {
        error "ring: [dict get $job name] has no run $run"
    }
    dict set values run_list [list [lindex [dict get $values run_list] $index]]
    dict set values window [format %.10g [expr {[dict get $values window] * [dict get $retry factor]}]]
    dict append values title ", run $run alone"
    dict set job values [fill_runs $values]
    dict set job name "[dict get $job name]/run$run"
    dict set job runs 1
    dict set job numbers [list $run]
    dict set job expect [list window {*}[dict get $job own] reached_r$run]
    dict set job retry count [expr {[dict get $retry count] - 1}]
    return $job
}

# Run batched ring jobs: the first run of each from the logic state, every other run from the
# first run's saved state, and each of those that showed too few crossings again alone
proc ring::run_batches {jobs {given {}}} {
    set nominal_jobs [lmap job $jobs {nominal_job $job}]

    # Run the first run of each job, except where a job names the first run of another job of
    # the same ring and supply, whose state it starts from
    set nominal [dict create]
    set long {}
    foreach job $jobs first $nominal_jobs {
        if {[dict exists $given [dict get $job name]]} {
            dict set nominal [dict get $first name] [dict get $given [dict get $job name]]
        } else {
            lappend long $first
        }
    }
    if {[llength $long]} {
        set nominal [dict merge $nominal [pool::run $long]]
    }

    # Run the other runs from each saved state
    set saved_jobs [dict create]
    foreach job $jobs first $nominal_jobs {
        if {[dict get $job runs] > 1} {
            dict set saved_jobs [dict get $job name] [saved_job $job [dict get $nominal [dict get $first name]]]
        }
    }
    set saved [dict create]
    if {[dict size $saved_jobs]} {
        set saved [pool::run [dict values $saved_jobs]]
    }

    # Run each short run again alone
    set singles [dict create]
    dict for {name job} $saved_jobs {
        foreach run [dict get $saved [dict get $job name] short] {
            dict set singles $name $run [single_run $job $run]
        }
    }
    set more [dict create]
    if {[dict size $singles]} {
        set more [pool::run [concat {*}[lmap {name runs} $singles {dict values $runs}]]]
    }

    # Gather every run's figures under its batched job's name
    set results [dict create]
    foreach job $jobs first $nominal_jobs {
        set name [dict get $job name]
        set result [dict remove [dict get $nominal [dict get $first name]] short]
        foreach key [dict keys $result state_*] {
            dict unset result $key
        }
        if {[dict exists $saved_jobs $name]} {
            set found [dict get $saved [dict get $saved_jobs $name name]]
            dict set result saved_window [dict get $found window]
            foreach key [dict keys $found] {
                if {[regexp {^(reached|period|swing)_r\d+$} $key] || $key in [dict get $job own]} {
                    dict set result $key [dict get $found $key]
                }
            }
        }
        if {[dict exists $singles $name]} {
            dict for {run single} [dict get $singles $name] {
                foreach item [dict get $single run_expect] {
                    dict set result ${item}_r$run [dict get $more [dict get $single name] ${item}_r$run]
                }
            }
        }
        dict set results $name $result
    }
    return $results
}

# Turn a batched job's printed figures into the period and frequency of every run
proc ring::batch_results {job results} {
    variable swing_share
    set vdd [dict get $job vdd]
    set runs {}
    set run_list [dict get $job values run_list]
    for {set run 1} {$run <= [dict get $job runs]} {incr run} {
        set label "[dict get $job label], run $run ([dict get [lindex $run_list $run-1] label])"
        foreach item {period swing} {
            if {![dict exists $results ${item}_r$run]} {
                error "ring: $label gives no $item"
            }
        }
        set swing [dict get $results swing_r$run]
        if {$swing < $swing_share * $vdd} {
            return -code error -errorcode {RING SWING} \
                "ring: $label does not oscillate: its output swings [format %.3g $swing] V between the measured crossings"
        }
        set period [dict get $results period_r$run]
        if {$period <= 0} {
            error "ring: $label gives the period $period s"
        }
        lappend runs [dict create period $period frequency [expr {1.0 / $period}] swing $swing]
    }
    return $runs
}

# Estimate the next period from the points before it, log-linear in the supply
proc ring::next_estimate {points vdd first} {
    if {![llength $points]} {
        return $first
    }
    set previous [lindex $points end]
    if {[llength $points] < 2} {
        return [dict get $previous period]
    }
    set before [lindex $points end-1]
    set span [expr {[dict get $previous vdd] - [dict get $before vdd]}]
    if {$span == 0} {
        return [dict get $previous period]
    }
    set ratio [expr {[dict get $previous period] / [dict get $before period]}]
    return [expr {[dict get $previous period] * pow($ratio, ($vdd - [dict get $previous vdd]) / $span)}]
}

# Sweep the rings of several libraries from high to low supply
proc ring::sweeps {corner plan args} {
    set ordered [dict create]
    set count 0
    dict for {library entry} $plan {
        set supplies [lsort -real -decreasing -unique [dict get $entry supplies]]
        dict set ordered $library $supplies
        set count [expr {max($count, [llength $supplies])}]
    }
    set points [dict map {library entry} $plan {list}]
    for {set rank 0} {$rank < $count} {incr rank} {
        # Run every library's ring at this rank together
        set owners [dict create]
        dict for {library supplies} $ordered {
            if {$rank >= [llength $supplies]} continue
            set vdd [lindex $supplies $rank]
            set estimate [next_estimate [dict get $points $library] $vdd [dict get $plan $library estimate]]
            dict set owners $library [job $library $corner $vdd $estimate {*}$args]
        }
        set results [pool::run [dict values $owners]]

        # Keep each library's point
        dict for {library job} $owners {
            set point [result $job [dict get $results [dict get $job name]]]
            dict lappend points $library [dict merge [dict create vdd [dict get $job vdd]] $point]
        }
    }
    return $points
}

# Sweep one library's ring from high to low supply
proc ring::sweep {library corner supplies first_estimate args} {
    set plan [dict create $library [dict create supplies $supplies estimate $first_estimate]]
    return [dict get [sweeps $corner $plan {*}$args] $library]
}

# Compare the Eq. (1) period with the ngspice period
proc ring::eq1_check {period_ngspice period_eq1 {limit_percent ""}} {
    variable eq1_limit
    if {$limit_percent eq ""} {
        set limit_percent $eq1_limit
    }
    return [compare $period_ngspice $period_eq1 $limit_percent error_percent]
}

# Compare the frequencies of two step sizes
proc ring::step_check {frequency_1 frequency_2 {limit_percent ""}} {
    variable step_limit
    if {$limit_percent eq ""} {
        set limit_percent $step_limit
    }
    return [compare $frequency_1 $frequency_2 $limit_percent change_percent]
}

# Return the ring settings of a job, with the saved-state window that the job names, if any
proc ring::saved_settings {job} {
    set settings [settings]
    if {[dict exists $job saved] && [llength [dict get $job saved]]} {
        set saved [dict get $job saved]
        foreach {key name} {settling saved_settling_periods measured saved_measured_periods window saved_window_periods} {
            if {![dict exists $saved $key]} {
                error "ring: the saved-state window '$saved' of [dict get $job name] gives no $key"
            }
            dict set settings $name [dict get $saved $key]
        }
    }
    return $settings
}

# Describe the first run of a batched deck and the runs from its saved state, for reports, with
# an optional saved-state window and the sentence that says how a test holds it
proc ring::saved_sentence {{saved {}} {held ""}} {
    variable saved_limit
    set settings [saved_settings [dict create name report saved $saved]]
    if {$held eq ""} {
        set held "which a test holds within [format %g $saved_limit]% of the same run's period in the long window"
    }
    return "The first run of each ring and supply starts from one valid logic state and takes the mean of [dict get $settings measured_periods] periods after [dict get $settings startup_periods] start-up periods. Every other run starts from the first run's voltage at every node at its last measured crossing, settles for [dict get $settings saved_settling_periods] periods and takes the mean of the next [dict get $settings saved_measured_periods], $held."
}

# Compare the period of a run from a saved state with the same run's period in the long window
proc ring::saved_check {period_long period_saved {limit_percent ""}} {
    variable saved_limit
    if {$limit_percent eq ""} {
        set limit_percent $saved_limit
    }
    return [compare $period_long $period_saved $limit_percent change_percent]
}

# Return the signed difference in percent of a reference and whether it is within a limit
proc ring::compare {reference value limit_percent key} {
    foreach number [list $reference $value $limit_percent] {
        if {![string is double -strict $number]} {
            error "ring: '$number' is not a number"
        }
    }
    if {$reference <= 0} {
        error "ring: the reference $reference must be positive"
    }
    set percent [expr {100.0 * ($value - $reference) / $reference}]
    return [dict create $key $percent passed [expr {abs($percent) <= $limit_percent}]]
}

# Match each Eq. (1) period with the ngspice period of the same ring and supply. The results
# and the predictions are dicts of cell, then library, of points and of supply to period.
proc ring::eq1_rows {results predicted} {
    set rows {}
    dict for {cell libraries} $predicted {
        dict for {library supplies} $libraries {
            if {![dict exists $results $cell $library]} {
                error "ring: the $library $cell ring has no sweep for the Eq. (1) check"
            }
            dict for {vdd eq1} $supplies {
                set points [lmap point [dict get $results $cell $library] {
                    expr {abs([dict get $point vdd] - $vdd) < 1e-6 ? $point : [continue]}
                }]
                if {[llength $points] != 1} {
                    error "ring: the $library $cell ring sweep has no point at $vdd V for the Eq. (1) check"
                }
                set period [dict get [lindex $points 0] period]
                set check [eq1_check $period $eq1]
                lappend rows [dict create cell $cell library $library vdd $vdd period $period eq1 $eq1 \
                    error [dict get $check error_percent] passed [dict get $check passed]]
            }
        }
    }
    return $rows
}

# Write the Eq. (1) section of the ring report
proc ring::eq1_section {rows} {
    variable eq1_limit
    set limit [format %g $eq1_limit]
    set lines [list "## Eq. (1) against ngspice" "" \
        "Eq. (1) is evaluated by OpenSTA on the written Liberty of each library: a chain of [dict get [settings] stages] stages of the ring's cell, each loading the next, whose input slew is set to its own output slew.[closing_chain_text $rows] The side pins of every stage are held at the ring's ties with `set_case_analysis`, so that an arc with timing groups under `when` conditions is timed by the group of the ring's own state. OpenSTA 3.1.0 times the path through that group but merges the output slews of every group of the arc, so every arc that the ties leave constant is also disabled. The 1.20 V library is written only for this check. The bound is $limit%." "" \
        "| Cell | Library | Supply (V) | ngspice period (ns) | Eq. (1) period (ns) | Error (%) | Within $limit% |" \
        "|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lappend lines [format "| %s | %s | %.2f | %.4f | %.4f | %+.2f | %s |" [dict get $row cell] [dict get $row library] \
            [dict get $row vdd] [expr {[dict get $row period] * 1e9}] [expr {[dict get $row eq1] * 1e9}] \
            [dict get $row error] [expr {[dict get $row passed] ? "yes" : "no"}]]
    }
    return $lines
}

# Describe the chain of each ring with a closing cell among some Eq. (1) rows, for reports
proc ring::closing_chain_text {rows} {
    set text ""
    foreach cell [lsort -unique [lmap row $rows {dict get $row cell}]] {
        set closing [closing $cell]
        if {$closing ne ""} {
            append text " The $cell chain holds its closing $closing as its first stage, as the ring does, and one more $closing loads its last $cell."
        }
    }
    return $text
}

# Describe the side pins of a ring cell for reports
proc ring::side_text {ties} {
    if {![llength $ties]} {
        return none
    }
    return [join [lmap {pin value} $ties {string cat $pin " to " [expr {$value ? "VPWR" : "VGND"}]}] {, }]
}

# Write the Markdown report of the rings of one kit cell each. The results are a dict of
# cell, then library, of points. The periods of the inv_1 rings on the stress view and on
# the plain netlists stand beside the extracted ones where they were run.
proc ring::report {path corner results command run {sections {}} {plain {}} {stress {}}} {
    set corners [lucidring::config corners corners]
    if {![dict exists $corners $corner]} {
        error "ring: unknown corner $corner"
    }
    set settings [settings]
    set cells [dict keys $results]
    if {![llength $cells]} {
        error "ring: no results to report"
    }
    set ring_cells [lucidring::config cells ring_cells]
    foreach cell $cells {
        if {![dict exists $ring_cells $cell]} {
            error "ring: $cell is not a ring cell of config/cells.tcl"
        }
        if {![dict size [dict get $results $cell]]} {
            error "ring: no results of the $cell rings to report"
        }
    }
    foreach {view other} [list plain $plain stress $stress] {
        dict for {library points} $other {
            if {![dict exists $results inv_1 $library]} {
                error "ring: $view periods of $library, which has no extracted inv_1 ring"
            }
        }
    }

    # Describe the method and the wiring of each cell
    set temp [dict get $corners $corner temp]
    set stages [dict get $settings stages]
    set lines [list "# Homogeneous rings" ""]
    lappend lines "Each ring has $stages stages of one kit cell ([join $cells {, }]) and is simulated in ngspice at $corner ([dict get $corners $corner process], $temp C). Each stage reads the output of the stage before it on its ring pin, and its side pins are tied to the supply or to ground so that it inverts, as the table below gives from `config/cells.tcl`. Before any deck is built, the kit's function of each cell is evaluated with these ties at both levels of the ring pin, and a cell that does not give the inverse stops the study with the ring's name." ""
    lappend lines "| Cell | Ring pin | Side pins | Output |" "|---|---|---|---|"
    foreach cell $cells {
        set pins [dict get $ring_cells $cell]
        lappend lines "| $cell | [dict get $pins input] | [side_text [dict get $pins ties]] | [dict get $pins output] |"
    }
    foreach cell $cells {
        set closing [closing $cell]
        if {$closing ne ""} {
            lappend lines "" "The $cell ring is the exception. $cell follows its ring pin, so its ring closes through one $closing of the same library, which is placed as stage 1 and reads the output of the last $cell. Its check requires each of the two cells to invert or follow its ring pin and an odd number of its [expr {$stages + 1}] stages to invert, and its initial logic state holds each $cell output at the level of its input."
        }
    }
    lappend lines "" "Each stage is the cell's own layout, extracted by `signoff extract` with the drain and source areas and perimeters of its devices and its wiring capacitance. A ring starts from one valid logic state on every stage output but the ring input node, so it oscillates from the first step. The period is the mean of [dict get $settings measured_periods] consecutive periods of the ring input node at VDD/2, taken after [dict get $settings startup_periods] start-up periods, and the frequency is its inverse. The supplies are run from high to low. The expected period of the highest supply comes from Eq. (1) on the written Liberty, that of every lower supply is extrapolated from the points above it, and the maximum time step is the expected period divided by [dict get $settings steps_per_period]." ""

    # Tabulate the periods and frequencies of each cell
    foreach cell $cells {
        set cell_plain [expr {$cell eq "inv_1" ? $plain : {}}]
        set cell_stress [expr {$cell eq "inv_1" ? $stress : {}}]
        lappend lines "## $cell" ""
        if {[dict size $cell_stress]} {
            lappend lines "The libraries and this study simulate the extracted netlists as written, because signoff's arcs check simulates exactly those with `parasitics = \"c\"`. The extracted netlists carry no stress parameters, while every device card of the kit CDL carries `sa`, `sb` and `sd`. The stress columns give the same rings on the stress view, which is the extracted netlist with the CDL's `sa`, `sb` and `sd` added to each device. Silicon carries the stress, so the ring periods that the shuttle team predicts from the extracted columns move by the stress / extracted ratio. The first expected period of a stress sweep is the extracted ring's period at the highest supply." ""
        }
        if {[dict size $cell_plain]} {
            lappend lines "The plain columns give the same rings on the kit's plain netlists, which have neither junction nor wiring capacitance, for comparison. Their first expected period is the extracted ring's Eq. (1) period, which is longer than their own, so at the highest supply their maximum time step is a larger share of the period than at the other supplies." ""
        }
        lappend lines {*}[period_table [dict get $results $cell] $cell_plain $cell_stress] ""
        set closing [closing $cell]
        if {$closing ne ""} {
            lappend lines "The closing $closing takes the share of the period below: its delay over one falling and one rising edge of its input, each from VDD/2 at its input to VDD/2 at its output, divided by the period. An equal share of the [expr {$stages + 1}] stages would be [format %.1f [expr {100.0 / ($stages + 1)}]]%." ""
            lappend lines {*}[share_table $cell [dict get $results $cell]] ""
        }
    }
    foreach section $sections {
        lappend lines {*}$section ""
    }
    lappend lines "This report was made by `$command` in run $run."
    return [stage::write_report rings $path $lines]
}

# Tabulate the share of the period that the closing cell of each library's ring takes, by supply
proc ring::share_table {cell results} {
    set closing [closing $cell]
    set libraries [dict keys $results]
    set table [dict create]
    dict for {library points} $results {
        foreach point $points {
            if {![dict exists $point share]} {
                error "ring: the $library $cell ring at [format %.2f [dict get $point vdd]] V gives no share of its closing $closing"
            }
            dict set table [format %.3f [dict get $point vdd]] $library [dict get $point share]
        }
    }

    set head "| Supply (V) |"
    set rule "|---|"
    foreach library $libraries {
        append head " $library $closing share (%) |"
        append rule "---|"
    }
    set lines [list $head $rule]
    foreach supply [lsort -real -decreasing [dict keys $table]] {
        set row "| [format %.2f $supply] |"
        foreach library $libraries {
            if {[dict exists $table $supply $library]} {
                append row [format " %.2f |" [expr {100.0 * [dict get $table $supply $library]}]]
            } else {
                append row " |"
            }
        }
        lappend lines $row
    }
    return $lines
}

# Tabulate the periods and frequencies of one cell's rings by supply, with the stress and plain
# periods and their ratios to the extracted one beside them where given
proc ring::period_table {results plain stress} {
    set libraries [dict keys $results]

    # Collect the points of every library by supply
    set table [dict create]
    dict for {library points} $results {
        foreach point $points {
            dict set table [format %.3f [dict get $point vdd]] $library $point
        }
    }
    set other_tables [dict create plain [dict create] stress [dict create]]
    foreach {view other} [list plain $plain stress $stress] {
        dict for {library points} $other {
            foreach point $points {
                dict set other_tables $view [format %.3f [dict get $point vdd]] $library $point
            }
        }
    }
    set supplies [lsort -real -decreasing [dict keys $table]]

    set head "| Supply (V) |"
    set rule "|---|"
    foreach library $libraries {
        append head " $library period (ns) | $library frequency (MHz) |"
        append rule "---|---|"
        foreach {view other} [list stress $stress plain $plain] {
            if {[dict exists $other $library]} {
                append head [expr {$view eq "stress" ? " $library stress period (ns) | $library stress / extracted |"
                    : " $library plain period (ns) | $library extracted / plain |"}]
                append rule "---|---|"
            }
        }
    }
    set lines [list $head $rule]
    foreach supply $supplies {
        set row "| [format %.2f $supply] |"
        foreach library $libraries {
            set extracted {}
            if {[dict exists $table $supply $library]} {
                set point [dict get $table $supply $library]
                set extracted [dict get $point period]
                append row [format " %.4f | %.1f |" [expr {$extracted * 1e9}] [expr {[dict get $point frequency] * 1e-6}]]
            } else {
                append row " | |"
            }

            # Add the stress and plain periods with their ratios to the extracted one
            foreach {view other} [list stress $stress plain $plain] {
                if {![dict exists $other $library]} {
                    continue
                }
                if {![dict exists $other_tables $view $supply $library]} {
                    append row " | |"
                    continue
                }
                set period [dict get $other_tables $view $supply $library period]
                if {$extracted eq ""} {
                    append row [format " %.4f | |" [expr {$period * 1e9}]]
                } elseif {$view eq "stress"} {
                    append row [format " %.4f | %.3f |" [expr {$period * 1e9}] [expr {$period / $extracted}]]
                } else {
                    append row [format " %.4f | %.3f |" [expr {$period * 1e9}] [expr {$extracted / $period}]]
                }
            }
        }
        lappend lines $row
    }
    return $lines
}
