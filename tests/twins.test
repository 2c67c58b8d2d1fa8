# Sample and committed library tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

set work [file join $here work twins]
file delete -force $work
file mkdir $work

# Return the cells of a library file whose group text differs from the same cell in another
proc differing_cells {sample committed cells} {
    set differing {}
    foreach cell $cells {
        if {[kit::liberty_cell_text $sample $cell] ne [kit::liberty_cell_text $committed $cell]} {
            lappend differing $cell
        }
    }
    return $differing
}

# Write a copy of a library with one number of one cell changed
proc changed_copy {path cell name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set start [string first "cell (\"$cell\")" $text]
    set offset [string first "values (\"" $text $start]
    set digit [regexp -start [expr {$offset + 9}] -indices {[1-9]} $text position]
    set at [lindex $position 0]
    set value [string index $text $at]
    set text [string replace $text $at $at [expr {$value == 9 ? 8 : $value + 1}]]
    set copy [file join $::work $name]
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel
    return $copy
}

puts "twins: each sample cell against its twin in the committed library"
foreach library [kit::libraries] {
    foreach corner [lucidring::config corners library_corners] {
        set name [build::library_name $library $corner].lib
        set sample [lucidring::path liberty sample $name]
        set committed [file join [build::folder] $name]
        set cells [lmap cell [dict get [study::by_library cells sample_cells] $library] {kit::cell_name $library $cell}]

        test twin-$library-$corner "every group of each sample cell of $name equals its committed twin" -body {
            differing_cells $sample $committed $cells
        } -result {}

        test twin-$library-$corner-changed "a sample cell with one table value changed differs from its twin" -body {
            differing_cells [changed_copy $sample [lindex $cells end] $library.lib] $committed $cells
        } -result [lindex $cells end]
    }
}

test twin-missing "a sample cell missing from the committed library fails" -body {
    set name [build::library_name hd tt_025C_1v80].lib
    differing_cells [lucidring::path liberty sample $name] [file join [build::folder] $name] {sky130_fd_sc_hd__absent_1}
} -returnCodes error -match glob -result "kit: cell sky130_fd_sc_hd__absent_1 is not in *"

cleanupTests
