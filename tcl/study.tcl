# Study commands

namespace eval study {
    # Committed libraries found current by the last staleness check
    variable current {}
}

# Extract the layout of every kit cell in both libraries
proc study::extract {} {
    set cells [lucidring::config cells kit_cells]
    foreach library [kit::libraries] {
        set paths [kit::extract $library $cells]
        puts "extract: $library, [llength $paths] cells in [file dirname [lindex $paths 0]]"
    }
}

# Return the written library's name
proc study::library_name {library corner} {
    return [build::library_name $library $corner]
}

# Check a library named on the command line
proc study::check_library {library} {
    if {$library ni [kit::libraries]} {
        error "unknown library '$library'; the known ones are [join [kit::libraries] {, }] (config/libraries.tcl)"
    }
    return $library
}

# Check a corner named on the command line
proc study::check_corner {corner} {
    set corners [dict keys [lucidring::config corners corners]]
    if {$corner ni $corners} {
        error "unknown corner '$corner'; the known ones are [join $corners {, }] (config/corners.tcl)"
    }
    return $corner
}

# Check a cell named on the command line
proc study::check_cell {cell} {
    set cells [lucidring::config cells cells]
    if {$cell ni $cells} {
        error "unknown cell '$cell'; the known ones are [join $cells {, }] (config/cells.tcl)"
    }
    return $cell
}

# Check that a written library's header is at a corner: its nominal supply and temperature and
# its default operating conditions
proc study::check_header_corner {path header corner} {
    set entry [dict get [lucidring::config corners corners] $corner]
    set wrong {}
    foreach {attribute key} {nom_voltage vdd nom_temperature temp} {
        if {![dict exists $header $attribute]} {
            error "$path has no $attribute in its header"
        }
        set value [dict get $header $attribute]
        if {![string is double -strict $value] || abs($value - [dict get $entry $key]) > 1e-9} {
            lappend wrong "$attribute $value where $corner has [dict get $entry $key]"
        }
    }
    if {![dict exists $header default_operating_conditions]} {
        error "$path has no default_operating_conditions in its header"
    }
    if {[dict get $header default_operating_conditions] ne $corner} {
        lappend wrong "default_operating_conditions [dict get $header default_operating_conditions] where the corner is $corner"
    }
    if {[llength $wrong]} {
        error "$path is not a library of $corner: [join $wrong {; }]"
    }
}

# Return a configuration entry that names cells by library, checked against the libraries
proc study::by_library {file variable} {
    set entry [lucidring::config $file $variable]
    if {[catch {dict size $entry}] || [lsort [dict keys $entry]] ne [lsort [kit::libraries]]} {
        error "config: $variable of config/$file.tcl must name the cells of each of [join [kit::libraries] {, }]"
    }
    dict for {library cells} $entry {
        foreach cell $cells {
            if {$cell ni [lucidring::config cells cells]} {
                error "config: $variable of config/$file.tcl names $cell in $library, which is not a written cell"
            }
        }
    }
    return $entry
}

# Return the same cells for every library
proc study::every_library {cells} {
    set entry [dict create]
    foreach library [kit::libraries] {
        dict set entry $library $cells
    }
    return $entry
}

# Return the cells, the check kind and the library folder of a build: full (make, the committed
# libraries in liberty/) or sample (make sample, the fixed CI sample in build/liberty/sample/)
proc study::build_settings {build} {
    switch -- $build {
        full {
            set cells [dict create]
            foreach library [kit::libraries] {
                dict set cells $library [lucidring::config cells cells]
            }
            return [dict create cells $cells kind half folder [build::folder]]
        }
        sample {
            return [dict create cells [by_library cells sample_cells] kind centres \
                folder [lucidring::path build liberty sample]]
        }
        default {
            error "study: unknown build $build; use full or sample"
        }
    }
}

# Write the libraries of a build and the Eq. (1) check libraries of its cells
proc study::liberty {command run build} {
    set settings [build_settings $build]
    set cells [dict get $settings cells]
    set kind [dict get $settings kind]
    set folder [dict get $settings folder]
    set check_folder [lucidring::path build liberty check]
    file mkdir $folder $check_folder
    set left_out {}
    set checks {}
    foreach library [kit::libraries] {
        foreach corner [lucidring::config corners library_corners] {
            set built [build::library_data $library $corner [dict get $cells $library] $kind $command $run]
            set path [file join $folder [library_name $library $corner].lib]
            liberty::write $path [dict get $built data]
            puts "liberty: wrote $path"
            foreach record [dict get $built records] {
                lappend left_out {*}[dict get $record left_out]
                lappend checks {*}[arc_checks $library $corner $record]
            }
        }
        foreach {path built} [check_libraries $library [dict get $cells $library] $command $run] {
            foreach record [dict get $built records] {
                lappend left_out {*}[dict get $record left_out]
                lappend checks {*}[arc_checks $library [dict get $built corner] $record]
            }
        }
    }
    write_refinement [lucidring::path build liberty refinement.txt] $checks
    puts "liberty: wrote [lucidring::path build liberty refinement.txt]"
    set report [lucidring::report_path arc_check.md]
    write_arc_report $report $checks $kind $command $run
    puts "liberty: wrote $report"
    check_left_out $left_out
}

