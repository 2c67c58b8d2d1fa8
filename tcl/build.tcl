# Library builds

package require sha256

namespace eval build {
    # Tcl files of the characteriser and the deck templates that a library depends on
    variable characteriser_files {kit deck cache measure pool table nldm truth index liberty build}
    variable templates {arc_runs pincap leakage truth}

    # Committed library folder: liberty unless a test sets another
    variable folder ""
}

# Return the committed library folder
proc build::folder {} {
    variable folder
    if {$folder eq ""} {
        return [lucidring::path liberty]
    }
    return $folder
}

# Return the written library's name
proc build::library_name {library corner} {
    set prefix [dict get [lucidring::config libraries libraries] $library prefix]
    return lucidring_${prefix}__$corner
}

# Return the inputs that the staleness digest of one library covers, as pairs of a name and
# its text: the characteriser's Tcl files, the deck templates, the corner entry, and for each
# cell its committed index, netlist and kit header
proc build::digest_parts {library corner cells} {
    variable characteriser_files
    variable templates
    set parts {}
    foreach name $characteriser_files {
        lappend parts tcl/$name.tcl [file_text [lucidring::path tcl $name.tcl]]
    }
    foreach name $templates {
        lappend parts decks/$name.sp [deck::template_text $name]
    }
    set corners [lucidring::config corners corners]
    if {![dict exists $corners $corner]} {
        error "build: unknown corner $corner"
    }
    lappend parts "config/corners.tcl $corner" [dict get $corners $corner]
    foreach cell $cells {
        set context [nldm::context $library $corner $cell]
        set index [index::path $library $corner $cell]
        if {![file exists $index]} {
            error "build: $library $cell has no committed index $index"
        }
        lappend parts [relative $index] [file_text $index] \
            "netlist $library $cell" [dict get $context subckt text] \
            "kit header $library $corner $cell" [dict get $context header]
    }
    return $parts
}

# Return a path inside the project relative to its root
proc build::relative {path} {
    set root [file split [lucidring::path]]
    set parts [file split [file normalize $path]]
    if {[lrange $parts 0 [llength $root]-1] ne $root} {
        return $path
    }
    return [file join {*}[lrange $parts [llength $root] end]]
}

# Return the short digest of one input's text
proc build::short {text} {
    return [string range [sha2::sha256 -hex $text] 0 15]
}

# Return the short digest of every input, as pairs of a name and its digest
proc build::shorts {parts} {
    set shorts {}
    foreach {name text} $parts {
        lappend shorts $name [short $text]
    }
    return $shorts
}

# Return the digest of a list of inputs given as pairs of a name and its short digest
proc build::combine {shorts} {
    set lines {}
    foreach {name digest} $shorts {
        lappend lines "$name $digest"
    }
    return [sha2::sha256 -hex [join $lines \n]]
}

# Return the staleness digest of one library
proc build::digest {library corner cells} {
    return [combine [shorts [digest_parts $library $corner $cells]]]
}

# Name the inputs whose short digests differ between a recorded list and a current one,
# each as changed, new or gone
proc build::changed_inputs {recorded current} {
    set changed {}
    foreach {name digest} $current {
        if {![dict exists $recorded $name]} {
            lappend changed "$name (new)"
        } elseif {[dict get $recorded $name] ne $digest} {
            lappend changed $name
        }
    }
    foreach {name digest} $recorded {
        if {![dict exists $current $name]} {
            lappend changed "$name (gone)"
        }
    }
    return $changed
}

# Return the text of a file
proc build::file_text {path} {
    if {![file readable $path]} {
        error "build: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Characterise cells on their committed indexes into one library dict, checked at the points
# of a kind (half or centres)
proc build::library_data {library corner cells kind command run} {
    set records {}
    set cell_dicts {}
    foreach cell $cells {
        puts "liberty: $library $corner $cell"
        flush stdout
        set record [nldm::characterise $library $corner $cell $kind]
        lappend records $record
        lappend cell_dicts [dict get $record cell]
    }
    set header [dict get [lindex $records 0] header]
    set comments [comments $library $corner $cells $command $run]
    set data [dict create name [library_name $library $corner] header $header comments $comments cells $cell_dicts]
    return [dict create data $data records $records]
}

# Return the header comment lines of a written library
proc build::comments {library corner cells command run} {
    set prefix [dict get [lucidring::config libraries libraries] $library prefix]
    set shorts [shorts [digest_parts $library $corner $cells]]
    return [list \
        "Generated by lucidring from its own ngspice runs; do not edit." \
        "Command: $command" \
        "Run: $run" \
        "Netlists: the layouts of the kit's $prefix cells," \
        "extracted by Magic with signoff extract, with wiring capacitance and no resistance, into build/extracted/." \
        "Models: sky130A continuous FET models at $corner." \
        "Input ramps are straight; the threshold time is the index times slew_derate_from_library." \
        "Cells: [join $cells { }]" \
        "Digest: [combine $shorts]" \
        {*}[lmap {name digest} $shorts {string cat "Input: " $name " " $digest}]]
}

# Read the cells and digest that a written library's header comment records
proc build::recorded {path} {
    if {![file readable $path]} {
        error "build: cannot read the library $path"
    }
    set channel [open $path r]
    set head [read $channel 16384]
    close $channel
    set cells ""
    set digest ""
    set inputs {}
    set comment [regexp -inline {/\*.*?\*/} $head]
    foreach line [split [lindex $comment 0] \n] {
        if {[regexp {^\s*\**\s*Cells:(.*)$} $line -> found]} {
            set cells [string trim $found]
        }
        if {[regexp {^\s*\**\s*Digest:(.*)$} $line -> found]} {
            set digest [string trim $found]
        }
        if {[regexp {^\s*\**\s*Input:\s*(.*\S)\s+(\S+)$} $line -> name short]} {
            if {![regexp {^[0-9a-f]{16}$} $short]} {
                error "build: the input line '[string trim $line { *}]' of $path is garbled"
            }
            lappend inputs $name $short
        }
    }
    if {$cells eq ""} {
        error "build: $path records no cells in its header comment"
    }
    if {$digest eq ""} {
        error "build: $path records no digest in its header comment"
    }
    if {![regexp {^[0-9a-f]{64}$} $digest]} {
        error "build: the digest '$digest' of $path is garbled"
    }
    return [dict create cells $cells digest $digest inputs $inputs]
}

# Check that nothing that made a committed library has changed since it was written
proc build::check_stale {path library corner} {
    set recorded [recorded $path]
    set shorts [shorts [digest_parts $library $corner [dict get $recorded cells]]]
    if {[combine $shorts] ne [dict get $recorded digest]} {
        set changed [changed_inputs [dict get $recorded inputs] $shorts]
        if {![llength [dict get $recorded inputs]]} {
            set what "its characteriser, templates, corner, indexes, netlists or kit header changed"
        } elseif {[llength $changed]} {
            set what "[join $changed {, }] changed"
        } else {
            set what "its digest does not match the inputs it records"
        }
        error "build: $path is stale: $what since it was written; rebuild it with make and commit it"
    }
    return [dict get $recorded cells]
}
