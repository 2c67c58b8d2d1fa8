# OpenSTA runs

namespace eval sta {
    # Run folder, build/sta unless set
    variable folder ""

    # Input slew iteration: relative change that ends it and the most rounds
    variable slew_tolerance 1e-3
    variable slew_rounds 20

    # Chain script, with the words between @ signs filled in per run
    variable chain_script {
read_liberty @liberty@
read_verilog @netlist@
link_design ring_chain

# Hold the side pins of every stage at the ring's ties
@ties@

# Disable every arc that the ties leave constant. OpenSTA 3.1.0 times a path through
# the timing group whose when holds, but merges the output slews of every group of
# the arc, so the other group's slews would drive the next stage.
foreach edge [concat {*}[get_timing_edges -of_objects [get_cells *]]] {
    if {[$edge is_disabled_constant]} {
        set_disable_timing $edge
    }
}

# Report the wire capacitance of every net
foreach net [get_nets *] {
    puts "lucidring wire [get_full_name $net] [$net wire_capacitance [sta::cmd_scene] max]"
}

# Feed the chain's output slews back to its input. The slews are read from
# the timing graph in seconds, because pin properties are rounded to the
# command units.
set scale [sta::unit_scale time]
set vertex [lindex [[get_pins @last@] vertices] 0]
set rise 0.0
set fall 0.0
for {set round 1} {$round <= @rounds@} {incr round} {
    set_input_transition -rise [expr {$rise / $scale}] [get_ports ring_in]
    set_input_transition -fall [expr {$fall / $scale}] [get_ports ring_in]
    set next_rise [$vertex slew rise max]
    set next_fall [$vertex slew fall max]
    puts "lucidring slew $round $next_rise $next_fall"
    set change_rise [expr {abs($next_rise - $rise)}]
    set change_fall [expr {abs($next_fall - $fall)}]
    set rise $next_rise
    set fall $next_fall
    if {$change_rise <= @tolerance@ * abs($rise) && $change_fall <= @tolerance@ * abs($fall)} {
        puts "lucidring converged $round"
        break
    }
}

# Report the arrival of each output edge. Path ends are used, because the
# arrival_max_rise property of a pin crashes OpenSTA 3.1.0.
foreach edge {rise fall} {
    set ends [find_timing_paths -unconstrained -${edge}_to [get_ports ring_out]]
    if {[llength $ends] != 1} {
        puts "lucidring paths $edge [llength $ends]"
        continue
    }
    puts "lucidring arrival $edge [[lindex $ends 0] data_arrival_time]"
}
puts "lucidring end"
}
}

# Return the run folder
proc sta::folder {} {
    variable folder
    if {$folder eq ""} {
        return [lucidring::path build sta]
    }
    return $folder
}

# Check that a name can stand in Verilog and OpenSTA scripts unescaped
proc sta::check_name {kind name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "sta: the $kind name '$name' is not a plain identifier"
    }
}

# Write a chain of stages, the last loaded by one more instance of the cell, with each
# side pin on a net of its own
proc sta::chain_netlist {cell input output stages {ties {}}} {
    set lines [list "module ring_chain (ring_in, ring_out);" "  input ring_in;" "  output ring_out;"]
    set wires [list spare]
    for {set stage 1} {$stage < $stages} {incr stage} {
        lappend wires node$stage
    }
    set side {}
    foreach pin [dict keys $ties] {
        lappend wires tie_$pin
        append side ", .$pin\(tie_$pin\)"
    }
    lappend lines "  wire [join $wires {, }];"
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set from [expr {$stage == 1 ? "ring_in" : "node[expr {$stage - 1}]"}]
        set to [expr {$stage == $stages ? "ring_out" : "node$stage"}]
        lappend lines "  $cell stage$stage (.$input\($from\)$side, .$output\($to\));"
    }
    lappend lines "  $cell load (.$input\(ring_out\)$side, .$output\(spare\));" "endmodule"
    return [join $lines \n]\n
}

# Write the case analysis that holds each side pin of every instance of the chain at its tie
proc sta::tie_lines {ties stages} {
    set instances {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend instances stage$stage
    }
    lappend instances load
    return [join [lmap {pin value} $ties {
        format "set_case_analysis %d \[get_pins {%s}\]" $value [join [lmap instance $instances {string cat $instance / $pin}]]
    }] \n]
}

