# NLDM tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

# Keep this file's cache and run folders apart from the build
set work [file join $here work nldm]
file delete -force $work
file mkdir $work
set ::cache::folder [file join $work cache]
set ::pool::folder [file join $work run]
set ::pool::quiet 1

# Build points of a made-up arc on a 2 x 2 grid with one centre point
proc made_up_points {centre_delay} {
    set points [dict create]
    foreach {x y delay} {1 1 100e-12 1 3 300e-12 3 1 500e-12 3 3 700e-12} {
        foreach edge {rise fall} {
            dict set points [list $x $y] $edge [dict create delay $delay slew $delay energy 0]
        }
    }
    foreach edge {rise fall} {
        dict set points {2 2} $edge [dict create delay $centre_delay slew 400e-12 energy 0]
    }
    return $points
}

# Arcs and side states
test arcs-inverter "an inverter has one negative unate arc with no side pin" -body {
    set arcs [nldm::arcs {inputs A outputs {Y !A}}]
    list [llength $arcs] [dict get [lindex $arcs 0] sense] [llength [dict get [lindex $arcs 0] states]]
} -result {1 negative_unate 1}

test arcs-nand "each nand2 input is sensitised only with the other input high" -body {
    lmap arc [nldm::arcs {inputs {A B} outputs {Y !(A&B)}}] {
        list [dict get $arc input] [dict get $arc sense] [lmap state [dict get $arc states] {dict get $state sides}]
    }
} -result {{A negative_unate {{B 1}}} {B negative_unate {{A 1}}}}

test arcs-xor "an xor2 input is non-unate with two side states" -body {
    set arc [lindex [nldm::arcs {inputs {A B} outputs {X A^B}}] 0]
    list [dict get $arc sense] [lmap state [dict get $arc states] {dict get $state sense}]
} -result {non_unate {positive negative}}

test arcs-buffer "a buffer is positive unate" -body {
    dict get [lindex [nldm::arcs {inputs A outputs {X A}}] 0] sense
} -result positive_unate

# Slowest side state
test slowest-first "the slower state wins when it comes first" -body {
    dict get [nldm::slowest {{delay 3e-11 state a} {delay 2e-11 state b}}] state
} -result a

test slowest-second "the slower state wins when it comes second" -body {
    dict get [nldm::slowest {{delay 2e-11 state a} {delay 3e-11 state b}}] state
} -result b

test slowest-none "picking from no state fails" -body {
    nldm::slowest {}
} -returnCodes error -result {nldm: no side state to pick from}

# Midpoint rule: 2% or 1 ps, whichever is larger
test refine-within "a centre 1.99% off the bilinear value stays out of the index" -body {
    set points [made_up_points [expr {400e-12 / 1.0199}]]
    expr {[lindex [nldm::midpoint_error $points {1 3} {1 3} {2 2 both} 2.0 1e-12] 0] <= 1.0}
} -result 1

test refine-past "a centre 2.01% off the bilinear value joins the index" -body {
    set points [made_up_points [expr {400e-12 / 1.0201}]]
    expr {[lindex [nldm::midpoint_error $points {1 3} {1 3} {2 2 both} 2.0 1e-12] 0] > 1.0}
} -result 1

test refine-floor-within "an error of 0.99 ps on a small value stays within the 1 ps floor" -body {
    set points [made_up_points 400e-12]
    foreach edge {rise fall} {
        foreach {x y} {1 1 1 3 3 1 3 3} {
            dict set points [list $x $y] $edge delay 10e-12
            dict set points [list $x $y] $edge slew 10e-12
        }
        dict set points {2 2} $edge delay 10.99e-12
        dict set points {2 2} $edge slew 10e-12
    }
    expr {[lindex [nldm::midpoint_error $points {1 3} {1 3} {2 2 both} 2.0 1e-12] 0] <= 1.0}
} -result 1

test refine-floor-past "an error of 1.01 ps past a 2% bound of 0.4 ps is flagged" -body {
    set points [made_up_points 400e-12]
    foreach edge {rise fall} {
        foreach {x y} {1 1 1 3 3 1 3 3} {
            dict set points [list $x $y] $edge delay 20e-12
            dict set points [list $x $y] $edge slew 20e-12
        }
        dict set points {2 2} $edge delay 21.01e-12
        dict set points {2 2} $edge slew 20e-12
    }
    expr {[lindex [nldm::midpoint_error $points {1 3} {1 3} {2 2 both} 2.0 1e-12] 0] > 1.0}
} -result 1

test refine-cap "an index grows by its worst misses up to the point limit" -body {
    nldm::grow {1 2 3 4 5 6 7 8 9 10 11} {1.5 1.2 2.5 3.0 3.5 1.1} 13
} -result {1 1.5 2 2.5 3 4 5 6 7 8 9 10 11}

test refine-cap-full "an index at the point limit does not grow" -body {
    nldm::grow {1 2 3 4 5 6 7 8 9 10 11 12 13} {1.5 9.0} 13
} -result {1 2 3 4 5 6 7 8 9 10 11 12 13}

