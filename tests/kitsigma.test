# Kit sigma tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

# Keep this file's cache and run folders apart from the build
set work [file join $here work kitsigma]
file delete -force $work
file mkdir $work
set ::cache::folder [file join $work cache]
set ::pool::folder [file join $work run]
set ::pool::quiet 1

# Probe one geometry and return its mean and sigma
proc probe_one {key seed samples} {
    set figure [dict get [kitsigma::probe [dict create $key {}] $seed $samples] $key]
    puts [format "probe: %s, seed %s: mean %.3f mV, sigma %.3f mV" [kitsigma::label $key] $seed \
        [expr {[dict get $figure mean] * 1e3}] [expr {[dict get $figure sigma] * 1e3}]]
    return $figure
}

# Configuration
test settings-file "config/seeds.tcl gives the base seed and the sample count" -body {
    set settings [kitsigma::settings]
    list [dict get $settings seed] [dict get $settings samples]
} -result {1 200}

test settings-no-key "a kit_sigma without samples fails naming config/seeds.tcl" -body {
    set saved $lucidring::config
    dict set lucidring::config seeds [dict create kit_sigma {seed 1}]
    try {
        kitsigma::settings
    } finally {
        set lucidring::config $saved
    }
} -returnCodes error -result {kitsigma: config/seeds.tcl gives no kit_sigma samples}

test settings-no-variable "a config/seeds.tcl without kit_sigma fails naming the file" -body {
    set saved $lucidring::config
    dict set lucidring::config seeds [dict create]
    try {
        kitsigma::settings
    } finally {
        set lucidring::config $saved
    }
} -returnCodes error -result {config: seeds.tcl has no variable kit_sigma}

# Model lines and deck
test models-mismatch "the probe's model lines switch mismatch on and keep the temperature" -body {
    set models [kitsigma::models]
    list [regexp {\mMC_MM_SWITCH=1\M} $models] [regexp {\mMC_MM_SWITCH=0\M} $models] [regexp -line {^\.temp 25$} $models]
} -result {1 0 1}

test job-deck "a probe deck holds one copy and one printed delvto per sample, under a fixed seed" -body {
    set job [kitsigma::job {sky130_fd_pr__pfet_01v8_hvt 1.0 0.15} 1 3]
    set text [pool::deck_text $job]
    list [regexp -all -line {^x[0-9]+ 0 0 supply supply sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 mult=1$} $text] \
        [regexp -all -line {^print delvto_[0-9]+$} $text] \
        [regexp -line {^\.option seed=[0-9]+$} $text] [dict get $job expect]
} -result {3 3 1 {delvto_1 delvto_2 delvto_3}}

# Geometries
test geometries-cells "the extracted hd inv_1 and hdll nand2_2 give three geometries, each finger of nand2_2 adding to one" -body {
    kitsigma::geometries [list [kit::subckt hd inv_1] [kit::subckt hdll nand2_2]]
} -result {{sky130_fd_pr__nfet_01v8 0.65 0.15} {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hdll__nand2_2} {sky130_fd_pr__pfet_01v8_hvt 1.0 0.15} sky130_fd_sc_hd__inv_1 {sky130_fd_pr__pfet_01v8_hvt 1.0 0.18} sky130_fd_sc_hdll__nand2_2}

# Build a made-up subckt from model, width and length triples
proc made_up {name triples} {
    set devices {}
    foreach {model w l} $triples {
        lappend devices [dict create model $model w $w l $l m 1.0 mult 1.0]
    }
    return [dict create name $name devices $devices]
}

test geometries-order "geometries sort by model, then by width and length as numbers" -body {
    dict keys [kitsigma::geometries [list [made_up first {
        sky130_fd_pr__pfet_01v8 10.0 0.15
        sky130_fd_pr__nfet_01v8 2.0 0.5
        sky130_fd_pr__nfet_01v8 10.0 0.15
        sky130_fd_pr__pfet_01v8 2.0 0.15
        sky130_fd_pr__nfet_01v8 2.0 0.15
    }]]]
} -result {{sky130_fd_pr__nfet_01v8 2.0 0.15} {sky130_fd_pr__nfet_01v8 2.0 0.5} {sky130_fd_pr__nfet_01v8 10.0 0.15} {sky130_fd_pr__pfet_01v8 2.0 0.15} {sky130_fd_pr__pfet_01v8 10.0 0.15}}