# Write the Eq. (1) check libraries of some cells of a library, checked by their index search
# alone, because they are neither written nor the sample, and Eq. (1) judges them end to end.
# Return each path with its build and corner.
proc study::check_libraries {library cells command run} {
    set check_folder [lucidring::path build liberty check]
    file mkdir $check_folder
    set written {}
    foreach corner [lucidring::config corners check_corners] {
        set built [build::library_data $library $corner $cells none $command $run]
        set path [file join $check_folder [library_name $library $corner].lib]
        liberty::write $path [dict get $built data]
        puts "liberty: wrote $path"
        lappend written $path [dict merge $built [dict create corner $corner]]
    }
    return $written
}

# Search the index of a cell in the given libraries and corners, write its index files and the index report
proc study::index {command run cell libraries corners} {
    foreach library $libraries {
        foreach corner $corners {
            puts "index: $library $corner $cell"
            flush stdout
            set context [nldm::context $library $corner $cell]
            set arcs [nldm::search $context]
            foreach arc $arcs {
                puts [format "index: %s %s %s %s %dx%d, quarter-point lattice worst %.3f of the bound" $library $corner $cell \
                    [dict get $arc name] [llength [dict get $arc index_1]] [llength [dict get $arc index_2]] [dict get $arc check worst]]
            }
            puts "index: wrote [index::write $context $arcs $command $run]"
        }
    }
    set path [index::report [lucidring::report_path index.md] $command $run]
    puts "index: wrote $path"
}

# Check that no committed library or report is stale, and fail naming each one that is
proc study::stale {} {
    variable current {}
    set problems [stale_libraries]
    foreach line $current {
        puts "stale: $line"
    }
    lappend problems {*}[stale_reports]
    foreach problem $problems {
        puts "stale: $problem"
    }
    if {[llength $problems]} {
        error "[llength $problems] committed outputs are missing, garbled or stale"
    }
}

# Return the problems of the committed libraries: missing, extra, stale or holding other cells
proc study::stale_libraries {} {
    set files [lsort [glob -nocomplain -directory [build::folder] *.lib]]
    if {![llength $files]} {
        return [list "no committed library in [build::folder]; run make"]
    }
    set problems {}
    set expected {}
    foreach library [kit::libraries] {
        foreach corner [lucidring::config corners library_corners] {
            lappend expected [file join [build::folder] [library_name $library $corner].lib]
        }
    }
    foreach path $expected {
        if {$path ni $files} {
            lappend problems "the committed library $path is missing; run make"
        }
    }
    foreach path $files {
        if {$path ni $expected} {
            lappend problems "$path is not a library of the written corners; remove it"
            continue
        }
        set name [file rootname [file tail $path]]
        foreach library [kit::libraries] {
            foreach corner [lucidring::config corners library_corners] {
                if {[library_name $library $corner] ne $name} continue
                if {[catch {build::check_stale $path $library $corner} cells]} {
                    lappend problems $cells
                } elseif {[lsort $cells] ne [lsort [lucidring::config cells cells]]} {
                    lappend problems "$path holds [join $cells {, }] where the written libraries hold [join [lucidring::config cells cells] {, }]; run make"
                } else {
                    lappend ::study::current "$path is current ([llength $cells] cells)"
                }
            }
        }
    }
    return $problems
}

# Return the problems of the committed reports: missing, garbled, changed, stale or of no stage
proc study::stale_reports {} {
    set problems {}
    set known {}
    foreach name [stage::names] {
        foreach report [stage::entry $name reports] {
            lappend known [lucidring::path {*}[file split $report]]
        }
        set found [stage::check_stage $name]
        lappend problems {*}$found
        if {![llength $found]} {
            puts "stale: [join [stage::entry $name reports] {, }] current (stage $name)"
        }
    }
    foreach path [lsort [glob -nocomplain [lucidring::path reports *.md]]] {
        if {$path ni $known} {
            lappend problems "[build::relative $path] is a report of no stage; remove it or give it a stage"
        }
    }
    return $problems
}

# Judge the gates that CI reads from the committed reports
proc study::gates {} {
    set verdict [gate::judge [gate::committed] [pending_keys]]
    foreach line [dict get $verdict lines] {
        puts $line
    }
    foreach failure [dict get $verdict failures] {
        puts "gates: $failure"
    }
    if {[llength [dict get $verdict failures]]} {
        error "[llength [dict get $verdict failures]] gate failures in the committed reports"
    }
}

# Hold every figure of the sample's reports to its twin in the committed reports
proc study::provenance {} {
    foreach name {rings sensitivity eq6 montecarlo} {
        set sample [lucidring::path build reports $name.md]
        set committed [lucidring::path reports $name.md]
        puts [format "provenance: %-16s %5d figures equal to the committed report" $name.md [gate::provenance $sample $committed]]
    }
}

