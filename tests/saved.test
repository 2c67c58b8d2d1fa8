# Saved-state ring run tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

# Keep this file's cache and run folders apart from the build
set work [file join $here work saved]
file delete -force $work
file mkdir $work
set ::cache::folder [file join $work cache]
set ::pool::folder [file join $work run]
set ::pool::quiet 1
set corner tt_025C_1v80

# Expected periods at tt as the range study measured them, which set the step and the window
set estimates {
    hd {inv_std {0.90 15.06e-9 1.80 0.5283e-9} npass_i {0.90 225.9e-9 1.80 0.5984e-9} ppass_i {0.90 70.04e-9 1.80 1.109e-9}}
    hdll {inv_std {0.90 25.54e-9 1.80 0.6022e-9} npass_i {0.90 251.5e-9 1.80 0.6652e-9} ppass_i {0.90 80.26e-9 1.80 1.18e-9}}
}

puts "saved: the period check"
foreach {name long saved passed} {
    inside-longer 1.0e-9 1.0000999e-9 1
    past-longer 1.0e-9 1.0001001e-9 0
    inside-shorter 1.0e-9 0.9999001e-9 1
    past-shorter 1.0e-9 0.9998999e-9 0
} {
    test check-$name "a saved-state period [format %+.5f [expr {100.0 * ($saved - $long) / $long}]]% off the long window's against 0.01%" -body {
        dict get [ring::saved_check $long $saved] passed
    } -result $passed
}

test check-garbled "a garbled period fails" -body {
    ring::saved_check 1e-9 1.0e-9x
} -returnCodes error -result {ring: '1.0e-9x' is not a number}

test check-missing "a missing period fails" -body {
    ring::saved_check 1e-9 {}
} -returnCodes error -result {ring: '' is not a number}

puts "saved: state nodes and decks"
test nodes-npass "the state of the NPASS-I ring holds every stage output and the pass gate's output inside the slow stage" -body {
    ring::state_nodes [ring::context hd $corner [ring::stage_cells [ring::options {-ring npass_i}]]]
} -result {stage1 stage2 stage3 stage4 stage5 stage6 stage7 xstage1.m}

test nodes-inner "the inner nets of a cell are those of its devices and capacitors that are no port, in lower case" -body {
    ring::inner_nets [dict create name made_up ports {A VGND Y} \
        devices [list [dict create drain Y gate N1 source VGND bulk VGND]] \
        text ".subckt made_up A VGND Y\nX0 Y N1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nCw0 Q2 Y 1e-17\n.ends"]
} -result {n1 q2}

test nodes-element "an element other than a device or a capacitor fails, because its nets could be left out" -body {
    ring::inner_nets [dict create name made_up ports {A Y} devices {} text ".subckt made_up A Y\nR1 A N1 1k\n.ends"]
} -returnCodes error -result {ring: made_up has the element 'R1 A N1 1k', whose nets the saved state cannot name}

# Build a batched job of the hd INV-STD ring at 1.8 V with three runs
proc three_runs {} {
    global corner
    set path m.xstage1.x0.msky130_fd_pr__nfet_01v8
    set runs [lmap {label shift} {nominal 0 up 0.01 down -0.01} {
        dict create label $label set [list [ring::delvto_line $path own_n $shift]] restore [list [ring::delvto_line $path own_n 0]]
    }]
    return [ring::batch_job hd $corner 1.8 0.5e-9 $runs -ring inv_std -own [list own_n "@$path\[delvto\]"] -tag three]
}

# Make up the printed figures of a first run
proc first_run {period count} {
    set results [dict create window 6e-9 own_n 0 reached_r1 6e-9 period_r1 $period swing_r1 1.8]
    for {set index 1} {$index <= $count} {incr index} {
        dict set results state_$index [expr {$index % 2 ? 1.8 : 0.0}]
    }
    return $results
}

test nominal-deck "the first run's deck measures every state node at its last crossing" -body {
    set text [deck::fill ring_runs [dict get [ring::nominal_job [three_runs]] values]]
    list [regexp -all -line {^meas tran node_\d+ find v\(stage\d\) at=\$&last_r1$} $text] [regexp -all -line {^tran } $text] \
        [regexp -line {^\.ic v\(stage1\)=1.8 v\(stage2\)=0} $text]
} -result {7 1 1}

test saved-deck "the other runs start from the state, count crossings from a quarter period and measure crossings 4 to 8 in five periods" -body {
    set saved [ring::saved_job [three_runs] [first_run 5e-10 7]]
    set values [dict get $saved values]
    set text [deck::fill ring_runs $values]
    list [dict get $saved numbers] [dict get $values window] [dict get $values delay] \
        [regexp -all -line {^\.ic v\(stage\d\)=(1.8|0)$} $text] [regexp -all -line {^tran } $text] \
        [regexp -line {^meas tran span_r3 trig v\(stage7\) val=0.9 td=1.25e-10 cross=4 targ v\(stage7\) val=0.9 td=1.25e-10 cross=8$} $text] \
        [lrange [dict get $saved expect] end-1 end]
} -result {{2 3} 2.5e-09 1.25e-10 7 2 1 {reached_r2 reached_r3}}

