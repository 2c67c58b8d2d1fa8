# Input history tests: the arc and pin decks and the committed tables against single edges
# run from DC in decks written here

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

# Keep this file's cache and run folders apart from the build
set work [file join $here work history]
file delete -force $work
file mkdir $work
set ::cache::folder [file join $work cache]
set ::pool::folder [file join $work run]
set ::pool::quiet 1
set corner tt_025C_1v80

# Return the deck lines of a cell with its side pins held and a straight ramp on one input
# from the DC operating point of its initial level, written here and not by the arc decks:
# a ramp whose time between the slew thresholds is the index times the derate, a capacitive
# load alone, a fixed 0.25 ps step, option gmin=1e-12, and a window of 3 ns after the ramp.
# Return the lines and the window's end.
proc own_deck {context input sides edge slew load} {
    set header [dict get $context header]
    set vdd [dict get $context vdd]
    set output [lindex [dict keys [dict get $context function outputs]] 0]
    set derate [dict get $header slew_derate_from_library]
    set lower [dict get $header slew_lower_threshold_pct_$edge]
    set upper [dict get $header slew_upper_threshold_pct_$edge]
    set ramp [expr {$slew * $derate * 100.0 / ($upper - $lower)}]
    set start 50e-12
    set end [expr {$start + $ramp}]
    set stop [expr {$end + 3e-9}]
    set from [expr {$edge eq "rise" ? 0 : $vdd}]
    set to [expr {$edge eq "rise" ? $vdd : 0}]
    set lines [list "* [dict get $context library] [dict get $context cell] $input to $output, input $edge from DC, slew $slew load $load" \
        [dict get $context models] "" [dict get $context subckt text] "" \
        "vdd vpwr 0 $vdd" [nldm::side_sources $context $sides] \
        "vin in 0 pwl(0 $from $start $from $end $to)" \
        "xdut [nldm::connections $context $input $output] [dict get $context cell]" \
        "cload out 0 $load" \
        ".control" "set num_threads=1" "set numdgt=10" \
        "option method=gear reltol=1e-6 gmin=1e-12 chgtol=1e-18" \
        "tran 0.25p [expr {$stop + 10e-12}] 0 0.25p"]
    return [list $lines $start $stop]
}

# Run one input edge of a cell from DC and return the delay and the slew of its output edge,
# as Liberty writes them, under the table names of that edge
proc edge_from_dc {library cell input sides edge slew load} {
    set context [nldm::context $library $::corner $cell]
    set header [dict get $context header]
    set vdd [dict get $context vdd]
    set expression [lindex [dict values [dict get $context function outputs]] 0]
    set final [kit::evaluate $expression [dict merge $sides [dict create $input [expr {$edge eq "rise"}]]]]
    set out_edge [expr {$final ? "rise" : "fall"}]
    lassign [own_deck $context $input $sides $edge $slew $load] lines start stop
    set derate [dict get $header slew_derate_from_library]
    set input_level [expr {$vdd * [dict get $header input_threshold_pct_$edge] / 100.0}]
    set output_level [expr {$vdd * [dict get $header output_threshold_pct_$out_edge] / 100.0}]
    set low [expr {$vdd * [dict get $header slew_lower_threshold_pct_$out_edge] / 100.0}]
    set high [expr {$vdd * [dict get $header slew_upper_threshold_pct_$out_edge] / 100.0}]
    lappend lines \
        "meas tran t_in when v(in)=$input_level $edge=1" \
        "meas tran t_out when v(out)=$output_level $out_edge=1" \
        "meas tran t_low when v(out)=$low $out_edge=1" \
        "meas tran t_high when v(out)=$high $out_edge=1" \
        "meas tran end_level find v(out) at=$stop" \
        "let v_end = end_level" \
        "let delay = t_out - t_in" \
        "let transition = abs(t_high - t_low) / $derate" \
        "print delay transition v_end" ".endc" ".end"
    set job [dict create name "history/$library/$cell/$input/[nldm::state_label [dict create sides $sides]]/$edge/$slew/$load" \
        deck [join $lines \n] expect {delay transition v_end}]
    set figures [dict get [pool::run [list $job]] [dict get $job name]]
    if {abs([dict get $figures v_end] - ($final ? $vdd : 0)) > 0.01 * $vdd} {
        error "the output of $library $cell ends at [dict get $figures v_end] V, short of its level"
    }
    return [dict create cell_$out_edge [dict get $figures delay] ${out_edge}_transition [dict get $figures transition]]
}

