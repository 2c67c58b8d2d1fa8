# Ring range tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

# Keep this file's cache and run folders apart from the build
set work [file join $here work range]
file delete -force $work
file mkdir $work
set ::cache::folder [file join $work cache]
set ::pool::folder [file join $work run]
set ::pool::quiet 1
set corner tt_025C_1v80

puts "range: study supplies and the allowed sweep"
test study-supplies "the study runs 1.95 V down to 0.80 V in 0.05 V steps" -body {
    set supplies [range::supplies]
    list [llength $supplies] [lindex $supplies 0] [lindex $supplies end]
} -result {24 1.950 0.800}

foreach library {hd hdll} {
    foreach type {inv_std npass_i ppass_i} {
        test allowed-below-$library-$type "a supply 10 mV below the $library $type allowed sweep is refused" -body {
            lassign [ring::allowed $library $type] low high
            ring::check_supply $library $type [expr {$low - 0.01}]
        } -returnCodes error -match glob -result "ring: * V is outside the allowed sweep of the $library $type ring, *"

        test allowed-low-$library-$type "the lowest supply of the $library $type allowed sweep is accepted" -body {
            lassign [ring::allowed $library $type] low high
            ring::check_supply $library $type $low
        } -result [lindex [ring::allowed $library $type] 0]
    }
}

test allowed-above "a supply 10 mV above the allowed sweep is refused" -body {
    lassign [ring::allowed hd npass_i] low high
    ring::check_supply hd npass_i [expr {$high + 0.01}]
} -returnCodes error -match glob -result {ring: * V is outside the allowed sweep of the hd npass_i ring, *}

test allowed-missing "a ring type with no allowed sweep fails" -body {
    ring::allowed hd nokit_ring
} -returnCodes error -result {ring: config/sweep.tcl gives no allowed sweep for the hd nokit_ring ring}

test allowed-garbled "an allowed sweep whose lowest supply is above its highest fails" -body {
    set saved [lucidring::config sweep allowed]
    dict set ::lucidring::config sweep allowed npass_i hd {1.8 0.9}
    set code [catch {ring::allowed hd npass_i} message]
    dict set ::lucidring::config sweep allowed $saved
    list $code $message
} -result {1 {ring: config/sweep.tcl gives the hd npass_i ring the allowed sweep '1.8 0.9', which is not a lowest and highest supply}}

# Build a made-up sweep from 1.95 V down to a last supply, its shifted ring stopping below a given supply
proc made_up_sweep {last shifted_last {gap {}}} {
    set points {}
    foreach vdd [range::supplies] {
        if {$vdd < $last - 1e-9} break
        if {$gap ne "" && abs($vdd - $gap) < 1e-9} continue
        set point [dict create vdd $vdd period 1e-9 share 0.6]
        if {$vdd >= $shifted_last - 1e-9} {
            dict set point shifted [dict create period 3e-9]
        } else {
            dict set point shifted [dict create stopped "no crossings"]
        }
        lappend points $point
    }
    return [dict create points $points]
}

puts "range: the range rule on made-up sweeps"
test lowest-floor "a ring that oscillates down to the study's floor is allowed from 0.90 V" -body {
    range::lowest [made_up_sweep 0.80 0.80] 1.8
} -result 0.900

test lowest-shifted "a shifted ring that stops below 1.20 V limits the range to 1.20 V" -body {
    range::lowest [made_up_sweep 0.80 1.20] 1.8
} -result 1.200

test lowest-margin "a ring that stops below 1.10 V is allowed from 1.20 V, 0.1 V above its last point" -body {
    range::lowest [made_up_sweep 1.10 0.80] 1.8
} -result 1.200

test lowest-gap "a ring that stops at 1.30 V alone is allowed from 1.45 V, whose margin reaches 1.35 V" -body {
    range::lowest [made_up_sweep 0.80 0.80 1.30] 1.8
} -result 1.450