test saved-no-state "a first run that gives no state of a node fails the other runs" -body {
    ring::saved_job [three_runs] [dict remove [first_run 5e-10 7] state_3]
} -returnCodes error -result {ring: the first run of the hd inv_std ring at 1.8 V (tt_025C_1v80) gives no state of node stage3}

test saved-garbled-period "a first run with a garbled period fails the other runs" -body {
    ring::saved_job [three_runs] [dict replace [first_run 5e-10 7] period_r1 5e-10x]
} -returnCodes error -result {ring: the first run of the hd inv_std ring at 1.8 V (tt_025C_1v80) gives no period for the runs from its state}

test saved-one-run "a batched job of one run has no other runs" -body {
    set job [ring::batch_job hd $corner 1.8 0.5e-9 [list [dict create label nominal set {} restore {}]] -ring inv_std -tag one]
    ring::saved_job $job [first_run 5e-10 7]
} -returnCodes error -result {ring: the hd inv_std ring at 1.8 V (tt_025C_1v80) has no run after the first to start from its state}

# Build a job of the nominal run and a run with stage 1's first sensitive device 10 mV up
proc shifted_job {library type vdd estimate tolerances tag} {
    global corner
    set context [ring::context $library $corner [ring::stage_cells [ring::options [list -ring $type]]]]
    set path [dict get [lindex [ring::sensitive $context 1] 0] path]
    set shifted [dict create label "stage 1 up" set [list [ring::delvto_line $path own_1 [sensitivity::step vth]]] \
        restore [list [ring::delvto_line $path own_1 0]]]
    return [ring::batch_job $library $corner $vdd $estimate [list [dict create label nominal set {} restore {}] $shifted] \
        -ring $type -own [list own_1 "@$path\[delvto\]"] -tag window-$tag -tolerances $tolerances]
}

# Run the shifted run of every ring, library and supply the long way and from the saved state,
# once for each kind of deck, and keep both periods
proc window_periods {kind} {
    global estimates window_results
    if {[info exists window_results($kind)]} {
        return $window_results($kind)
    }
    set tolerances [expr {$kind eq "sensitivity" ? [sensitivity::setting tolerances] : [dict get [ring::settings] tolerances]}]
    set jobs [dict create]
    dict for {library types} $estimates {
        dict for {type pairs} $types {
            foreach {vdd estimate} $pairs {
                dict set jobs [list $library $type $vdd] [shifted_job $library $type $vdd $estimate $tolerances $kind]
            }
        }
    }
    puts "  running [dict size $jobs] rings the long way and from the saved state"
    set long [pool::run [dict values $jobs]]
    set saved [ring::run_batches [dict values $jobs]]
    set periods [dict create]
    dict for {key job} $jobs {
        set name [dict get $job name]
        dict set periods $key [list [dict get [lindex [ring::batch_results $job [dict get $long $name]] 1] period] \
            [dict get [lindex [ring::batch_results $job [dict get $saved $name]] 1] period]]
    }
    set window_results($kind) $periods
    return $periods
}

puts "saved: periods from the saved state against the long window"
foreach {kind tolerances} {sensitivity "reltol 1e-7 vntol 1e-9" montecarlo "reltol 1e-5"} {
    foreach library {hd hdll} {
        foreach type {inv_std npass_i ppass_i} {
            foreach vdd {0.90 1.80} {
                test window-$kind-$library-$type-$vdd "the $library [sensitivity::ring_title $type] ring at $vdd V with stage 1's first sensitive device 10 mV up, at the $kind decks' $tolerances: the saved-state period lies within 0.01% of the long window's" -body {
                    lassign [dict get [window_periods $kind] [list $library $type $vdd]] long saved
                    set check [ring::saved_check $long $saved]
                    puts [format "  long %.7e s, saved state %.7e s, %+.5f%%" $long $saved [dict get $check change_percent]]
                    dict get $check passed
                } -result 1
            }
        }
    }
}

puts "saved: sensitivities from the saved state against the long window"
foreach library {hd hdll} {
    test sensitivity-window-$library "dF/dVth of the $library NPASS-I pass gate and of the stage 4 nMOS at 0.90 V from the saved state lie within 1% of the long window's" -body {
        set bins [sensitivity::bins $library $corner {inv_npass_i inv_1}]

        # Take the expected period from a ring deck of its own, as the study takes it from the range study
        set estimate [dict get [ring::period $library $corner 0.90 [lindex [dict get $estimates $library npass_i] 1] -ring npass_i] period]
        set job [sensitivity::job $library $corner npass_i 0.90 $estimate {1 4} $bins -parameters vth -devices {stage1.Xpass stage4.X0}]
        set long [dict get [sensitivity::result $job [dict get [pool::run [list $job]] [dict get $job name]]] devices]
        set saved [dict get [sensitivity::result $job [dict get [ring::run_batches [list $job]] [dict get $job name]]] devices]
        set missed {}
        foreach reference $long device $saved {
            set agreement [sensitivity::agreement [dict get $reference s_vth] [dict get $device s_vth] [sensitivity::limit window]]
            puts [format "  %s: long %.5e Hz/V, saved state %.5e Hz/V, %+.3f%%" [dict get $device key] \
                [dict get $reference s_vth] [dict get $device s_vth] [dict get $agreement change_percent]]
            if {![dict get $agreement passed]} {
                lappend missed [dict get $device key]
            }
        }
        set missed
    } -result {}
}

cleanupTests
