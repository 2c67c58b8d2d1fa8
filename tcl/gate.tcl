# Gates read from the committed reports

namespace eval gate {
    # Specification bound of the lattice gate, as a share of the arc bound
    variable lattice_bound 1.0

    # Columns that name a figure's row rather than hold a figure
    variable key_columns {Library Ring Cell Corner Arc Table Device Type {W/L (um)} m Parameter Check {Supply (V)} Gated}
}

# Read a report's text
proc gate::report_text {path} {
    if {![file readable $path]} {
        error "gate: the report $path is missing"
    }
    return [build::file_text $path]
}

# Read the rows of a table whose header is at an index of a report's lines, each row a dict by
# column name, up to the first line that is no row; return the rows and the index after them
proc gate::rows {path lines index header} {
    set rows {}
    for {set row [expr {$index + 2}]} {$row < [llength $lines]} {incr row} {
        set text [lindex $lines $row]
        if {[string index [string trim $text] 0] ne "|"} break
        set values [cells $text]
        if {[llength $values] != [llength $header]} {
            error "gate: line [expr {$row + 1}] of $path has [llength $values] cells where its table has [llength $header]"
        }
        set record [dict create]
        foreach name $header value $values {
            dict set record $name $value
        }
        lappend rows $record
    }
    return [list $rows $row]
}

# Split one Markdown table row into its trimmed cells
proc gate::cells {line} {
    set inner [string range [string trim $line] 1 end-1]
    return [lmap cell [split $inner |] {string trim $cell}]
}

# Return the rows of every table of a report whose header holds every named column, each row a
# dict by column name. No such table, a row of another width or a table of no rows fails.
proc gate::table {path columns} {
    set lines [split [report_text $path] \n]
    set rows {}
    set tables 0
    for {set index 0} {$index < [llength $lines] - 1} {incr index} {
        set line [lindex $lines $index]
        if {[string index [string trim $line] 0] ne "|"} continue
        set header [cells $line]
        if {[llength [lmap column $columns {expr {$column in $header ? [continue] : $column}}]]} continue
        if {![regexp {^\|(-+\|)+$} [string trim [lindex $lines $index+1]]]} {
            error "gate: the table of [join $columns {, }] in $path has no rule line under its header"
        }
        incr tables
        lassign [rows $path $lines $index $header] found next
        if {![llength $found]} {
            error "gate: a table of [join $columns {, }] in $path has no rows"
        }
        lappend rows {*}$found
        set index [expr {$next - 1}]
    }
    if {!$tables} {
        error "gate: $path has no table with the columns [join $columns {, }]"
    }
    return $rows
}

# Fail where some rows lack a key that the study must give, naming the first
proc gate::require {path what found wanted} {
    foreach key $wanted {
        if {$key ni $found} {
            error "gate: $path has no row of $what [join $key { }]"
        }
    }
}

# Return a cell as a number, failing on a text
proc gate::number {path row column} {
    set value [dict get $row $column]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "gate: '$value' in column $column of $path is not a number"
    }
    return $value
}

# Judge the half-point lattice of the committed libraries, an accuracy gate
proc gate::lattice {path} {
    variable lattice_bound
    set misses {}
    set rows [table $path {Library Corner Cell Arc Table {Worst (of the bound)}}]
    set found [lsort -unique [lmap row $rows {list [dict get $row Library] [dict get $row Corner] [dict get $row Cell]}]]
    set wanted {}
    foreach library [kit::libraries] {
        foreach corner [concat [lucidring::config corners library_corners] [lucidring::config corners check_corners]] {
            foreach cell [lucidring::config cells cells] {
                lappend wanted [list $library $corner [kit::cell_name $library $cell]]
            }
        }
    }
    require $path "the library, corner and cell" $found $wanted
    foreach row $rows {
        set worst [number $path $row {Worst (of the bound)}]
        if {$worst > $lattice_bound} {
            lappend misses [format "%s %s %s %s %s at %s of the bound" [dict get $row Library] [dict get $row Corner] \
                [dict get $row Cell] [dict get $row Arc] [dict get $row Table] $worst]
        }
    }
    return [dict create gate lattice accuracy 1 checked [llength $rows] misses $misses]
}

