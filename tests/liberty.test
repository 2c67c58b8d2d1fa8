# Liberty writer tests

package require tcltest
namespace import tcltest::*
set auto_path [linsert $auto_path 0 [file normalize [file join [file dirname [info script]] .. tcl]]]
package require lucidring

set cases [file normalize [file join [file dirname [info script]] cases liberty]]
set work [file normalize [file join [file dirname [info script]] work liberty]]
file mkdir $work
source [file join $cases library.tcl]

# Replace one key of a cell and format a library of it
proc format_cell {cell args} {
    global library
    liberty::format [dict replace $library cells [list [dict replace $cell {*}$args]]]
}

# Replace one key of a cell pin
proc replace_pin {cell position args} {
    set pins [dict get $cell pins]
    lset pins $position [dict replace [lindex $pins $position] {*}$args]
    return [dict replace $cell pins $pins]
}

# Drop the leading comment of a Liberty text
proc without_comment {text} {
    return [string range $text [string first "library (" $text] end]
}

# Run OpenSTA on a script and return its output
proc run_sta {name script} {
    global work
    set path [file join $work $name.tcl]
    set channel [open $path w]
    puts $channel $script
    close $channel
    return [exec sta -no_init -no_splash -exit $path 2>@1]
}

puts "liberty: unit scales"
test unit-scale {every unit of the kit headers} -body {
    set misses {}
    foreach {unit scale} {1ns 1e-9 1ps 1e-12 1nW 1e-9 1pW 1e-12 1V 1 1mA 1e-3 1kohm 1e3
            {1.0 pf} 1e-12 {1 ff} 1e-15 {1,"pf"} 1e-12} {
        if {abs([liberty::unit_scale $unit] - $scale) > 1e-9 * $scale} {
            lappend misses $unit
        }
    }
    set misses
} -result {}

test unit-unknown {an unknown unit fails} -body {
    liberty::unit_scale 1furlong
} -returnCodes error -result {liberty: unit "1furlong" is not understood}

puts "liberty: number form"
test number-form {numbers have no exponent and no trailing zeros} -body {
    lmap value {0.0125 0.002 1.5 25 0 -0.0 1.23456789e-7 3e-4 12345678.9} {liberty::number $value}
} -result {0.0125 0.002 1.5 25 0 0 0.0000001234568 0.0003 12345679}

test number-round-trip {a written number is exact to 1e-6 relative} -body {
    set misses {}
    foreach value {1.2345678e-3 9.9999994e-5 7.77777777e-9 3.3333333 123.456789 0.98765432} {
        if {abs([liberty::number $value] - $value) > 1e-6 * abs($value)} {
            lappend misses $value
        }
    }
    set misses
} -result {}

puts "liberty: writing the two-cell library"
set path [liberty::write [file join $work two_cells.lib] $library]
set channel [open $path]
set text [read $channel]
close $channel

