# Input history tests: the committed tables against single edges run from DC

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

# Run one falling input edge of a cell from the DC operating point of its input high, in a
# deck written here and not by the arc decks: the side pins held, a straight ramp whose time
# between the slew thresholds is the index times the derate, a capacitive load alone, a
# fixed 0.25 ps step and option gmin=1e-12. Return the delay and the slew of the rising
# output in seconds, as Liberty writes them.
proc rising_output_from_dc {library cell input sides slew load} {
    set context [nldm::context $library $::corner $cell]
    set header [dict get $context header]
    set vdd [dict get $context vdd]
    set output [lindex [dict keys [dict get $context function outputs]] 0]
    set derate [dict get $header slew_derate_from_library]
    set lower [dict get $header slew_lower_threshold_pct_fall]
    set upper [dict get $header slew_upper_threshold_pct_fall]
    set ramp [expr {$slew * $derate * 100.0 / ($upper - $lower)}]
    set start 50e-12
    set end [expr {$start + $ramp}]
    set stop [expr {$end + 3e-9}]
    set input_level [expr {$vdd * [dict get $header input_threshold_pct_fall] / 100.0}]
    set output_level [expr {$vdd * [dict get $header output_threshold_pct_rise] / 100.0}]
    set low [expr {$vdd * [dict get $header slew_lower_threshold_pct_rise] / 100.0}]
    set high [expr {$vdd * [dict get $header slew_upper_threshold_pct_rise] / 100.0}]
    set deck [join [list "* $library $cell $input to $output, falling input from DC, slew $slew load $load" \
        [dict get $context models] "" [dict get $context subckt text] "" \
        "vdd vpwr 0 $vdd" [nldm::side_sources $context $sides] \
        "vin in 0 pwl(0 $vdd $start $vdd $end 0)" \
        "xdut [nldm::connections $context $input $output] [dict get $context cell]" \
        "cload out 0 $load" \
        ".control" "set num_threads=1" "set numdgt=10" \
        "option method=gear reltol=1e-6 gmin=1e-12 chgtol=1e-18" \
        "tran 0.25p [expr {$stop + 10e-12}] 0 0.25p" \
        "meas tran t_in when v(in)=$input_level fall=1" \
        "meas tran t_out when v(out)=$output_level rise=1" \
        "meas tran t_low when v(out)=$low rise=1" \
        "meas tran t_high when v(out)=$high rise=1" \
        "meas tran end_level find v(out) at=$stop"\
        "let v_end = end_level" \
        "let delay = t_out - t_in" \
        "let transition = (t_high - t_low) / $derate" \
        "print delay transition v_end" ".endc" ".end"] \n]
    set job [dict create name "history/$library/$cell/$input/$slew/$load" deck $deck \
        expect {delay transition v_end}]
    set figures [dict get [pool::run [list $job]] [dict get $job name]]
    if {abs([dict get $figures v_end] - $vdd) > 0.01 * $vdd} {
        error "the output of $library $cell ends at [dict get $figures v_end] V, short of the supply"
    }
    return [dict create cell_rise [dict get $figures delay] rise_transition [dict get $figures transition]]
}

# Return the committed table value at a point by bilinear interpolation, in seconds
proc committed_value {library cell pin related table slew load} {
    set path [lucidring::path liberty [build::library_name $library $::corner].lib]
    set read [kit::read_table_file $path [kit::cell_name $library $cell] $pin $related $table]
    return [table::bilinear $read $slew $load]
}

# The cases of the issue on the input history: hd a21oi_1 A1 -> Y cell_rise at a grid point,
# and hdll a21oi_1 A1 -> Y rise_transition between points, both with A2 = 1 and B1 = 0
foreach {library table slew load} {
    hd cell_rise 0.02305e-9 0.8252e-15
    hdll rise_transition 1.288e-9 0.6432e-15
} {
    test dc-$library-a21oi_1-$table "$library a21oi_1 A1 -> Y $table at [format %.4g $slew] s and [format %.4g $load] F lies within the arc bound (5% or 2 ps) of a run from DC" -body {
        set run [dict get [rising_output_from_dc $library a21oi_1 A1 {A2 1 B1 0} $slew $load] $table]
        set written [committed_value $library a21oi_1 Y A1 $table $slew $load]
        set error [expr {$written - $run}]
        set bound [expr {max(0.05 * abs($run), 2e-12)}]
        puts [format "  %s a21oi_1 A1 %s: table %.2f ps, run from DC %.2f ps, error %+.2f%% (%.2f of the bound)" \
            $library $table [expr {$written * 1e12}] [expr {$run * 1e12}] [expr {100.0 * $error / $run}] \
            [expr {abs($error) / $bound}]]
        expr {abs($error) <= $bound}
    } -result 1
}

cleanupTests
