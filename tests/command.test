# Command line

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring
set command [file join [file dirname $here] bin lucidring]

# Run the command and return its exit status and output
proc lucidring {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::command {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {
            set status [dict get $options -errorcode]
        }
    }
    puts "command: lucidring $args exited $status"
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Read the command table of the command file
proc command_names {} {
    set handle [open $::command r]
    set text [read $handle]
    close $handle
    regexp {set commands (\{.*?\n\})} $text -> table
    return [dict keys [lindex $table 0]]
}

test help-every-command "help lists every command on a line of its own with its cost" -body {
    lassign [lucidring help] status output
    set missing {}
    foreach name [command_names] {
        if {![regexp -line "^  [string map {- \\-} $name] +\\S.*\\(.+\\)$" $output]} {
            lappend missing $name
        }
    }
    list $status [llength [command_names]] $missing
} -result {0 26 {}}

test help-dispatch "every command of the table is dispatched" -body {
    set handle [open $::command r]
    set text [read $handle]
    close $handle
    set body [string range $text [string first "switch -- \$command" $text] end]
    lmap name [command_names] {expr {[regexp "\\n\\s+[string map {- \\-} $name] \\x7b" $body] ? [continue] : $name}}
} -result {}

test help-command "lattice --help prints its arguments and exits 0" -body {
    lucidring lattice --help
} -match glob -result {0 {usage: lucidring lattice LIBRARY CORNER FILE*LIBRARY *CORNER *FILE *}}

test help-one "help index prints the optional arguments in brackets" -body {
    lassign [lucidring help index] status output
    list $status [lindex [split $output \n] 0]
} -result {0 {usage: lucidring index CELL [LIBRARY] [CORNER]}}

test extra-words "pending with extra words fails" -body {
    lucidring pending extra words
} -result {2 {lucidring: pending takes no arguments; extra: extra words
usage: lucidring pending}}

test extra-one-past "lattice with one argument past its three fails" -body {
    lucidring lattice hd tt_025C_1v80 a.lib b.lib
} -match glob -result {2 {lucidring: lattice takes at most 3 arguments; extra: b.lib*}}

test too-few "lattice with two of its three arguments fails and names the missing one" -body {
    lucidring lattice hd tt_025C_1v80
} -match glob -result {2 {lucidring: lattice needs FILE*}}

test unknown-command "an unknown command fails and points at help" -body {
    lucidring nokit
} -result {2 {lucidring: unknown command 'nokit'
lucidring help lists the commands}}

test unknown-build "liberty with an unknown build fails" -body {
    lucidring liberty everything
} -match glob -result {2 {lucidring: unknown build 'everything'; use sample or full*}}

test unknown-library "lattice of an unknown library names itself and the known ones" -body {
    lucidring lattice nokit tt_025C_1v80 [lucidring::path liberty lucidring_sky130_fd_sc_hd__tt_025C_1v80.lib]
} -result {1 {lucidring: unknown library 'nokit'; the known ones are hd, hdll (config/libraries.tcl)}}

test unknown-index-library "index of an unknown library names itself and the known ones" -body {
    lucidring index inv_1 nokit
} -result {1 {lucidring: unknown library 'nokit'; the known ones are hd, hdll (config/libraries.tcl)}}

test unknown-cell "index of an unknown cell names the known ones" -body {
    lucidring index nokit_cell
} -result {1 {lucidring: unknown cell 'nokit_cell'; the known ones are inv_1, nand2_2, a21oi_1, mux2_1, xor2_1, buf_8 (config/cells.tcl)}}

test other-corner "lattice of a tt_025C_1v80 file at ss_n40C_1v44 fails at once" -body {
    lassign [lucidring lattice hd ss_n40C_1v44 [lucidring::path liberty lucidring_sky130_fd_sc_hd__tt_025C_1v80.lib]] status output
    list $status [string match "*is not a library of ss_n40C_1v44: nom_voltage 1.8 where ss_n40C_1v44 has 1.44*" $output]
} -result {1 1}

test no-command "no command prints the list and fails" -body {
    lassign [lucidring] status output
    list $status [string match "usage: lucidring COMMAND*" $output]
} -result {2 1}

cleanupTests
