# Histogram tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

# Keep this file's reports and plots apart from the build
set work [file join $here work histogram]
file delete -force $work
file mkdir $work
set cases [file join $here cases histogram]

# Return a made-up point of a cell with an error in percent
proc point {cell percent} {
    return [dict create library hd corner tt_025C_1v80 cell sky130_fd_sc_hd__$cell table cell_rise name "A-Y cell_rise" percent $percent]
}

# Return the worst error of some points with the cell it lies in
proc worst_of {points} {
    set worst [dict get [kittables::summary $points] worst]
    return [list [dict get $worst percent] [histogram::short_cell hd [dict get $worst cell]]]
}

# Return the lines of a file
proc lines_of {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

puts "histogram: bins"
test kit-edges "the kit errors fall in 24 bins of 2.5% from -30% to +30%" -body {
    set bounds [dict get $histogram::edges kit]
    list [expr {[llength $bounds] - 1}] [lindex $bounds 0] [lindex $bounds end] \
        [lsort -unique [lmap low [lrange $bounds 0 end-1] high [lrange $bounds 1 end] {expr {$high - $low}}]]
} -result {24 -30 30 2.5}

test ngspice-edges "the ngspice errors fall in 20 bins of 0.5% from -5% to +5%" -body {
    set bounds [dict get $histogram::edges ngspice]
    list [expr {[llength $bounds] - 1}] [lindex $bounds 0] [lindex $bounds end] \
        [lsort -unique [lmap low [lrange $bounds 0 end-1] high [lrange $bounds 1 end] {expr {$high - $low}}]]
} -result {20 -5 5 0.5}

test kit-hand-count "ten kit errors, five on edges, land as counted by hand, with an edge value in the bin above it" -body {
    # Count by hand: -31 under; -30 in bin 0; -27.5 in bin 1; -1 in bin 11; 0 and 2.4999 in bin 12;
    # 2.5 in bin 13; 29.9 in bin 23; 30 and 45 over
    set counted [histogram::bins kit {-31 -30 -27.5 -1 0 2.4999 2.5 29.9 30 45}]
    list [dict get $counted below] [dict get $counted counts] [dict get $counted above]
} -result {1 {1 1 0 0 0 0 0 0 0 0 0 1 2 1 0 0 0 0 0 0 0 0 0 1} 2}

test ngspice-hand-count "six ngspice errors land as counted by hand, with -5% in the lowest bin and +5% over the bins" -body {
    # Count by hand: -5.01 under; -5 in bin 0; -0.5 in bin 9; 0 in bin 10; 4.99 in bin 19; 5 over
    set counted [histogram::bins ngspice {-5.01 -5 -0.5 0 4.99 5}]
    list [dict get $counted below] [dict get $counted counts] [dict get $counted above]
} -result {1 {1 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 1} 1}

test bins-unknown-kind "an unknown error kind fails" -body {
    histogram::bins spice {1 2}
} -returnCodes error -result {histogram: unknown error kind spice; use kit or ngspice}

puts "histogram: median and worst"
test median-rising "the median of 1% and 4% is 2.5%" -body {
    dict get [kittables::summary [list [point inv_1 1] [point nand2_2 4]]] median
} -result 2.5

test median-falling "the median of 4% and 1% is 2.5%" -body {
    dict get [kittables::summary [list [point nand2_2 4] [point inv_1 1]]] median
} -result 2.5

test worst-second "of +3% and -4%, the worst is -4% with its sign and its cell, when it comes second" -body {
    worst_of [list [point inv_1 3] [point nand2_2 -4]]
} -result {-4 nand2_2}

test worst-first "of -4% and +3%, the worst is -4% with its sign and its cell, when it comes first" -body {
    worst_of [list [point nand2_2 -4] [point inv_1 3]]
} -result {-4 nand2_2}

test worst-tie-positive "of +5% and -5%, the first is kept" -body {
    worst_of [list [point inv_1 5] [point nand2_2 -5]]
} -result {5 inv_1}

test worst-tie-negative "of -5% and +5%, the first is kept" -body {
    worst_of [list [point nand2_2 -5] [point inv_1 5]]
} -result {-5 nand2_2}

test count "the count is the number of points" -body {
    dict get [kittables::summary [list [point inv_1 1] [point inv_1 2] [point nand2_2 3]]] points
} -result 3

puts "histogram: sign of the error"
test sign-above "a table of 110 ps against 100 ps is +10%, so a swapped error would give -10%" -body {
    histogram::error_percent 110 100
} -result 10.0

test sign-below "a table of 95 ps against 100 ps is -5%" -body {
    histogram::error_percent 95 100
} -result -5.0

test sign-negative-kit "a table of -3.6 ps against a kit's -2.4 ps lies below it, so its error is negative" -body {
    expr {[histogram::error_percent -3.6 -2.4] < 0}
} -result 1

test sign-read "the read kit error of a table above the kit's and the ngspice error of a table above ngspice are positive" -body {
    set kit [lindex [histogram::read_reference [file join $cases hd] hd] 0]
    set ngspice [lindex [dict get [histogram::read_report [file join $cases hd] hd] points] 0]
    list [dict get $kit name] [dict get $kit percent] [dict get $ngspice name] [dict get $ngspice percent]
} -result {{A-Y cell_rise at 0 0} 10.0 delay/A-Y/fall 1.0}

test zero-reference "a reference of zero fails instead of dividing" -body {
    histogram::error_percent 1.5 0
} -returnCodes error -result {histogram: a reference of zero gives no error in percent}

puts "histogram: reading the kit comparison"
test reference-read "the eight made-up points are read with their library, corner, cell, table and error" -body {
    lmap point [histogram::read_reference [file join $cases hd] hd] {
        list [dict get $point corner] [histogram::short_cell hd [dict get $point cell]] [dict get $point table] \
            [format %.2f [dict get $point percent]]
    }
} -result {{tt_025C_1v80 inv_1 cell_rise 10.00} {tt_025C_1v80 inv_1 cell_rise -5.00} {tt_025C_1v80 inv_1 cell_fall 25.00} {tt_025C_1v80 inv_1 cell_fall -50.00} {tt_025C_1v80 nand2_2 cell_rise 2.50} {tt_025C_1v80 nand2_2 rise_transition -30.00} {tt_025C_1v80 nand2_2 fall_transition 30.00} {tt_025C_1v80 nand2_2 cell_fall 0.00}}

test reference-missing "a signoff folder with no reference.CORNER.csv fails with the file's name" -body {
    file mkdir [file join $work empty]
    histogram::read_reference [file join $work empty] hd
} -returnCodes error -result "histogram: [file join $work empty models reference.CORNER.csv] is missing, so no table can be compared with the kit"

test reference-garbled "a row of six fields fails with the file's name and line 3" -body {
    histogram::read_reference [file join $cases garbled] hd
} -returnCodes error -result "histogram: [file join $cases garbled models reference.tt_025C_1v80.csv] line 3 is not a row of 7 fields: sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_rise,0 1,95"

test reference-column "a file with no kit_ps column fails with the file's name" -body {
    histogram::read_reference [file join $cases missing_column] hd
} -returnCodes error -result "histogram: [file join $cases missing_column models reference.tt_025C_1v80.csv] has no column kit_ps"

test reference-not-number "an own_ps of 'fast' fails with the file's name and line" -body {
    histogram::read_reference [file join $cases not_number] hd
} -returnCodes error -result "histogram: [file join $cases not_number models reference.tt_025C_1v80.csv] line 3 has own_ps 'fast', not a number"

test reference-zero-kit "a kit value of zero fails with the file's name and line" -body {
    histogram::read_reference [file join $cases zero_kit] hd
} -returnCodes error -result "histogram: [file join $cases zero_kit models reference.tt_025C_1v80.csv] line 3 has a kit value of zero, which gives no error in percent"

test reference-library "hd cells read as hdll fail with the file's name and line" -body {
    histogram::read_reference [file join $cases hd] hdll
} -returnCodes error -result "histogram: [file join $cases hd models reference.tt_025C_1v80.csv] line 2 has the cell 'sky130_fd_sc_hd__inv_1', which is not of library hdll"

puts "histogram: reading the ngspice comparison"
test report-read "the three timed items are read, leakage and capacitance left out, each against its highest ngspice result" -body {
    lmap point [dict get [histogram::read_report [file join $cases hd] hd] points] {
        list [histogram::short_cell hd [dict get $point cell]] [dict get $point table] [dict get $point name] \
            [format %.2f [dict get $point percent]] [dict get $point spread]
    }
} -result {{inv_1 cell_fall delay/A-Y/fall 1.00 0} {inv_1 rise_transition slew/A-Y/rise/between -2.00 0} {nand2_2 cell_rise delay/B-Y/rise 0.00 1}}

test report-missing "a signoff folder with no report.json fails with the file's name" -body {
    histogram::read_report [file join $work empty] hd
} -returnCodes error -result "histogram: [file join $work empty report.json] is missing, so no table can be compared with ngspice"

test report-not-json "a report.json cut short fails as not JSON, with the file's name" -body {
    histogram::read_report [file join $cases not_json] hd
} -returnCodes error -match glob -result "histogram: [file join $cases not_json report.json] is not JSON: *"

test report-no-timed-items "a report.json whose arcs items carry no table_ps fails with the file's name" -body {
    histogram::read_report [file join $cases no_arcs] hd
} -returnCodes error -result "histogram: [file join $cases no_arcs report.json] has no arcs item with table_ps"

test report-no-arcs "a report.json with no arcs check fails with the file's name" -body {
    set folder [file join $work no_check]
    file mkdir $folder
    set channel [open [file join $folder report.json] w]
    puts $channel {{"verdict": "PASS", "checks": {"liberty": {"items": []}}}}
    close $channel
    histogram::read_report $folder hd
} -returnCodes error -result "histogram: [file join $work no_check report.json] has no arcs check with items"

puts "histogram: signoff folders"
test folder-missing "a missing sign-off folder fails and names the signoff run that writes it" -body {
    histogram::folders [file join $work signoff] hd
} -returnCodes error -result "histogram: tests/work/histogram/signoff/lucidring_hd_full is missing; run signoff run signoff/lucidring_hd_full.toml first"

puts "histogram: report and plots"
test report-end-to-end "the made-up hd folder gives the report, with hand counts and medians, and two PNG plots" -body {
    set study [histogram::read_folder [file join $cases hd] hd]
    set path [histogram::report [file join $work histograms.md] [list $study] [file join $work plots] "lucidring histograms" "made-up run"]
    set lines [lines_of $path]
    set pngs [lsort [glob -directory [file join $work plots] *.png]]
    puts "  wrote $path and [llength $pngs] plots"
    list [lindex $lines [expr {[lsearch -exact $lines -->] + 1}]] \
        [expr {"| hd | tests/cases/histogram/hd | 1.6c | PASS | liberty/lucidring_sky130_fd_sc_hd__tt_025C_1v80.lib (0123456789ab) |" in $lines}] \
        [expr {"| all | all | 8 | +1.25 | -50.00 | inv_1 A-Y cell_fall at 0 1 |" in $lines}] \
        [expr {"| below -30 | 1 | 0 | 1 |" in $lines}] \
        [expr {"| -30 to -27.5 | 0 | 1 | 1 |" in $lines}] \
        [expr {"| 30 and above | 0 | 1 | 1 |" in $lines}] \
        [expr {"| all | all | 3 | +0.00 | -2.00 | inv_1 slew/A-Y/rise/between |" in $lines}] \
        [expr {"The lowest and the highest ngspice result differ in 1 of the 3 items." in $lines}] \
        [expr {"This report was made by `lucidring histograms` in run made-up run." in $lines}] \
        [lmap png $pngs {list [file tail $png] [expr {[file size $png] > 0}]}]
} -result {{# Histograms of table error} 1 1 1 1 1 1 1 1 {{histogram_hd_tt_025C_1v80_kit.png 1} {histogram_hd_tt_025C_1v80_ngspice.png 1}}}

test plot-failed "gnuplot that fails stops the report with the script's name" -setup {
    set saved $histogram::gnuplot
    set histogram::gnuplot false
} -body {
    histogram::plot [file join $work failed] hd tt_025C_1v80 kit [list [point inv_1 1]]
} -cleanup {
    set histogram::gnuplot $saved
} -returnCodes error -match glob -result "histogram: gnuplot failed on [file join $work failed histogram_hd_tt_025C_1v80_kit.gp]: *"

test plot-missing "gnuplot that writes no PNG stops the report with the plot's name" -setup {
    set saved $histogram::gnuplot
    set histogram::gnuplot true
} -body {
    histogram::plot [file join $work silent] hd tt_025C_1v80 kit [list [point inv_1 1]]
} -cleanup {
    set histogram::gnuplot $saved
} -returnCodes error -result "histogram: gnuplot wrote no plot [file join $work silent histogram_hd_tt_025C_1v80_kit.png]"

cleanupTests