# Return the charge into a pin over one swing from DC, over the swing, in farads
proc pin_from_dc {library cell input sides edge} {
    set context [nldm::context $library $::corner $cell]
    set vdd [dict get $context vdd]
    set slew [lindex [dict get $context grid index_1] 0]
    set load [lindex [dict get $context grid index_2] 0]
    lassign [own_deck $context $input $sides $edge $slew $load] lines start stop
    lappend lines "meas tran charge integ i(vin) from=$start to=$stop" \
        "let capacitance = [expr {$edge eq "rise" ? "-" : ""}]charge / $vdd" "print capacitance" ".endc" ".end"
    set job [dict create name "history/$library/$cell/$input/[nldm::state_label [dict create sides $sides]]/pin/$edge" \
        deck [join $lines \n] expect {capacitance}]
    return [dict get [pool::run [list $job]] [dict get $job name] capacitance]
}

# Return the committed table value at a point by bilinear interpolation, in seconds
proc committed_value {library cell pin related table slew load} {
    set path [lucidring::path liberty [build::library_name $library $::corner].lib]
    set read [kit::read_table_file $path [kit::cell_name $library $cell] $pin $related $table]
    return [table::bilinear $read $slew $load]
}

# Return the arc of a cell from an input whose side states include the given one
proc arc_with_state {library cell input sides} {
    set context [nldm::context $library $::corner $cell]
    foreach arc [nldm::arcs [dict get $context function]] {
        if {[dict get $arc input] ne $input} continue
        foreach state [dict get $arc states] {
            if {[dict get $state sides] eq $sides} {
                return [list $context $arc]
            }
        }
    }
    error "$library $cell has no arc from $input with $sides"
}

# The cases of the issue on the input history: hd a21oi_1 A1 -> Y cell_rise at a grid point,
# and hdll a21oi_1 A1 -> Y rise_transition between points, both with A2 = 1 and B1 = 0
foreach {library table slew load} {
    hd cell_rise 0.02305e-9 0.8252e-15
    hdll rise_transition 1.288e-9 0.6432e-15
} {
    test dc-$library-a21oi_1-$table "$library a21oi_1 A1 -> Y $table at [format %.4g $slew] s and [format %.4g $load] F lies within the arc bound (5% or 2 ps) of a run from DC" -body {
        set run [dict get [edge_from_dc $library a21oi_1 A1 {A2 1 B1 0} fall $slew $load] $table]
        set written [committed_value $library a21oi_1 Y A1 $table $slew $load]
        set error [expr {$written - $run}]
        set bound [expr {max(0.05 * abs($run), 2e-12)}]
        puts [format "  %s a21oi_1 A1 %s: table %.2f ps, run from DC %.2f ps, error %+.2f%% (%.2f of the bound)" \
            $library $table [expr {$written * 1e12}] [expr {$run * 1e12}] [expr {100.0 * $error / $run}] \
            [expr {abs($error) / $bound}]]
        expr {abs($error) <= $bound}
    } -result 1
}