test unit-delay {12.5 ps is written as 0.0125 ns} -body {
    regexp {cell_rise \(delay_3x3\) \{[^\}]*values \("0\.0125, } $text
} -result 1

test unit-capacitance {2 fF is written as 0.002 pF} -body {
    regexp {pin \("A"\) \{\s*direction : input;\s*capacitance : 0\.002;} $text
} -result 1

test unit-leakage {10 pW is written as 0.01 nW} -body {
    regexp {when : "A";\s*value : 0\.01;} $text
} -result 1

test unit-energy {3 fJ is written as 0.003 pJ} -body {
    regexp {rise_power \(power_3x3\) \{[^\}]*values \("0\.003, } $text
} -result 1

test cell-leakage {the cell leakage is the mean of its states} -body {
    regexp -all {cell_leakage_power : (0\.0065|0\.008);} $text
} -result 2

test templates {one template for every table size} -body {
    regexp -all -inline {(?:lu_table_template|power_lut_template) \((\w+)\)} $text
} -result {{lu_table_template (delay_2x4)} delay_2x4 {lu_table_template (delay_3x3)} delay_3x3 {power_lut_template (power_2x4)} power_2x4 {power_lut_template (power_3x3)} power_3x3}

test sigma-tables {LVF tables carry their sigma type} -body {
    regexp -all {ocv_sigma_cell_(?:rise|fall) \(delay_3x3\) \{\s*sigma_type : "early_and_late";} $text
} -result 2

test comments-only {a rebuild with other comments differs only in the comment} -body {
    set other [liberty::format [dict replace $library comments {{another run} {commit 0000}}]]
    list [expr {$other eq $text}] [expr {[without_comment $other] eq [without_comment $text]}]
} -result {0 1}

test timing-condition {a timing group of one sense writes its when and sdf_cond} -body {
    set arc [dict create related_pin S timing_sense negative_unate timing_type combinational \
        when "A0&!A1" sdf_cond "A0==1'b1&&A1==1'b0" tables [dict create cell_rise $inverter_rise]]
    set liberty::lines {}
    set liberty::depth 0
    liberty::timing $arc {time 1e-9 capacitance 1e-12} "cell test pin X"
    set written [join $liberty::lines \n]
    list [regexp {when : "A0&!A1";} $written] [regexp {sdf_cond : "A0==1'b1&&A1==1'b0";} $written]
} -result {1 1}

puts "liberty: reading it with OpenSTA and Yosys"
test sta-read {OpenSTA reads the library without a warning} -body {
    set output [run_sta read "read_liberty $path"]
    regexp -all -inline -nocase -line {^.*(?:warning|error).*$} $output
} -result {}

test yosys-read {Yosys reads the library} -body {
    exec yosys -q -p "read_liberty -lib $path" 2>@1
} -result {}

puts "liberty: OpenSTA interpolation against table::bilinear"
test sta-interpolation {OpenSTA and table::bilinear agree off the grid} -body {
    set points {0.03 0.002 0.08 0.0065 0.3 0.03 0.005 0.0005}
    set script [list read_liberty $path]
    append script \n [list read_verilog [file join $cases one_inverter.v]]
    append script \n "link_design one_inverter"
    foreach {slew load} $points {
        append script \n "set_input_transition $slew \[get_ports in\]"
        append script \n "set_load $load \[get_ports out\]"
        append script \n "report_dcalc -from inverter/A -to inverter/Y -digits 8"
    }
    set found [regexp -all -inline {Table value = ([-0-9.]+)} [run_sta interpolation $script]]

    # Compare the four tables at every point
    # The tolerance is 2e-5 relative, because OpenSTA holds tables in single precision.
    set misses {}
    set tables [list $inverter_fall $inverter_fall_slew $inverter_rise $inverter_rise_slew]
    set position 1
    foreach {slew load} $points {
        foreach table $tables {
            set want [expr {[table::bilinear $table [expr {$slew * 1e-9}] [expr {$load * 1e-12}]] / 1e-9}]
            set got [lindex $found $position]
            if {$got eq {} || abs($got - $want) > 2e-5 * abs($want)} {
                lappend misses "$slew $load: OpenSTA $got, bilinear $want"
            }
            incr position 2
        }
    }
    list [expr {[llength $found] / 2}] $misses
} -result {16 {}}

puts "liberty: refused data"
test missing-area {a cell without area fails} -body {
    liberty::format [dict replace $library cells [list [dict remove $inverter area]]]
} -returnCodes error -result {liberty: cell test_inverter has no area}

test table-shape {a table that does not match its index fails} -body {
    set short [dict replace $inverter_rise values {{1e-11 2e-11 3e-11} {4e-11 5e-11 6e-11}}]
    set pins [dict get $inverter pins]
    set arc [lindex [dict get [lindex $pins 1] timing] 0]
    dict set arc tables cell_rise $short
    format_cell [replace_pin $inverter 1 timing [list $arc]]
} -returnCodes error -result {liberty: cell test_inverter pin Y timing A cell_rise: values has 2 rows for 3 index_1 values}

test non-numeric-pin {a non-numeric pin figure fails} -body {
    format_cell [replace_pin $inverter 0 capacitance 2.0e-15F]
} -returnCodes error -result {liberty: cell test_inverter pin A capacitance "2.0e-15F" is not a number}

test non-numeric-area {a non-numeric area fails} -body {
    format_cell $inverter area {}
} -returnCodes error -result {liberty: cell test_inverter area "" is not a number}

test non-numeric-table {a non-numeric table value fails} -body {
    set power [lindex [dict get [lindex [dict get $inverter pins] 1] internal_power] 0]
    dict set power fall_power values {{1 2 3} {4 five 6} {7 8 9}}
    format_cell [replace_pin $inverter 1 internal_power [list $power]]
} -returnCodes error -result {liberty: cell test_inverter pin Y internal_power A fall_power: values row 1 value "five" is not a number}

test leakage-mean {a cell leakage that is not the mean fails} -body {
    format_cell $inverter cell_leakage_power 7e-12
} -returnCodes error -result {liberty: cell test_inverter cell_leakage_power 7e-12 is not the mean 6.5e-12 of its states}

test unknown-key {a misspelt pin key fails} -body {
    format_cell [replace_pin $inverter 0 max_transiton 1e-9]
} -returnCodes error -result {liberty: cell test_inverter pin A has unknown key max_transiton}

test no-supply {a cell without a primary power pin fails} -body {
    format_cell $inverter pg_pins {VGND primary_ground VNB pwell}
} -returnCodes error -result {liberty: cell test_inverter pg_pins has no primary_power pin}

test unmapped-supply {a supply outside the voltage map fails} -body {
    format_cell $inverter pg_pins {VGND primary_ground VDD primary_power}
} -returnCodes error -result {liberty: cell test_inverter pg_pins VDD has no voltage_map entry}

test header-key {a header without nom_voltage fails} -body {
    liberty::format [dict replace $library header [dict remove $header nom_voltage]]
} -returnCodes error -result {liberty: library header has no nom_voltage}

test header-unit {a time unit in volts fails} -body {
    liberty::format [dict replace $library header [dict replace $header time_unit 1V]]
} -returnCodes error -result {liberty: header time_unit "1V" is not a unit of s}

test comment-end {a comment that would close the header comment fails} -body {
    liberty::format [dict replace $library comments {{run */ here}}]
} -returnCodes error -result {liberty: comment "run */ here" holds */}

tcltest::cleanupTests
