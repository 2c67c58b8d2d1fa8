# buf_8 ring tests

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set auto_path [linsert $auto_path 0 [file join [file dirname $here] tcl]]
package require lucidring

# Keep this file's cache, run and report folders apart from the build, on one worker
set work [file join $here work buf8]
file delete -force $work
file mkdir $work
set ::cache::folder [file join $work cache]
set ::pool::folder [file join $work run]
set ::pool::size 1
set ::sta::folder [file join $work sta]
set corner tt_025C_1v80

# Write made-up libraries of both libraries at the written and the check corner from the
# linear tables of mixed.lib, which carry the hd names
proc made_up_libraries {folder} {
    set channel [open [file join $::here cases sta mixed.lib] r]
    set text [read $channel]
    close $channel
    file mkdir $folder
    foreach library {hd hdll} {
        foreach library_corner [list $::corner [lindex [lucidring::config corners check_corners] 0]] {
            set path [file join $folder [study::library_name $library $library_corner].lib]
            set channel [open $path w]
            puts -nonewline $channel [string map [list sky130_fd_sc_hd__ [kit::cell_name $library ""]] $text]
            close $channel
        }
    }
}

# Stand in for the sweeps with made-up points 5% above the Eq. (1) estimate, so that the study
# runs without ngspice, and record the options that it passes
proc made_up_sweeps {corner plan args} {
    lappend ::sweep_options $args
    set points [dict create]
    dict for {library entry} $plan {
        set index 0
        dict set points $library [lmap vdd [dict get $entry supplies] {
            set period [expr {1.05 * [dict get $entry estimate]}]
            dict create vdd $vdd period $period frequency [expr {1.0 / $period}] window [expr {12 * $period}] \
                share [expr {0.30 + 0.01 * [incr index]}]
        }]
    }
    return $points
}

puts "buf8: the study of the buf_8 ring on made-up libraries"
test study-options {the study times the closing inv_1 of the buf_8 ring as stage 1 and no stage of the xor2_1 ring} -body {
    list [study::ring_options buf_8] [study::ring_options xor2_1] [study::ring_options inv_1]
} -result {{-cell buf_8 -share 1} {-cell xor2_1} {-cell inv_1}}

test study-buf8 {study::rings takes Eq. (1) of the buf_8 chain in both libraries at both supplies, sweeps with the closing stage timed and reports its share at every supply} -setup {
    set folder [file join $work liberty]
    made_up_libraries $folder
    set ::sweep_options {}
    rename ring::sweeps ring::simulated_sweeps
    rename made_up_sweeps ring::sweeps
    set saved_reports $lucidring::reports
    set lucidring::reports [file join $work reports]
} -body {
    study::rings "lucidring rings" "test run" [study::every_library {buf_8}] $folder $folder
    set channel [open [file join $work reports rings.md] r]
    set text [read $channel]
    close $channel
    set shares [regexp -all -line {^\| 1\.[0-8]0 \| 3[0-9]\.00 \| 3[0-9]\.00 \|$} $text]
    set rows [regexp -all -line {^\| buf_8 \| hdl?l? \| 1\.[28]0 \| [0-9.]+ \| [0-9.]+ \| -4\.76 \| yes \|$} $text]
    puts "buf8: sweeps called with [join $::sweep_options {; }], $shares share rows and $rows Eq. (1) rows in the report"
    list $::sweep_options $shares [regexp {\| 1\.80 \| 31\.00 \| 31\.00 \|} $text] [regexp {\| 1\.00 \| 39\.00 \| 39\.00 \|} $text] $rows
} -cleanup {
    rename ring::sweeps made_up_sweeps
    rename ring::simulated_sweeps ring::sweeps
    set lucidring::reports $saved_reports
} -result {{{-cell buf_8 -share 1}} 9 1 1 4}

# Drive the closing inv_1 alone with a waveform, loaded by two buf_8 as in the ring, and time
# it with the ring job's own measures
proc closing_alone_deck {library vdd waveform job} {
    set values [dict get $job values]
    set context [ring::context $library $::corner [ring::stage_cells [ring::options {-cell buf_8}]]]
    set inverter [dict get $context views inv_1]
    set buffer [dict get $context views buf_8]
    set pairs [join [lmap {time value} $waveform {format "%.12g %.9g" $time $value}] " "]
    return [join [list "* buf_8 ring closing inv_1 alone, $library, $::corner, $vdd V" [dict get $context models] \
        [dict get $context subckt] "vdd vpwr 0 $vdd" "vin stage8 0 pwl($pairs)" \
        "xstage1 [ring::connections $inverter stage8 stage1] [dict get $inverter name]" \
        "xstage2 [ring::connections $buffer stage1 stage2] [dict get $buffer name]" \
        "xstage3 [ring::connections $buffer stage2 stage3] [dict get $buffer name]" \
        ".control" "set num_threads=1" "set numdgt=10" "option method=gear [dict get $values tolerances]" \
        "tran [dict get $values step] [lindex $waveform end-1] 0 [dict get $values step]" \
        [dict get $values measures] ".endc" ".end"] \n]
}

puts "buf8: the closing inv_1's share against the stage alone, hd at 1.8 V"
test share-alone {the closing inv_1's delay in the hd buf_8 ring at 1.8 V equals that of the inv_1 alone on the ring's own input edge within 1%} -body {
    set vdd 1.8
    set job [ring::job hd $corner $vdd 1e-9 {*}[study::ring_options buf_8]]

    # Run the ring deck once, recording the inv_1's input beside its own stage delay
    set data [file join $work stage8.txt]
    set text [string map [list "\n.endc" "\nwrdata $data v(stage8)\n.endc"] [pool::deck_text $job]]
    set record [dict create name buf8/ring_record deck $text expect {period swing window stage_delay}]
    set figures [dict get [pool::run [list $record]] buf8/ring_record]
    set ring [ring::result $job $figures]
    set ring_delay [dict get $figures stage_delay]
    set waveform {}
    set channel [open $data r]
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 2} {
            lappend waveform {*}$line
        }
    }
    close $channel
    puts [format "buf8: hd buf_8 ring at 1.8 V, period %.4f ns, %d points of the inv_1 input recorded" \
        [expr {[dict get $ring period] * 1e9}] [expr {[llength $waveform] / 2}]]

    # Simulate the inv_1 alone and compare its two delays
    set alone [dict create name buf8/closing_alone deck [closing_alone_deck hd $vdd $waveform $job] expect {stage_delay}]
    set alone_delay [dict get [pool::run [list $alone]] buf8/closing_alone stage_delay]
    set period [dict get $ring period]
    puts [format "buf8: closing inv_1 in the ring %.4f ns, %.2f%% of the period; alone %.4f ns, %.2f%% of the period; %+.3f%% apart" \
        [expr {$ring_delay * 1e9}] [expr {100.0 * [dict get $ring share]}] [expr {$alone_delay * 1e9}] \
        [expr {100.0 * $alone_delay / $period}] [expr {100.0 * ($alone_delay - $ring_delay) / $ring_delay}]]
    expr {abs($alone_delay - $ring_delay) <= 0.01 * $ring_delay}
} -result 1

cleanupTests
