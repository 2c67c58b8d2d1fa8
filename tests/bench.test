# Single-device DC bench tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

# Keep this file's cache and run folders apart from the build
set work [file join $here work bench]
file delete -force $work
file mkdir $work
set ::cache::folder [file join $work cache]
set ::pool::folder [file join $work run]
set ::pool::quiet 1
set corner tt_025C_1v80
set settings [lucidring::config sensitivity bench]
set vdd [dict get $settings vdd]
set limit [dict get $settings limit]
set step [sensitivity::step vth]

puts "bench: the Vth step against gm times the step"
set devices {
    {key nfet model sky130_fd_pr__nfet_01v8 type n w 0.65 l 0.15 parameter vth shift 0.01}
    {key pfet model sky130_fd_pr__pfet_01v8_hvt type p w 1.0 l 0.15 parameter vth shift 0.01}
}
lset devices 0 [dict replace [lindex $devices 0] shift $step]
lset devices 1 [dict replace [lindex $devices 1] shift $step]
set bench [sensitivity::bench $corner $vdd $devices]

foreach device $devices {
    set key [dict get $device key]
    test dc-bench-$key "the $key current moves by gm times [format %g [expr {1e3 * $step}]] mV within $limit%, with the sense of its type" -body {
        set check [sensitivity::bench_check [dict get $device type] [dict get $bench $key] $step $limit]
        puts [format "  %s: current %.5e A, shift %+.5e A, gm times the step %+.5e A, %+.2f%%" $key \
            [dict get $bench $key id_nominal] [dict get $check measured] [dict get $check hand] [dict get $check error_percent]]
        if {![dict get $check passed]} {
            puts [format "bench: the %s current shift misses gm times the step by %+.2f%%" $key [dict get $check error_percent]]
        }
        dict get $check passed
    } -result 1
}

test own-value "the pMOS delvto is its own value plus the step, the own value read first" -body {
    set result [dict get $bench pfet]
    list [dict get $result own] [format %.6f [expr {[dict get $result applied] - [dict get $result own]}]]
} -result [list -0.014 [format %.6f $step]]

puts "bench: the xl step against a drawn length"
test xl-drawn "1 nm of xl equals a drawn length 1 nm longer at 0.16 um, to four digits" -body {
    set result [sensitivity::bench $corner $vdd {
        {key xl model sky130_fd_pr__nfet_01v8 type n w 0.65 l 0.16 parameter l shift 1e-9}
        {key drawn model sky130_fd_pr__nfet_01v8 type n w 0.65 l 0.161 parameter l shift 0}
    }]
    set xl [dict get $result xl id_shifted]
    set drawn [dict get $result drawn id_shifted]
    puts [format "  xl %.10e A, drawn %.10e A, nominal %.10e A" $xl $drawn [dict get $result xl id_nominal]]
    list [expr {abs($xl / $drawn - 1) < 5e-5}] [expr {abs([dict get $result xl id_nominal] / $drawn - 1) > 1e-3}]
} -result {1 1}

test xl-drawn-pfet-hvt "a pfet_01v8_hvt xl step equals a drawn length step to four digits once the kit's length-dependent delvto is held" -body {
    set devices {
        {key xl model sky130_fd_pr__pfet_01v8_hvt type p w 1.0 l 0.16 parameter l shift 1e-9}
        {key drawn model sky130_fd_pr__pfet_01v8_hvt type p w 1.0 l 0.161 parameter vth shift 0}
    }
    set first [sensitivity::bench $corner $vdd $devices]
    set own_xl [dict get [sensitivity::bench $corner $vdd {{key own model sky130_fd_pr__pfet_01v8_hvt type p w 1.0 l 0.16 parameter vth shift 0}}] own own]
    set held [expr {$own_xl - [dict get $first drawn own]}]
    lset devices 1 [dict replace [lindex $devices 1] shift $held]
    set second [sensitivity::bench $corner $vdd $devices]
    set xl [dict get $second xl id_shifted]
    set step [expr {$xl - [dict get $second xl id_nominal]}]
    set kit [expr {[dict get $first drawn id_shifted] - $xl}]
    puts [format "  delvto at 0.160 um %.6e V, at 0.161 um %.6e V; the kit's length-dependent delvto adds %.2f%% to the current step of 1 nm" \
        $own_xl [dict get $first drawn own] [expr {100.0 * $kit / $step}]]
    expr {abs($xl / [dict get $second drawn id_shifted] - 1) < 5e-5}
} -result 1