# Worst midpoint figure, in both orders
test refine-worst-rise "the worst figure is named when it is a rise delay" -body {
    set points [made_up_points 400e-12]
    dict set points {2 2} rise delay 380e-12
    dict set points {2 2} fall slew 395e-12
    set error [lindex [nldm::midpoint_error $points {1 3} {1 3} {2 2 both} 2.0 1e-12] 1]
    list [dict get $error edge] [dict get $error figure]
} -result {rise delay}

test refine-worst-fall "the worst figure is named when it is a fall slew" -body {
    set points [made_up_points 400e-12]
    dict set points {2 2} rise delay 395e-12
    dict set points {2 2} fall slew 380e-12
    set error [lindex [nldm::midpoint_error $points {1 3} {1 3} {2 2 both} 2.0 1e-12] 1]
    list [dict get $error edge] [dict get $error figure]
} -result {fall slew}

# Slew derate, against a hand value from the measured threshold times
test hdll-slew-hand "an hdll slew is the 20-80% output time divided by 0.75, with an input ramp of index times 0.75" -body {
    set context [nldm::context hdll tt_025C_1v80 inv_1]
    set arc [lindex [nldm::arcs [dict get $context function]] 0]
    set job [nldm::arc_job $context $arc [lindex [dict get $arc states] 0] 100e-12 10e-15]

    # Run the deck by hand and read the crossing times
    set deck [file join $work slew.sp]
    set handle [open $deck w]
    puts $handle [pool::deck_text $job]
    close $handle
    set log [exec ngspice -b $deck 2>@1]
    regexp {lower_1\s*=\s*(\S+)} $log -> lower
    regexp {upper_1\s*=\s*(\S+)} $log -> upper
    set hand [expr {($lower - $upper) / 0.75}]

    # Compare with the figure the method writes
    set results [dict get [pool::run [list $job]] [dict get $job name]]
    set written [dict get [nldm::edge_results $job $results 10e-15 1.8] fall slew]
    set ramp [expr {([dict get $job values rise_end] - [dict get $job values start]) * 0.6}]
    list [expr {abs($written - $hand) / $hand < 1e-4}] [expr {abs($ramp - 75e-12) < 1e-16}]
} -result {1 1}

# Pin capacitance, against a known capacitor added to the pin
test pin-capacitance-hand "a 2 fF capacitor added at the pin adds 2 fF, within 1%, to each measured capacitance" -body {
    set context [nldm::context hd tt_025C_1v80 inv_1]
    set plain [dict get [nldm::pin_capacitance $context] A]
    set text [dict get $context subckt text]
    set text [string map [list "\n.ends" "\ncadded A VGND 2f\n.ends"] $text]
    dict set context subckt text $text
    set loaded [dict get [nldm::pin_capacitance $context] A]
    lmap edge {rise fall} {
        expr {abs(([dict get $loaded $edge] - [dict get $plain $edge]) / 2e-15 - 1.0) < 0.01}
    }
} -result {1 1}

# Settling limit of 1% of the supply, on a first-order cell whose residue is known
proc settle_job {share} {
    set context [nldm::context hd tt_025C_1v80 inv_1]
    dict set context subckt text [join {
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"
        "bdrive drive VGND v=1.8-v(A)"
        "rdrive drive Y 10k"
        "cinner Y VGND 10f"
        ".ends"
    } \n]
    set arc [lindex [nldm::arcs [dict get $context function]] 0]
    set job [nldm::arc_job $context $arc [lindex [dict get $arc states] 0] 10e-12 5e-16]
    dict unset job retry

    # Place the window end where the output is the given share of the supply from its rail
    set tau [expr {10e3 * (10e-15 + 5e-16)}]
    set ramp [dict get $job values rise]
    set settle [expr {$tau * log($tau / $ramp * (1.0 - exp(-$ramp / $tau)) / $share)}]
    dict set job values settle $settle
    dict set job values [nldm::timing_values [dict get $job values]]
    dict set job name "settle [format %.4f $share]"
    return $job
}

test settle-within "an output 0.95% of the supply from its rail has settled" -body {
    set job [settle_job 0.0095]
    dict exists [pool::run [list $job]] [dict get $job name] delay_1
} -result 1

test settle-past "an output 1.05% of the supply from its rail has not settled" -body {
    pool::run [list [settle_job 0.0105]]
} -returnCodes error -match glob -result {job settle 0.0105 failed: measure: missing delay_1*}

# Pin capacitance, against the charge that its own deck prints
test pin-capacitance-deck "the rise capacitance is the deck's charge over the 1.8 V swing" -body {
    set context [nldm::context hd tt_025C_1v80 inv_1]
    set measured [dict get [nldm::pin_capacitance $context] A rise]

    # Run the same deck by hand and divide its charge by the swing
    set job [lindex [nldm::pin_jobs $context] 0]
    set deck [file join $work pincap.sp]
    set handle [open $deck w]
    puts $handle [pool::deck_text $job]
    close $handle
    set log [exec ngspice -b $deck 2>@1]
    regexp {charge_rise\s*=\s*(\S+)} $log -> charge
    expr {abs(-$charge / 1.8 - $measured) / $measured < 1e-5}
} -result 1

cleanupTests