# The batched arc decks against single runs from DC, within 0.2%, at the issue's points and at
# the points of the design review's findings on the history: hd xor2_1 B (when A) cell_rise at
# 0.01 ns and 0.5 fF, and hdll mux2_1 A0 fall_transition at 0.01 ns and 7.71 fF, the greatest
# over the side states A1 = 0 and A1 = 1 as the table takes it
foreach {library cell input states edge table slew load} {
    hd a21oi_1 A1 {{A2 1 B1 0}} fall cell_rise 0.02305e-9 0.8252e-15
    hdll a21oi_1 A1 {{A2 1 B1 0}} fall rise_transition 1.288e-9 0.6432e-15
    hd xor2_1 B {{A 1}} fall cell_rise 0.01e-9 0.5e-15
    hdll mux2_1 A0 {{A1 0 S 0} {A1 1 S 0}} fall fall_transition 0.01e-9 7.71e-15
} {
    test deck-$library-$cell-$input-$table "the arc decks give $library $cell $input $table at [format %.4g $slew] s and [format %.4g $load] F within 0.2% of single runs from DC" -body {
        lassign [arc_with_state $library $cell $input [lindex $states 0]] context arc
        if {[llength [dict get $arc states]] != [llength $states]} {
            error "the arc has [llength [dict get $arc states]] side states, not [llength $states]"
        }
        set points [nldm::simulate $context [list $arc] [dict create 0 [list [list $slew $load 1]]]]
        set out_edge [string map {cell_ "" _transition ""} $table]
        set figure [expr {[string match cell_* $table] ? "delay" : "slew"}]
        set deck [dict get $points 0 [list $slew $load] $out_edge $figure]
        set runs [lmap sides $states {dict get [edge_from_dc $library $cell $input $sides $edge $slew $load] $table}]
        set run [tcl::mathfunc::max {*}$runs]
        puts [format "  %s %s %s %s: arc deck %.3f ps, single runs from DC %s ps, %+.3f%%" $library $cell $input $table \
            [expr {$deck * 1e12}] [join [lmap value $runs {format %.3f [expr {$value * 1e12}]}] ", "] [expr {100.0 * ($deck - $run) / $run}]]
        expr {abs($deck - $run) <= 0.002 * $run}
    } -result 1
}

# The pin-capacitance decks against single swings from DC, within 0.5%: the fall capacitance
# of hd a21oi_1 A2, the greatest over its side states as the library takes it
test pin-hd-a21oi_1-A2 "the pin decks give the hd a21oi_1 A2 fall capacitance within 0.5% of single swings from DC" -body {
    set context [nldm::context hd $corner a21oi_1]
    set deck [dict get [nldm::pin_capacitance $context] A2 fall]
    set runs [lmap sides [nldm::side_states {A1 B1}] {pin_from_dc hd a21oi_1 A2 $sides fall}]
    set run [tcl::mathfunc::max {*}$runs]
    puts [format "  hd a21oi_1 A2 fall: pin deck %.4f fF, single swings from DC %s fF" [expr {$deck * 1e15}] \
        [join [lmap value $runs {format %.4f [expr {$value * 1e15}]}] ", "]]
    expr {abs($deck - $run) <= 0.005 * $run}
} -result 1

# gmin in every generated arc and pin deck
test gmin-every-deck "the arc deck of one point, a batched arc deck and the twelve pin decks of hd a21oi_1 each set gmin=1e-12 before their first transient" -body {
    set context [nldm::context hd $corner a21oi_1]
    set arc [lindex [nldm::arcs [dict get $context function]] 0]
    set state [lindex [dict get $arc states] 0]
    set decks [list [pool::deck_text [nldm::arc_job $context $arc $state 1e-11 1e-15]] \
        [pool::deck_text [nldm::batch_job $context $arc $state 1e-11 {{1e-15 1} {2e-15 1}}]]]
    foreach job [nldm::pin_jobs $context] {
        lappend decks [pool::deck_text $job]
    }
    set found [lmap text $decks {
        set option [string first "\noption " $text]
        set tran [string first "\ntran " $text]
        expr {$option >= 0 && $option < $tran && [regexp -line {^option .*\mgmin=1e-12\M} $text]}
    }]
    list [llength $decks] [lsort -unique $found]
} -result {14 1}

cleanupTests