# Judge Eq. (1) of every ring, an accuracy gate
proc gate::eq1 {path} {
    set limit $::ring::eq1_limit
    set misses {}
    set rows [table $path {Cell Library {Supply (V)} {Error (%)}}]
    set found [lsort -unique [lmap row $rows {list [dict get $row Cell] [dict get $row Library] [dict get $row {Supply (V)}]}]]
    set wanted {}
    set corners [lucidring::config corners corners]
    foreach cell [lucidring::config cells homogeneous_rings] {
        foreach library [kit::libraries] {
            foreach corner [concat [lucidring::config corners library_corners] [lucidring::config corners check_corners]] {
                if {![string match tt_* $corner]} continue
                lappend wanted [list $cell $library [format %.2f [dict get $corners $corner vdd]]]
            }
        }
    }
    require $path "the ring and supply" $found $wanted
    foreach row $rows {
        set error [number $path $row {Error (%)}]
        if {abs($error) > $limit} {
            lappend misses [format "%s %s %s V off by %s%%" [dict get $row Cell] [dict get $row Library] \
                [dict get $row {Supply (V)}] $error]
        }
    }
    return [dict create gate eq1 accuracy 1 checked [llength $rows] misses $misses]
}

# Judge the Eq. (6) error of every gated comparison, an accuracy gate, and require a row for
# each comparison of config/comparisons.tcl
proc gate::eq6 {path} {
    set limit [dict get [lucidring::config montecarlo limits] eq6]
    set misses {}
    set found {}
    set rows [table $path {Library Ring {Supply (V)} Gated {Eq. (6) error (%)}}]
    foreach row $rows {
        if {[dict get $row Gated] ni {yes no}} {
            error "gate: '[dict get $row Gated]' in column Gated of $path is neither yes nor no"
        }
        if {[dict get $row Gated] ne "yes"} continue
        set key [list [dict get $row Library] [type_name [dict get $row Ring]] [format %.2f [number $path $row {Supply (V)}]]]
        lappend found $key
        set error [number $path $row {Eq. (6) error (%)}]
        if {abs($error) > $limit} {
            lappend misses [format "%s %s %s V off by %s%%" {*}$key $error]
        }
    }
    foreach entry [lucidring::config comparisons rings] {
        lassign $entry library type vdd
        set key [list $library $type [format %.2f $vdd]]
        if {$key ni $found} {
            error "gate: $path has no gated row of the comparison $key"
        }
    }
    return [dict create gate eq6 accuracy 1 checked [llength $found] misses $misses]
}

# Turn a ring label of a report into its type name
proc gate::type_name {label} {
    return [string map {- _} [string tolower $label]]
}

# Judge the step and time-step checks of the sensitivities, whose misses must be listed
proc gate::sensitivity {path} {
    set misses {}
    set rows [table $path {Library Ring {Supply (V)} Device Parameter Check {Change (%)} Within}]
    set limits [lucidring::config sensitivity limits]
    foreach row $rows {
        set kinds {{twice the step} step {half the time step} timestep}
        if {![dict exists $kinds [dict get $row Check]]} {
            error "gate: the check '[dict get $row Check]' of $path is none of '[join [dict keys $kinds] {', '}]'"
        }
        set kind [dict get $kinds [dict get $row Check]]
        set change [number $path $row {Change (%)}]
        set within [dict get $row Within]
        if {$within ni {yes no}} {
            error "gate: '$within' in column Within of $path is neither yes nor no"
        }
        if {($within eq "yes") != (abs($change) <= [dict get $limits $kind])} {
            error "gate: a row of $path says '$within' for a change of $change% against a limit of [dict get $limits $kind]%"
        }
        if {$within eq "yes"} continue
        lappend misses [format "miss:sensitivity/%s/%s/%.2f/%s/%s/%s" [dict get $row Library] [type_name [dict get $row Ring]] \
            [number $path $row {Supply (V)}] [dict get $row Device] [dict get $row Parameter] $kind]
    }
    return [dict create gate sensitivity accuracy 0 checked [llength $rows] misses $misses prefix miss:sensitivity/]
}

