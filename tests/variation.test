# Variation model tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

# Keep this file's models apart from config/variation
set work [file join $here work variation]
file delete -force $work
file mkdir $work

# Write a made-up model into this file's folder and read it from there
proc made_up_model {name text} {
    set handle [open [file join $::work $name.tcl] w]
    puts $handle $text
    close $handle
    set ::variation::folder $::work
    try {
        return [variation::model $name]
    } finally {
        set ::variation::folder ""
    }
}

# Take the cards of the plain hdll nand2_2, whose cards carry two fingers each
set cards [dict get [kit::subckt hdll nand2_2 plain] devices]
set nmos [lindex [lmap card $cards {expr {[dict get $card type] eq "n" ? $card : [continue]}}] 0]
set pmos [lindex [lmap card $cards {expr {[dict get $card type] eq "p" ? $card : [continue]}}] 0]
set kit_sigmas [dict create \
    [kitsigma::key [dict get $nmos model] [dict get $nmos w] [dict get $nmos l]] 0.030 \
    [kitsigma::key [dict get $pmos model] [dict get $pmos w] [dict get $pmos l]] 0.015]

puts "variation: the three rules on cards of two fingers"
test card-fingers "the hdll nand2_2 cards carry two fingers" -body {
    list [dict get $nmos m] [dict get $pmos m]
} -result {2.0 2.0}

test uniform-card "the uniform rule divides both sigmas of a card of two fingers by root 2" -body {
    set sigmas [variation::sigmas [variation::model uniform] $nmos]
    set model [variation::model uniform]
    list [format %.6f [expr {[dict get $sigmas vth] * sqrt(2) / [dict get $model sigma_vth n]}]] \
        [format %.6f [expr {[dict get $sigmas l] * sqrt(2) / [dict get $model sigma_l]}]]
} -result {1.000000 1.000000}

test uniform-type "the uniform rule gives a pMOS the pMOS sigma" -body {
    format %.6f [expr {[dict get [variation::sigmas [variation::model uniform] $pmos] vth] * sqrt(2)}]
} -result [format %.6f [dict get [variation::model uniform] sigma_vth p]]

test kit-shaped-card "the kit-shaped rule gives k times the kit sigma of one finger over root 2" -body {
    set model [made_up_model scaled_test "set rule kit_shaped\nset k {n 1.5 p 0.5}\nset sigma_l 2e-9"]
    set n [variation::sigmas $model $nmos $kit_sigmas]
    set p [variation::sigmas $model $pmos $kit_sigmas]
    list [format %.6f [dict get $n vth]] [format %.6f [dict get $p vth]] [format %.4e [dict get $n l]]
} -result [list [format %.6f [expr {1.5 * 0.030 / sqrt(2)}]] [format %.6f [expr {0.5 * 0.015 / sqrt(2)}]] [format %.4e [expr {2e-9 / sqrt(2)}]]]

test kit-rule "the kit rule is the kit-shaped rule with k of 1 and no length sigma" -body {
    set sigmas [variation::sigmas [variation::model kit] $nmos $kit_sigmas]
    list [format %.6f [dict get $sigmas vth]] [dict get $sigmas l]
} -result [list [format %.6f [expr {0.030 / sqrt(2)}]] 0.0]

test kit-missing "a device with no probed kit sigma fails with its geometry" -body {
    variation::sigmas [variation::model kit] $nmos {}
} -returnCodes error -result {variation: the kit sigma probe gives no sigma for sky130_fd_pr__nfet_01v8 w=0.65 l=0.15}

puts "variation: models that can't be used"
test model-missing "a model that does not exist fails with its path" -body {
    variation::model nokit_model
} -returnCodes error -match glob -result {variation: no model */config/variation/nokit_model.tcl}

test model-rule "an unknown rule fails" -body {
    made_up_model rule_test "set rule area"
} -returnCodes error -match glob -result {variation: */work/variation/rule_test.tcl has the rule 'area'; use uniform, kit_shaped or kit}

test model-sigma "a uniform model without a pMOS sigma fails" -body {
    made_up_model sigma_test "set rule uniform\nset sigma_vth {n 0.03}\nset sigma_l 1e-9"
} -returnCodes error -match glob -result {variation: */sigma_test.tcl gives no positive sigma_vth of type p}

test model-negative "a negative length sigma fails" -body {
    made_up_model length_test "set rule uniform\nset sigma_vth {n 0.03 p 0.02}\nset sigma_l -1e-9"
} -returnCodes error -match glob -result {variation: */length_test.tcl gives a sigma_l of '-1e-9', not a length of zero or more}

test model-garbled "a garbled k fails" -body {
    made_up_model k_test "set rule kit_shaped\nset k {n 1.0 p x}\nset sigma_l 0"
} -returnCodes error -match glob -result {variation: */k_test.tcl gives no positive k of type p}

cleanupTests
