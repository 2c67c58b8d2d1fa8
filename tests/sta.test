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
# whose tables are those of linear.lib with the constant and load terms scaled
proc hand_period {stages load inverting {scale 1}} {
    # Tables of linear.lib in ns and pF: constant, load and slew coefficients
    lassign {0.010 2.0 0.1} rise_a rise_b rise_c
    lassign {0.008 1.5 0.2} fall_a fall_b fall_c
    lassign {0.020 3.0 0.25} rise_slew_a rise_slew_b rise_slew_c
    lassign {0.015 2.0 0.25} fall_slew_a fall_slew_b fall_slew_c
    foreach name {rise_a rise_b fall_a fall_b rise_slew_a rise_slew_b fall_slew_a fall_slew_b} {
        set $name [expr {[set $name] * $scale}]
    }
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

# Return a + b * load + c * slew of one table's coefficients
proc linear {coefficients load slew} {
    lassign $coefficients a b c
    return [expr {$a + $b * $load + $c * $slew}]
}

# Solve the self-consistent slews and return the Eq. (1) period of a ring of mixed.lib: the
# inverter, then the buffers, each loading the next, the last loaded by the inverter. The
# variants swap the inverter's rise and fall tables or load the last buffer by a buffer.
proc mixed_hand_period {buffers {variant none}} {
    # Tables of mixed.lib in ns and pF: constant, load and slew coefficients
    set inverter [dict create cap 0.004 rise {0.012 2.5 0.30} fall {0.009 1.6 0.05} \
        rise_slew {0.040 6.0 0.30} fall_slew {0.010 1.5 0.10}]
    set buffer [dict create cap 0.007 rise {0.030 0.6 0.25} fall {0.034 0.5 0.05} \
        rise_slew {0.030 1.5 0.15} fall_slew {0.008 0.4 0.05}]
    if {$variant eq "swapped"} {
        set inverter [dict create cap 0.004 rise [dict get $inverter fall] fall [dict get $inverter rise] \
            rise_slew [dict get $inverter fall_slew] fall_slew [dict get $inverter rise_slew]]
    }
    set loads [lrepeat $buffers [dict get $buffer cap]]
    lset loads end [dict get [expr {$variant eq "buffer-load" ? $buffer : $inverter}] cap]
    set inverter_load [dict get $buffer cap]

    # Write each edge's slew after the buffers as p + q times its slew before them
    foreach edge {rise fall} {
        set p($edge) 0.0
        set q($edge) 1.0
        foreach load $loads {
            lassign [dict get $buffer ${edge}_slew] a b c
            set p($edge) [expr {$a + $b * $load + $c * $p($edge)}]
            set q($edge) [expr {$c * $q($edge)}]
        }
    }

    # Close the ring: the inverter's rising output follows its falling input and the other way round
    lassign [dict get $inverter rise_slew] a b rise_c
    set rise_base [expr {$a + $b * $inverter_load}]
    lassign [dict get $inverter fall_slew] a b fall_c
    set fall_base [expr {$a + $b * $inverter_load}]
    set u [expr {$p(rise) + $q(rise) * $rise_base}]
    set v [expr {$q(rise) * $rise_c}]
    set w [expr {$p(fall) + $q(fall) * $fall_base}]
    set x [expr {$q(fall) * $fall_c}]
    set rise_in [expr {($u + $v * $w) / (1.0 - $v * $x)}]
    set fall_in [expr {$w + $x * $rise_in}]

    # Add the rise and fall of every stage on its own input slews
    set total [expr {[linear [dict get $inverter rise] $inverter_load $fall_in] + [linear [dict get $inverter fall] $inverter_load $rise_in]}]
    set rise_slew [linear [dict get $inverter rise_slew] $inverter_load $fall_in]
    set fall_slew [linear [dict get $inverter fall_slew] $inverter_load $rise_in]
    foreach load $loads {
        set total [expr {$total + [linear [dict get $buffer rise] $load $rise_slew] + [linear [dict get $buffer fall] $load $fall_slew]}]
        set rise_slew [linear [dict get $buffer rise_slew] $load $rise_slew]
        set fall_slew [linear [dict get $buffer fall_slew] $load $fall_slew]
    }
    return [expr {$total * 1e-9}]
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
    near [sta::ring_period [file join $cases constant.lib] test_inverter A Y {} 3] 0.090e-9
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

test linear-inverter-no-ties {an inverter chain with an empty tie dict has no side pin to hold and matches the hand calculation} -body {
    near [sta::ring_period [file join $cases linear.lib] test_inverter A Y {}] [hand_period 7 0.005 1]
} -result 1

test slew-drift {a slew that never settles fails after the round limit} -body {
    sta::ring_period [file join $cases linear.lib] test_drift A Y
} -returnCodes error -match glob -result {sta: the input slew of the test_drift chain did not converge in 20 rounds*}

# test_select of when.lib is Y = A xor B with two timing groups on A: positive unate
# with the tables of linear.lib when B is low, negative unate with three times their
# constant and load terms when B is high. test_select_swapped has the two groups'
# tables the other way round.
puts "sta: conditional timing groups held by the ties"
test when-tie-high {B tied to 1 times the chain by the negative-unate group, with three times the constant and load terms, as an inverter chain} -body {
    set period [sta::ring_period [file join $cases when.lib] test_select A Y {B 1}]
    set expected [hand_period 7 0.005 1 3]
    puts "sta: test_select with B = 1, Eq. (1) period $period s, by hand $expected s"
    near $period $expected
} -result 1

test when-tie-low {B tied to 0 times the chain by the positive-unate group alone, its delays and its own slews, as a buffer chain} -body {
    set period [sta::ring_period [file join $cases when.lib] test_select A Y {B 0}]
    set expected [hand_period 7 0.005 0 1]
    puts "sta: test_select with B = 0, Eq. (1) period $period s, by hand $expected s"
    near $period $expected
} -result 1

test when-swapped-high {with the groups' tables swapped, B tied to 1 times the chain by the faster negative-unate group} -body {
    set period [sta::ring_period [file join $cases when.lib] test_select_swapped A Y {B 1}]
    set expected [hand_period 7 0.005 1 1]
    puts "sta: test_select_swapped with B = 1, Eq. (1) period $period s, by hand $expected s"
    near $period $expected
} -result 1

test when-swapped-low {with the groups' tables swapped, B tied to 0 times the chain by the slower positive-unate group} -body {
    set period [sta::ring_period [file join $cases when.lib] test_select_swapped A Y {B 0}]
    set expected [hand_period 7 0.005 0 3]
    puts "sta: test_select_swapped with B = 0, Eq. (1) period $period s, by hand $expected s"
    near $period $expected
} -result 1

test when-untied {with B free OpenSTA takes the slower group, which neither tie gives alone} -body {
    set untied [sta::ring_period [file join $cases when.lib] test_select A Y]
    list [near $untied [sta::ring_period [file join $cases when.lib] test_select A Y {B 0}]] \
        [near $untied [sta::ring_period [file join $cases when.lib] test_select_swapped A Y {B 1}]]
} -result {0 0}

# mixed.lib holds made-up linear tables under the names of the hd inv_1 and buf_8
puts "sta: a ring of mixed cells, as the buf_8 ring with its closing inv_1"
set inverter {sky130_fd_sc_hd__inv_1 A Y}
set buffer {sky130_fd_sc_hd__buf_8 A X}

test mixed-ring {one inverter and seven buffers match the hand calculation with their own slews and loads} -body {
    set period [sta::mixed_ring_period [file join $cases mixed.lib] [list $inverter {*}[lrepeat 7 $buffer]]]
    set expected [mixed_hand_period 7]
    puts "sta: inv_1 and seven buf_8, Eq. (1) period $period s, by hand $expected s"
    near $period $expected
} -result 1

test mixed-three {the stage count sets the chain length: one inverter and three buffers} -body {
    set period [sta::mixed_ring_period [file join $cases mixed.lib] [list $inverter {*}[lrepeat 3 $buffer]]]
    set expected [mixed_hand_period 3]
    puts "sta: inv_1 and three buf_8, Eq. (1) period $period s, by hand $expected s"
    near $period $expected
} -result 1

test mixed-rotated {the same ring started at its last buffer gives the same period, because the last stage is loaded by the first stage's cell} -body {
    set period [sta::mixed_ring_period [file join $cases mixed.lib] [list {*}[lrepeat 7 $buffer] $inverter]]
    puts "sta: seven buf_8 and inv_1, Eq. (1) period $period s"
    near $period [mixed_hand_period 7]
} -result 1

test mixed-hand-resolves {the hand period moves by more than 100 times the tolerance where the inverter's rise and fall are swapped, the last buffer is loaded by a buffer, or the period is halved} -body {
    set expected [mixed_hand_period 7]
    set moves {}
    foreach {name other} [list swapped [mixed_hand_period 7 swapped] buffer-load [mixed_hand_period 7 buffer-load] \
            halved [expr {$expected / 2}]] {
        set percent [expr {100.0 * ($other - $expected) / $expected}]
        puts [format "sta: hand period %s moves %+.3f%%" $name $percent]
        lappend moves [expr {abs($percent) > 100 * 1e-3}]
    }
    set moves
} -result {1 1 1}

test mixed-study-buf8 {study::eq1_period times the buf_8 ring as its closing inv_1 and seven buf_8 with their pins of config/cells.tcl} -body {
    set period [study::eq1_period [file join $cases mixed.lib] hd buf_8]
    puts "sta: study::eq1_period of the hd buf_8 ring on mixed.lib, $period s"
    near $period [mixed_hand_period 7]
} -result 1

test mixed-study-inv1 {study::eq1_period still times a ring without a closing cell as a chain of one cell} -body {
    set chain [sta::ring_period [file join $cases mixed.lib] sky130_fd_sc_hd__inv_1 A Y]
    expr {[study::eq1_period [file join $cases mixed.lib] hd inv_1] == $chain}
} -result 1

test mixed-study-tied {a stage with side pins in a ring with a closing cell is refused} -setup {
    set saved [lucidring::config cells ring_cells]
    dict set ::lucidring::config cells ring_cells inv_1 ties {B 1}
} -body {
    study::eq1_period [file join $cases mixed.lib] hd buf_8
} -cleanup {
    dict set ::lucidring::config cells ring_cells $saved
} -returnCodes error -result {study: the inv_1 stage of the buf_8 ring has side pins, which a chain of mixed cells cannot hold}

test mixed-empty {a chain without stages is refused} -body {
    sta::mixed_ring_period [file join $cases mixed.lib] {}
} -returnCodes error -result {sta: a chain of mixed cells needs at least one stage}

test mixed-garbled {a stage without its output pin is refused} -body {
    sta::mixed_ring_period [file join $cases mixed.lib] [list $inverter {sky130_fd_sc_hd__buf_8 A}]
} -returnCodes error -result {sta: the stage 'sky130_fd_sc_hd__buf_8 A' is not a cell, an input pin and an output pin}

test mixed-same-pin {a stage that reads and drives one pin is refused} -body {
    sta::mixed_ring_period [file join $cases mixed.lib] [list $inverter {sky130_fd_sc_hd__buf_8 A A}]
} -returnCodes error -result {sta: the stage 'sky130_fd_sc_hd__buf_8 A A' reads and drives the same pin}

test mixed-wrong-pin {a stage on a pin its cell lacks fails on the OpenSTA warning} -body {
    sta::mixed_ring_period [file join $cases mixed.lib] [list $inverter {sky130_fd_sc_hd__buf_8 A Y}]
} -returnCodes error -match glob -result {sta: OpenSTA * on *: Warning*instance stage2 port Y not found*}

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

test tie-value {a tie to 2 is refused} -body {
    sta::ring_period [file join $cases when.lib] test_select A Y {B 2}
} -returnCodes error -result {sta: the tie of pin B must be 0 or 1, not '2'}

test tie-garbled {a tie without its value is refused} -body {
    sta::ring_period [file join $cases when.lib] test_select A Y {B}
} -returnCodes error -result {sta: the ties must be pairs of a pin and 0 or 1, not 'B'}

test tie-ring-pin {a tie on the ring pin is refused} -body {
    sta::ring_period [file join $cases when.lib] test_select A Y {A 1}
} -returnCodes error -result {sta: pin A is the chain's input and cannot be tied}

test tie-twice {a pin tied twice is refused} -body {
    sta::ring_period [file join $cases when.lib] test_select A Y {B 1 B 0}
} -returnCodes error -result {sta: the ties name a pin twice: 'B 1 B 0'}

test tie-missing-pin {a tie on a pin the cell lacks fails on the OpenSTA warning} -body {
    sta::ring_period [file join $cases when.lib] test_select A Y {C 1}
} -returnCodes error -match glob -result {sta: OpenSTA reports on *: Warning*instance stage1 port C not found*}

test parse-good {well-formed output gives the sum of the two arrivals} -body {
    near [sta::chain_period [good_lines] chain.tcl test_inverter 7] 2.1e-10
} -result 1

test parse-tie-net {a chain with one tie reports its tie net beside the chain's nets} -body {
    near [sta::chain_period [linsert [good_lines] 0 "lucidring wire tie_B 0.0"] chain.tcl test_select 7 1] 2.1e-10
} -result 1

test parse-tie-net-missing {a chain with one tie whose tie net is not reported fails} -body {
    sta::chain_period [good_lines] chain.tcl test_select 7 1
} -returnCodes error -result {sta: chain.tcl reports 9 nets instead of 10}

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