# Rerun the stale stages of make in data-flow order, and say which were current
proc study::update {command run} {
    stage::forget
    set rerun {}
    foreach name [stage::names] {
        set reasons {}
        if {$name eq "liberty"} {
            set reasons [stale_libraries]
        }
        lappend reasons {*}[stage::check_stage $name]
        if {![llength $reasons]} {
            puts "update: stage $name is current, skipped"
            continue
        }
        puts "update: stage $name is stale: [lindex $reasons 0]"
        if {[stage::design $name]} {
            error "update: stage $name is a design step, which update does not run; run lucidring $name and commit its outputs"
        }
        run_stage $name $command $run
        lappend rerun $name
        stage::forget
    }
    puts "update: [expr {[llength $rerun] ? "reran [join $rerun {, }]" : "every stage was current"}]"
}

# Run one stage of make
proc study::run_stage {name command run} {
    switch -- $name {
        liberty {
            extract
            liberty $command $run full
        }
        kit-tables { kit_tables $command $run }
        rings {
            # Write the check libraries, which a skipped liberty stage leaves unwritten
            foreach library [kit::libraries] {
                check_libraries $library [lucidring::config cells cells] $command $run
            }
            rings $command $run [every_library [lucidring::config cells homogeneous_rings]] [build::folder] [lucidring::path build liberty check]
        }
        kit-sigma { kit_sigma $command $run }
        range { range $command $run }
        sensitivity { sensitivity $command $run {} }
        eq6 { eq6 $command $run [sensitivity_study {}] }
        montecarlo { montecarlo $command $run [sensitivity_study {}] all [montecarlo::setting samples] }
        extraction { extraction $command $run }
        histograms {
            foreach library [kit::libraries] {
                set config [lucidring::path signoff lucidring_${library}_full.toml]
                puts "update: signoff run [build::relative $config]"
                flush stdout
                if {[catch {exec signoff run $config >@stdout 2>@stderr}]} {
                    error "update: signoff run [build::relative $config] failed"
                }
            }
            histograms $command $run
        }
        index { index_report $command $run }
        default { error "update: no command runs stage $name" }
    }
}

# Write the index report from the committed index files
proc study::index_report {command run} {
    set path [index::report [lucidring::report_path index.md] $command $run]
    puts "index: wrote $path"
}

# Return the final check of every arc of a characterised cell
proc study::arc_checks {library corner record} {
    return [lmap arc [dict get $record arcs] {
        dict create library $library corner $corner cell [dict get $record cell name] \
            arc [dict get $arc name] check [dict get $arc check]
    }]
}

# Write the Markdown report of each arc's final index and the worst check point of its tables
proc study::write_arc_report {path checks kind command run} {
    set where [dict get {
        half "every edge midpoint and every cell centre of the committed grid (the half-point lattice)"
        centres "every cell centre of the committed grid and the edge midpoints of the last interval of each axis"
    } $kind]
    set lines [list "# Check of the written arcs" "" \
        "Each arc is characterised on its committed index (the kit cell's grid refined by the midpoint rule in the index search, whose quarter-point lattice check is given in the index report). This build checked each arc at $where. At each point the tables are interpolated bilinearly and compared with a fresh ngspice run of the same deck, with the slowest side state of the arc's timing group. The bound is the specification's 5% or 2 ps, whichever is larger, and the figure given is the worst error as a share of it. An arc over 1 here or in its index search is left out of the written library. The 1.20 V libraries are written only for the Eq. (1) check of the rings, hold only the arc that each ring times, and are not checked again by a build: their rows give the quarter-point lattice check of their index search." "" \
        "| Library | Corner | Cell | Arc | Index | Check points | Table | Worst (of the bound) | Slew (ns) | Load (fF) | Table (ps) | ngspice (ps) | Error (%) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach check $checks {
        set figures [dict get $check check]
        dict for {name error} [dict get $figures tables] {
            lappend lines [format "| %s | %s | %s | %s | %dx%d | %d | %s | %.3f | %.5g | %.5g | %.3f | %.3f | %.2f |" \
                [dict get $check library] [dict get $check corner] [dict get $check cell] [dict get $check arc] \
                [dict get $figures first] [dict get $figures second] [dict get $figures points] $name \
                [dict get $error excess] [expr {[dict get $error slew] * 1e9}] [expr {[dict get $error load] * 1e15}] \
                [expr {[dict get $error table] * 1e12}] [expr {[dict get $error ngspice] * 1e12}] [dict get $error percent]]
        }
    }
    lappend lines "" "This report was made by `$command` in run $run."
    return [stage::write_report liberty $path $lines]
}