test xl-not-smooth "the nfet_01v8 current is not smooth in xl at the drawn length, which the listed dF/dL misses follow" -body {
    set result [sensitivity::bench $corner $vdd {
        {key zero model sky130_fd_pr__nfet_01v8 type n w 0.65 l 0.15 parameter l shift 0}
        {key half model sky130_fd_pr__nfet_01v8 type n w 0.65 l 0.15 parameter l shift -0.5e-9}
        {key one model sky130_fd_pr__nfet_01v8 type n w 0.65 l 0.15 parameter l shift -1e-9}
    }]
    set first [expr {[dict get $result half id_shifted] - [dict get $result zero id_shifted]}]
    set second [expr {[dict get $result one id_shifted] - [dict get $result half id_shifted]}]
    puts [format "  current change from 0 to -0.5 nm %.4e A, from -0.5 to -1 nm %.4e A, ratio %.3f" $first $second [expr {$second / $first}]]
    expr {$second / $first > 1.2}
} -result 1

puts "bench: the stress keys of the kit CDL on the inv_1 devices"
set stress_settings [lucidring::config sensitivity stress_bench]
set stress_limit [dict get $stress_settings limit]
set schematic [kit::read_netlist_file [kit::path hd cdl] cdl [kit::cell_name hd inv_1]]
set stress_devices {}
foreach device [dict get $schematic devices] {
    set type [dict get $device type]
    foreach {view keys} [list plain {} stress [dict get $device stress]] {
        lappend stress_devices [dict create key ${type}_$view model [dict get $device model] type $type \
            w [dict get $device w] l [dict get $device l] keys $keys parameter vth shift 0]
    }
}

test stress-cdl "the hd CDL gives inv_1 one nfet_01v8 and one pfet_01v8_hvt, each with sa, sb and sd" -body {
    lmap device [dict get $schematic devices] {
        list [dict get $device model] [dict get $device w] [dict get $device l] [dict keys [dict get $device stress]]
    }
} -result {{sky130_fd_pr__nfet_01v8 0.65 0.15 {sa sb sd}} {sky130_fd_pr__pfet_01v8_hvt 1.0 0.15 {sa sb sd}}}

test stress-deck "the bench writes the stress keys on the stressed devices alone" -body {
    set lines [split [sensitivity::bench_netlist $vdd $stress_devices] \n]
    lmap line $lines {expr {[string match xdut_* $line] ? [lrange $line 5 end] : [continue]}}
} -result {{sky130_fd_pr__nfet_01v8 w=0.65 l=0.15} {sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28} {sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15} {sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 sa=0.265 sb=0.265 sd=0.28}}

set stress_bench [sensitivity::bench $corner $vdd $stress_devices]
foreach device [dict get $schematic devices] {
    set type [dict get $device type]
    set model [dict get $device model]
    set expected [dict get $stress_settings shifts $model]
    test stress-shift-$type "the stress keys move the $model current by $expected% within $stress_limit% of that shift" -body {
        set result [dict create id_plain [dict get $stress_bench ${type}_plain id_nominal] \
            id_stress [dict get $stress_bench ${type}_stress id_nominal]]
        set check [sensitivity::stress_check $result $expected $stress_limit]
        puts [format "  %s w %g l %g: %.5e A without the stress keys, %.5e A with them, shift %+.2f%% against %+.1f%% (%+.1f%% of it)" \
            $model [dict get $device w] [dict get $device l] [dict get $result id_plain] [dict get $result id_stress] \
            [dict get $check measured_percent] $expected [dict get $check error_percent]]
        dict get $check passed
    } -result 1
}

