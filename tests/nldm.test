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

# Return an hd inv_1 context whose cell is a made-up netlist of the same ports
proc made_up_context {lines} {
    set context [nldm::context hd tt_025C_1v80 inv_1]
    dict set context subckt text [join [list ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y" {*}$lines ".ends"] \n]
    return $context
}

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

test arcs-xor "each xor2 input is two arcs of opposite sense, each with its side state as when and sdf_cond" -body {
    lmap arc [nldm::arcs {inputs {A B} outputs {X A^B}}] {
        list [dict get $arc name] [dict get $arc sense] [dict get $arc when] [dict get $arc sdf_cond]
    }
} -result {{A-X/positive positive_unate !B B==1'b0} {A-X/negative negative_unate B B==1'b1} {B-X/positive positive_unate !A A==1'b0} {B-X/negative negative_unate A A==1'b1}}

test arcs-mux-select "the mux2 select is positive unate with A0 low and A1 high, negative unate the other way" -body {
    lmap arc [nldm::arcs {inputs {A0 A1 S} outputs {X {(A0&!S) | (A1&S)}}}] {
        if {[dict get $arc input] ne "S"} continue
        list [dict get $arc sense] [dict get $arc when] [dict get $arc sdf_cond]
    }
} -result {{positive_unate !A0&A1 A0==1'b0&&A1==1'b1} {negative_unate A0&!A1 A0==1'b1&&A1==1'b0}}

test arcs-mux-data "a mux2 data input is one positive unate arc over both states of the other data input, with no when" -body {
    set arc [lindex [nldm::arcs {inputs {A0 A1 S} outputs {X {(A0&!S) | (A1&S)}}}] 0]
    list [dict get $arc name] [dict get $arc sense] [dict get $arc when] [lmap state [dict get $arc states] {dict get $state sides}]
} -result {A0-X positive_unate {} {{A1 0 S 0} {A1 1 S 0}}}

test arcs-a21oi "the a21oi B1 arc holds its three sensitising states in one negative unate group" -body {
    set arc [lindex [nldm::arcs {inputs {A1 A2 B1} outputs {Y !(B1|(A1&A2))}}] 2]
    list [dict get $arc name] [dict get $arc sense] [llength [dict get $arc states]] [dict get $arc when]
} -result {B1-Y negative_unate 3 {}}

test ring-arcs-check-corner "the Eq. (1) check corner keeps only the arc that each ring times" -body {
    lmap cell {inv_1 nand2_2 a21oi_1 mux2_1} {
        set context [nldm::context hd tt_025C_1v20 $cell]
        list $cell [lmap arc [nldm::context_arcs $context] {dict get $arc name}]
    }
} -result {{inv_1 A-Y} {nand2_2 A-Y} {a21oi_1 A1-Y} {mux2_1 S-X/negative}}

test ring-arcs-written-corner "a written corner keeps every arc" -body {
    lmap arc [nldm::context_arcs [nldm::context hd tt_025C_1v80 mux2_1]] {dict get $arc name}
} -result {A0-X A1-X S-X/positive S-X/negative}

test ring-arcs-new-rings "the check corner keeps the A to X arc of the xor2_1 ring in its negative-unate group and that of the buf_8 ring, in both libraries" -body {
    lmap {library cell} {hd xor2_1 hdll xor2_1 hd buf_8 hdll buf_8} {
        list $library $cell [lmap arc [nldm::context_arcs [nldm::context $library tt_025C_1v20 $cell]] {dict get $arc name}]
    }
} -result {{hd xor2_1 A-X/negative} {hdll xor2_1 A-X/negative} {hd buf_8 A-X} {hdll buf_8 A-X}}

test ring-arcs-no-ring "a cell with no ring has no ring arc at the check corner" -setup {
    set saved [lucidring::config cells ring_cells]
    dict unset ::lucidring::config cells ring_cells xor2_1
} -body {
    nldm::context hd tt_025C_1v20 xor2_1
} -cleanup {
    dict set ::lucidring::config cells ring_cells $saved
} -returnCodes error -result {nldm: xor2_1 has no ring in config/cells.tcl, so it has no ring arc at tt_025C_1v20}

test ring-arcs-no-state "ties that sensitise no arc of the ring pin give no ring arc" -setup {
    set saved [lucidring::config cells ring_cells]
    dict set ::lucidring::config cells ring_cells mux2_1 {input S output X ties {A0 1 A1 1} sensitive *}
} -body {
    nldm::context hd tt_025C_1v20 mux2_1
} -cleanup {
    dict set ::lucidring::config cells ring_cells $saved
} -returnCodes error -result {nldm: the ring of mux2_1 gives 0 arcs from S to X with its ties instead of one}

test condition-two-states "a group of two states is written as an or of both" -body {
    set states [list [dict create sides {A 1 B 0}] [dict create sides {A 0 B 1}]]
    list [nldm::condition $states when] [nldm::condition $states sdf_cond]
} -result {(A&!B)|(!A&B) (A==1'b1&&B==1'b0)||(A==1'b0&&B==1'b1)}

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

test slowest-slew-first "the greater slew is kept when it comes first, from another state than the greater delay" -body {
    set best [nldm::slowest {{delay 2e-11 slew 9e-11 label a} {delay 3e-11 slew 8e-11 label b}}]
    list [dict get $best label] [dict get $best delay] [dict get $best slew] [dict get $best slew_label]
} -result {b 3e-11 9e-11 a}

test slowest-slew-second "the greater slew is kept when it comes second, from another state than the greater delay" -body {
    set best [nldm::slowest {{delay 3e-11 slew 8e-11 label a} {delay 2e-11 slew 9e-11 label b}}]
    list [dict get $best label] [dict get $best delay] [dict get $best slew] [dict get $best slew_label]
} -result {a 3e-11 9e-11 b}

test slowest-none "picking from no state fails" -body {
    nldm::slowest {}
} -returnCodes error -result {nldm: no side state to pick from}

test settle-factors "each grid point ends at its first factor times four for each longer window it needed, row by row" -body {
    set points [dict create]
    foreach point {{1 1} {1 2} {2 1} {2 2}} factor {1 4 1 1} tries {0 1 2 0} {
        dict set points $point [dict create settle_factor $factor tries $tries]
    }
    nldm::settle_factors $points {1 2} {1 2}
} -result {1 16 16 1}

test slowest-states-count "each grid point counts its slowest state, rise and fall apart" -body {
    set points [dict create]
    foreach point {{1 1} {1 2} {2 1} {2 2}} label {B=0 B=1 B=1 B=1} {
        dict set points $point rise label $label
        dict set points $point fall label [expr {$label eq "B=0" ? "B=1" : "B=0"}]
    }
    nldm::slowest_states $points {1 2} {1 2}
} -result {rise {B=0 1 B=1 3} fall {B=1 1 B=0 3}}

test pin-capacitance-first "the greater capacitance of two side states is kept when it comes first, rise and fall apart" -body {
    nldm::greatest_capacitance {{capacitance_rise 4.8e-15 capacitance_fall 3.5e-15} {capacitance_rise 3.4e-15 capacitance_fall 4.6e-15}}
} -result {rise 4.8e-15 fall 4.6e-15 capacitance 4.7e-15}

test pin-capacitance-second "the greater capacitance of two side states is kept when it comes second, rise and fall apart" -body {
    nldm::greatest_capacitance {{capacitance_rise 3.4e-15 capacitance_fall 4.6e-15} {capacitance_rise 4.8e-15 capacitance_fall 3.5e-15}}
} -result {rise 4.8e-15 fall 4.6e-15 capacitance 4.7e-15}

test pin-capacitance-none "a pin with no side state to measure fails" -body {
    nldm::greatest_capacitance {}
} -returnCodes error -result {nldm: no side state to take a pin capacitance from}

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
    set written [dict get [nldm::edge_results $job $results] fall slew]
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
    set context [made_up_context {"bdrive drive VGND v=1.8-v(A)" "rdrive drive Y 10k" "cinner Y VGND 10f"}]
    set arc [lindex [nldm::arcs [dict get $context function]] 0]
    set job [nldm::batch_job $context $arc [lindex [dict get $arc states] 0] 10e-12 {{5e-16 1}}]
    dict unset job retry

    # Place the window end where the output is the given share of the supply from its rail
    set tau [expr {10e3 * (10e-15 + 5e-16)}]
    set ramp [dict get $job values rise]
    set settle [expr {$tau * log($tau / $ramp * (1.0 - exp(-$ramp / $tau)) / $share)}]
    set values [dict get $job values]
    dict set values run_list [list [dict replace [lindex [dict get $values run_list] 0] settle $settle]]
    dict set job values [nldm::fill_runs $values]
    dict set job name "settle [format %.4f $share]"
    return $job
}

test settle-within "an output 0.95% of the supply from its rail has settled" -body {
    set job [settle_job 0.0095]
    set results [dict get [pool::run [list $job]] [dict get $job name]]
    list [dict get $results short] [dict exists $results delay_1_r1]
} -result {{} 1}

test settle-past "an output 1.05% of the supply from its rail has not settled, so its run is named as short" -body {
    set job [settle_job 0.0105]
    set results [dict get [pool::run [list $job]] [dict get $job name]]
    list [dict get $results short] [dict exists $results delay_1_r1]
} -result {1 0}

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

# Final check on a lattice at quarters of every interval
test check-axis "an index of three values gives quarter points in both intervals" -body {
    lmap pair [nldm::check_axis {0.0 4.0 12.0}] {lindex $pair 0}
} -result {0.0 1.0 2.0 3.0 4.0 6.0 8.0 10.0 12.0}

test check-points "a 3 x 3 grid has 9 x 9 lattice points less its 9 grid points" -body {
    llength [nldm::check_points {0.0 4.0 12.0} {1.0 2.0 3.0}]
} -result 72

test check-points-last "the lattice reaches into the last interval of both axes" -body {
    expr {{10.0 2.75} in [nldm::check_points {0.0 4.0 12.0} {1.0 2.0 3.0}]}
} -result 1

test build-check-half "the half lattice of a 3 x 3 grid holds its 12 edge midpoints and 4 cell centres" -body {
    set points [nldm::build_check_points {0.0 4.0 12.0} {1.0 2.0 3.0} half]
    list [llength $points] [expr {{2.0 1.5} in $points}] [expr {{8.0 2.0} in $points}] [expr {{0.0 2.5} in $points}]
} -result {16 1 1 1}

test build-check-centres "the sample check holds every cell centre and the edge midpoints of both last intervals" -body {
    set points [nldm::build_check_points {0.0 4.0 12.0} {1.0 2.0 3.0} centres]
    list [llength $points] [expr {{2.0 1.5} in $points}] [expr {{8.0 2.5} in $points}] [expr {{8.0 1.0} in $points}] \
        [expr {{0.0 2.5} in $points}] [expr {{2.0 1.0} in $points}] [expr {{0.0 1.5} in $points}]
} -result {10 1 1 1 1 0 0}

test build-check-none "a build of kind none has no check point" -body {
    nldm::build_check_points {0.0 4.0 12.0} {1.0 2.0 3.0} none
} -result {}

test build-check-unknown "an unknown check kind fails" -body {
    nldm::build_check_points {0.0 4.0} {1.0 2.0} quarter
} -returnCodes error -result {nldm: unknown check kind quarter; use half, centres or none}

# Build points of a bilinear made-up arc on the lattice of a 2 x 2 grid
proc lattice_points {} {
    set points [dict create]
    foreach x {1.0 1.5 2.0 2.5 3.0} {
        foreach y {1.0 1.5 2.0 2.5 3.0} {
            set value [expr {(100.0 + 50.0 * $x + 30.0 * $y + 10.0 * $x * $y) * 1e-12}]
            foreach edge {rise fall} {
                dict set points [list $x $y] $edge [dict create delay $value slew $value energy 0]
            }
        }
    }
    return $points
}

test final-check-clean "a bilinear arc passes its final check with no excess" -body {
    set check [nldm::final_check [lattice_points] {1.0 3.0} {1.0 3.0} 5.0 2e-12]
    list [dict get $check passed] [expr {[dict get $check worst] < 1e-9}] [dict get $check points]
} -result {1 1 21}

test final-check-quarter-past "a quarter point 5.01% off fails the final check, which the midpoints alone pass" -body {
    set points [lattice_points]
    set value [dict get $points {1.5 2.5} fall delay]
    dict set points {1.5 2.5} fall delay [expr {$value / (1.0 - 0.0501)}]
    set check [nldm::final_check $points {1.0 3.0} {1.0 3.0} 5.0 2e-12]
    set midpoint [lindex [nldm::midpoint_error $points {1.0 3.0} {1.0 3.0} {2.0 2.0 both} 5.0 2e-12] 0]
    list [dict get $check passed] [dict get $check error table_name] [expr {$midpoint <= 1.0}]
} -result {0 cell_fall 1}

test final-check-quarter-within "a quarter point 4.99% off passes the final check" -body {
    set points [lattice_points]
    set value [dict get $points {1.5 2.5} fall delay]
    dict set points {1.5 2.5} fall delay [expr {$value / (1.0 - 0.0499)}]
    dict get [nldm::final_check $points {1.0 3.0} {1.0 3.0} 5.0 2e-12] passed
} -result 1

test final-check-tables "each table keeps its own worst point, in both orders" -body {
    set points [lattice_points]
    dict set points {1.5 2.5} rise delay [expr {[dict get $points {1.5 2.5} rise delay] * 1.03}]
    dict set points {2.5 1.5} rise delay [expr {[dict get $points {2.5 1.5} rise delay] * 1.02}]
    dict set points {1.5 1.5} fall slew [expr {[dict get $points {1.5 1.5} fall slew] * 1.02}]
    dict set points {2.5 2.5} fall slew [expr {[dict get $points {2.5 2.5} fall slew] * 1.03}]
    set tables [dict get [nldm::final_check $points {1.0 3.0} {1.0 3.0} 5.0 2e-12] tables]
    list [dict get $tables cell_rise slew] [dict get $tables cell_rise load] \
        [dict get $tables fall_transition slew] [dict get $tables fall_transition load]
} -result {1.5 2.5 2.5 2.5}

test worst-error-orders "the greater excess wins whether it comes first or second" -body {
    list [dict get [lindex [nldm::worst_error {a {excess 2.0} b {excess 1.0}}] 1] table_name] \
        [dict get [lindex [nldm::worst_error {a {excess 1.0} b {excess 2.0}}] 1] table_name]
} -result {a b}

# The point that missed at review, hd inv_1 A to Y cell_fall
test unseen-hd-cell-fall "the written hd inv_1 cell_fall holds 0.84631 ns and 1.674 fF within 5% or 2 ps" -body {
    set path [lucidring::path liberty sample lucidring_sky130_fd_sc_hd__tt_025C_1v80.lib]
    set tables [lmap entry [liberty::read_tables $path] {
        expr {[dict get $entry name] eq "cell_fall" && [dict get $entry cell] eq "sky130_fd_sc_hd__inv_1" ? [dict get $entry table] : [continue]}
    }]
    if {[llength $tables] != 1} {
        error "$path holds [llength $tables] cell_fall tables of inv_1"
    }
    set written [expr {[table::bilinear [lindex $tables 0] 0.84631 0.001674] * 1e-9}]

    # Simulate the point with the method's own deck
    set context [nldm::context hd tt_025C_1v80 inv_1]
    set arc [lindex [nldm::arcs [dict get $context function]] 0]
    set points [dict get [nldm::simulate $context [list $arc] [dict create 0 {{0.84631e-9 1.674e-15}}]] 0]
    set simulated [dict get $points {0.84631e-9 1.674e-15} fall delay]
    set error [expr {abs($written - $simulated)}]
    puts [format "unseen point: table %.3f ps, ngspice %.3f ps, error %.3f ps" [expr {$written * 1e12}] \
        [expr {$simulated * 1e12}] [expr {$error * 1e12}]]
    expr {$error <= max(0.05 * abs($simulated), 2e-12)}
} -result 1

# Time step, halved at the two corners of the grid where it matters most
proc halved_change {library corner_name} {
    set context [nldm::context $library tt_025C_1v80 inv_1]
    set arc [lindex [nldm::arcs [dict get $context function]] 0]
    set grid [dict get $context grid]
    if {$corner_name eq "slow-light"} {
        lassign [list [lindex [dict get $grid index_1] end] [lindex [dict get $grid index_2] 0]] slew load
    } else {
        lassign [list [lindex [dict get $grid index_1] 0] [lindex [dict get $grid index_2] end]] slew load
    }
    set figures {}
    foreach steps [list $nldm::edge_steps [expr {2 * $nldm::edge_steps}]] {
        set saved $nldm::edge_steps
        set nldm::edge_steps $steps
        try {
            set points [dict get [nldm::simulate $context [list $arc] [dict create 0 [list [list $slew $load]]]] 0]
        } finally {
            set nldm::edge_steps $saved
        }
        lappend figures [dict get $points [list $slew $load]]
    }
    lassign [nldm::step_change {*}$figures] worst change
    puts [format "step: %s %s, halving the step moves the %s %s by %.3g of the limit" $library $corner_name \
        [dict get $change edge] [dict get $change figure] $worst]
    return [expr {$worst < 1.0}]
}

foreach library {hd hdll} {
    foreach corner_name {slow-light fast-heavy} {
        test step-halved-$library-$corner_name "$library inv_1, $corner_name: halving the step moves every delay and slew by less than 0.2% or 0.1 ps" -body {
            halved_change $library $corner_name
        } -result 1
    }
}

# Time step where a long window sets it: the mux2_1 ring arc at 1.2 V, fastest slew and
# lightest load, at the settling factor of 16 that its index search ended with
proc halved_window_change {library} {
    set context [nldm::context $library tt_025C_1v20 mux2_1]
    set arc [lindex [lmap arc [nldm::context_arcs $context] {expr {[dict get $arc name] eq "S-X/negative" ? $arc : [continue]}}] 0]
    set grid [dict get $context grid]
    set point [list [lindex [dict get $grid index_1] 0] [lindex [dict get $grid index_2] 0]]
    set window [nldm::window [dict get $context header] {*}$point]
    set settle [expr {16 * [dict get $window settle]}]
    if {[nldm::window_step $window $settle] <= [dict get $window step]} {
        error "the window does not set the step of this point"
    }
    set figures {}
    foreach scale {1 2} {
        set saved [list $nldm::edge_steps $nldm::window_steps]
        set nldm::edge_steps [expr {$scale * $nldm::edge_steps}]
        set nldm::window_steps [expr {$scale * $nldm::window_steps}]
        try {
            set points [dict get [nldm::simulate $context [list $arc] [dict create 0 [list [list {*}$point 16]]]] 0]
        } finally {
            lassign $saved nldm::edge_steps nldm::window_steps
        }
        lappend figures [dict get $points $point]
    }
    lassign [nldm::step_change {*}$figures] worst change
    puts [format "step: %s mux2_1 at 1.2 V, a step set by the window, halving it moves the %s %s by %.3g of the limit" \
        $library [dict get $change edge] [dict get $change figure] $worst]
    return [expr {$worst < 1.0}]
}

foreach library {hd hdll} {
    test step-halved-window-$library "$library mux2_1 at 1.2 V, 0.01 ns and 0.5 fF with a 16 times longer settling time, where the window sets the step: halving it moves every delay and slew by less than 0.2% or 0.1 ps" -body {
        halved_window_change $library
    } -result 1
}

# Step of a run: the expected edge's, or the window's share where that is coarser
proc step_window {step start rise fall} {
    return [dict create step $step start $start rise $rise fall $fall]
}
test window-step-edge "a window of 3999 edge steps keeps the edge's step" -body {
    set window [step_window 1e-12 0 0 0]
    expr {[nldm::window_step $window [expr {$nldm::window_steps * 1e-12 * (1.0 - 1.0 / $nldm::window_steps) / 2.01}]] == 1e-12}
} -result 1
test window-step-window "a window of 4001 edge steps takes a 4000th of the window" -body {
    set window [step_window 1e-12 0 0 0]
    set settle [expr {($nldm::window_steps + 1) * 1e-12 / 2.01}]
    expr {abs([nldm::window_step $window $settle] / 1e-12 - ($nldm::window_steps + 1.0) / $nldm::window_steps) < 1e-12}
} -result 1
test window-step-length "the window counts the start, both ramps and both settling times with the margin past the last" -body {
    set window [step_window 1e-15 1e-9 2e-9 3e-9]
    expr {abs([nldm::window_step $window 1e-9] - (1e-9 + 2e-9 + 3e-9 + 2.01e-9) / $nldm::window_steps) < 1e-24}
} -result 1
test window-step-batched "a batched deck's first run takes the window's step, as its tran line shows" -body {
    set context [nldm::context hd tt_025C_1v20 mux2_1]
    set arc [lindex [lmap arc [nldm::context_arcs $context] {expr {[dict get $arc name] eq "S-X/negative" ? $arc : [continue]}}] 0]
    set grid [dict get $context grid]
    set slew [lindex [dict get $grid index_1] 0]
    set load [lindex [dict get $grid index_2] 0]
    set job [nldm::batch_job $context $arc [lindex [dict get $arc states] 0] $slew [list [list $load 16]]]
    set window [nldm::window [dict get $context header] $slew $load]
    set expected [nldm::window_step $window [expr {16 * [dict get $window settle]}]]
    regexp -line {^tran (\S+) (\S+) 0 (\S+)$} [pool::deck_text $job] -> step finish most
    list [expr {$expected > [dict get $window step]}] [expr {$step == $expected && $most == $expected}] \
        [expr {abs($finish / $nldm::window_steps - $expected) < 1e-9 * $expected}]
} -result {1 1 1}

# Step change limits: 0.2% or 0.1 ps, whichever is larger
proc step_pair {value change} {
    set coarse [dict create rise [dict create delay $value slew $value] fall [dict create delay $value slew $value]]
    set fine $coarse
    dict set fine fall slew [expr {$value + $change}]
    return [list $coarse $fine]
}

test step-change-within "a 100 ps slew moving 0.199 ps is within 0.2%" -body {
    expr {[lindex [nldm::step_change {*}[step_pair 100e-12 0.199e-12]] 0] < 1.0}
} -result 1

test step-change-past "a 100 ps slew moving 0.201 ps is past 0.2%" -body {
    expr {[lindex [nldm::step_change {*}[step_pair 100e-12 0.201e-12]] 0] > 1.0}
} -result 1

test step-change-floor-within "a 10 ps slew moving 0.099 ps is within the 0.1 ps floor" -body {
    expr {[lindex [nldm::step_change {*}[step_pair 10e-12 0.099e-12]] 0] < 1.0}
} -result 1

test step-change-floor-past "a 10 ps slew moving 0.101 ps is past the 0.1 ps floor" -body {
    expr {[lindex [nldm::step_change {*}[step_pair 10e-12 0.101e-12]] 0] > 1.0}
} -result 1

test step-change-orders "the larger change is named whether it is a rise delay or a fall slew" -body {
    lassign [step_pair 100e-12 0.1e-12] coarse fine
    dict set fine rise delay 100.3e-12
    set first [dict get [lindex [nldm::step_change $coarse $fine] 1] figure]
    dict set fine rise delay 100.05e-12
    set second [dict get [lindex [nldm::step_change $coarse $fine] 1] figure]
    list $first $second
} -result {delay slew}

test step-change-garbled "a figure that is not a number fails" -body {
    lassign [step_pair 100e-12 0.1e-12] coarse fine
    dict set fine rise delay nan
    nldm::step_change $coarse $fine
} -returnCodes error -result {nldm: the rise delay 'nan' is not a number}

# Steps across a measured output edge
proc span_job {steps} {
    set step 1e-12
    set span [expr {$steps * $step}]
    set job [dict create values [dict create step $step derate 0.5]]
    set results [dict create slew_1 [expr {$span / 0.5}] slew_2 [expr {2.0 * $span / 0.5}]]
    return [nldm::finer_step $job $results]
}

test finer-step-within "an output edge holding 25.1 steps keeps its step" -body {
    span_job 25.1
} -result {}

test finer-step-past "an output edge holding 24.9 steps is run again with 50 steps across it" -body {
    expr {abs([span_job 24.9] - 24.9e-12 / 50.0) < 1e-20}
} -result 1

# Batched decks, each holding every load of one arc, side state and slew
puts "nldm: batched decks"

# Return the hd inv_1 slews and loads of the committed sample library, in seconds and farads
proc committed_grid {} {
    set path [lucidring::path liberty sample lucidring_sky130_fd_sc_hd__tt_025C_1v80.lib]
    set header [kit::read_header_file $path]
    set time [kit::unit_scale [dict get $header time_unit]]
    set capacitance [kit::unit_scale [dict get $header capacitive_load_unit]]
    set table [dict get [lindex [liberty::read_tables $path] 0] table]
    return [list [lmap value [dict get $table index_1] {expr {$value * $time}}] \
        [lmap value [dict get $table index_2] {expr {$value * $capacitance}}]]
}

# Return the hd inv_1 arc, its state and the batched job of the 13 committed loads at the middle slew
proc committed_batch {} {
    set context [nldm::context hd tt_025C_1v80 inv_1]
    set arc [lindex [nldm::arcs [dict get $context function]] 0]
    set state [lindex [dict get $arc states] 0]
    lassign [committed_grid] slews loads
    set slew [lindex $slews 6]
    return [list $context $arc $state $slew $loads \
        [nldm::batch_job $context $arc $state $slew [lmap load $loads {list $load 1}]]]
}

# The last digits of an ngspice run move with the control commands that run before its tran,
# and one alter of its unchanged load moves a deck of its own to the batched figure (test
# batch-alter-digits). The supply charge, a small net of far larger currents, shows them
# first, so it is held to 1e-5 of itself and every other figure to its printed digits.
test batch-equal-single "a deck of the 13 committed loads of one slew gives the delays, slews, swings and static powers of 13 decks of their own, and their supply charges within 1e-5" -body {
    lassign [committed_batch] context arc state slew loads batch
    set singles [lmap load $loads {nldm::arc_job $context $arc $state $slew $load}]
    set results [pool::run [list $batch {*}$singles]]
    set batched [dict get $results [dict get $batch name]]
    set unequal {}
    set equal 0
    set worst 0.0
    set number 0
    foreach single $singles {
        incr number
        set alone [dict get $results [dict get $single name]]
        foreach name [dict get $batch run_expect] {
            set value [dict get $alone $name]
            set other [dict get $batched ${name}_r$number]
            if {[string match supply_* $name]} {
                set worst [expr {max($worst, abs($other - $value) / abs($value))}]
            } elseif {$value == $other} {
                incr equal
            } else {
                lappend unequal "run $number $name $value $other"
            }
        }
        foreach name {static_high static_low} {
            if {[dict get $alone $name] == [dict get $batched $name]} {
                incr equal
            } else {
                lappend unequal "run $number $name [dict get $alone $name] [dict get $batched $name]"
            }
        }
    }
    puts [format "  slew %.6g s: %d figures equal as printed, supply charges within %.2e of themselves" $slew $equal $worst]
    list $unequal [expr {$worst <= 1e-5}]
} -result {{} 1}

test batch-alter-digits "one alter of its unchanged load before the tran moves a deck of its own to the supply charge of the batched run" -body {
    lassign [committed_batch] context arc state slew loads batch
    set batched [dict get [pool::run [list $batch]] [dict get $batch name]]
    set load [lindex $loads 8]
    set single [nldm::arc_job $context $arc $state $slew $load]
    set altered $single
    set text [pool::deck_text $single]
    set at [string first "\ntran " $text]
    dict set altered deck [string cat [string range $text 0 $at] "alter cload $load\n" [string range $text $at+1 end]]
    dict set altered name "[dict get $single name]/altered"
    set results [pool::run [list $single $altered]]
    set plain [dict get $results [dict get $single name] supply_1]
    set moved [dict get $results [dict get $altered name] supply_1]
    puts [format "  run 9: alone %.8g J, with one alter %.8g J, batched %.8g J" $plain $moved [dict get $batched supply_1_r9]]
    list [expr {$moved == [dict get $batched supply_1_r9]}] [expr {$plain != $moved}]
} -result {1 1}

test batch-abort-middle "a middle run that stops short of its window fails the deck at once with its number" -body {
    lassign [committed_batch] context arc state slew loads batch
    set job [nldm::batch_job $context $arc $state $slew [lmap load [lrange $loads 0 2] {list $load 1}]]
    set text [pool::deck_text $job]
    regsub {\n\* Run 2, [^\n]*\n} $text "&stop when time > 1e-10\n" text
    dict set job deck $text
    nldm::run_batches [list $job]
} -returnCodes error -match glob -result {job hd/tt_025C_1v80/sky130_fd_sc_hd__inv_1/A-Y/alone/runs/2.82311e-10 failed: run 2 stopped at 1.0*e-10 s of its *e-09 s window*}

# A first-order cell whose settling time at 0.5 fF is short of its 1% limit, and long enough at 10 fF and 100 fF
proc slow_context {} {
    return [made_up_context {"bdrive drive VGND v=1.8-v(A)" "rdrive drive Y 5k" "cinner Y VGND 12f"}]
}

test batch-settle-alone "a middle run whose output did not settle runs again alone with four times its settling time, and the other runs keep the deck's figures" -body {
    set context [slow_context]
    set arc [lindex [nldm::arcs [dict get $context function]] 0]
    set state [lindex [dict get $arc states] 0]
    set job [nldm::batch_job $context $arc $state 10e-12 {{1e-14 1} {5e-16 1} {1e-13 1}}]
    set name [dict get $job name]
    set first [dict get [pool::run [list $job]] $name]
    set results [dict get [nldm::run_batches [list $job]] $name]
    set single [nldm::arc_job $context $arc $state 10e-12 5e-16 4]
    set alone [dict get [pool::run [list $single]] [dict get $single name]]
    set points [dict get [nldm::simulate $context [list $arc] [dict create 0 {{10e-12 1e-14} {10e-12 5e-16} {10e-12 1e-13}}]] 0]
    puts [format "  short runs %s; run 2 delay %.7g s alone at four times the settling time, %.7g s in the results" \
        [dict get $first short] [dict get $alone delay_1] [dict get $results delay_1_r2]]
    list [dict get $first short] [expr {[dict get $results delay_1_r2] == [dict get $alone delay_1]}] \
        [expr {[dict get $results delay_1_r1] == [dict get $first delay_1_r1] && [dict get $results delay_1_r3] == [dict get $first delay_1_r3]}] \
        [lmap load {1e-14 5e-16 1e-13} {dict get $points [list 10e-12 $load] tries}]
} -result {2 1 1 {0 1 0}}

# Return the tries of the points of a first-order cell of 10 fF behind a given resistance
proc settle_tries {resistance loads} {
    set context [made_up_context [list "bdrive drive VGND v=1.8-v(A)" "rdrive drive Y $resistance" "cinner Y VGND 10f"]]
    set arc [lindex [nldm::arcs [dict get $context function]] 0]
    set points [dict get [nldm::simulate $context [list $arc] [dict create 0 [lmap load $loads {list 10e-12 $load}]]] 0]
    return [lmap load $loads {dict get $points [list 10e-12 $load] tries}]
}

test batch-settle-third "a run that settles only at 64 times its settling time takes the third and last retry, in a deck of one load and in a deck of two" -body {
    list [settle_tries 150k {5e-16}] [settle_tries 150k {1e-15 2e-15}]
} -result {3 {3 3}}

test batch-settle-never-alone "a deck of one load that has not settled at 64 times its settling time stops the build" -body {
    settle_tries 1meg {5e-16}
} -returnCodes error -match glob -result {job hd/tt_025C_1v80/sky130_fd_sc_hd__inv_1/A-Y/alone/runs/1e-11 failed: the output of sky130_fd_sc_hd__inv_1 did not settle: 3 retries with a 4 times longer window did not help*}

test batch-settle-never "a run of a longer deck that has not settled at 64 times its settling time stops the build with its number" -body {
    settle_tries 1meg {1e-15 2e-15}
} -returnCodes error -match glob -result {job hd/tt_025C_1v80/sky130_fd_sc_hd__inv_1/A-Y/alone/runs/1e-11/run? failed: the output of sky130_fd_sc_hd__inv_1 did not settle in run ?, alone after its batched deck: 2 retries with a 4 times longer window did not help*}

# A cell of high gain whose output edge at 1 fF is far sharper than its 1 ns input ramp
proc sharp_context {} {
    return [made_up_context {"bdrive drive VGND v=0.9-0.9*tanh(40*(v(A)-0.9))" "rdrive drive Y 3k" "cinner Y VGND 1f"}]
}

test batch-finer-alone "a middle run whose output edge holds fewer than 25 steps runs again alone with 50 steps across it, and the other runs keep the deck's figures" -body {
    set context [sharp_context]
    set arc [lindex [nldm::arcs [dict get $context function]] 0]
    set state [lindex [dict get $arc states] 0]
    set job [nldm::batch_job $context $arc $state 1e-9 {{1e-13 1} {1e-15 1} {1e-12 1}}]
    set name [dict get $job name]
    set first [dict get [pool::run [list $job]] $name]
    set steps {}
    set finer {}
    for {set number 1} {$number <= 3} {incr number} {
        set run [nldm::run_job $job $number]
        set figures [nldm::run_results $job $first $number]
        set span [expr {min([dict get $figures slew_1], [dict get $figures slew_2]) * [dict get $run values derate]}]
        lappend steps [format %.1f [expr {$span / [dict get $run values step]}]]
        lappend finer [expr {[nldm::finer_step $run $figures] ne ""}]
    }
    set step [nldm::finer_step [nldm::run_job $job 2] [nldm::run_results $job $first 2]]
    set results [dict get [nldm::run_batches [list $job]] $name]
    set fine [nldm::finer_step [dict create values [dict create step $step derate [dict get $job values derate]]] \
        [nldm::run_results $job $results 2]]
    puts [format "  steps across the output edges %s; run 2 slew %.7g s at its first step, %.7g s at 50 steps" \
        $steps [dict get $first slew_1_r2] [dict get $results slew_1_r2]]
    list $finer [expr {[dict get $results slew_1_r2] != [dict get $first slew_1_r2]}] $fine \
        [expr {[dict get $results slew_1_r1] == [dict get $first slew_1_r1] && [dict get $results slew_1_r3] == [dict get $first slew_1_r3]}]
} -result {{0 1 0} 1 {} 1}

test batch-rebuild "a second search of the same arc simulates no new deck and gives the same tables" -body {
    set context [nldm::context hd tt_025C_1v80 inv_1]
    dict set context grid [dict create index_1 {2e-11 4e-10} index_2 {1e-15 2e-14}]
    set first [nldm::search $context]
    set before [llength [glob -nocomplain -directory $::cache::folder */*]]
    set second [nldm::search $context]
    set after [llength [glob -nocomplain -directory $::cache::folder */*]]
    set check [dict get [lindex $first 0] check]
    puts [format "  final grid %dx%d, %d check points, %d cache entries after the first and %d after the second" \
        [dict get $check first] [dict get $check second] [dict get $check points] $before $after]
    list [expr {$after == $before}] [expr {$first eq $second}]
} -result {1 1}

# Runs that each reach a window of their own
test judge-window-own-within "a run that reached its own window, longer than the first run's, is kept" -body {
    set job [dict create runs 2 run_expect {delay_1} tries 0 expect {reached_r1 window_r1 reached_r2 window_r2} optional {delay_*}]
    lindex [pool::judge $job "reached_r1 = 5e-09\nwindow_r1 = 5e-09\ndelay_1_r1 = 1e-11\nreached_r2 = 1e-08\nwindow_r2 = 1e-08\ndelay_1_r2 = 1e-11\n" ok] 0
} -result ok

test judge-window-own-past "a run past the first run's window but 1 ppm short of its own fails the deck" -body {
    set job [dict create runs 2 run_expect {delay_1} tries 0 expect {reached_r1 window_r1 reached_r2 window_r2} optional {delay_*}]
    pool::judge $job "reached_r1 = 5e-09\nwindow_r1 = 5e-09\ndelay_1_r1 = 1e-11\nreached_r2 = 0.999999e-08\nwindow_r2 = 1e-08\ndelay_1_r2 = 1e-11\n" ok
} -result {fail {run 2 stopped at 9.99999e-09 s of its 1e-08 s window}}

test batch-no-load "a batched job of no load fails" -body {
    lassign [committed_batch] context arc state slew
    nldm::batch_job $context $arc $state $slew {}
} -returnCodes error -result {nldm: a batched arc job needs at least one load}

# Internal energy and leakage, against second simulations
proc heavy_job {} {
    set context [nldm::context hd tt_025C_1v80 inv_1]
    set arc [lindex [nldm::arcs [dict get $context function]] 0]
    return [nldm::arc_job $context $arc [lindex [dict get $arc states] 0] 10e-12 181.284e-15]
}

# Made-up points of a 3 x 2 grid, each with its settle factor and the retries it needed
proc settled_points {tries} {
    set points [dict create]
    foreach x {1 2 3} {
        foreach y {10 20} {
            dict set points [list $x $y] [dict create settle_factor 1 tries [dict get $tries [list $x $y]]]
        }
    }
    return $points
}
set no_tries {{1 10} 0 {1 20} 0 {2 10} 0 {2 20} 0 {3 10} 0 {3 20} 0}

test settle-known "a point already simulated is not asked for again, and a new point beside it takes its settle factor" -body {
    set points [settled_points $no_tries]
    dict set points {2 20} settle_factor 4
    nldm::settle_requests $points {1 2 3} {10 20} {{2 20} {1.5 15} {1 10}}
} -result {{1.5 15 4}}

test settle-new "a new point takes the greatest settling that the grid points around it ended with" -body {
    set points [settled_points [dict replace $no_tries {2 20} 1 {3 10} 2]]
    nldm::settle_requests $points {1 2 3} {10 20} {{1.5 15} {2.5 15} {1.5 10} {2.5 20}}
} -result {{1.5 15 4} {2.5 15 16} {1.5 10 1} {2.5 20 4}}

test settle-order "the greatest is taken whichever corner holds it" -body {
    set one [settled_points [dict replace $no_tries {2 10} 2 {3 20} 1]]
    set two [settled_points [dict replace $no_tries {2 10} 1 {3 20} 2]]
    list [nldm::settle_requests $one {1 2 3} {10 20} {{2.5 15}}] [nldm::settle_requests $two {1 2 3} {10 20} {{2.5 15}}]
} -result {{{2.5 15 16}} {{2.5 15 16}}}

test settle-factor-deck "a settle factor lengthens the first settling time of the deck and nothing else" -body {
    set context [nldm::context hd tt_025C_1v80 inv_1]
    set arc [lindex [nldm::arcs [dict get $context function]] 0]
    set state [lindex [dict get $arc states] 0]
    set plain [dict get [nldm::arc_job $context $arc $state 100e-12 10e-15] values]
    set longer [dict get [nldm::arc_job $context $arc $state 100e-12 10e-15 4] values]
    set same [dict get [nldm::arc_job $context $arc $state 100e-12 10e-15 1] values]
    list [expr {[dict get $longer settle] / [dict get $plain settle]}] [expr {[dict get $longer step] == [dict get $plain step]}] \
        [string equal $same $plain]
} -result {4.0 1 1}

test energy-window "hd inv_1 at 0.01 ns and 181 fF: the internal energies hold within 1% with the window doubled and the step halved" -body {
    set job [heavy_job]
    set results [dict get [pool::run [list $job]] [dict get $job name]]
    set energies [nldm::edge_results $job $results]
    set long $job
    dict set long name "[dict get $job name]/long"
    dict set long values settle [expr {2.0 * [dict get $job values settle]}]
    dict set long values [nldm::timing_values [dict get $long values]]
    dict set long values step [expr {[dict get $job values step] / 2.0}]
    set long_results [dict get [pool::run [list $long]] [dict get $long name]]
    set long_energies [nldm::edge_results $long $long_results]
    lmap edge {rise fall} {
        set short [dict get $energies $edge energy]
        set longer [dict get $long_energies $edge energy]
        puts [format "energy: %s %.4f fJ, doubled window %.4f fJ" $edge [expr {$short * 1e15}] [expr {$longer * 1e15}]]
        expr {abs($short - $longer) <= 0.01 * abs($longer)}
    }
} -result {1 1}

test energy-step-small "hd inv_1 at 1.2 V, 0.01 ns and 181 fF: the small fall internal energy holds within 1% at half and a quarter of the step" -body {
    set context [nldm::context hd tt_025C_1v20 inv_1]
    set arc [lindex [nldm::arcs [dict get $context function]] 0]
    set job [nldm::arc_job $context $arc [lindex [dict get $arc states] 0] 10e-12 181.284e-15]
    set jobs {}
    foreach share {1 0.5 0.25} {
        set finer $job
        dict set finer name "[dict get $job name]/step$share"
        dict set finer values step [expr {[dict get $job values step] * $share}]
        lappend jobs $finer
    }
    set results [pool::run $jobs]
    set energies [lmap finer $jobs {
        dict get [nldm::edge_results $finer [dict get $results [dict get $finer name]]] fall energy
    }]
    puts [format "energy: fall at 1.2 V %.5f fJ, %.5f fJ at half the step, %.5f fJ at a quarter" \
        {*}[lmap energy $energies {expr {$energy * 1e15}}]]
    set reference [lindex $energies 0]
    lmap energy [lrange $energies 1 end] {expr {abs($energy - $reference) <= 0.01 * abs($reference)}}
} -result {1 1}

test leakage-static "the static supply power of the arc deck equals the leakage deck's within 0.1%" -body {
    set job [heavy_job]
    set results [dict get [pool::run [list $job]] [dict get $job name]]
    set leakage [nldm::leakage [nldm::context hd tt_025C_1v80 inv_1]]
    set states [dict create]
    foreach state $leakage {
        dict set states [dict get $state when] [dict get $state power]
    }
    list [expr {abs([dict get $results static_high] / [dict get $states A] - 1.0) < 1e-3}] \
        [expr {abs([dict get $results static_low] / [dict get $states !A] - 1.0) < 1e-3}]
} -result {1 1}

# Tables far off their neighbours stop the characterisation
test outlier-arc "an internal power point three times its row stops the cell with its table, row and column" -body {
    set values [lmap row {0 1 2} {lmap column {0 1 2 3} {expr {-1.3e-15}}}]
    lset values 0 2 -4.3e-15
    set table [dict create index_1 {1 2 3} index_2 {1 2 3 4} values $values]
    set arc [dict create input A output Y tables [dict create fall_power $table]]
    nldm::check_outliers {library hd corner tt_025C_1v80 cell sky130_fd_sc_hd__inv_1} $arc
} -returnCodes error -match glob -result {nldm: hd tt_025C_1v80 sky130_fd_sc_hd__inv_1 A to Y has points far off their neighbours: fall_power row 1 column 3 is -4.3e-15 where its row gives -1.3e-15*}

# Falling-output energy of hd nand2_2 A to Y at tt_025C_1v80 on its committed index
source [file join $here cases nldm nand2_2_fall_power.tcl]
set nand_energy [dict create index_1 $index_1 index_2 $index_2 values $values]

test outlier-energy-zero "a smooth energy table that crosses zero passes on its spread, and fails on its own lines' scale" -body {
    list [llength [nldm::table_outliers fall_power $nand_energy]] [llength [table::outliers $nand_energy $nldm::outlier_limit]]
} -result {0 1}

test outlier-energy-spike "an energy point moved by the table's whole spread still stops the cell" -body {
    set table $nand_energy
    set values [dict get $table values]
    lset values 6 6 [expr {[lindex $values 6 6] + 6.3e-15}]
    dict set table values $values
    lmap hit [nldm::table_outliers fall_power $table] {list [dict get $hit along] [dict get $hit row] [dict get $hit column]}
} -result {{row 6 6} {column 6 6}}

test outlier-timing-own-line "a timing table keeps its own lines' scale" -body {
    llength [nldm::table_outliers cell_fall $nand_energy]
} -result 1

test outlier-written "a written table passes, and a point planted three times its row is caught" -body {
    set path [lucidring::path liberty sample lucidring_sky130_fd_sc_hd__tt_025C_1v80.lib]
    set clean 0
    foreach entry [liberty::read_tables $path] {
        incr clean [llength [nldm::table_outliers [dict get $entry name] [dict get $entry table]]]
        if {[dict get $entry name] eq "fall_power"} {
            set table [dict get $entry table]
        }
    }
    set values [dict get $table values]
    lset values 0 6 [expr {3.0 * [lindex $values 0 6]}]
    dict set table values $values
    set hits [lmap hit [table::outliers $table $nldm::outlier_limit] {
        list [dict get $hit along] [dict get $hit row] [dict get $hit column]
    }]
    list $clean [expr {{row 0 6} in $hits}]
} -result {0 1}

cleanupTests