# Record each arc's final index and the worst check point of each table
proc study::write_refinement {path checks} {
    set handle [open $path w]
    foreach check $checks {
        set figures [dict get $check check]
        puts $handle [format "%s %s %s %s index %dx%d, %d check points, worst %.3f of the bound %s" \
            [dict get $check library] [dict get $check corner] [dict get $check cell] [dict get $check arc] \
            [dict get $figures first] [dict get $figures second] [dict get $figures points] [dict get $figures worst] \
            [expr {[dict get $figures passed] ? "passed" : "missed"}]]
        dict for {name error} [dict get $figures tables] {
            puts $handle [format "    %-16s worst %.3f of the bound at slew %.6g s, load %.6g F: table %.6g, ngspice %.6g (%.2f%%)" \
                $name [dict get $error excess] [dict get $error slew] [dict get $error load] \
                [dict get $error table] [dict get $error ngspice] [dict get $error percent]]
        }
    }
    close $handle
}

# Fail where an arc was left out and the pending list does not name it
proc study::check_left_out {left_out} {
    set pending [pending_keys]
    set unlisted {}
    foreach item $left_out {
        set key "miss:arc/[dict get $item library]/[dict get $item corner]/[dict get $item cell]/[dict get $item arc]"
        set error [dict get $item check error]
        puts [format "liberty: left out %s, worst check point %s at slew %.6g s, load %.6g F, off by %.2f%%" $key \
            [dict get $error table_name] [dict get $error slew] [dict get $error load] [dict get $error percent]]
        if {$key ni $pending} {
            lappend unlisted $key
        }
    }
    if {[llength $unlisted]} {
        error "arcs left out of the library and missing from signoff/pending: [join $unlisted {, }]"
    }
}

# Judge the timing tables of a written library at the check lattice of their own grids
proc study::lattice {library corner path} {
    variable ::nldm::arc_percent
    variable ::nldm::arc_seconds
    check_library $library
    check_corner $corner
    set header [kit::read_header_file $path]
    check_header_corner $path $header $corner
    set time [kit::unit_scale [dict get $header time_unit]]
    set capacitance [kit::unit_scale [dict get $header capacitive_load_unit]]
    set prefix [dict get [lucidring::config libraries libraries] $library prefix]

    # Gather the timing tables of each arc in seconds and farads
    set arcs [dict create]
    foreach entry [liberty::read_tables $path] {
        set name [dict get $entry name]
        if {$name ni {cell_rise cell_fall rise_transition fall_transition}} continue
        set table [dict get $entry table]
        dict set table index_1 [lmap value [dict get $table index_1] {expr {$value * $time}}]
        dict set table index_2 [lmap value [dict get $table index_2] {expr {$value * $capacitance}}]
        dict set table values [lmap row [dict get $table values] {lmap value $row {expr {$value * $time}}}]
        set edge [expr {[string match *rise* $name] ? "rise" : "fall"}]
        set figure [expr {[string match cell_* $name] ? "delay" : "slew"}]
        set when [expr {[dict exists $entry when] ? [dict get $entry when] : ""}]
        dict set arcs [list [dict get $entry cell] [dict get $entry related_pin] [dict get $entry pin] $when] $name \
            [dict create edge $edge figure $figure table $table]
    }
    if {![dict size $arcs]} {
        error "$path holds no timing table"
    }

    # Simulate each arc at its lattice and judge its tables
    set checks {}
    dict for {key tables} $arcs {
        lassign $key cell input output when
        if {![string match ${prefix}__* $cell]} {
            error "$path holds $cell, which is not a $library cell"
        }
        set context [nldm::context $library $corner [string range $cell [string length ${prefix}__] end]]
        set matching [lmap arc [nldm::context_arcs $context] {
            expr {[dict get $arc input] eq $input && [dict get $arc output] eq $output && [dict get $arc when] eq $when ? $arc : [continue]}
        }]
        if {[llength $matching] != 1} {
            error "$path has an arc $input to $output of $cell[expr {$when eq "" ? "" : " when $when"}] that its function does not have"
        }
        set grid [dict get [lindex [dict values $tables] 0] table]
        set first [dict get $grid index_1]
        set second [dict get $grid index_2]
        set requests [dict create 0 [nldm::check_points $first $second]]
        set points [dict get [nldm::simulate $context $matching $requests] 0]
        lappend checks [dict create library $library corner $corner cell $cell arc [dict get [lindex $matching 0] name] \
            check [nldm::lattice_check $tables $points $first $second $arc_percent $arc_seconds]]
    }
    return $checks
}

# Print the lattice check of a written library, and fail where an arc misses its bound
proc study::lattice_report {library corner path} {
    set checks [lattice $library $corner $path]
    set text [file join [lucidring::path build] lattice.txt]
    write_refinement $text $checks
    set handle [open $text r]
    puts -nonewline [read $handle]
    close $handle
    puts "lattice: wrote $text"
    lattice_verdict $checks
}

# Fail where any arc of a lattice check missed its bound, naming the worst
proc study::lattice_verdict {checks} {
    set missed [lmap check $checks {expr {[dict get $check check passed] ? [continue] : $check}}]
    if {![llength $missed]} {
        puts "lattice: every one of [llength $checks] arcs within the bound"
        return
    }
    set worst [lindex $missed 0]
    foreach check $missed {
        if {[dict get $check check worst] > [dict get $worst check worst]} {
            set worst $check
        }
    }
    error [format "lattice: %d of %d arcs missed the bound, the worst %s %s at %.3f of the bound" [llength $missed] \
        [llength $checks] [dict get $worst cell] [dict get $worst arc] [dict get $worst check worst]]
}