# Check that the ties are pairs of a side pin and 0 or 1, on neither the ring pin nor the output
proc sta::check_ties {ties input output} {
    if {[llength $ties] % 2} {
        error "sta: the ties must be pairs of a pin and 0 or 1, not '$ties'"
    }
    foreach {pin value} $ties {
        check_name pin $pin
        if {$value ni {0 1}} {
            error "sta: the tie of pin $pin must be 0 or 1, not '$value'"
        }
        if {$pin in [list $input $output]} {
            error "sta: pin $pin is the chain's [expr {$pin eq $input ? "input" : "output"}] and cannot be tied"
        }
    }
    if {[llength [lsort -unique [dict keys $ties]]] != [llength $ties] / 2} {
        error "sta: the ties name a pin twice: '$ties'"
    }
}

# Run OpenSTA on a script and return its output lines
proc sta::run {script_path} {
    if {[auto_execok sta] eq ""} {
        error "sta: OpenSTA (sta) is not on PATH"
    }
    set status [catch {exec sta -no_init -no_splash -exit $script_path 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "sta: OpenSTA exited with status [lindex $code 2] on $script_path: [string range $output 0 2000]"
        }
        error "sta: OpenSTA failed on $script_path: $output"
    }
    return [split $output \n]
}

# Read the chain script's output, failing on every line it does not expect
proc sta::parse_chain {lines script_path} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set parsed [dict create wires {} slews {} converged "" arrivals {} end 0]
    foreach line $lines {
        if {[regexp -nocase {warning|error} $line]} {
            error "sta: OpenSTA reports on $script_path: $line"
        }
        if {[regexp "^lucidring wire (\\S+) ($number)\$" $line -> net capacitance]} {
            dict lappend parsed wires $net $capacitance
        } elseif {[regexp "^lucidring slew (\\d+) ($number) ($number)\$" $line -> round rise fall]} {
            dict lappend parsed slews [list $round $rise $fall]
        } elseif {[regexp {^lucidring converged (\d+)$} $line -> round]} {
            dict set parsed converged $round
        } elseif {[regexp "^lucidring arrival (rise|fall) ($number)\$" $line -> edge arrival]} {
            if {[dict exists $parsed arrivals $edge]} {
                error "sta: $script_path reports the $edge arrival twice"
            }
            dict set parsed arrivals $edge $arrival
        } elseif {[regexp {^lucidring paths (rise|fall) (\d+)$} $line -> edge count]} {
            error "sta: $script_path finds $count paths to the $edge of the chain output instead of one"
        } elseif {$line eq "lucidring end"} {
            dict set parsed end 1
        } else {
            error "sta: unexpected OpenSTA output on $script_path: '$line'"
        }
    }
    if {![dict get $parsed end]} {
        error "sta: $script_path stopped before its end"
    }
    return $parsed
}

# Predict a ring's period from a Liberty file by Eq. (1), with the side pins of every stage
# held at the ties, a dict of pin to 0 or 1
proc sta::ring_period {liberty cell input output {ties {}} {stages 7}} {
    if {![file readable $liberty]} {
        error "sta: cannot read the Liberty file $liberty"
    }
    foreach {kind name} [list cell $cell pin $input pin $output] {
        check_name $kind $name
    }
    check_ties $ties $input $output
    if {![string is integer -strict $stages] || $stages < 1} {
        error "sta: the stage count must be a positive integer, not '$stages'"
    }

    # Write the chain and its script
    set library [regsub -all {[^A-Za-z0-9_]} [file tail $liberty] _]
    set name ${library}__${cell}__$stages
    foreach {pin value} $ties {
        append name __$pin$value
    }
    set script_path [write_chain $liberty $name [chain_netlist $cell $input $output $stages $ties] \
        [tie_lines $ties $stages] stage$stages/$output]

    # Run OpenSTA and check its output
    return [chain_period [run $script_path] $script_path $cell $stages [llength [dict keys $ties]]]
}

# Write a chain's netlist and script into a run folder of its own and return the script's path
proc sta::write_chain {liberty name netlist_text tie_text last} {
    variable chain_script
    variable slew_rounds
    variable slew_tolerance
    set run [file join [folder] $name]
    file mkdir $run
    set netlist [file join $run chain.v]
    set channel [open $netlist w]
    puts -nonewline $channel $netlist_text
    close $channel
    set script [string map [list @liberty@ [list [file normalize $liberty]] @netlist@ [list $netlist] \
        @ties@ $tie_text @last@ $last @rounds@ $slew_rounds @tolerance@ $slew_tolerance] \
        $chain_script]
    set script_path [file join $run chain.tcl]
    set channel [open $script_path w]
    puts -nonewline $channel $script
    close $channel
    return $script_path
}

