# Truth table tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

# Keep this file's cache and run folders apart from the build
set cases [file join $here cases truth]
set work [file join $here work truth]
file delete -force $work
file mkdir $work
set ::cache::folder [file join $work cache]
set ::pool::folder [file join $work run]
set ::pool::quiet 1
set corner tt_025C_1v80

# Return the output levels of a cell's truth table, state by state
proc levels {library cell} {
    set table [truth::check $library $::corner $cell]
    set out {}
    dict for {state outputs} $table {
        dict for {output figures} $outputs {
            lappend out [dict get $figures level]
        }
    }
    return $out
}

# Run a truth job whose deck is edited by a string map, and return the judged table
proc edited_table {library cell map} {
    set context [nldm::context $library $::corner $cell]
    set job [truth::job $context]
    set text [pool::deck_text $job]
    set edited [string map $map $text]
    if {$edited eq $text} {
        error "test: the edit $map does not change the deck"
    }
    dict set job deck $edited
    set results [dict get [pool::run [list $job]] [dict get $job name]]
    return [truth::judge $context $job $results]
}

# Run a script with the extracted netlists read from another folder
proc with_extracted {folder script} {
    set kit::extracted_folder $folder
    try {
        uplevel 1 $script
    } finally {
        set kit::extracted_folder ""
    }
}

# Kit functions against the netlists, states counted up with the first pin most significant
test hd-nand2_2 "hd nand2_2 over A B gives 1 1 1 0, each output above 90% or below 10% of 1.8 V" -body {
    levels hd nand2_2
} -result {1 1 1 0}

test hdll-nand2_2 "hdll nand2_2 over A B gives 1 1 1 0, each output above 90% or below 10% of 1.8 V" -body {
    levels hdll nand2_2
} -result {1 1 1 0}

test hd-a21oi_1 "hd a21oi_1 over A1 A2 B1 gives 1 0 1 0 1 0 0 0, each output above 90% or below 10% of 1.8 V" -body {
    levels hd a21oi_1
} -result {1 0 1 0 1 0 0 0}

test hdll-a21oi_1 "hdll a21oi_1 over A1 A2 B1 gives 1 0 1 0 1 0 0 0, each output above 90% or below 10% of 1.8 V" -body {
    levels hdll a21oi_1
} -result {1 0 1 0 1 0 0 0}

test hd-mux2_1 "hd mux2_1 over A0 A1 S gives 0 0 0 1 1 0 1 1, each output above 90% or below 10% of 1.8 V" -body {
    levels hd mux2_1
} -result {0 0 0 1 1 0 1 1}

test hdll-mux2_1 "hdll mux2_1 over A0 A1 S gives 0 0 0 1 1 0 1 1, each output above 90% or below 10% of 1.8 V" -body {
    levels hdll mux2_1
} -result {0 0 0 1 1 0 1 1}

# Level rule: a 1 above 90% and a 0 below 10% of the supply
test level-high-inside "an output at 90.1% of 1.8 V is a 1" -body {
    truth::level [expr {0.901 * 1.8}] 1.8
} -result 1

test level-high-past "an output at 89.9% of 1.8 V is neither level" -body {
    truth::level [expr {0.899 * 1.8}] 1.8
} -result {}

test level-low-inside "an output at 9.9% of 1.8 V is a 0" -body {
    truth::level [expr {0.099 * 1.8}] 1.8
} -result 0

test level-low-past "an output at 10.1% of 1.8 V is neither level" -body {
    truth::level [expr {0.101 * 1.8}] 1.8
} -result {}

test level-garbled "a voltage that is not a number fails" -body {
    truth::level 1.8V 1.8
} -returnCodes error -result {truth: voltage '1.8V' or supply '1.8' is not a number}

# Judging printed voltages, without ngspice
proc judged {voltage} {
    set context [nldm::context hd $::corner inv_1]
    set job [truth::job $context]
    truth::judge $context $job [dict create out_y_r1 $voltage out_y_r2 0.0]
}

test judge-high-past "an inv_1 output at 89.9% of 1.8 V fails with the library, cell, state and voltage" -body {
    judged 1.6182
} -returnCodes error -result {truth: hd tt_025C_1v80 sky130_fd_sc_hd__inv_1 state A=0: Y is at 1.6182 V, neither a 1 above 1.62 V nor a 0 below 0.18 V}

test judge-high-inside "an inv_1 output at 90.1% of 1.8 V is kept as a 1 with its voltage" -body {
    dict get [judged 1.6218] {A 0} Y
} -result {level 1 voltage 1.6218}