# Time an arc point of hd inv_1 as decks of their own through the pool and as runs of one
# batched deck, on the loads of one slew of the committed table, in build/bench unless a
# folder is given
proc study::bench {{folder ""}} {
    set library hd
    set corner tt_025C_1v80
    set context [nldm::context $library $corner inv_1]
    set arc [lindex [nldm::arcs [dict get $context function]] 0]
    set state [lindex [dict get $arc states] 0]

    # Take the loads and the middle slew of the committed table
    set path [lucidring::path liberty sample [library_name $library $corner].lib]
    set header [kit::read_header_file $path]
    set time [kit::unit_scale [dict get $header time_unit]]
    set capacitance [kit::unit_scale [dict get $header capacitive_load_unit]]
    set table [dict get [lindex [liberty::read_tables $path] 0] table]
    set slews [dict get $table index_1]
    set slew [expr {[lindex $slews [expr {[llength $slews] / 2}]] * $time}]
    set loads [lmap value [dict get $table index_2] {expr {$value * $capacitance}}]
    set count [llength $loads]
    set singles [lmap load $loads {nldm::arc_job $context $arc $state $slew $load}]
    set batch [nldm::batch_job $context $arc $state $slew [lmap load $loads {list $load 1}]]
    puts [format "bench: %s inv_1 at %s, slew %.6g ns, the %d loads of the committed table" $library $corner \
        [expr {$slew * 1e9}] $count]

    # Simulate into a cache of its own, so that neither side finds its decks cached
    if {$folder eq ""} {
        set folder [lucidring::path build bench]
    }
    set run [file join $folder run]
    set saved [list $::cache::folder $::pool::folder]
    set ::cache::folder [file join $folder cache]
    set ::pool::folder $run
    try {
        # Claim the run folders before clearing the bench folder, and keep the owner file
        pool::claim
        foreach path [glob -nocomplain -directory $folder *] {
            if {[file tail $path] ne "run"} {
                file delete -force $path
            }
        }
        foreach path [glob -nocomplain -directory $run *] {
            if {[file tail $path] ne "owner"} {
                file delete -force $path
            }
        }

        # Hash the model files before the clock starts
        cache::key [pool::deck_text $batch]

        # Time both sides
        set start [clock milliseconds]
        pool::run $singles
        set single_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        set start [clock milliseconds]
        pool::run [list $batch]
        set batch_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    } finally {
        lassign $saved ::cache::folder ::pool::folder
    }

    # Count both workers for the whole of the pool's time
    set single_point [expr {$single_seconds * $::pool::size / $count}]
    set batch_point [expr {$batch_seconds / $count}]
    puts [format "bench: %d decks of their own through the pool on %d workers: %.2f s, %.3f worker-seconds a point" \
        $count $::pool::size $single_seconds $single_point]
    puts [format "bench: one deck of %d runs in one ngspice: %.2f s, %.3f s a point" $count $batch_seconds $batch_point]
    puts [format "bench: a point costs %.2f times as much in a deck of its own" [expr {$single_point / $batch_point}]]
}

# Read the keys of signoff/pending
proc study::pending_keys {} {
    return [lmap row [pending::read [lucidring::path signoff pending]] {lindex $row 0}]
}

# Check and print the pending list
proc study::pending {} {
    set path [lucidring::path signoff pending]
    set rows [pending::read $path]
    pending::check $rows [pending::configurations]
    puts "pending: [llength $rows] open items in signoff/pending"
    foreach row $rows {
        puts [format "  %-32s %s" {*}$row]
    }
}

# Copy the built sample libraries into liberty/sample
proc study::keep_sample {} {
    set built [lucidring::path build liberty sample]
    set files [glob -nocomplain -directory $built *.lib]
    if {![llength $files]} {
        error "no built sample in $built; run make first"
    }
    foreach file $files {
        set target [lucidring::path liberty sample [file tail $file]]
        file copy -force $file $target
        puts "sample: wrote $target"
    }
}

# Return the Eq. (1) period of a ring cell in a written library, with its side pins held at the ring's ties.
# A ring with a closing cell is timed as a chain of its own stages in ring order.
proc study::eq1_period {path library cell} {
    set ring_cells [lucidring::config cells ring_cells]
    set ring_cell [dict get $ring_cells $cell]
    if {[ring::closing $cell] eq ""} {
        return [sta::ring_period $path [kit::cell_name $library $cell] [dict get $ring_cell input] \
            [dict get $ring_cell output] [dict get $ring_cell ties]]
    }

    # List the ring's stages with their own pins
    set stages {}
    foreach name [ring::stage_cells [ring::options [list -cell $cell]]] {
        set pins [dict get $ring_cells $name]
        if {[llength [dict get $pins ties]]} {
            error "study: the $name stage of the $cell ring has side pins, which a chain of mixed cells cannot hold"
        }
        lappend stages [list [kit::cell_name $library $name] [dict get $pins input] [dict get $pins output]]
    }
    return [sta::mixed_ring_period $path $stages]
}