# Judge the recovery of the extraction report: a recovered sigma of the recovery case outside its
# bound, a kept row past the paired-error limit and a budget whose miss chance passes its limit
# are misses that must be listed
proc gate::extraction {path} {
    set limits [lucidring::config extraction limits]
    set names {sigma_VthN vth_n sigma_VthP vth_p {sigma L} l}
    set misses {}
    set checked 0

    # Recovered sigmas
    set found {}
    foreach row [table $path {Library Case Sigma Injected Recovered {Error (%)} Within}] {
        set within [dict get $row Within]
        if {[dict get $row Case] ne "recovery"} {
            if {$within ne "reported"} {
                error "gate: '$within' in column Within of $path for the case [dict get $row Case], which is reported and not judged"
            }
            continue
        }
        if {![dict exists $names [dict get $row Sigma]]} {
            error "gate: '[dict get $row Sigma]' in column Sigma of $path is no sigma of the extraction"
        }
        set name [dict get $names [dict get $row Sigma]]
        lappend found [list [dict get $row Library] $name]
        set error [dict get $row {Error (%)}]
        if {$error eq "unresolved"} {
            set passed 0
        } else {
            set passed [expr {abs([number $path $row {Error (%)}]) <= [dict get $limits recovery]}]
        }
        if {$within ni {yes no} || ($within eq "yes") != $passed} {
            error "gate: a row of $path says '$within' for an error of $error against a limit of [dict get $limits recovery]%"
        }
        incr checked
        if {!$passed} {
            lappend misses "miss:extraction/[dict get $row Library]/recovery/$name"
        }
    }
    set wanted {}
    foreach library [kit::libraries] {
        foreach name [dict values $names] {
            lappend wanted [list $library $name]
        }
    }
    require $path "the library and sigma of the recovery" $found $wanted

    # Kept rows
    foreach row [table $path {Library Ring {Supply (V)} Case {Paired error, linearity run (%)} {Paired error, case (%)} Within}] {
        set paired [number $path $row {Paired error, case (%)}]
        set passed [expr {abs($paired) <= [dict get $limits linear]}]
        if {[dict get $row {Paired error, linearity run (%)}] ne ""} {
            set linearity [number $path $row {Paired error, linearity run (%)}]
            set passed [expr {$passed && abs($linearity) <= [dict get $limits linear]}]
            append paired "% and $linearity"
        }
        set within [dict get $row Within]
        if {$within ni {yes no} || ($within eq "yes") != $passed} {
            error "gate: a row of $path says '$within' for a paired error of $paired% against a limit of [dict get $limits linear]%"
        }
        incr checked
        if {$within eq "no"} {
            lappend misses [format "miss:extraction/%s/%s/%.2f/%s/paired" [dict get $row Library] [type_name [dict get $row Ring]] \
                [number $path $row {Supply (V)}] [dict get $row Case]]
        }
    }

    # Budget of the recovery case
    foreach row [table $path {Library Case Sigma {Miss chance (%)} Within}] {
        if {[dict get $row Case] ne "recovery"} continue
        set chance [number $path $row {Miss chance (%)}]
        set within [dict get $row Within]
        if {$within ni {yes no} || ($within eq "yes") != ($chance <= [dict get $limits miss_chance])} {
            error "gate: a row of $path says '$within' for a miss chance of $chance% against a limit of [dict get $limits miss_chance]%"
        }
        incr checked
        if {$within eq "no"} {
            lappend misses "miss:extraction/[dict get $row Library]/recovery/[dict get $names [dict get $row Sigma]]/budget"
        }
    }
    # k factors of the kit-mismatch fit that the committed LVF may not use
    foreach row [table $path {Library Fit Factor Recovered Usable}] {
        set usable [dict get $row Usable]
        if {$usable eq "reported"} continue
        if {$usable ni {yes no}} {
            error "gate: '$usable' in column Usable of $path is neither yes, no nor reported"
        }
        if {[dict get $row Factor] ni {k_N k_P}} {
            error "gate: '[dict get $row Factor]' in column Factor of $path is no k factor of the kit-shaped rule"
        }
        incr checked
        if {$usable eq "no"} {
            lappend misses "miss:extraction/[dict get $row Library]/kit/[string tolower [dict get $row Factor]]"
        }
    }
    return [dict create gate extraction accuracy 0 checked $checked misses $misses prefix miss:extraction/]
}