test geometries-rounded "widths within 0.1 nm of each other share one geometry, which keeps each cell once" -body {
    kitsigma::geometries [list \
        [made_up first {sky130_fd_pr__nfet_01v8 0.65 0.15 sky130_fd_pr__nfet_01v8 0.6500000001 0.15}] \
        [made_up second {sky130_fd_pr__nfet_01v8 0.65 0.15}]]
} -result {{sky130_fd_pr__nfet_01v8 0.65 0.15} {first second}}

# Seeds
test seed-geometries "two geometries under one base seed get different seeds" -body {
    expr {[kitsigma::seed 1 {sky130_fd_pr__nfet_01v8 0.65 0.15}] != [kitsigma::seed 1 {sky130_fd_pr__pfet_01v8_hvt 1.0 0.15}]}
} -result 1

test seed-range "every derived seed lies from 1 to 2^31-1" -body {
    set seeds {}
    foreach base {1 2 2147483646 2147483647} {
        foreach key {{sky130_fd_pr__nfet_01v8 0.65 0.15} {sky130_fd_pr__pfet_01v8_hvt 1.0 0.15}} {
            lappend seeds [kitsigma::seed $base $key]
        }
    }
    tcl::mathop::* {*}[lmap seed $seeds {expr {$seed >= 1 && $seed <= 2147483647}}]
} -result 1

test seed-bad "a base seed of 0, which ngspice would skip, fails" -body {
    kitsigma::job {sky130_fd_pr__nfet_01v8 0.65 0.15} 0 200
} -returnCodes error -result {kitsigma: the seed of sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 must be an integer from 1 to 2147483647, not '0'}

# Statistics
test statistics-sample "the sigma is the sample deviation about the sample mean" -body {
    set job [dict create geometry {sky130_fd_pr__nfet_01v8 0.65 0.15} expect {delvto_1 delvto_2 delvto_3 delvto_4}]
    set figure [kitsigma::statistics $job {delvto_1 -0.004 delvto_2 -0.003 delvto_3 -0.002 delvto_4 -0.001}]
    list [format %.6f [dict get $figure mean]] [format %.6f [dict get $figure sigma]] [dict get $figure samples]
} -result {-0.002500 0.001291 4}

# Sigma against the kit's own expressions
test sigma-nfet "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15: the probe's sigma is the kit's 32.19 mV within 15%" -body {
    # Take the mismatch term of swx_vth times the three geometry factors of delvto
    set w 0.65
    set l 0.15
    set hand [expr {3.356e-3 / sqrt($l * $w) * (0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) \
        * (0.001 * 56 / ($w * $l) + 0.999)}]
    set sigma [dict get [probe_one [list sky130_fd_pr__nfet_01v8 $w $l] 1 200] sigma]
    puts [format "sigma: nfet_01v8 hand %.3f mV, probe %.3f mV, %+.1f%%" [expr {$hand * 1e3}] [expr {$sigma * 1e3}] \
        [expr {100.0 * ($sigma / $hand - 1.0)}]]
    list [format %.2f [expr {$hand * 1e3}]] [expr {abs($sigma / $hand - 1.0) <= 0.15}]
} -result {32.19 1}

test sigma-pfet-hvt "sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15: the probe's sigma is the kit's 14.20 mV within 15%, about a -14.00 mV mean" -body {
    # The mismatch term is added after the geometry factors of delvto, and the nominal shift is -0.0025/l + 4e-4/(l*w)
    set w 1.0
    set l 0.15
    set hand [expr {5.5e-3 / sqrt($l * $w)}]
    set nominal [expr {-0.0025 / $l + 4e-4 / ($l * $w)}]
    set figure [probe_one [list sky130_fd_pr__pfet_01v8_hvt $w $l] 1 200]
    set sigma [dict get $figure sigma]
    set mean [dict get $figure mean]
    puts [format "sigma: pfet_01v8_hvt hand %.3f mV, probe %.3f mV, %+.1f%%; mean hand %.3f mV, probe %.3f mV" \
        [expr {$hand * 1e3}] [expr {$sigma * 1e3}] [expr {100.0 * ($sigma / $hand - 1.0)}] \
        [expr {$nominal * 1e3}] [expr {$mean * 1e3}]]

    # Hold the mean to three standard errors of a 200-sample mean
    list [format %.2f [expr {$hand * 1e3}]] [expr {abs($sigma / $hand - 1.0) <= 0.15}] \
        [format %.2f [expr {$nominal * 1e3}]] [expr {abs($mean - $nominal) <= 3.0 * $hand / sqrt(200)}]
} -result {14.20 1 -14.00 1}