# Return the ring options of a cell in the study. A ring with a closing cell times that cell,
# its stage 1, so that its share of the period can be reported.
proc study::ring_options {cell} {
    set options [list -cell $cell]
    if {[ring::closing $cell] ne ""} {
        lappend options -share 1
    }
    return $options
}

# Sweep the rings of one kit cell each in both libraries and compare two supplies with Eq. (1).
# The written libraries are read from one folder at the top supply and another at the check corner.
proc study::rings {command run by_library folder check_folder} {
    set corner tt_025C_1v80
    set corners [lucidring::config corners corners]
    set check_corner [lindex [lucidring::config corners check_corners] 0]
    set check_vdd [dict get $corners $check_corner vdd]
    set vdd [dict get $corners $corner vdd]
    set cells [lsort -unique -command {apply {{a b} {
        set order [lucidring::config cells homogeneous_rings]
        expr {[lsearch -exact $order $a] - [lsearch -exact $order $b]}
    }}} [concat {*}[dict values $by_library]]]

    # Check that every ring inverts with its ties before any deck is built
    dict for {library library_cells} $by_library {
        foreach line [ring::check_stages [list $library] $library_cells] {
            puts "rings: $line"
        }
    }

    # Predict the periods from the written libraries
    set plans [dict create]
    set predicted [dict create]
    dict for {library library_cells} $by_library {
        set sample [file join $folder [library_name $library $corner].lib]
        set check [file join $check_folder [library_name $library $check_corner].lib]
        foreach path [list $sample $check] {
            if {![file readable $path]} {
                error "no written library $path; run lucidring liberty first"
            }
        }
        foreach cell $library_cells {
            set top [eq1_period $sample $library $cell]
            set low [eq1_period $check $library $cell]
            puts [format "rings: %s %s, Eq. (1) %.4f ns at %.2f V and %.4f ns at %.2f V" $library $cell \
                [expr {$top * 1e9}] $vdd [expr {$low * 1e9}] $check_vdd]
            dict set predicted $cell $library [dict create $vdd $top $check_vdd $low]
            dict set plans $cell $library [dict create supplies [ring::supplies $library $cell] estimate $top]
        }
    }

    # Sweep each cell's rings of both libraries together
    set results [dict create]
    foreach cell $cells {
        puts "rings: sweeping the $cell rings of [join [dict keys [dict get $plans $cell]] { and }]"
        dict set results $cell [ring::sweeps $corner [dict get $plans $cell] {*}[ring_options $cell]]

        # Print the share of the closing cell at every supply
        set closing [ring::closing $cell]
        if {$closing eq ""} continue
        dict for {library points} [dict get $results $cell] {
            foreach point $points {
                puts [format "rings: %s %s %.2f V, the closing %s takes %.2f%% of the period" $library $cell \
                    [dict get $point vdd] $closing [expr {100.0 * [dict get $point share]}]]
            }
        }
    }

    # Sweep the inv_1 rings on the plain netlists for comparison, from the extracted ring's Eq. (1)
    # period. That estimate is longer than the plain period, so the highest supply takes a
    # coarser time step than the supplies below it.
    set plain {}
    set stress {}
    if {"inv_1" in $cells} {
        set plan [dict get $plans inv_1]
        set plain [ring::sweeps $corner $plan -view plain]

        # Sweep the same rings on the stress view for the shuttle team, from the extracted ring's
        # period at the highest supply
        set stress_plan [dict create]
        dict for {library entry} $plan {
            dict set stress_plan $library [dict create supplies [dict get $entry supplies] \
                estimate [dict get [lindex [dict get $results inv_1 $library] 0] period]]
        }
        set stress [ring::sweeps $corner $stress_plan -view stress]
        dict for {library points} $stress {
            foreach point $points extracted [dict get $results inv_1 $library] {
                puts [format "rings: %s inv_1 %.2f V, extracted %.4f ns, stress %.4f ns, stress / extracted %.3f" $library \
                    [dict get $point vdd] [expr {[dict get $extracted period] * 1e9}] [expr {[dict get $point period] * 1e9}] \
                    [expr {[dict get $point period] / [dict get $extracted period]}]]
            }
        }
    }

    # Compare the ngspice periods with Eq. (1)
    set rows [ring::eq1_rows $results $predicted]
    set misses {}
    foreach row $rows {
        puts [format "rings: %s %s %.2f V, ngspice %.4f ns, Eq. (1) %.4f ns, %+.2f%%" [dict get $row library] \
            [dict get $row cell] [dict get $row vdd] [expr {[dict get $row period] * 1e9}] \
            [expr {[dict get $row eq1] * 1e9}] [dict get $row error]]
        if {![dict get $row passed]} {
            lappend misses [format "%s %s at %g V (%+.2f%%)" [dict get $row library] [dict get $row cell] \
                [dict get $row vdd] [dict get $row error]]
        }
    }
    set path [lucidring::report_path rings.md]
    ring::report $path $corner $results $command $run [list [ring::eq1_section $rows]] $plain $stress
    puts "rings: wrote $path"
    if {[llength $misses]} {
        error "Eq. (1) misses the ring period by more than [format %g $::ring::eq1_limit]%: [join $misses {, }]"
    }
}