puts "bench: the stress comparison on made-up currents"
foreach {name expected measured passed} {
    inside-above-p 15.7 20.38 1
    past-above-p 15.7 20.44 0
    inside-below-p 15.7 11.02 1
    past-below-p 15.7 10.96 0
    inside-above-n -5.9 -7.66 1
    past-above-n -5.9 -7.68 0
    inside-below-n -5.9 -4.14 1
    past-below-n -5.9 -4.12 0
    half-p 15.7 7.85 0
    double-p 15.7 31.4 0
    swapped-p 15.7 -15.7 0
    half-n -5.9 -2.95 0
    double-n -5.9 -11.8 0
    swapped-n -5.9 5.9 0
} {
    test stress-check-$name "a shift of $measured% against $expected%, limit 30% of its magnitude" -body {
        set result [dict create id_plain 1e-4 id_stress [expr {1e-4 * (1 + $measured / 100.0)}]]
        dict get [sensitivity::stress_check $result $expected 30.0] passed
    } -result $passed
}

test stress-check-missing "a result without the stressed current fails" -body {
    sensitivity::stress_check {id_plain 1e-4} 15.7 30.0
} -returnCodes error -result {sensitivity: the stress bench result gives no id_stress}

test stress-check-garbled "a garbled current fails" -body {
    sensitivity::stress_check {id_plain 1e-4 id_stress nan} 15.7 30.0
} -returnCodes error -result {sensitivity: 'nan' is not a number}

test stress-check-garbled-expected "a garbled expected shift fails" -body {
    sensitivity::stress_check {id_plain 1e-4 id_stress 1.1e-4} fifteen 30.0
} -returnCodes error -result {sensitivity: 'fifteen' is not a number}

test stress-check-zero "an expected shift of zero fails" -body {
    sensitivity::stress_check {id_plain 1e-4 id_stress 1.1e-4} 0 30.0
} -returnCodes error -result {sensitivity: an expected shift of zero has no magnitude to compare with}

test stress-deck-garbled "a garbled stress key value fails" -body {
    sensitivity::bench_netlist 1.8 {{key bad model sky130_fd_pr__nfet_01v8 type n w 0.65 l 0.15 keys {sa 0.2x6}}}
} -returnCodes error -result {sensitivity: '0.2x6' is not a number}

puts "bench: the comparison on made-up currents"
foreach {name type measured passed} {
    inside n -1.29e-6 1
    past n -1.31e-6 0
    inside-p p 1.29e-6 1
    past-p p 1.31e-6 0
    half n -0.5e-6 0
    double n -2.0e-6 0
    swapped n 1.0e-6 0
} {
    test bench-check-$name "a $type current shift of $measured A against gm times the step of 1e-6 A, limit 30%" -body {
        set result [dict create id_nominal 1e-4 id_shifted [expr {1e-4 + $measured}] gm 1e-4]
        dict get [sensitivity::bench_check $type $result 0.01 30.0] passed
    } -result $passed
}

test bench-check-missing "a result without gm fails" -body {
    sensitivity::bench_check n {id_nominal 1e-4 id_shifted 0.99e-4} 0.01 30.0
} -returnCodes error -result {sensitivity: the bench result gives no gm}

test bench-check-garbled "a garbled current fails" -body {
    sensitivity::bench_check n {id_nominal 1e-4 id_shifted nan gm 1e-4} 0.01 30.0
} -returnCodes error -result {sensitivity: 'nan' is not a number}

test bench-check-type "an unknown device type fails" -body {
    sensitivity::bench_check q {id_nominal 1e-4 id_shifted 0.99e-4 gm 1e-4} 0.01 30.0
} -returnCodes error -result {sensitivity: a device type is n or p, not 'q'}

cleanupTests
