# Configuration reader

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

# Keep this file's configuration copies apart from the project's
set work [file join $here work config]
file delete -force $work
file mkdir [file join $work config]

# Write a copy of a configuration file with one change, under a project root of its own
proc broken_config {name from to} {
    set handle [open [lucidring::path config $name.tcl] r]
    set text [read $handle]
    close $handle
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "broken_config: '$from' is not in config/$name.tcl"
    }
    set handle [open [file join $::work config $name.tcl] w]
    puts -nonewline $handle $changed
    close $handle
}

# Read a configuration file under the work root, as every command reads it
proc read_broken {name} {
    set saved $::lucidring::root
    set ::lucidring::root $::work
    set ::lucidring::config [dict create]
    try {
        lucidring::read_config $name
    } finally {
        set ::lucidring::root $saved
        set ::lucidring::config [dict create]
    }
}

test config-project "every configuration file of the project reads" -body {
    foreach name {cells comparisons corners libraries montecarlo seeds sensitivity sizing sweep} {
        lucidring::read_config $name
        puts "config: $name.tcl read"
    }
    set done 1
} -result 1

test config-brace "corners.tcl with a closing brace removed names the file and its line" -body {
    broken_config corners "vdd 1.20 header tt_025C_1v80 arcs ring\}" "vdd 1.20 header tt_025C_1v80 arcs ring"
    read_broken corners
} -returnCodes error -match glob -result "config: */work/config/config/corners.tcl line 3: missing close-brace"

test config-command "an unknown command names the file and its line" -body {
    broken_config montecarlo "set samples 200" "sett samples 200"
    read_broken montecarlo
} -returnCodes error -match glob -result "config: */work/config/config/montecarlo.tcl line 7: invalid command name \"sett\""

test config-text-number "a text where a corner's supply belongs names the file and the entry" -body {
    broken_config corners "vdd 1.80\}" "vdd 1.8O\}"
    read_broken corners
} -returnCodes error -match glob -result "config: */work/config/config/corners.tcl: corners tt_025C_1v80 vdd is '1.8O', where a finite decimal number belongs"

test config-text-list "a text in a list of supplies names the element" -body {
    broken_config sweep "hd \{1.8 1.7 1.6" "hd \{1.8 1.7x 1.6"
    read_broken sweep
} -returnCodes error -match glob -result "config: */work/config/config/sweep.tcl: supplies inv_1 hd element 2 is '1.7x', where a finite decimal number belongs"

test config-text-limit "a text where a limit belongs names the file and the entry" -body {
    broken_config montecarlo "eq6 15.0" "eq6 fifteen"
    read_broken montecarlo
} -returnCodes error -match glob -result "config: */work/config/config/montecarlo.tcl: limits eq6 is 'fifteen', where a finite decimal number belongs"

test config-missing "a missing configuration file names its path" -body {
    file delete [file join $work config seeds.tcl]
    read_broken seeds
} -returnCodes error -match glob -result "config: cannot read */work/config/config/seeds.tcl"

test config-number-just-inside "a number in exponent form is a number" -body {
    lucidring::check_number_path x.tcl value 1e-9 {}
} -result {}

test config-text-comparison "a text where a comparison's supply belongs names the entry" -body {
    broken_config comparisons "{hd npass_i 1.80}" "{hd npass_i 1.8V}"
    read_broken comparisons
} -returnCodes error -match glob -result "config: */work/config/config/comparisons.tcl: rings element 4 element 3 is '1.8V', where a finite decimal number belongs"

test config-short-comparison "a comparison without its supply names the entry" -body {
    broken_config comparisons "{hd npass_i 1.80}" "{hd npass_i}"
    read_broken comparisons
} -returnCodes error -match glob -result "config: */work/config/config/comparisons.tcl: rings element 4 is 'hd npass_i', where a list of at least 3 elements belongs"

foreach {name value} {nan nan inf inf overflow 1e400 hex 0x1A} {
    test config-not-decimal-$name "a limit of '$value' is no finite decimal number" -body {
        lucidring::check_number_path x.tcl {limits eq6} $value {}
    } -returnCodes error -result "config: x.tcl: limits eq6 is '$value', where a finite decimal number belongs"
}

cleanupTests