# Compute the sensitivities of every ring type of both libraries at tt, over the allowed sweep
# or the supplies of a scope of {library type vdd} entries
proc study::sensitivity_study {scope} {
    set libraries [kit::libraries]
    set options {}
    if {[llength $scope]} {
        set libraries [lmap library $libraries {expr {$library in [lmap entry $scope {lindex $entry 0}] ? $library : [continue]}}]
        set options [list -select [list study::sample_checks $scope]]
    }
    return [sensitivity::study tt_025C_1v80 $libraries [dict keys [lucidring::config cells ring_types]] $scope {*}$options]
}

# Choose the devices whose step and time-step checks make sample runs again: those that carry at
# least the configured share of the Eq. (6) variance of a gated comparison of the scope, under the
# Monte Carlo's variation model, by library, ring type and supply
proc study::sample_checks {scope points} {
    set least [lucidring::config comparisons sample_check_share]
    set model [variation::model [montecarlo::setting model]]
    set chosen [dict create]
    foreach entry $scope {
        lassign $entry library type vdd
        set vdd [format %.3f $vdd]
        if {![dict exists $points $library $type $vdd]} {
            error "study: the sensitivity study has no point of the gated comparison $library $type $vdd V"
        }
        set devices [eq6::devices [dict get $points $library $type $vdd devices] $model [kitsigma::sigmas] [eq6::stands_for $type]]
        set total [eq6::variance $devices]
        if {$total <= 0} {
            error "study: Eq. (6) gives the gated comparison $library $type $vdd V a variance of $total"
        }
        set keys {}
        foreach device $devices {
            if {[eq6::variance [list $device]] >= $least * $total} {
                lappend keys [dict get $device key]
            }
        }
        dict set chosen $library $type $vdd $keys
    }
    return $chosen
}

# Compute the sensitivities, write their report, check the step and time-step checks and return the study
proc study::sensitivity {command run scope} {
    set study [sensitivity_study $scope]
    set path [sensitivity::report [lucidring::report_path sensitivity.md] $study $command $run]
    puts "sensitivity: wrote $path"
    set outcome [sensitivity::check_checks [dict get $study checks] [pending_keys]]
    puts "sensitivity: [dict get $outcome checked] step and time-step checks, [dict get $outcome missed] missed and listed in signoff/pending"
    return $study
}

# Predict the frequency variance of every variation model with Eq. (6) from a sensitivity study
proc study::eq6 {command run study} {
    set models [lmap path [lsort [glob -directory [lucidring::path config variation] *.tcl]] {file rootname [file tail $path]}]
    set predictions [eq6::predict $study $models [kitsigma::sigmas]]
    set path [eq6::report [lucidring::report_path eq6.md] $predictions $command $run]
    puts "eq6: wrote $path"
}

# Run the injected Monte Carlo on the supplies of a scope, all or gated, and compare it with a sensitivity study
proc study::montecarlo {command run sensitivity scope samples {gated {}}} {
    if {![llength $gated]} {
        set gated [montecarlo::gated]
    }
    set corner tt_025C_1v80
    set types [dict keys [lucidring::config cells ring_types]]

    # Plan every supply of the sweep, or only those of the gated comparisons
    set plan [dict create]
    if {$scope eq "all"} {
        foreach library [kit::libraries] {
            foreach type $types {
                dict set plan $library $type [sensitivity::supplies $library $type]
            }
        }
    } else {
        foreach entry $gated {
            lassign $entry library type vdd
            set supplies {}
            if {[dict exists $plan $library $type]} {
                set supplies [dict get $plan $library $type]
            }
            dict set plan $library $type [lsort -real -decreasing -unique [linsert $supplies end [format %.3f $vdd]]]
        }
    }
    set study [montecarlo::study $corner $sensitivity $plan [montecarlo::setting model] $samples]
    set path [montecarlo::report [lucidring::report_path montecarlo.md] $study [lucidring::path build plots] $command $run]
    puts "montecarlo: wrote $path and its plots in [lucidring::path build plots]"
    puts "montecarlo: [montecarlo::check_gated $study $gated] gated comparisons within the Eq. (6) bound"
}

# Choose the rows of the extraction by the linearisation rule and write them, a design step
proc study::extraction_rows {command run} {
    set corner tt_025C_1v80
    set points [extraction::curvature $corner [kit::libraries] [extraction::setting ring_types]]
    set chosen [extraction::choose_rows $points [extraction::setting cases] [kitsigma::sigmas]]
    set path [extraction::rows_report [lucidring::report_path extraction_rows.md] $points $chosen \
        [extraction::setting cases] $command $run]
    puts "extraction-rows: wrote $path"
    set path [extraction::write_rows [lucidring::path config extraction_rows.tcl] [dict get $chosen kept] \
        [stage::digest extraction-rows] $command $run]
    puts "extraction-rows: wrote $path"
}

