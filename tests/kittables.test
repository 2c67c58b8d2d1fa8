# Kit table comparison tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

# Keep this file's cache and run folders apart from the build
set work [file join $here work kittables]
file delete -force $work
file mkdir $work
set ::cache::folder [file join $work cache]
set ::pool::folder [file join $work run]
set ::pool::quiet 1
set cases [file join $here cases kit]
set corner tt_025C_1v80

# Return the numbers of a table of a cell's raw kit text: index_1, index_2 and the rows
proc raw_table {library cell table} {
    set path [kit::path $library liberty $::corner]
    set text [kit::liberty_cell_text $path [kit::cell_name $library $cell]]
    set pattern [string map [list TABLE $table] {\mTABLE\s*\([^)]*\)\s*\{\s*index_1\s*\(\s*"([^"]*)"\s*\)\s*;\s*index_2\s*\(\s*"([^"]*)"\s*\)\s*;\s*values\s*\(([^)]*)\)}]
    if {![regexp $pattern $text -> first second values]} {
        error "no $table in the raw text of $cell"
    }
    set rows [regexp -all -inline {"[^"]*"} $values]
    return [list [words_of $first] [words_of $second] [lmap row $rows {words_of [string trim $row \"]}]]
}

# Split a comma-separated list
proc words_of {text} {
    return [lmap value [split $text ,] {string trim $value}]
}

puts "kit tables: the kit table reader"
foreach {library table row column} {hd cell_rise 2 4 hd rise_transition 5 1 hdll cell_fall 3 6 hdll fall_transition 6 0} {
    test reader-$library-$table "the $library inv_1 $table at row [expr {$row + 1}], column [expr {$column + 1}] is the raw kit text in seconds, its indexes in seconds and farads" -body {
        lassign [raw_table $library inv_1 $table] first second rows
        set read [kit::timing_table $library $corner inv_1 Y A $table]
        set raw [lindex $rows $row $column]
        set value [lindex [dict get $read values] $row $column]
        puts [format "  %s %s: raw %s ns, read %.6g s" $library $table $raw $value]
        list [expr {abs($value - $raw * 1e-9) <= 1e-12 * abs($value)}] \
            [expr {abs([lindex [dict get $read index_1] $row] - [lindex $first $row] * 1e-9) < 1e-22}] \
            [expr {abs([lindex [dict get $read index_2] $column] - [lindex $second $column] * 1e-12) < 1e-25}] \
            [llength [dict get $read values]] [lsort -unique [lmap values [dict get $read values] {llength $values}]]
    } -result {1 1 1 7 7}
}

test reader-units "a table of a 10 ps and 1 fF library is read in seconds and farads" -body {
    set read [kit::read_table_file [file join $cases tables_missing.lib] nokit__inv_1 Y A cell_rise]
    list [lmap value [dict get $read index_1] {format %.3g $value}] [lmap value [dict get $read index_2] {format %.3g $value}] \
        [lmap row [dict get $read values] {lmap value $row {format %.3g $value}}]
} -result {{1e-11 5e-11} {5e-16 2e-15 8e-15} {{2.5e-11 3.5e-11 7.5e-11} {4e-11 5e-11 9e-11}}}

test reader-missing "a missing table names the file and the cell" -body {
    kit::read_table_file [file join $cases tables_missing.lib] nokit__inv_1 Y A cell_fall
} -returnCodes error -match glob -result {kit: cell nokit__inv_1 in */tables_missing.lib has no cell_fall table from A to Y}

test reader-garbled "a garbled value names the table, the cell, the file and the value" -body {
    kit::read_table_file [file join $cases tables_garbled.lib] nokit__inv_1 Y A cell_rise
} -returnCodes error -match glob -result {kit: cell_rise of nokit__inv_1 from A to Y in */tables_garbled.lib has a bad value '5.0x'}

test reader-arc "an arc that the cell does not have names the file and the cell" -body {
    kit::read_table_file [file join $cases tables_missing.lib] nokit__inv_1 Y B cell_rise
} -returnCodes error -match glob -result {kit: cell nokit__inv_1 in */tables_missing.lib has 0 timing groups from B to Y, not one}

puts "kit tables: errors, medians and the worst error on made-up tables"
test error-percent "the error is signed, in percent of the kit value" -body {
    list [format %.6f [kittables::error_percent 1.2e-11 1e-11]] [format %.6f [kittables::error_percent 0.8e-11 1e-11]]
} -result {20.000000 -20.000000}

test error-percent-zero "a kit value that is not positive fails" -body {
    kittables::error_percent 1e-11 0
} -returnCodes error -result {kittables: the kit value 0 is not positive, so it has no error in percent}

test error-percent-garbled "a garbled value fails" -body {
    kittables::error_percent nan 1e-11
} -returnCodes error -result {table: 'nan' is not a number}

# Return made-up errors of a list of percentages
proc made_up {percents} {
    set errors {}
    set load 0
    foreach percent $percents {
        lappend errors [dict create slew 1e-11 load [incr load] kit 1e-11 ngspice 1e-11 percent $percent]
    }
    return $errors
}

foreach {name percents median worst} {
    order-1 {3.0 -12.0 10.0 5.0} 4.0 -12.0
    order-2 {5.0 10.0 -12.0 3.0} 4.0 -12.0
    greater-positive-1 {12.5 -12.0 1.0} 1.0 12.5
    greater-positive-2 {1.0 -12.0 12.5} 1.0 12.5
    odd-1 {8.0 26.0 -2.0 30.0 27.0} 26.0 30.0
    odd-2 {27.0 30.0 -2.0 26.0 8.0} 26.0 30.0
} {
    test summary-$name "the median of $percents is $median and the worst is $worst" -body {
        set summary [kittables::summary [made_up $percents]]
        list [dict get $summary median] [dict get $summary worst percent] [dict get $summary points]
    } -result [list $median $worst [llength $percents]]
}

test summary-empty "no errors fail" -body {
    kittables::summary {}
} -returnCodes error -result {kittables: no errors to sum up}

test summary-garbled "a garbled error fails" -body {
    kittables::summary [made_up {3.0 x 5.0}]
} -returnCodes error -result {table: 'x' is not a number}

test errors-table "each point of a simulated table is compared with the kit's at the same slew and load" -body {
    set kit {index_1 {1e-11 2e-11} index_2 {1e-15 2e-15} values {{1e-11 2e-11} {4e-11 5e-11}}}
    set simulated {index_1 {1e-11 2e-11} index_2 {1e-15 2e-15} values {{1.1e-11 1.8e-11} {4e-11 6e-11}}}
    lmap error [kittables::errors $simulated $kit] {format "%g %g %+.1f" [dict get $error slew] [dict get $error load] [dict get $error percent]}
} -result {{1e-11 1e-15 +10.0} {1e-11 2e-15 -10.0} {2e-11 1e-15 +0.0} {2e-11 2e-15 +20.0}}

test errors-index "a simulated table on another index fails" -body {
    kittables::errors {index_1 {1e-11} index_2 {1e-15} values {{1e-11}}} {index_1 {1e-11} index_2 {2e-15} values {{1e-11}}}
} -returnCodes error -result {kittables: the simulated index_2 differs from the kit's}

test share "the share removed is 1 - median_stress / median_extracted" -body {
    list [format %.4f [kittables::share 26.0 8.0]] [format %.4f [kittables::share 8.0 26.0]] [format %.4f [kittables::share 10.0 -2.0]]
} -result {0.6923 -2.2500 1.2000}

test share-no-excess "an extracted median that is no excess fails" -body {
    kittables::share -3.5 -2.0
} -returnCodes error -result {kittables: the extracted median error -3.5% is no excess over the kit}

puts "kit tables: the arc decks of the two views"
test deck-view "a stress arc deck names its view in its title and job name, and an extracted one is unchanged" -body {
    set result {}
    foreach view {extracted stress} {
        set context [nldm::context hd $corner inv_1 $view]
        set arc [lindex [nldm::arcs [dict get $context function]] 0]
        set job [nldm::arc_job $context $arc [lindex [dict get $arc states] 0] 1e-11 5e-16]
        set text [pool::deck_text $job]
        lappend result [dict get $job name] [lindex [split $text \n] 0] [regexp -all -line {^X\S+ .* sa=0.265 sb=0.265 sd=0.28$} $text]
    }
    set result
} -result {hd/tt_025C_1v80/sky130_fd_sc_hd__inv_1/A-Y/alone/arc/1e-11/5e-16 {* sky130_fd_sc_hd__inv_1 A to Y alone, hd, tt_025C_1v80, slew 1e-11 load 5e-16} 0 hd/stress/tt_025C_1v80/sky130_fd_sc_hd__inv_1/A-Y/alone/arc/1e-11/5e-16 {* sky130_fd_sc_hd__inv_1 A to Y alone, hd, stress view, tt_025C_1v80, slew 1e-11 load 5e-16} 2}

puts "kit tables: hd inv_1 on the kit grid, extracted and stress views"
test report "the report gives the median and worst error of each table and view, and the share removed" -body {
    set entries [kittables::measure hd $corner inv_1]
    set path [kittables::report [file join $work kit_tables.md] $entries "lucidring kit-tables" "test run"]
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach view {extracted stress} {
        dict for {name figures} [dict get [lindex $entries 0] views $view] {
            puts [format "  hd %-9s %-16s median %+.2f%%, worst %+.2f%%" $view $name [dict get $figures median] [dict get $figures worst percent]]
        }
    }
    list [regexp -all -line {^\| hd \| A to Y \| (extracted|stress) \| \w+ \| 49 \| [-+][0-9.]+ \| [-+][0-9.]+ \|} $text] \
        [regexp -all -line {^\| hd \| A to Y \| (cell_rise|rise_transition) \| [-+][0-9.]+ \| [-+][0-9.]+ \| -?[0-9.]+ \|$} $text] \
        [regexp {made by `lucidring kit-tables` in run test run\.} $text]
} -result {8 2 1}

# Run one arc deck alone in a cache of its own, and compare its edge with the raw kit text by hand
test report-point "the worst cell_rise point of the hd extracted view matches one arc deck against the raw kit value" -body {
    regexp -line {^\| hd \| A to Y \| extracted \| cell_rise \| 49 \| \S+ \| ([-+][0-9.]+) \| ([0-9.e+-]+) \| ([0-9.e+-]+) \| ([0-9.]+) \|} $text -> reported slew_ns load_ff kit_ps
    lassign [raw_table hd inv_1 cell_rise] first second rows
    lassign [raw_table hd inv_1 cell_fall] - - fall_rows
    set row [lsearch -exact [lmap value $first {format %.5g $value}] [format %.5g $slew_ns]]
    set column [lsearch -exact [lmap value $second {format %.5g [expr {$value * 1e3}]}] [format %.5g $load_ff]]
    set header [kit::liberty_header hd $corner]
    set slew [expr {[lindex $first $row] * 1e-9}]
    set load [expr {[lindex $second $column] * 1e-12}]

    set context [nldm::context hd $corner inv_1]
    set arc [lindex [nldm::arcs [dict get $context function]] 0]
    set job [nldm::arc_job $context $arc [lindex [dict get $arc states] 0] $slew $load]
    set saved $::cache::folder
    set ::cache::folder [file join $work alone]
    try {
        set results [dict get [pool::run [list $job]] [dict get $job name]]
    } finally {
        set ::cache::folder $saved
    }
    set number [expr {[lsearch -exact [dict get $job edges] rise] + 1}]
    set delay [dict get $results delay_$number]
    set kit [expr {[lindex $rows $row $column] * 1e-9}]
    set kit_fall [expr {[lindex $fall_rows $row $column] * 1e-9}]
    set hand [expr {100.0 * ($delay - $kit) / $kit}]
    set swapped [expr {100.0 * ($delay - $kit_fall) / $kit_fall}]
    puts [format "  slew %.5g ns, load %.5g fF: ngspice %.3f ps, kit cell_rise %.3f ps, by hand %+.2f%%, reported %+.2f%%, against cell_fall %+.2f%%" \
        [expr {$slew * 1e9}] [expr {$load * 1e15}] [expr {$delay * 1e12}] [expr {$kit * 1e12}] $hand $reported $swapped]
    list [expr {$row >= 0 && $column >= 0}] [expr {abs($hand - $reported) <= 0.006}] \
        [expr {abs($kit * 1e12 - $kit_ps) <= 0.0006}] [expr {abs($swapped - $reported) > 5.0}]
} -result {1 1 1 1}

cleanupTests