test lowest-none "a shifted ring that stops at the top allows no supply" -body {
    range::lowest [made_up_sweep 0.80 1.85] 1.8
} -result {}

test slow-shifts "the shifts move an nMOS up and a pMOS down by four kit sigmas over the root of the fingers" -body {
    set sigmas [dict create]
    foreach device [ring::sensitive [ring::context hdll $corner [ring::stage_cells [ring::options {-ring inv_std}]]] 1] {
        dict set sigmas [kitsigma::key [dict get $device model] [dict get $device w] [dict get $device l]] 0.03
    }
    set shifts [range::slow_shifts hdll $corner inv_std $sigmas 4.0]
    lmap {path shift} $shifts {format %s:%.4f [lindex [split $path .] end] $shift}
} -result {msky130_fd_pr__nfet_01v8:0.1200 msky130_fd_pr__pfet_01v8_hvt:-0.1200}

test slow-shifts-missing "a device with no probed sigma fails with its key" -body {
    range::slow_shifts hd $corner npass_i {} 4.0
} -returnCodes error -match glob -result {variation: the kit sigma probe gives no sigma for *}

puts "range: nominal sweeps for a build that needs the periods alone"
proc made_up_sigmas {library type} {
    set sigmas [dict create]
    foreach device [ring::sensitive [ring::context $library $::corner [ring::stage_cells [ring::options [list -ring $type]]]] 1] {
        dict set sigmas [kitsigma::key [dict get $device model] [dict get $device w] [dict get $device l]] 0.03
    }
    return $sigmas
}
test nominal-same-periods "a nominal sweep to 1.80 V gives the whole study's periods at every supply, with the study's own supplies, and runs no shifted ring" -body {
    set sigmas [made_up_sigmas hd inv_std]
    set key [list hd inv_std $corner]
    set whole [dict get [range::study [list $corner] hd inv_std $sigmas -floor 1.80] $key points]
    set nominal [dict get [range::study [list $corner] hd inv_std $sigmas -shifts 0 -floor 1.80] $key points]
    foreach point $whole other $nominal {
        puts [format "  %.2f V: whole study %.7e s, nominal sweep %.7e s" [dict get $point vdd] [dict get $point period] [dict get $other period]]
    }
    list [lmap point $whole {dict get $point vdd}] [lmap point $nominal {dict get $point vdd}] \
        [expr {[lmap point $whole {dict get $point period}] eq [lmap point $nominal {dict get $point period}]}] \
        [llength [lmap point $whole {expr {[dict exists $point shifted] ? 1 : [continue]}}]] \
        [llength [lmap point $nominal {expr {[dict exists $point shifted] ? 1 : [continue]}}]]
} -result {{1.950 1.900 1.850 1.800} {1.950 1.900 1.850 1.800} 1 1 0}
test nominal-floor-garbled "a garbled floor fails" -body {
    range::study [list $corner] hd inv_std {} -shifts 0 -floor 0.9x
} -returnCodes error -result {range: the floor of a sweep must be a supply in volts, not '0.9x'}
test nominal-floor-above "a floor above the study's highest supply fails" -body {
    range::study [list $corner] hd inv_std {} -shifts 0 -floor 1.96
} -returnCodes error -result {range: no supply of the study lies at or above the floor of 1.96 V}
test nominal-shifts-garbled "a shifts setting other than 0 or 1 fails" -body {
    range::study [list $corner] hd inv_std {} -shifts yes
} -returnCodes error -result {range: -shifts must be 0 or 1, not 'yes'}
test nominal-unknown-option "an unknown option fails" -body {
    range::study [list $corner] hd inv_std {} -lowest 0.9
} -returnCodes error -result {range: unknown option among -lowest}

puts "range: ranking of candidates"
test rank-orders "the candidate with the lower range wins whichever comes first" -body {
    set a {usable 1 lowest 0.9 second_lowest 1.2 share 0.6}
    set b {usable 1 lowest 1.0 second_lowest 1.1 share 0.7}
    list [range::compare_candidates $a $b] [range::compare_candidates $b $a]
} -result {-1 1}