# Reruns
test seed-rerun "a rerun with the same seed in a fresh cache gives the identical sigma, another seed a different one" -body {
    set key {sky130_fd_pr__nfet_01v8 0.65 0.15}
    set first [dict get [probe_one $key 1 200] sigma]
    set saved $::cache::folder
    set ::cache::folder [file join $work rerun]
    try {
        set again [dict get [probe_one $key 1 200] sigma]
        set other [dict get [probe_one $key 2 200] sigma]
    } finally {
        set ::cache::folder $saved
    }
    list [expr {$again == $first}] [expr {$other != $first}]
} -result {1 1}

# Failures
test probe-missing-value "a probe deck that prints no delvto_7 fails its job" -body {
    set job [kitsigma::job {sky130_fd_pr__nfet_01v8 0.65 0.15} 1 10]
    dict set job deck [string map [list "print delvto_7\n" ""] [pool::deck_text $job]]
    pool::run [list $job]
} -returnCodes error -match glob -result {job kit sigma sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 failed: measure: missing delvto_7*}

test statistics-missing-value "results without delvto_2 fail naming the device" -body {
    set job [dict create geometry {sky130_fd_pr__nfet_01v8 0.65 0.15} expect {delvto_1 delvto_2 delvto_3}]
    kitsigma::statistics $job {delvto_1 0.01 delvto_3 0.02}
} -returnCodes error -result {kitsigma: the probe of sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 printed no delvto_2}

test job-one-sample "a probe of one sample fails naming the device" -body {
    kitsigma::job {sky130_fd_pr__nfet_01v8 0.65 0.15} 1 1
} -returnCodes error -result {kitsigma: a sigma of sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 needs at least 2 samples, not '1'}

test statistics-one-sample "results of one sample fail naming the device" -body {
    set job [dict create geometry {sky130_fd_pr__nfet_01v8 0.65 0.15} expect {delvto_1}]
    kitsigma::statistics $job {delvto_1 0.01}
} -returnCodes error -result {kitsigma: a sigma of sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 needs at least 2 samples, not 1}

test job-unknown-model "a model that the kit does not have fails naming the device" -body {
    kitsigma::job {sky130_fd_pr__nfet_01v8_fast 0.65 0.15} 1 200
} -returnCodes error -result {kitsigma: sky130_fd_pr__nfet_01v8_fast w=0.65 l=0.15 has an unknown model; the kit has no such device that draws mismatch}

# Report
test report-table "the report has the method, one row per geometry and the closing line" -body {
    set path [file join $work kit_sigma.md]
    set geometries [dict create {sky130_fd_pr__nfet_01v8 0.65 0.15} {first second} {sky130_fd_pr__pfet_01v8_hvt 1.0 0.15} first]
    set figures [dict create {sky130_fd_pr__nfet_01v8 0.65 0.15} {mean 0.001 sigma 0.0321 samples 200} \
        {sky130_fd_pr__pfet_01v8_hvt 1.0 0.15} {mean -0.014 sigma 0.0142 samples 200}]
    kitsigma::report $path $geometries $figures {seed 1 samples 200} "kitsigma test" "test run"
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set lines [lrange $lines [expr {[lsearch -exact $lines -->] + 1}] end]
    list [lindex $lines 0] [string match "*200 copies*" [lindex $lines 2]] [lrange $lines 4 end] \
        [llength [glob -nocomplain $path.*]]
} -result {{# Kit sigma of delvto} 1 {{| Model | W (um) | L (um) | Cells | Mean delvto (mV) | Sigma delvto (mV) |} |---|---|---|---|---|---| {| sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | first, second | 1.00 | 32.10 |} {| sky130_fd_pr__pfet_01v8_hvt | 1.0 | 0.15 | first | -14.00 | 14.20 |} {} {This report was made by `kitsigma test` in run test run.}} 0}

cleanupTests