# Run the recovery of every case, write its report and judge its misses against the pending list
proc study::extraction {command run {sensitivity {}}} {
    if {![dict size $sensitivity]} {
        set sensitivity [sensitivity_study {}]
    }
    set outcome [extraction::study tt_025C_1v80 $sensitivity]
    set path [extraction::report [lucidring::report_path extraction.md] $outcome $command $run]
    puts "extraction: wrote $path"
    set verdict [gate::judge [list [gate::extraction $path]] [pending_keys]]
    foreach line [dict get $verdict lines] {
        puts $line
    }
    if {[llength [dict get $verdict failures]]} {
        error "extraction: [join [dict get $verdict failures] {; }]"
    }
}

# Compare inv_1 of both libraries with the kit's own tables on the extracted and stress views
proc study::kit_tables {command run} {
    set entries [kittables::study tt_025C_1v80 [kit::libraries] inv_1]
    set path [kittables::report [lucidring::report_path kit_tables.md] $entries $command $run]
    foreach entry $entries {
        foreach view $kittables::views {
            dict for {name figures} [dict get $entry views $view] {
                puts [format "kit tables: %s %s %s %-16s median %+.2f%%, worst %+.2f%%" [dict get $entry library] \
                    [dict get $entry cell] $view $name [dict get $figures median] [dict get $figures worst percent]]
            }
        }
    }
    puts "kit tables: wrote $path"
}

# Write the error histograms of the tables that the full sign-off runs compared
proc study::histograms {command run} {
    set folders [histogram::folders [lucidring::path build signoff] [kit::libraries]]
    set studies [lmap library [dict keys $folders] {histogram::read_folder [dict get $folders $library] $library}]
    set path [histogram::report [lucidring::report_path histograms.md] $studies [lucidring::path build plots] $command $run]
    foreach study $studies {
        foreach kind {kit ngspice} {
            set summary [kittables::summary [dict get $study $kind]]
            puts [format "histograms: %s %-7s %5d points, median %+.2f%%, worst %+.2f%%" [dict get $study library] $kind \
                [dict get $summary points] [dict get $summary median] [dict get $summary worst percent]]
        }
    }
    puts "histograms: wrote $path and its plots in [lucidring::path build plots]"
}

proc study::kit_sigma {command run} {
    set sigmas [kitsigma::study $command $run]
    puts "kit sigma: wrote [lucidring::report_path kit_sigma.md]"
    return $sigmas
}

# Run the range study of the extraction rings at every corner and check the allowed sweep
proc study::range {command run} {
    set sigmas [kit_sigma $command $run]
    set types [dict keys [lucidring::config cells ring_types]]
    set corners [lucidring::config corners library_corners]
    foreach corner {ss_n40C_1v44 ff_100C_1v95} {
        lappend corners $corner
    }
    set sweeps [range::study $corners [kit::libraries] $types $sigmas]
    set path [range::report [lucidring::report_path ring_range.md] $sweeps $types $command $run]
    puts "range: wrote $path"
    range::check_allowed $sweeps tt_025C_1v80
}

# Sweep the candidate slow stages and check that cells/ holds the chosen ones
proc study::sizing {command run} {
    set candidates [lucidring::config sizing candidates]
    set corners [lucidring::config sizing sizing_corners]
    set types [range::add_candidates $candidates [lucidring::path build sizing]]
    puts "sizing: wrote the candidate cells to [lucidring::path build sizing]"

    # Probe the kit sigma of every candidate's devices
    set subckts [lmap type $types {
        set cell [lindex [dict get [lucidring::config cells ring_types] $type] 0]
        dict get [ring::cell_view hd $cell] subckt
    }]
    set settings [kitsigma::settings]
    set figures [kitsigma::probe [kitsigma::geometries $subckts] [dict get $settings seed] [dict get $settings samples]]
    set sigmas [dict map {key figure} $figures {dict get $figure sigma}]

    set sweeps [range::study $corners [kit::libraries] $types $sigmas]
    set ranked [dict create]
    dict for {cell entries} $candidates {
        dict set ranked $cell [range::rank $sweeps [kit::libraries] [dict keys $entries] $corners]
    }
    set path [range::sizing_report [lucidring::report_path cell_sizing.md] $candidates $ranked \
        [kit::libraries] $corners $command $run]
    puts "sizing: wrote $path"
    dict for {cell entries} $candidates {
        set best [lindex [dict get $ranked $cell] 0]
        if {![dict get $best usable]} {
            error "sizing: no candidate of $cell meets the range rule with half of the period in its slow stage"
        }
        puts "sizing: $cell takes candidate [dict get $best type]"
        range::check_chosen $cell [dict get $entries [dict get $best type]]
    }
}