test rank-usable "an unusable candidate ranks last however low its range" -body {
    set a {usable 0 lowest 0.9 second_lowest 0.9 share 0.4}
    set b {usable 1 lowest 1.2 second_lowest 1.4 share 0.5}
    list [range::compare_candidates $a $b] [range::compare_candidates $b $a]
} -result {1 -1}

test rank-share "equal ranges are ranked by the larger share" -body {
    set a {usable 1 lowest 0.9 second_lowest 1.2 share 0.55}
    set b {usable 1 lowest 0.9 second_lowest 1.2 share 0.65}
    range::compare_candidates $a $b
} -result 1

puts "range: a ring whose pass gate is held off"

# Add a ring whose slow stage has its pass gate tied off
proc add_off_ring {} {
    lucidring::config cells ring_cells
    dict set ::lucidring::config cells ring_cells inv_npass_off \
        {input A output Y ties {} own tests/cases/ring/inv_npass_off.spice sensitive {Xpass Xn}}
    dict set ::lucidring::config cells ring_types npass_off [concat inv_npass_off [lrepeat 6 inv_1]]
}
add_off_ring

test pass-gate-off "a ring with its pass gate tied off fails, naming the ring, instead of running on" -body {
    ring::period hd $corner 1.8 0.5e-9 -ring npass_off -step_fraction 50
} -returnCodes error -match glob -result {job hd/tt_025C_1v80/npass_off/ring/1.800V/step50 failed: the hd npass_off ring at 1.8 V (tt_025C_1v80) shows fewer than 17 crossings of VDD/2, so it does not oscillate*}

test pass-gate-off-stopped "the same ring is reported as stopped where the job allows it" -body {
    set job [range::job hd $corner npass_off 1.8 0.5e-9 -step_fraction 50]
    set outcome [range::outcome $job [dict get [pool::run [list $job]] [dict get $job name]]]
    string match "*does not oscillate*" [dict get $outcome stopped]
} -result 1

test pass-gate-off-cached "a cached stopped ring still fails a job that does not allow it" -body {
    ring::period hd $corner 1.8 0.5e-9 -ring npass_off -step_fraction 50 -share 1
} -returnCodes error -match glob -result {job hd/tt_025C_1v80/npass_off/ring/1.800V/step50 failed: the hd npass_off ring at 1.8 V (tt_025C_1v80) shows fewer than 17 crossings*}

puts "range: the range rule at the lowest allowed supply"

# Probe the kit sigma of the sensitive devices of every extraction ring
set subckts {}
foreach library {hd hdll} {
    foreach type {inv_std npass_i ppass_i} {
        set context [ring::context $library $corner [ring::stage_cells [ring::options [list -ring $type]]]]
        lappend subckts [dict get $context views [lindex [dict get $context cells] 0] subckt]
    }
}
set settings [kitsigma::settings]
set sigmas [dict map {key figure} [kitsigma::probe [kitsigma::geometries $subckts] \
    [dict get $settings seed] [dict get $settings samples]] {dict get $figure sigma}]

foreach library {hd hdll} {
    foreach type {inv_std npass_i ppass_i} {
        test range-rule-$library-$type "the $library $type ring oscillates at its lowest allowed supply, 0.1 V lower, and with its sensitive devices 4 sigma slow" -body {
            lassign [ring::allowed $library $type] low high

            # Sweep down from the top in 0.1 V steps, so that each window follows the period
            set supplies {}
            for {set millivolts [expr {round($high * 1000)}]} {$millivolts >= round(($low - 0.1) * 1000)} {incr millivolts -100} {
                lappend supplies [expr {$millivolts / 1000.0}]
            }
            set points [ring::sweep $library $corner $supplies 1e-9 -ring $type]
            set period [dict get [lindex $points end-1] period]
            set lower [lindex $points end]
            if {abs([dict get [lindex $points end-1] vdd] - $low) > 1e-6} {
                error "the sweep of $supplies does not reach $low V"
            }
            set shifts [range::slow_shifts $library $corner $type $sigmas 4.0]
            set shifted [ring::period $library $corner $low $period -ring $type -shifts $shifts]
            puts [format "range: %s %s at %.2f V, period %.4g ns; %.2f V, %.4g ns; shifted, %.4g ns" $library $type \
                $low [expr {$period * 1e9}] [expr {$low - 0.1}] [expr {[dict get $lower period] * 1e9}] \
                [expr {[dict get $shifted period] * 1e9}]]
            expr {[dict get $shifted period] > $period && [dict get $lower period] > $period}
        } -result 1
    }
}