test judge-missing "a state with no printed voltage fails with its name" -body {
    set context [nldm::context hd $::corner inv_1]
    truth::judge $context [truth::job $context] [dict create out_y_r1 1.8]
} -returnCodes error -result {truth: hd tt_025C_1v80 sky130_fd_sc_hd__inv_1 state A=1: no voltage of Y was printed}

test judge-port "a function pin that the netlist lacks fails before any run" -body {
    set context [nldm::context hd $::corner inv_1]
    dict set context function {inputs {A B} outputs {Y !(A&B)}}
    truth::job $context
} -returnCodes error -result {truth: hd sky130_fd_sc_hd__inv_1 has no port B, which its function names}

# Wrong functions against the kit netlists
test wrong-mux-swapped "the mux with A0 and A1 swapped fails at hd mux2_1 state A0=0 A1=1 S=0" -body {
    truth::check hd $corner mux2_1 {inputs {A0 A1 S} outputs {X {(A1&!S) | (A0&S)}}}
} -returnCodes error -match glob -result {truth: hd tt_025C_1v80 sky130_fd_sc_hd__mux2_1 state A0=0 A1=1 S=0: X is 0 at * V, where the function (A1&!S) | (A0&S) gives 1}

test wrong-nor-for-nand "a nor function fails at hdll nand2_2 state A=0 B=1" -body {
    truth::check hdll $corner nand2_2 {inputs {A B} outputs {Y !(A|B)}}
} -returnCodes error -match glob -result {truth: hdll tt_025C_1v80 sky130_fd_sc_hdll__nand2_2 state A=0 B=1: Y is 1 at 1.8* V, where the function !(A|B) gives 0}

# Made-up netlists behind the inv_1 ports
test netlist-buffer "an inv_1 netlist that buffers fails at state A=0" -body {
    with_extracted [file join $cases buffer] {truth::check hd $corner inv_1}
} -returnCodes error -match glob -result {truth: hd tt_025C_1v80 sky130_fd_sc_hd__inv_1 state A=0: Y is 0 at * V, where the function !A gives 1}

test netlist-contention "an inv_1 output held between the levels by a second pull-down fails as neither level" -body {
    with_extracted [file join $cases contention] {truth::check hd $corner inv_1}
} -returnCodes error -match glob -result {truth: hd tt_025C_1v80 sky130_fd_sc_hd__inv_1 state A=0: Y is at * V, neither a 1 above 1.62 V nor a 0 below 0.18 V}

test netlist-missing "a cell with no extracted netlist fails with its path" -body {
    with_extracted [file join $work none] {truth::check hd $corner mux2_1}
} -returnCodes error -match glob -result {kit: cell sky130_fd_sc_hd__mux2_1 has no extracted netlist */none/sky130_fd_sc_hd__mux2_1.spice; run lucidring extract}

# Decks whose output lines are missing or garbled
test deck-line-missing "a deck that does not print the last state's voltage fails" -body {
    edited_table hd mux2_1 {"print out_x_r8" ""}
} -returnCodes error -match glob -result {job hd/tt_025C_1v80/sky130_fd_sc_hd__mux2_1/truth failed: measure: missing out_x_r8;*}

test deck-line-garbled "a deck that prints a voltage that is not a number fails" -body {
    edited_table hd mux2_1 {"print out_x_r3" "echo out_x_r3 = high"}
} -returnCodes error -match glob -result {job hd/tt_025C_1v80/sky130_fd_sc_hd__mux2_1/truth failed: measure: out_x_r3 has the value 'high'*}

test deck-op-missing "a state without its own operating point fails rather than print the state before it" -body {
    edited_table hd mux2_1 {"alter vpin_S dc=1.8\nop\nlet out_x_r2" "alter vpin_S dc=1.8\nlet out_x_r2"}
} -returnCodes error -match glob -result {job hd/tt_025C_1v80/sky130_fd_sc_hd__mux2_1/truth failed: measure: missing out_x_r2*}

# Characterisation stops a cell whose netlist disagrees with its function
test characterise-stops "characterising an inv_1 netlist that buffers stops before any arc is simulated" -setup {
    rename nldm::arc_tables nldm::saved_arc_tables
    proc nldm::arc_tables {context} {
        error "nldm: the arcs of [dict get $context cell] were simulated"
    }
} -body {
    with_extracted [file join $cases buffer] {nldm::characterise hd $corner inv_1}
} -cleanup {
    rename nldm::arc_tables {}
    rename nldm::saved_arc_tables nldm::arc_tables
} -returnCodes error -match glob -result {truth: hd tt_025C_1v80 sky130_fd_sc_hd__inv_1 state A=0: Y is 0 at * V, where the function !A gives 1}

cleanupTests
