# Lattice check of a written library

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

# Keep this file's cache and run folders apart from the build
set work [file join $here work lattice]
file delete -force $work
file mkdir $work
set ::cache::folder [file join $work cache]
set ::pool::folder [file join $work run]
set ::pool::quiet 1
source [file join $here cases liberty library.tcl]

# Write the committed hd inv_1 tables on every sixth index value, a 3 x 3 grid, as a library
proc coarse_library {path} {
    global inverter
    set sample [lucidring::path liberty sample lucidring_sky130_fd_sc_hd__tt_025C_1v80.lib]
    set tables [dict create]
    foreach entry [liberty::read_tables $sample] {
        if {[dict get $entry cell] ne "sky130_fd_sc_hd__inv_1"} continue
        set table [dict get $entry table]
        set pick {0 6 12}
        set rows [lmap row $pick {lmap column $pick {expr {[lindex [dict get $table values] $row $column] * 1e-9}}}]
        dict set tables [dict get $entry name] [dict create \
            index_1 [lmap row $pick {expr {[lindex [dict get $table index_1] $row] * 1e-9}}] \
            index_2 [lmap column $pick {expr {[lindex [dict get $table index_2] $column] * 1e-12}}] \
            values $rows]
    }
    set pins [dict get $inverter pins]
    set output [lindex $pins 1]
    set timing [lindex [dict get $output timing] 0]
    dict set timing tables [dict filter $tables key cell_* *_transition]
    dict set timing ocv {}
    dict set output timing [list $timing]
    dict set output internal_power [list [dict create related_pin A \
        rise_power [dict get $tables rise_power] fall_power [dict get $tables fall_power]]]
    lset pins 1 $output
    set cell [dict replace $inverter name sky130_fd_sc_hd__inv_1 pins $pins]
    set header [dict get [nldm::context hd tt_025C_1v80 inv_1] header]
    liberty::write $path [dict create name lattice_case header $header comments {{lattice test case}} cells [list $cell]]
    return $path
}

test lattice-coarse "a 3 x 3 grid of the written hd inv_1 misses the arc bound at its lattice, and each table names its worst point" -body {
    set path [coarse_library [file join $work coarse.lib]]
    set check [lindex [study::lattice hd tt_025C_1v80 $path] 0]
    set figures [dict get $check check]
    dict for {name error} [dict get $figures tables] {
        puts [format "lattice: %s worst %.2f of the bound at slew %.4g s, load %.4g F" $name \
            [dict get $error excess] [dict get $error slew] [dict get $error load]]
    }
    list [dict get $check arc] [dict get $figures points] [dict get $figures passed] \
        [lsort [dict keys [dict get $figures tables]]]
} -result {A-Y 72 0 {cell_fall cell_rise fall_transition rise_transition}}

test lattice-missing "a missing library fails" -body {
    study::lattice hd tt_025C_1v80 [file join $work nokit.lib]
} -returnCodes error -match glob -result {kit: cannot read *nokit.lib}

test lattice-other-library "a library of the other kit library fails with the cell's name" -body {
    study::lattice hdll tt_025C_1v80 [file join $work coarse.lib]
} -returnCodes error -match glob -result {*holds sky130_fd_sc_hd__inv_1, which is not a hdll cell}

test lattice-no-timing "a library with no timing table fails" -body {
    set path [file join $work empty.lib]
    set header [dict get [nldm::context hd tt_025C_1v80 inv_1] header]
    set cell [dict create name sky130_fd_sc_hd__inv_1 area 3.75 leakage {{when "A" power 1e-12}} cell_leakage_power 1e-12 \
        pg_pins $pg_pins pins {{name A direction input capacitance 2e-15}}]
    liberty::write $path [dict create name lattice_empty header $header comments {} cells [list $cell]]
    study::lattice hd tt_025C_1v80 $path
} -returnCodes error -match glob -result {*holds no timing table}

test lattice-report-fails "the lattice command fails on the coarse grid, naming the count and the worst arc" -body {
    study::lattice_report hd tt_025C_1v80 [file join $work coarse.lib]
} -returnCodes error -match glob -result {lattice: 1 of 1 arcs missed the bound, the worst sky130_fd_sc_hd__inv_1 A-Y at * of the bound}

# Make a check of one arc with its worst share of the bound
proc made_check {arc worst} {
    dict create library hd corner tt_025C_1v80 cell sky130_fd_sc_hd__inv_1 arc $arc \
        check [dict create worst $worst passed [expr {$worst <= 1.0}]]
}

test lattice-verdict-inside "an arc at 0.999 of the bound passes" -body {
    study::lattice_verdict [list [made_check A-Y 0.999]]
} -output "lattice: every one of 1 arcs within the bound\n"

test lattice-verdict-past "an arc at 1.001 of the bound fails" -body {
    study::lattice_verdict [list [made_check A-Y 1.001]]
} -returnCodes error -result {lattice: 1 of 1 arcs missed the bound, the worst sky130_fd_sc_hd__inv_1 A-Y at 1.001 of the bound}

test lattice-verdict-worst-first "of two misses the worse one is named when it comes first" -body {
    study::lattice_verdict [list [made_check A-Y 1.5] [made_check B-Y 1.2] [made_check C-Y 0.4]]
} -returnCodes error -result {lattice: 2 of 3 arcs missed the bound, the worst sky130_fd_sc_hd__inv_1 A-Y at 1.500 of the bound}

test lattice-verdict-worst-last "of two misses the worse one is named when it comes last" -body {
    study::lattice_verdict [list [made_check C-Y 0.4] [made_check B-Y 1.2] [made_check A-Y 1.5]]
} -returnCodes error -result {lattice: 2 of 3 arcs missed the bound, the worst sky130_fd_sc_hd__inv_1 A-Y at 1.500 of the bound}

test lattice-other-corner "a tt_025C_1v80 file judged at ss_n40C_1v44 fails on its header before any deck runs" -body {
    set before [llength [glob -nocomplain -directory $::cache::folder */*]]
    set result [catch {study::lattice hd ss_n40C_1v44 [file join $work coarse.lib]} message]
    list $result $message [expr {[llength [glob -nocomplain -directory $::cache::folder */*]] - $before}]
} -match glob -result {1 {*coarse.lib is not a library of ss_n40C_1v44: nom_voltage 1.8 where ss_n40C_1v44 has 1.44; nom_temperature 25.0 where ss_n40C_1v44 has -40; default_operating_conditions tt_025C_1v80 where the corner is ss_n40C_1v44} 0}

test lattice-check-corner "a tt_025C_1v80 file judged at the tt_025C_1v20 check corner names the supply and the conditions" -body {
    study::lattice hd tt_025C_1v20 [file join $work coarse.lib]
} -returnCodes error -match glob -result {*coarse.lib is not a library of tt_025C_1v20: nom_voltage 1.8 where tt_025C_1v20 has 1.20; default_operating_conditions tt_025C_1v80 where the corner is tt_025C_1v20}

test lattice-unknown-library "an unknown library names itself and the known ones" -body {
    study::lattice nokit tt_025C_1v80 [file join $work coarse.lib]
} -returnCodes error -result {unknown library 'nokit'; the known ones are hd, hdll (config/libraries.tcl)}

test lattice-unknown-corner "an unknown corner names itself and the known ones" -body {
    study::lattice hd tt_025C_9v99 [file join $work coarse.lib]
} -returnCodes error -result {unknown corner 'tt_025C_9v99'; the known ones are tt_025C_1v80, ss_n40C_1v44, ff_100C_1v95, tt_025C_1v20 (config/corners.tcl)}

cleanupTests
