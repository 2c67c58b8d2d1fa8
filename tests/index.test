# Committed index and staleness tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

# Keep this file's index copies and libraries apart from the project's
set work [file join $here work index]
file delete -force $work
file mkdir $work
set ::index::folder [file join $work index]

set context [nldm::context hd tt_025C_1v80 inv_1]

# Write a made-up index of hd inv_1 with one arc and a passed check
proc write_index {} {
    global context
    set check [dict create first 2 second 2 points 21 worst 0.5 passed 1 \
        error [dict create table_name cell_rise excess 0.5] tables {}]
    set arc [dict create name A-Y index_1 {1e-11 1e-10} index_2 {1e-15 1e-14} settle {1 1 4 1} check $check \
        slowest {rise {alone 4} fall {alone 4}}]
    return [index::write $context [list $arc] "lucidring index inv_1" "test run"]
}

# Replace the first match of a pattern in a file
proc edit_file {path pattern replacement} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -line $pattern $text $replacement text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Change the last digit of an index's digest, whatever it is
proc flip_last_digit {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^set digest [0-9a-f]*([0-9a-f])$} $text -> last]} {
        error "index: $path holds no digest to change"
    }
    edit_file $path {^(set digest [0-9a-f]*)[0-9a-f]$} "\\1[expr {$last eq "0" ? "1" : "0"}]"
}

puts "index: reading committed indexes"
test index-read "an index written for the current netlist, template and header reads back" -body {
    write_index
    set index [index::read $context]
    dict get $index arcs A-Y index_2
} -result {1e-15 1e-14}

test index-missing "a missing index fails and names the cell and file" -body {
    file delete [index::path hd tt_025C_1v80 inv_1]
    index::read $context
} -returnCodes error -match glob -result "index: sky130_fd_sc_hd__inv_1 has no committed index */index/hd/tt_025C_1v80/inv_1.tcl; run lucidring index inv_1 hd tt_025C_1v80"

test index-mismatched "an index whose digest differs by one character fails and names the cell and file" -body {
    set path [write_index]
    flip_last_digit $path
    index::read $context
} -returnCodes error -match glob -result "index: the index */inv_1.tcl of sky130_fd_sc_hd__inv_1 does not match its deck template, measurement code, netlist or kit header; run lucidring index inv_1 hd tt_025C_1v80"

test index-garbled-digest "an index whose digest is not a sha256 fails as garbled" -body {
    set path [write_index]
    edit_file $path {^set digest .*$} {set digest 12ab}
    index::read $context
} -returnCodes error -match glob -result "index: the index */inv_1.tcl of sky130_fd_sc_hd__inv_1 is garbled: its digest '12ab' is not a sha256"

