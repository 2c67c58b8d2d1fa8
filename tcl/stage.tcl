# Stage digests

namespace eval stage {
    # Stages in data-flow order. Each names its committed reports, the stages whose outputs it
    # reads, and its inputs: the Tcl files that it starts from, deck templates, configuration
    # files, project files (globs), the extracted netlists, kit views of both libraries and kit
    # Liberty files by corner. The digest adds every Tcl file that those files call, the deck
    # templates that they fill, and the study commands. A design step is not rerun by make update.
    variable stages {
        liberty {
            reports {reports/arc_check.md}
            reads {}
            tcl {kit deck cache measure pool table nldm truth index liberty build}
            templates {arc_runs pincap leakage truth}
            config {corners cells libraries}
            files {config/index/*/*/*.tcl}
            extracted 1
            kit {}
            liberty {tt_025C_1v80}
        }
        kit-tables {
            reports {reports/kit_tables.md}
            reads {}
            tcl {kit deck cache measure pool table nldm truth kittables}
            templates {arc_runs}
            config {corners libraries}
            files {}
            extracted 1
            kit {cdl}
            liberty {tt_025C_1v80}
        }
        rings {
            reports {reports/rings.md}
            reads {liberty}
            tcl {kit deck cache measure pool table nldm truth liberty ring sta}
            templates {ring ring_runs}
            config {cells sweep corners libraries}
            files {}
            extracted 1
            kit {netlist cdl}
            liberty {}
        }
        kit-sigma {
            reports {reports/kit_sigma.md}
            reads {}
            tcl {kit deck cache measure pool table kitsigma}
            templates {kit_sigma}
            config {seeds cells libraries}
            files {cells/*.spice}
            extracted 1
            kit {}
            liberty {}
        }
        range {
            reports {reports/ring_range.md}
            reads {kit-sigma}
            tcl {kit deck cache measure pool table ring range kitsigma}
            templates {ring ring_runs}
            config {sweep cells corners libraries}
            files {cells/*.spice}
            extracted 1
            kit {}
            liberty {}
        }
        sensitivity {
            reports {reports/sensitivity.md}
            reads {kit-sigma}
            tcl {kit deck cache measure pool table ring range sensitivity}
            templates {ring ring_runs bin_probe dc_bench}
            config {sensitivity sweep cells corners libraries}
            files {cells/*.spice}
            extracted 1
            kit {cdl}
            liberty {}
        }
        eq6 {
            reports {reports/eq6.md}
            reads {sensitivity kit-sigma}
            tcl {eq6 variation}
            templates {}
            config {variation/*}
            files {}
            extracted 0
            kit {}
            liberty {}
        }
        montecarlo {
            reports {reports/montecarlo.md}
            reads {sensitivity kit-sigma}
            tcl {kit deck cache measure pool table ring sensitivity variation eq6 montecarlo}
            templates {ring_runs}
            config {montecarlo seeds comparisons sweep variation/*}
            files {cells/*.spice}
            extracted 1
            kit {}
            liberty {}
        }
        extraction-rows {
            reports {reports/extraction_rows.md}
            reads {sensitivity kit-sigma}
            tcl {kit deck cache measure pool table ring range sensitivity variation eq6 extraction}
            templates {ring ring_runs bin_probe}
            config {extraction sensitivity sweep cells corners libraries variation/*}
            files {cells/*.spice}
            extracted 1
            kit {}
            liberty {}
            design 1
        }
        extraction {
            reports {reports/extraction.md}
            reads {sensitivity kit-sigma montecarlo extraction-rows}
            tcl {kit deck cache measure pool table ring sensitivity variation eq6 montecarlo extraction methods}
            templates {ring_runs kit_rings}
            config {extraction montecarlo seeds sweep variation/*}
            files {cells/*.spice config/extraction_rows.tcl}
            extracted 1
            kit {}
            liberty {}
        }
        histograms {
            reports {reports/histograms.md}
            reads {liberty}
            tcl {histogram kittables table}
            templates {}
            config {libraries}
            files {liberty/*.lib signoff/*_full.toml}
            extracted 0
            kit {}
            liberty {}
        }
        index {
            reports {reports/index.md}
            reads {}
            tcl {kit deck table nldm index}
            templates {arc_runs}
            config {corners cells libraries}
            files {config/index/*/*/*.tcl}
            extracted 1
            kit {}
            liberty {tt_025C_1v80}
        }
        sizing {
            reports {reports/cell_sizing.md}
            reads {}
            tcl {kit deck cache measure pool table ring range kitsigma}
            templates {ring ring_runs kit_sigma}
            config {sizing cells corners seeds sweep libraries}
            files {cells/*.spice}
            extracted 1
            kit {}
            liberty {}
            design 1
        }
    }

    # Digests computed in this process, by stage
    variable digests [dict create]

    # Namespaces whose files no stage's digest follows: the package and configuration reader,
    # the digest and gate code, the pending list, and the study commands, which every stage
    # holds whole
    variable unfollowed {lucidring stage gate pending study}
}

# Return the stages in data-flow order
proc stage::names {} {
    variable stages
    return [dict keys $stages]
}

# Return one entry of a stage
proc stage::entry {name key} {
    variable stages
    if {![dict exists $stages $name]} {
        error "stage: unknown stage $name; the stages are [join [names] {, }]"
    }
    if {![dict exists $stages $name $key]} {
        return ""
    }
    return [dict get $stages $name $key]
}

# Tell whether a stage is a design step
proc stage::design {name} {
    return [expr {[entry $name design] eq "1"}]
}

# Return the stage that writes a report
proc stage::of_report {path} {
    foreach name [names] {
        if {$path in [entry $name reports]} {
            return $name
        }
    }
    return ""
}

# Return the Tcl files of the project that some files call, directly or through each other, and
# the deck templates that the given files fill, in sorted order. Templates are taken from the
# given files alone, because a file called for one helper does not run its decks.
proc stage::closure {files} {
    variable unfollowed
    set found $files
    set queue $files
    set templates {}
    while {[llength $queue]} {
        set file [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set text [build::file_text [lucidring::path tcl $file.tcl]]
        foreach {match called} [regexp -all -inline {\m([a-z0-9]+)::[a-z_0-9]+} $text] {
            if {$called in $found || $called in $unfollowed || ![file exists [lucidring::path tcl $called.tcl]]} continue
            lappend found $called
            lappend queue $called
        }
        if {$file ni $files} continue
        foreach {match template} [regexp -all -inline {\mtemplate ([a-z_0-9]+)} $text] {
            if {[file exists [lucidring::path decks $template.sp]]} {
                lappend templates $template
            }
        }
    }
    return [dict create tcl [lsort -unique $found] templates [lsort -unique $templates]]
}

# Return the inputs of a stage as pairs of a name and its short digest, with the digest of each
# stage that it reads
proc stage::inputs {name} {
    set shorts {}
    set closure [closure [entry $name tcl]]
    foreach file [concat [dict get $closure tcl] study] {
        lappend shorts tcl/$file.tcl [build::short [build::file_text [lucidring::path tcl $file.tcl]]]
    }
    foreach template [lsort -unique [concat [entry $name templates] [dict get $closure templates]]] {
        lappend shorts decks/$template.sp [build::short [deck::template_text $template]]
    }
    foreach pattern [entry $name config] {
        set paths [lsort [glob -nocomplain [lucidring::path config $pattern.tcl]]]
        if {![llength $paths]} {
            error "stage: $name reads config/$pattern.tcl, which is missing"
        }
        foreach path $paths {
            lappend shorts [build::relative $path] [build::short [build::file_text $path]]
        }
    }
    foreach pattern [entry $name files] {
        set paths [lsort [glob -nocomplain [lucidring::path {*}[file split $pattern]]]]
        if {![llength $paths]} {
            error "stage: $name reads $pattern, which matches no file"
        }
        foreach path $paths {
            lappend shorts [build::relative $path] [build::short [build::file_text $path]]
        }
    }
    if {[entry $name extracted]} {
        foreach library [kit::libraries] {
            foreach cell [lucidring::config cells kit_cells] {
                set path [kit::extracted_path [kit::cell_name $library $cell]]
                if {![file readable $path]} {
                    error "stage: $name reads the extracted netlist $path, which is missing; run lucidring extract"
                }
                lappend shorts "extracted $library $cell" [build::short [build::file_text $path]]
            }
        }
    }
    foreach view [entry $name kit] {
        foreach library [kit::libraries] {
            lappend shorts "kit $view $library" [string range [cache::file_hash [kit::path $library $view]] 0 15]
        }
    }
    foreach corner [entry $name liberty] {
        foreach library [kit::libraries] {
            lappend shorts "kit liberty $library $corner" [string range [cache::file_hash [kit::path $library liberty $corner]] 0 15]
        }
    }
    foreach read [entry $name reads] {
        lappend shorts "stage $read" [string range [digest $read] 0 15]
    }
    return $shorts
}

# Return the digest of a stage, which covers its own inputs and the digests of the stages it
# reads. The liberty stage covers every library that it writes, the check libraries too.
proc stage::digest {name} {
    variable digests
    if {[dict exists $digests $name]} {
        return [dict get $digests $name digest]
    }
    set shorts [inputs $name]
    if {$name eq "liberty"} {
        foreach library [kit::libraries] {
            foreach corner [concat [lucidring::config corners library_corners] [lucidring::config corners check_corners]] {
                lappend shorts "library $library $corner" \
                    [string range [build::digest $library $corner [lucidring::config cells cells]] 0 15]
            }
        }
    }
    dict set digests $name [dict create digest [build::combine $shorts] inputs $shorts]
    return [dict get $digests $name digest]
}

# Forget the digests computed so far, after an input has changed
proc stage::forget {} {
    variable digests
    set digests [dict create]
}

# Return the header comment lines of a report of a stage
proc stage::header {name} {
    variable digests
    digest $name
    set lines [list "<!-- Generated by lucidring, stage $name; do not edit." \
        "Digest: [dict get $digests $name digest]"]
    foreach {input short} [dict get $digests $name inputs] {
        lappend lines "Input: $input $short"
    }
    lappend lines "-->"
    return $lines
}

# Write the lines of a report of a stage behind its header comment, with the digest of its body
proc stage::write_report {name path lines} {
    set body [string trimright [join $lines \n] \n]
    set header [header $name]
    set header [linsert $header end-1 "Body: [build::short $body]"]
    return [lucidring::write_report $path [concat $header $lines]]
}

# Read the header comment of a report: its stage, digest, body digest and inputs
proc stage::read_header {path} {
    if {![file readable $path]} {
        error "stage: the report $path is missing"
    }
    set text [build::file_text $path]
    set end [string first "\n-->\n" $text]
    if {$end < 0 || ![regexp {^<!-- Generated by lucidring, stage (\S+); do not edit\.\n} $text opening name]} {
        error "stage: $path has no stage header comment"
    }
    set head [string range $text [string length $opening] $end-1]
    set record [dict create stage $name digest "" body "" inputs {}]
    foreach line [split $head \n] {
        if {[regexp {^Digest: ([0-9a-f]{64})$} $line -> digest]} {
            dict set record digest $digest
        } elseif {[regexp {^Body: ([0-9a-f]{16})$} $line -> body]} {
            dict set record body $body
        } elseif {[regexp {^Input: (.*\S) ([0-9a-f]{16})$} $line -> input short]} {
            dict lappend record inputs $input $short
        } else {
            error "stage: the header line '$line' of $path is garbled"
        }
    }
    foreach key {digest body} {
        if {[dict get $record $key] eq ""} {
            error "stage: the header comment of $path records no [string totitle $key] line"
        }
    }
    dict set record text [string trimright [string range $text $end+5 end] \n]
    return $record
}

# Check one committed report against the current digest of its stage; return its stage
proc stage::check_report {path} {
    set relative [build::relative $path]
    set name [of_report $relative]
    if {$name eq ""} {
        error "stage: $relative is a report of no stage"
    }
    set record [read_header $path]
    if {[dict get $record stage] ne $name} {
        error "stage: $relative says it is of stage [dict get $record stage], where stage $name writes it"
    }
    if {[build::short [dict get $record text]] ne [dict get $record body]} {
        error "stage: $relative was changed after it was written: its body does not match its Body digest"
    }
    variable digests
    digest $name
    if {[dict get $digests $name digest] ne [dict get $record digest]} {
        set changed [build::changed_inputs [dict get $record inputs] [dict get $digests $name inputs]]
        if {![llength $changed]} {
            set changed [list "its digest line"]
        }
        set rerun [expr {[design $name] ? "run its design step again" : "run make update"}]
        error "stage: $relative is stale: [join $changed {, }] changed since it was written; $rerun and commit it"
    }
    return $name
}

# Return the problems of the reports of one stage, none where every one is current
proc stage::check_stage {name} {
    set problems {}
    foreach report [entry $name reports] {
        if {[catch {check_report [lucidring::path {*}[file split $report]]} message]} {
            lappend problems $message
        }
    }
    return $problems
}
