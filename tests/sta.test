# Eq. (1) by OpenSTA tests

package require tcltest
namespace import tcltest::*
set auto_path [linsert $auto_path 0 [file normalize [file join [file dirname [info script]] .. tcl]]]
package require lucidring

set cases [file normalize [file join [file dirname [info script]] cases sta]]
set work [file normalize [file join [file dirname [info script]] work sta]]
file delete -force $work
file mkdir $work
set sta::folder $work

# Compare within a relative tolerance that covers OpenSTA's single-precision
# arithmetic and the slew left over when the iteration stops
proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-5 * abs($expected)}]
}

# Solve the self-consistent slews and return the Eq. (1) period of a linear-table cell
proc hand_period {stages load inverting} {
    # Tables of linear.lib in ns and pF: constant, load and slew coefficients
    lassign {0.010 2.0 0.1} rise_a rise_b rise_c
    lassign {0.008 1.5 0.2} fall_a fall_b fall_c
    lassign {0.020 3.0 0.25} rise_slew_a rise_slew_b rise_slew_c
    lassign {0.015 2.0 0.25} fall_slew_a fall_slew_b fall_slew_c
    set rise_base [expr {$rise_slew_a + $rise_slew_b * $load}]
    set fall_base [expr {$fall_slew_a + $fall_slew_b * $load}]

    # An inverter's rising output follows a falling input, a buffer's a rising one
    if {$inverting} {
        set rise_slew [expr {($rise_base + $rise_slew_c * $fall_base) / (1.0 - $rise_slew_c * $fall_slew_c)}]
        set fall_slew [expr {$fall_base + $fall_slew_c * $rise_slew}]
        set rise_input $fall_slew
        set fall_input $rise_slew
    } else {
        set rise_slew [expr {$rise_base / (1.0 - $rise_slew_c)}]
        set fall_slew [expr {$fall_base / (1.0 - $fall_slew_c)}]
        set rise_input $rise_slew
        set fall_input $fall_slew
    }
    set rise [expr {$rise_a + $rise_b * $load + $rise_c * $rise_input}]
    set fall [expr {$fall_a + $fall_b * $load + $fall_c * $fall_input}]
    return [expr {$stages * ($rise + $fall) * 1e-9}]
}

# Chain output lines that pass every check, for the parser tests
proc good_lines {} {
    set lines {}
    foreach net {ring_in node1 node2 node3 node4 node5 node6 ring_out spare} {
        lappend lines "lucidring wire $net 0.0"
    }
    lappend lines "lucidring slew 1 5e-11 4e-11" "lucidring slew 2 5e-11 4e-11" "lucidring converged 2" \
        "lucidring arrival rise 1e-10" "lucidring arrival fall 1.1e-10" "lucidring end"
    return $lines
}

puts "sta: constant tables"
test sta-on-path {OpenSTA is on the PATH, because a missing tool fails the check} -body {
    expr {[auto_execok sta] ne {}}
} -result 1

test constant-seven {constant tables give 7 x (0.010 + 0.020) ns} -body {
    set period [sta::ring_period [file join $cases constant.lib] test_inverter A Y]
    puts "sta: constant inverter, Eq. (1) period $period s"
    near $period 0.210e-9
} -result 1

test constant-three {the stage count sets the chain length} -body {
    near [sta::ring_period [file join $cases constant.lib] test_inverter A Y 3] 0.090e-9
} -result 1

test wire-load-none {a default wire load in the library adds no wire capacitance} -body {
    near [sta::ring_period [file join $cases wire_load.lib] test_inverter A Y] 0.210e-9
} -result 1

puts "sta: load- and slew-dependent tables"
test linear-inverter {an inverter matches the hand calculation with its own slews} -body {
    set period [sta::ring_period [file join $cases linear.lib] test_inverter A Y]
    set expected [hand_period 7 0.005 1]
    puts "sta: linear inverter, Eq. (1) period $period s, by hand $expected s"
    near $period $expected
} -result 1

test linear-buffer {a non-inverting cell adds the rise and fall of every stage too} -body {
    set period [sta::ring_period [file join $cases linear.lib] test_buffer A X]
    set expected [hand_period 7 0.005 0]
    puts "sta: linear buffer, Eq. (1) period $period s, by hand $expected s"
    near $period $expected
} -result 1

test slew-drift {a slew that never settles fails after the round limit} -body {
    sta::ring_period [file join $cases linear.lib] test_drift A Y
} -returnCodes error -match glob -result {sta: the input slew of the test_drift chain did not converge in 20 rounds*}

puts "sta: failures"
test missing-liberty {a missing Liberty file fails} -body {
    sta::ring_period [file join $cases nokit.lib] test_inverter A Y
} -returnCodes error -result "sta: cannot read the Liberty file [file join $cases nokit.lib]"

test missing-cell {a cell the library lacks fails on the OpenSTA warning} -body {
    sta::ring_period [file join $cases constant.lib] test_missing A Y
} -returnCodes error -match glob -result {sta: OpenSTA reports on *: Warning*module test_missing not found*}

test bad-name {a cell name that is not an identifier fails} -body {
    sta::ring_period [file join $cases constant.lib] {test inverter} A Y
} -returnCodes error -result {sta: the cell name 'test inverter' is not a plain identifier}

test parse-good {well-formed output gives the sum of the two arrivals} -body {
    near [sta::chain_period [good_lines] chain.tcl test_inverter 7] 2.1e-10
} -result 1

test parse-wire {a wire capacitance fails} -body {
    sta::chain_period [lreplace [good_lines] 3 3 "lucidring wire node3 1e-15"] chain.tcl test_inverter 7
} -returnCodes error -result {sta: OpenSTA puts a wire capacitance of 1e-15 on net node3 of chain.tcl}

test parse-stray {an unexpected line fails} -body {
    sta::chain_period [linsert [good_lines] 2 "Startpoint: ring_in"] chain.tcl test_inverter 7
} -returnCodes error -result {sta: unexpected OpenSTA output on chain.tcl: 'Startpoint: ring_in'}

test parse-warning {a warning line fails} -body {
    sta::chain_period [linsert [good_lines] 0 "Warning: chain.tcl line 4, unknown attribute"] chain.tcl test_inverter 7
} -returnCodes error -result {sta: OpenSTA reports on chain.tcl: Warning: chain.tcl line 4, unknown attribute}

test parse-end {output without its last line fails} -body {
    sta::chain_period [lrange [good_lines] 0 end-1] chain.tcl test_inverter 7
} -returnCodes error -result {sta: chain.tcl stopped before its end}

test parse-arrival {a missing arrival fails} -body {
    sta::chain_period [lsearch -all -inline -not [good_lines] {lucidring arrival fall *}] chain.tcl test_inverter 7
} -returnCodes error -result {sta: chain.tcl reports no fall arrival}

tcltest::cleanupTests
