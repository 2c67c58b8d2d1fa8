# Eq. (6) tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

puts "eq6: the hand check on two devices whose sensitivities have opposite signs"

# Two devices of one stage: an nMOS that slows the ring as its Vth rises and a pMOS that speeds it
set devices {
    {key n type n s_vth -2.7e8 sigma_vth 0.032 s_l -1.1e15 sigma_l 1e-9}
    {key p type p s_vth 3.5e8 sigma_vth 0.020 s_l -1.6e15 sigma_l 1e-9}
}

# Worked by hand: (2.7e8 x 0.032)^2 + (3.5e8 x 0.020)^2 + (1.1e15 x 1e-9)^2 + (1.6e15 x 1e-9)^2
set hand [expr {8.64e6 ** 2 + 7.0e6 ** 2 + 1.1e6 ** 2 + 1.6e6 ** 2}]

test hand-check "Eq. (6) of the two devices equals the hand sum of squares, 1.274196e14 Hz^2, to 1e-6%" -body {
    set predicted [eq6::variance $devices]
    set check [eq6::compare $predicted $hand 1e-6]
    puts [format "  Eq. (6) %.7e Hz^2, by hand %.7e Hz^2" $predicted $hand]
    if {![dict get $check passed]} {
        puts "eq6: hand check fails: [dict get $check message]"
    }
    list [format %.7e $hand] [dict get $check passed]
} -result {1.2741960e+14 1}

test hand-check-stages "a device that stands for seven equal stages counts seven times" -body {
    set seven [lmap device $devices {dict replace $device stands_for 7}]
    format %.6f [expr {[eq6::variance $seven] / $hand}]
} -result 7.000000

test shares "the shares of VthN, VthP and L add to one and follow the hand terms" -body {
    set shares [eq6::shares $devices]
    list [format %.6f [dict get $shares vth_n]] [format %.6f [dict get $shares vth_p]] [format %.6f [dict get $shares l]]
} -result [list [format %.6f [expr {8.64e6 ** 2 / $hand}]] [format %.6f [expr {7.0e6 ** 2 / $hand}]] \
    [format %.6f [expr {(1.1e6 ** 2 + 1.6e6 ** 2) / $hand}]]]

test variance-missing "a device without a sigma fails and names the device" -body {
    eq6::variance {{key stage1.X0 type n s_vth 1e8 sigma_vth 0.03 s_l 1e14}}
} -returnCodes error -result {eq6: device stage1.X0 gives no sigma_l}

puts "eq6: the comparison with a reference variance"
foreach {name predicted passed} {
    inside-high 1.3224 1
    past-high 1.3226 0
    inside-low 0.7226 1
    past-low 0.7224 0
} {
    test compare-$name "a predicted variance of $predicted against 1.0 is [format %+.3f [expr {100 * (sqrt($predicted) - 1)}]]% in sigma, limit 15%" -body {
        dict get [eq6::compare $predicted 1.0 15.0] passed
    } -result $passed
}

test compare-negative "a negative predicted variance is a failed comparison with its own message" -body {
    eq6::compare -136480.0 1.274196e14 15.0
} -result {passed 0 message {Eq. (6) gives a negative variance (-136480 Hz^2)}}

test compare-garbled "a non-numeric predicted variance is a failed comparison with its own message" -body {
    eq6::compare nan 1.0 15.0
} -result {passed 0 message {Eq. (6) gives a non-numeric variance 'nan'}}

test compare-reference "a reference variance of zero fails" -body {
    eq6::compare 1.0 0 15.0
} -returnCodes error -result {eq6: the reference variance 0 must be positive}

puts "eq6: the stages that a perturbed device stands for"
test stands-for-std "stage 1 of INV-STD stands for its seven stages" -body {
    eq6::stands_for inv_std
} -result 7.0

test stands-for-inhomogeneous "every device of NPASS-I is perturbed, so each stands for itself" -body {
    eq6::stands_for npass_i
} -result 1

test stands-for-unequal "a subset of the stages of an inhomogeneous ring fails" -body {
    set saved [lucidring::config sensitivity perturbed]
    dict set ::lucidring::config sensitivity perturbed npass_i {1}
    set code [catch {eq6::stands_for npass_i} message]
    dict set ::lucidring::config sensitivity perturbed $saved
    list $code $message
} -result {1 {eq6: the npass_i ring has unequal stages, so its unperturbed stages have no sensitivities}}

cleanupTests