puts "range: the slow stage's share against the stage alone"

# Drive the slow stage alone with a waveform, loaded by two inv_1 as in the ring
proc stage_alone_deck {library vdd waveform first} {
    set context [ring::context $library $::corner [ring::stage_cells [ring::options {-ring npass_i}]]]
    set views [dict get $context views]
    set slow [dict get $views inv_npass_i name]
    set inverter [dict get $views inv_1 name]
    set middle [expr {$vdd / 2.0}]
    set pairs [join [lmap {time value} $waveform {format "%.12g %.9g" $time $value}] " "]
    return [join [list "* npass_i slow stage alone, $library, $::corner, $vdd V" [dict get $context models] \
        [dict get $context subckt] "vdd vpwr 0 $vdd" "vin stage7 0 pwl($pairs)" \
        "xstage1 stage7 0 0 vpwr vpwr stage1 $slow" \
        "xstage2 stage1 0 0 vpwr vpwr stage2 $inverter" \
        "xstage3 stage2 0 0 vpwr vpwr stage3 $inverter" \
        ".control" "set num_threads=1" "set numdgt=10" "option method=gear reltol=1e-5" \
        "tran [lindex $waveform 2] [lindex $waveform end-1] 0 [lindex $waveform 2]" \
        "meas tran enter_1 when v(stage7)=$middle cross=$first" \
        "meas tran leave_1 when v(stage1)=$middle cross=1 td=\$&enter_1" \
        "meas tran enter_2 when v(stage7)=$middle cross=[expr {$first + 1}]" \
        "meas tran leave_2 when v(stage1)=$middle cross=1 td=\$&enter_2" \
        "let stage_delay = (leave_1 - enter_1) + (leave_2 - enter_2)" "print stage_delay" ".endc" ".end"] \n]
}

test share-alone "the npass_i slow stage's delay in the ring equals that of the stage alone on the ring's own input edge within 1%" -body {
    set vdd 1.2
    set job [ring::job hd $corner $vdd 8e-9 -ring npass_i -share 1]

    # Run the ring deck once, recording the slow stage's input beside its own stage delay
    set data [file join $work stage7.txt]
    set text [string map [list "\n.endc" "\nwrdata $data v(stage7)\n.endc"] [pool::deck_text $job]]
    set deck [file join $work ring_record.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set ring_delay [dict get [measure::parse [exec ngspice -b $deck 2>@1] {stage_delay}] stage_delay]
    set waveform {}
    set channel [open $data r]
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 2} {
            lappend waveform {*}$line
        }
    }
    close $channel

    # Simulate the stage alone and compare its two delays
    set deck [file join $work stage_alone.sp]
    set channel [open $deck w]
    puts $channel [stage_alone_deck hd $vdd $waveform [dict get $job values first]]
    close $channel
    set log [exec ngspice -b $deck 2>@1]
    if {![regexp {stage_delay\s*=\s*(\S+)} $log -> alone_delay]} {
        error "the stage-alone deck printed no stage_delay"
    }
    puts [format "range: slow stage delay in the ring %.4f ns, alone %.4f ns" [expr {$ring_delay * 1e9}] [expr {$alone_delay * 1e9}]]
    expr {abs($alone_delay - $ring_delay) <= 0.01 * $ring_delay}
} -result 1

cleanupTests