# Write a chain of stages of several cells in ring order, each stage a cell with its input and
# output pin. The last stage is loaded by one more instance of the first stage's cell, which
# it drives in the ring.
proc sta::mixed_netlist {stages} {
    set count [llength $stages]
    set lines [list "module ring_chain (ring_in, ring_out);" "  input ring_in;" "  output ring_out;"]
    set wires [list spare]
    for {set stage 1} {$stage < $count} {incr stage} {
        lappend wires node$stage
    }
    lappend lines "  wire [join $wires {, }];"
    for {set stage 1} {$stage <= $count} {incr stage} {
        lassign [lindex $stages $stage-1] cell input output
        set from [expr {$stage == 1 ? "ring_in" : "node[expr {$stage - 1}]"}]
        set to [expr {$stage == $count ? "ring_out" : "node$stage"}]
        lappend lines "  $cell stage$stage (.$input\($from\), .$output\($to\));"
    }
    lassign [lindex $stages 0] cell input output
    lappend lines "  $cell load (.$input\(ring_out\), .$output\(spare\));" "endmodule"
    return [join $lines \n]\n
}

# Predict by Eq. (1) the period of a ring whose stages are not all of one cell, from a Liberty
# file. The stages are in ring order, each a list of a cell, its input pin and its output pin,
# and none has a side pin.
proc sta::mixed_ring_period {liberty stages} {
    if {![file readable $liberty]} {
        error "sta: cannot read the Liberty file $liberty"
    }
    if {![llength $stages]} {
        error "sta: a chain of mixed cells needs at least one stage"
    }
    foreach stage $stages {
        if {[llength $stage] != 3} {
            error "sta: the stage '$stage' is not a cell, an input pin and an output pin"
        }
        lassign $stage cell input output
        foreach {kind name} [list cell $cell pin $input pin $output] {
            check_name $kind $name
        }
        if {$input eq $output} {
            error "sta: the stage '$stage' reads and drives the same pin"
        }
    }

    # Name the run by its cells in order, each run of one cell with its count
    set runs {}
    foreach stage $stages {
        set cell [lindex $stage 0]
        if {[llength $runs] && [lindex $runs end 0] eq $cell} {
            lset runs end 1 [expr {[lindex $runs end 1] + 1}]
        } else {
            lappend runs [list $cell 1]
        }
    }
    set library [regsub -all {[^A-Za-z0-9_]} [file tail $liberty] _]
    set name ${library}__mixed__[join [lmap run $runs {
        lassign $run cell repeats
        expr {$repeats > 1 ? "${cell}x$repeats" : $cell}
    }] __]

    # Write the chain and its script, then run OpenSTA and check its output
    set count [llength $stages]
    set script_path [write_chain $liberty $name [mixed_netlist $stages] "" stage$count/[lindex $stages end 2]]
    set cells [join [lsort -unique [lmap stage $stages {lindex $stage 0}]] " and "]
    return [chain_period [run $script_path] $script_path $cells $count]
}

# Check a chain run's output and return the period of Eq. (1)
proc sta::chain_period {lines script_path cell stages {tie_nets 0}} {
    variable slew_rounds
    set parsed [parse_chain $lines $script_path]

    # Require every net of the chain and no wire capacitance on any
    set wires [dict get $parsed wires]
    set nets [expr {$stages + 2 + $tie_nets}]
    if {[dict size $wires] != $nets} {
        error "sta: $script_path reports [dict size $wires] nets instead of $nets"
    }
    dict for {net capacitance} $wires {
        if {$capacitance != 0} {
            error "sta: OpenSTA puts a wire capacitance of $capacitance on net $net of $script_path"
        }
    }

    if {[dict get $parsed converged] eq ""} {
        set last [lindex [dict get $parsed slews] end]
        error "sta: the input slew of the $cell chain did not converge in $slew_rounds rounds (last rise [lindex $last 1] s, fall [lindex $last 2] s)"
    }
    foreach edge {rise fall} {
        if {![dict exists $parsed arrivals $edge]} {
            error "sta: $script_path reports no $edge arrival"
        }
    }

    # Add the arrivals of the two output edges, which hold one rise and one fall of every stage
    return [expr {[dict get $parsed arrivals rise] + [dict get $parsed arrivals fall]}]
}