test index-garbled-text "an index that is not Tcl fails as garbled" -body {
    set path [write_index]
    edit_file $path {^set arcs \{$} "set arcs \{\{"
    index::read $context
} -returnCodes error -match glob -result "index: the index */inv_1.tcl of sky130_fd_sc_hd__inv_1 is garbled: *"

test index-garbled-axis "an index whose axis is not increasing fails as garbled" -body {
    set path [write_index]
    edit_file $path {1e-11 1e-10} {1e-10 1e-11}
    index::read $context
} -returnCodes error -match glob -result "index: the index */inv_1.tcl of sky130_fd_sc_hd__inv_1 is garbled: arc A-Y has no valid index_1"

test index-garbled-settle "an index with a settling factor below 1 fails as garbled" -body {
    set path [write_index]
    edit_file $path {settle \{1 1 4 1\}} {settle {1 1 0.5 1}}
    index::read $context
} -returnCodes error -match glob -result "index: the index */inv_1.tcl of sky130_fd_sc_hd__inv_1 is garbled: arc A-Y has no settling factor of at least 1 for each of its 4 grid points"

test index-short-settle "an index with too few settling factors fails as garbled" -body {
    set path [write_index]
    edit_file $path {settle \{1 1 4 1\}} {settle {1 1 4}}
    index::read $context
} -returnCodes error -match glob -result "index: the index */inv_1.tcl of sky130_fd_sc_hd__inv_1 is garbled: arc A-Y has no settling factor of at least 1 for each of its 4 grid points"

test index-other-cell "an index of another cell fails" -body {
    set path [write_index]
    edit_file $path {^set cell .*$} {set cell sky130_fd_sc_hd__nand2_2}
    index::read $context
} -returnCodes error -match glob -result "index: the index */inv_1.tcl is for sky130_fd_sc_hd__nand2_2, not sky130_fd_sc_hd__inv_1"

test index-changed-netlist "an index fails when the cell's netlist has changed since the search" -body {
    write_index
    set changed $context
    dict set changed subckt text "[dict get $context subckt text]\n* one more line"
    index::read $changed
} -returnCodes error -match glob -result "*does not match its deck template, measurement code, netlist or kit header*"

test index-changed-code "an index fails when a measurement procedure has changed since the search" -body {
    write_index
    set body [info body nldm::window]
    proc nldm::window [info args nldm::window] "$body\n"
    try {
        index::read $context
    } finally {
        proc nldm::window [info args nldm::window] $body
    }
} -returnCodes error -match glob -result "*does not match its deck template, measurement code, netlist or kit header*"

test index-arcs-differ "a build fails when the index holds other arcs than the function" -body {
    write_index
    set index [index::read $context]
    dict set index arcs [dict create B-Y [dict get $index arcs A-Y]]
    nldm::arc_tables $context $index half
} -returnCodes error -match glob -result "index: the index */inv_1.tcl of sky130_fd_sc_hd__inv_1 holds the arcs B-Y where the function gives A-Y"

# Write a library file whose header comment records cells and a digest
proc write_library {path lines} {
    set channel [open $path w]
    puts $channel "/*"
    foreach line $lines {
        puts $channel " * $line"
    }
    puts $channel " */"
    puts $channel {library ("made_up") {}}
    close $channel
    return $path
}

puts "index: staleness of the committed libraries"
test stale-current "a library whose digest is that of its current inputs is not stale" -body {
    write_index
    set path [write_library [file join $work current.lib] \
        [list "Cells: inv_1" "Digest: [build::digest hd tt_025C_1v80 inv_1]"]]
    build::check_stale $path hd tt_025C_1v80
} -result inv_1

test stale-changed-index "a library goes stale when its cell's index changes" -body {
    set index [write_index]
    set path [write_library [file join $work changed.lib] \
        [list "Cells: inv_1" "Digest: [build::digest hd tt_025C_1v80 inv_1]"]]
    edit_file $index {^# Run: .*$} {# Run: another run}
    build::check_stale $path hd tt_025C_1v80
} -returnCodes error -match glob -result "build: */changed.lib is stale: *"

test stale-changed-code "a library goes stale when a characteriser file changes" -body {
    write_index
    set digest [build::digest hd tt_025C_1v80 inv_1]
    set saved $::build::characteriser_files
    try {
        lappend ::build::characteriser_files study
        expr {[build::digest hd tt_025C_1v80 inv_1] ne $digest}
    } finally {
        set ::build::characteriser_files $saved
    }
} -result 1

test stale-missing "a library with no digest in its header comment fails" -body {
    set path [write_library [file join $work missing.lib] [list "Cells: inv_1"]]
    build::check_stale $path hd tt_025C_1v80
} -returnCodes error -match glob -result "build: */missing.lib records no digest in its header comment"

test stale-garbled "a library whose digest is one character short fails as garbled" -body {
    set digest [string repeat 0123456789abcdef 4]
    set path [write_library [file join $work garbled.lib] [list "Cells: inv_1" "Digest: [string range $digest 1 end]"]]
    build::check_stale $path hd tt_025C_1v80
} -returnCodes error -match glob -result "build: the digest '123456789abcdef0123456789abcdef0123456789abcdef0123456789abcdef' of */garbled.lib is garbled"

test stale-no-file "a missing library fails" -body {
    build::check_stale [file join $work nowhere.lib] hd tt_025C_1v80
} -returnCodes error -match glob -result "build: cannot read the library */nowhere.lib"

test header-netlists "the header comment names the extracted layouts of the kit library's own cells" -body {
    write_index
    set comments [build::comments hd tt_025C_1v80 inv_1 {lucidring liberty full} {a run}]
    lsearch -all -inline -regexp $comments {^(Netlists:|extracted |Models:)}
} -result {{Netlists: the layouts of the kit's sky130_fd_sc_hd cells,} {extracted by Magic with signoff extract, with wiring capacitance and no resistance, into build/extracted/.} {Models: sky130A continuous FET models at tt_025C_1v80.}}

test header-committed "every committed library says which netlists its tables came from" -body {
    set wrong {}
    foreach path [glob [lucidring::path liberty *.lib] [lucidring::path liberty sample *.lib]] {
        set channel [open $path r]
        set head [read $channel 2048]
        close $channel
        if {![regexp {Netlists: the layouts of the kit's sky130_fd_sc_hdl?l? cells,\n \* extracted by Magic with signoff extract} $head]} {
            lappend wrong [file tail $path]
        }
    }
    set wrong
} -result {}

cleanupTests