# Judge every gate whose figures CI reads from the committed reports. An accuracy gate fails on
# any miss; another gate fails on a miss that the pending list does not hold and on a listed one
# that no longer misses. Return the lines to print and the failures.
proc gate::judge {results pending} {
    set lines {}
    set failures {}
    foreach result $results {
        set gate [dict get $result gate]
        set misses [dict get $result misses]
        lappend lines [format "gates: %-11s %4d checked, %d missed" $gate [dict get $result checked] [llength $misses]]
        if {[dict get $result accuracy]} {
            foreach miss $misses {
                lappend failures "accuracy gate $gate missed: $miss"
            }
            continue
        }
        foreach miss $misses {
            if {$miss ni $pending} {
                lappend failures "gate $gate: $miss misses and signoff/pending does not list it"
            }
        }
        foreach key $pending {
            if {[string match [dict get $result prefix]* $key] && $key ni $misses} {
                lappend failures "gate $gate: signoff/pending lists $key, which no longer misses"
            }
        }
    }
    return [dict create lines $lines failures $failures]
}

# Read every gate from the committed reports, each checked against its stage digest first
proc gate::committed {} {
    set folder [lucidring::path reports]
    foreach name {arc_check rings sensitivity montecarlo extraction} {
        stage::check_report [file join $folder $name.md]
    }
    return [list \
        [lattice [file join $folder arc_check.md]] \
        [eq1 [file join $folder rings.md]] \
        [sensitivity [file join $folder sensitivity.md]] \
        [eq6 [file join $folder montecarlo.md]] \
        [extraction [file join $folder extraction.md]]]
}

# Return every figure of a report's tables as a dict from its place (section, row keys and
# column) to its text as printed. A short line above a table (a caption) joins its section,
# and a column name that a header repeats is numbered.
proc gate::figures {path} {
    variable key_columns
    set figures [dict create]
    set section ""
    set caption ""
    set lines [split [report_text $path] \n]
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {^#+\s+(.*)$} $line -> heading]} {
            set section $heading
            set caption ""
            continue
        }
        if {[string index [string trim $line] 0] ne "|" || ![regexp {^\|(-+\|)+$} [string trim [lindex $lines $index+1]]]} {
            if {[string trim $line] ne ""} {
                set caption [expr {[string length $line] <= 100 ? [string trim $line] : ""}]
            }
            continue
        }
        set header {}
        foreach name [cells $line] {
            set numbered $name
            for {set count 2} {$numbered in $header} {incr count} {
                set numbered "$name ($count)"
            }
            lappend header $numbered
        }
        set keys [lmap column $header {expr {$column in $key_columns || $column eq [lindex $header 0] ? $column : [continue]}}]
        lassign [rows $path $lines $index $header] records next
        foreach record $records {
            set place [list [string trimright "$section $caption"] [lmap key $keys {list $key [dict get $record $key]}]]
            dict for {name value} $record {
                if {$name in $keys} continue
                if {[dict exists $figures [list {*}$place $name]]} {
                    error "gate: two figures of $path share section '$section', [join [lmap key [lindex $place 1] {join $key { }}] {, }], column $name"
                }
                dict set figures [list {*}$place $name] $value
            }
        }
        set index [expr {$next - 1}]
        set caption ""
    }
    return $figures
}

# Compare every figure of a sample report that the committed report also holds, and fail
# naming the first one that differs. Return the count compared.
proc gate::provenance {sample committed} {
    set built [figures $sample]
    set kept [figures $committed]
    set compared 0
    dict for {place value} $built {
        if {![dict exists $kept $place]} {
            lassign $place section keys column
            error "gate: [build::relative $sample] has a figure that [build::relative $committed] does not hold, in section\
                '$section', [join [lmap key $keys {join $key { }}] {, }], column $column"
        }
        incr compared
        if {[dict get $kept $place] ne $value} {
            lassign $place section keys column
            error "gate: [build::relative $sample] differs from [build::relative $committed] in section '$section',\
                [join [lmap key $keys {join $key { }}] {, }], column $column: [dict get $kept $place] committed, $value built"
        }
    }
    if {!$compared} {
        error "gate: [build::relative $sample] shares no figure with [build::relative $committed]"
    }
    return $compared
}
