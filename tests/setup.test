# Set-up script

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

# Keep this file's command folders and a copy of the script in a folder of their own
set work [file join /tmp lucidring-setup-[pid]]
file delete -force $work
file mkdir $work
file attributes $work -permissions 0755
set script [file join $work setup]
file copy [lucidring::path bin setup] $script
file attributes $script -permissions 0755

# Make a folder of commands that links every tool the script looks for except the named ones,
# and adds stand-ins given as name and text
proc command_folder {name without {stand_ins {}}} {
    set folder [file join $::work $name]
    file mkdir $folder
    file attributes $folder -permissions 0755
    foreach tool {bash tclsh sha256sum make gnuplot ngspice sta yosys signoff git id apt-get cat rm mktemp} {
        if {$tool in $without || [dict exists $stand_ins $tool]} continue
        set found [auto_execok $tool]
        if {$found eq ""} {
            error "command_folder: $tool is not on this machine's PATH"
        }
        file link -symbolic [file join $folder $tool] [lindex $found 0]
    }
    dict for {tool text} $stand_ins {
        set path [file join $folder $tool]
        set handle [open $path w]
        puts $handle "#!/bin/sh\n$text"
        close $handle
        file attributes $path -permissions 0755
    }
    return $folder
}

# Run the script with a PATH, its arguments and words to run it under, and return its exit
# status and output
proc setup {path {arguments {}} {prefix {}}} {
    set status 0
    set saved $::env(PATH)
    set ::env(PATH) $path
    try {
        if {[catch {exec {*}$prefix /usr/bin/bash $::script {*}$arguments 2>@1} output options]} {
            set status [lindex [dict get $options -errorcode] 2]
        }
    } finally {
        set ::env(PATH) $saved
    }
    regsub {\nchild process exited abnormally$} $output {} output
    puts "setup: exited $status"
    return [list $status $output]
}

test setup-nothing-missing "on this machine the check finds nothing missing" -body {
    setup $::env(PATH) --check
} -result {0 {setup: nothing is missing}}

test setup-unknown-argument "an unknown argument fails" -body {
    set status 0
    catch {exec /usr/bin/bash $script --nokit 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] $output
} -match glob -result {2 {setup: unknown argument '--nokit'*}}

test setup-tool-missing "a missing ngspice and signoff are named" -body {
    lassign [setup [command_folder no_ngspice {ngspice signoff}]] status output
    list $status [regexp {ngspice is not on PATH} $output] [regexp {signoff is not on PATH} $output]
} -result {1 1 1}

test setup-kit-missing "an unset PDK_ROOT is named" -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        setup $::env(PATH)
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -result {1 {setup: PDK_ROOT is not set; it must name the folder that holds sky130A and sky130_fd_sc_hdll}}

test setup-check-missing "the check names a missing gnuplot and installs nothing" -body {
    setup [command_folder no_gnuplot_check gnuplot] --check
} -result {1 {setup: missing Debian packages: gnuplot-nox}}

test setup-no-root "a missing gnuplot without root fails and says what to run" -body {
    setup [command_folder no_gnuplot_user gnuplot {id {echo 65534}}]
} -result {1 {setup: gnuplot-nox must be installed, which needs root; run 'apt-get install gnuplot-nox' as root, then run this again}}

test setup-no-registry "a missing gnuplot with an unreachable registry fails and says so" -body {
    lassign [setup [command_folder no_registry gnuplot {apt-get {echo "Could not resolve host"; exit 100} id {echo 0}}]] status output
    if {[regexp {its output is in (\S+)\)} $output -> log]} {
        file delete $log
    }
    list $status [string match "setup: installing gnuplot-nox from Debian\nsetup: apt-get update failed, so Debian's registry cannot be reached; gnuplot-nox stay missing*" $output]
} -result {1 1}

file delete -force $work
cleanupTests
