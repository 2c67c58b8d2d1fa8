# Histograms of table error

namespace eval histogram {
    # Bin edges of each error kind, in percent
    variable edges {
        kit {-30 -27.5 -25 -22.5 -20 -17.5 -15 -12.5 -10 -7.5 -5 -2.5 0 2.5 5 7.5 10 12.5 15 17.5 20 22.5 25 27.5 30}
        ngspice {-5 -4.5 -4 -3.5 -3 -2.5 -2 -1.5 -1 -0.5 0 0.5 1 1.5 2 2.5 3 3.5 4 4.5 5}
    }

    # Titles of the error kinds
    variable titles {
        kit "Table against the kit"
        ngspice "Table against signoff's ngspice"
    }

    # Written table of each delay and slew item of the arcs check, by edge
    variable tables {
        delay {rise cell_rise fall cell_fall}
        slew {rise rise_transition fall fall_transition}
    }

    # Columns of a reference file
    variable columns {cell arc timing_type table index own_ps kit_ps}

    # Plotting program
    variable gnuplot gnuplot
}

# Return the signed error of a value in percent of a reference's magnitude. The magnitude keeps
# a value above the reference positive where a kit delay is negative, at the largest slew and the smallest load.
proc histogram::error_percent {value reference} {
    foreach number [list $value $reference] {
        if {![table::is_number $number]} {
            error "histogram: '$number' is not a number"
        }
    }
    if {$reference == 0} {
        error "histogram: a reference of zero gives no error in percent"
    }
    return [expr {100.0 * ($value - $reference) / abs($reference)}]
}

# Return the cell prefix of a library
proc histogram::cell_prefix {library} {
    return [dict get [kit::table] [kit::check_library $library] prefix]__
}

# Return a cell's name without its library prefix
proc histogram::short_cell {library cell} {
    set prefix [cell_prefix $library]
    if {[string match $prefix* $cell]} {
        return [string range $cell [string length $prefix] end]
    }
    return $cell
}

# Return a path relative to the project where it lies inside it
proc histogram::shown {path} {
    set root [lucidring::path]
    set path [file normalize $path]
    if {[string match $root/* $path]} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Read the text of a file
proc histogram::read_text {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# Return the signoff folder of each library, which must exist
proc histogram::folders {signoff libraries} {
    set folders [dict create]
    foreach library $libraries {
        set name lucidring_${library}_full
        set folder [file join $signoff $name]
        if {![file isdirectory $folder]} {
            error "histogram: [shown $folder] is missing; run signoff run signoff/$name.toml first"
        }
        dict set folders $library $folder
    }
    return $folders
}

# Read every reference file of a signoff folder
proc histogram::read_reference {folder library} {
    set paths [lsort [glob -nocomplain -directory [file join $folder models] reference.*.csv]]
    if {![llength $paths]} {
        error "histogram: [file join $folder models reference.CORNER.csv] is missing, so no table can be compared with the kit"
    }
    set points {}
    foreach path $paths {
        lappend points {*}[read_reference_file $path $library]
    }
    return $points
}

# Read the points of one reference file, each with its error against the kit
proc histogram::read_reference_file {path library} {
    variable columns
    package require csv
    regexp {^reference\.(.+)\.csv$} [file tail $path] -> corner
    set prefix [cell_prefix $library]
    set lines [split [string map {\r\n \n} [read_text $path]] \n]

    # Find the columns by name
    set header [csv::split [lindex $lines 0]]
    set positions [dict create]
    foreach name $columns {
        set position [lsearch -exact $header $name]
        if {$position < 0} {
            error "histogram: $path has no column $name"
        }
        dict set positions $name $position
    }

    # Read each row
    set points {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {csv::split $line} fields] || [llength $fields] != [llength $header]} {
            error "histogram: $path line $number is not a row of [llength $header] fields: $line"
        }
        set row [dict create]
        dict for {name position} $positions {
            dict set row $name [lindex $fields $position]
        }
        foreach name {own_ps kit_ps} {
            if {![table::is_number [dict get $row $name]]} {
                error "histogram: $path line $number has $name '[dict get $row $name]', not a number"
            }
        }
        if {[dict get $row kit_ps] == 0} {
            error "histogram: $path line $number has a kit value of zero, which gives no error in percent"
        }
        if {![string match $prefix?* [dict get $row cell]]} {
            error "histogram: $path line $number has the cell '[dict get $row cell]', which is not of library $library"
        }
        if {[dict get $row table] eq ""} {
            error "histogram: $path line $number names no table"
        }
        lappend points [dict create library $library corner $corner cell [dict get $row cell] table [dict get $row table] \
            name "[dict get $row arc] [dict get $row table] at [dict get $row index]" \
            percent [error_percent [dict get $row own_ps] [dict get $row kit_ps]]]
    }
    if {![llength $points]} {
        error "histogram: $path holds no point"
    }
    return $points
}

# Read the delay and slew items of the arcs check in a signoff report, each with its error
# against the highest of its ngspice results
proc histogram::read_report {folder library} {
    variable tables
    package require json
    set path [file join $folder report.json]
    if {![file isfile $path]} {
        error "histogram: $path is missing, so no table can be compared with ngspice"
    }
    if {[catch {json::json2dict [read_text $path]} report]} {
        error "histogram: $path is not JSON: $report"
    }
    if {[catch {dict exists $report checks arcs items} found] || !$found} {
        error "histogram: $path has no arcs check with items"
    }
    set prefix [cell_prefix $library]

    # Keep the items that carry a table value
    set points {}
    set number 0
    foreach item [dict get $report checks arcs items] {
        incr number
        if {[catch {dict exists $item table_ps} timed]} {
            error "histogram: $path has arcs item $number that is no object"
        }
        if {!$timed} {
            continue
        }
        set name [expr {[dict exists $item name] ? [dict get $item name] : ""}]
        set fields [split $name /]
        lassign $fields cell corner kind arc edge
        if {[llength $fields] < 5 || ![string match $prefix?* $cell] || ![dict exists $tables $kind $edge] || $arc eq ""} {
            error "histogram: $path has the arcs item '$name', not CELL/CORNER/delay or slew/ARC/rise or fall of library $library"
        }
        set value [dict get $item table_ps]
        set results [expr {[dict exists $item ngspice_ps] ? [dict get $item ngspice_ps] : {}}]
        if {![table::is_number $value]} {
            error "histogram: $path item $name has table_ps '$value', not a number"
        }
        if {![llength $results] || 0 in [lmap result $results {table::is_number $result}]} {
            error "histogram: $path item $name has ngspice_ps '$results', not a list of numbers"
        }

        # Take the highest result, that of the slowest side state
        set sorted [lsort -real $results]
        set highest [lindex $sorted end]
        if {$highest == 0} {
            error "histogram: $path item $name has an ngspice result of zero, which gives no error in percent"
        }
        lappend points [dict create library $library corner $corner cell $cell table [dict get $tables $kind $edge] \
            name [join [lrange $fields 2 end] /] percent [error_percent $value $highest] \
            spread [expr {[lindex $sorted 0] != $highest}]]
    }
    if {![llength $points]} {
        error "histogram: $path has no arcs item with table_ps"
    }

    # Keep what names the signoff run
    set about [dict create]
    foreach key {version verdict inputs} {
        if {[dict exists $report $key]} {
            dict set about $key [dict get $report $key]
        }
    }
    return [dict create points $points about $about]
}

# Read both comparisons of one library's signoff folder
proc histogram::read_folder {folder library} {
    set report [read_report $folder $library]
    return [dict create library $library folder $folder kit [read_reference $folder $library] \
        ngspice [dict get $report points] about [dict get $report about]]
}

# Count errors of one kind into its bins. A value on an edge counts in the bin above the edge,
# so the highest edge itself counts as above the bins.
proc histogram::bins {kind values} {
    variable edges
    if {![dict exists $edges $kind]} {
        error "histogram: unknown error kind $kind; use [join [dict keys $edges] { or }]"
    }
    return [table::histogram $values [dict get $edges $kind]]
}

# Return the points of one corner
proc histogram::of_corner {points corner} {
    return [lmap point $points {expr {[dict get $point corner] eq $corner ? $point : [continue]}}]
}

# Return the sorted values of one key over some points
proc histogram::values_of {points key} {
    return [lsort -unique [lmap point $points {dict get $point $key}]]
}

# Write the summary rows of one kind, each cell over its tables, each table over the cells, and all
proc histogram::summary_rows {library points} {
    set groups {}
    foreach cell [values_of $points cell] {
        lappend groups [short_cell $library $cell] all [lmap point $points {expr {[dict get $point cell] eq $cell ? $point : [continue]}}]
    }
    foreach table [values_of $points table] {
        lappend groups all $table [lmap point $points {expr {[dict get $point table] eq $table ? $point : [continue]}}]
    }
    lappend groups all all $points
    set rows {}
    foreach {cell table group} $groups {
        set summary [kittables::summary $group]
        set worst [dict get $summary worst]
        lappend rows [format "| %s | %s | %d | %+.2f | %+.2f | %s %s |" $cell $table [dict get $summary points] \
            [dict get $summary median] [dict get $worst percent] [short_cell $library [dict get $worst cell]] [dict get $worst name]]
    }
    return $rows
}

# Write the text histogram of one kind, a column for each cell and one for all
proc histogram::histogram_rows {library kind points} {
    variable edges
    set bounds [dict get $edges $kind]
    set columns {}
    set head "| Error (%) |"
    set rule "|---|"
    foreach cell [values_of $points cell] {
        lappend columns [bins $kind [lmap point $points {expr {[dict get $point cell] eq $cell ? [dict get $point percent] : [continue]}}]]
        append head " [short_cell $library $cell] |"
        append rule "---|"
    }
    lappend columns [bins $kind [lmap point $points {dict get $point percent}]]
    append head " all |"
    append rule "---|"

    # Fill the rows from the lowest bin up
    set rows [list $head $rule]
    lappend rows "| below [lindex $bounds 0] | [join [lmap column $columns {dict get $column below}] { | }] |"
    foreach low [lrange $bounds 0 end-1] high [lrange $bounds 1 end] index [table::sequence [expr {[llength $bounds] - 1}]] {
        lappend rows "| $low to $high | [join [lmap column $columns {lindex [dict get $column counts] $index}] { | }] |"
    }
    lappend rows "| [lindex $bounds end] and above | [join [lmap column $columns {dict get $column above}] { | }] |"
    return $rows
}

# Write the gnuplot data and script of one kind and draw its PNG plot
proc histogram::plot {folder library corner kind points} {
    variable edges
    variable gnuplot
    set bounds [dict get $edges $kind]
    set counted [bins $kind [lmap point $points {dict get $point percent}]]
    file mkdir $folder
    set stem [file join $folder histogram_${library}_${corner}_$kind]

    # Write one row per bin
    set data [open $stem.dat w]
    puts $data "# bin centre in percent, points, bin width in percent"
    foreach count [dict get $counted counts] low [lrange $bounds 0 end-1] high [lrange $bounds 1 end] {
        puts $data [format "%g %d %g" [expr {($low + $high) / 2.0}] $count [expr {$high - $low}]]
    }
    close $data

    # Draw the bins as boxes, with the counts beyond the outer edges in the title
    set against [expr {$kind eq "kit" ? "the kit" : "ngspice"}]
    set script [open $stem.gp w]
    puts $script "set terminal pngcairo size 800,500\nset output '$stem.png'"
    puts $script "set title '$library $corner, table against $against ([dict get $counted below] below [lindex $bounds 0]%, [dict get $counted above] at or above [lindex $bounds end]%)' noenhanced"
    puts $script "set xlabel 'error (%)'\nset ylabel 'points'\nset xrange \[[lindex $bounds 0]:[lindex $bounds end]\]\nset yrange \[0:*\]"
    puts $script "set style fill solid 0.5 border -1\nunset key"
    puts $script "plot '$stem.dat' using 1:2:3 with boxes"
    close $script
    file delete $stem.png
    if {[catch {exec $gnuplot $stem.gp 2>@1} message]} {
        error "histogram: gnuplot failed on $stem.gp: $message"
    }
    if {![file exists $stem.png] || [file size $stem.png] == 0} {
        error "histogram: gnuplot wrote no plot $stem.png"
    }
    return $stem.png
}

# Write the Markdown report of both error kinds of every library, and their plots
proc histogram::report {path studies plots_folder command run} {
    variable edges
    variable titles
    if {![llength $studies]} {
        error "histogram: nothing to report"
    }
    set lines [list "# Histograms of table error" "" \
        "Every timing table of the written libraries is compared twice, once with the kit's own table of the same cell, arc and corner and once with signoff's fresh ngspice runs. Both comparisons are read from the folders that `signoff run` leaves in the build, so this report simulates nothing and is only as recent as those folders. They were:" "" \
        "| Library | Signoff folder | Signoff version | Verdict | Inputs read by signoff (SHA-256) |" "|---|---|---|---|---|"]
    foreach study $studies {
        set about [dict get $study about]
        set inputs {}
        if {[dict exists $about inputs]} {
            set inputs [lmap {file digest} [dict get $about inputs] {format "%s (%s)" $file [string range $digest 0 11]}]
        }
        lappend lines [format "| %s | %s | %s | %s | %s |" [dict get $study library] [shown [dict get $study folder]] \
            [expr {[dict exists $about version] ? [dict get $about version] : "not given"}] \
            [expr {[dict exists $about verdict] ? [dict get $about verdict] : "not given"}] \
            [expr {[llength $inputs] ? [join $inputs {, }] : "not given"}]]
    }

    # Define both errors and their bins
    set kit [dict get $edges kit]
    set ngspice [dict get $edges ngspice]
    lappend lines "" "## Errors and bins" "" \
        "The kit error is taken at every point of `models/reference.CORNER.csv`, where signoff lines up each written table (`own_ps`) with the kit's table at the same point (`kit_ps`). It is (own_ps - kit_ps) / |kit_ps| x 100. The magnitude is used because a few kit delays at the largest slew and the smallest load are negative, and with it a written value above the kit's is always positive. A kit value of zero stops the report." "" \
        "The ngspice error is taken at every delay and slew item of signoff's arcs check that carries `table_ps`, the written table's value at the checked point. The item's `ngspice_ps` holds two values, the lowest and the highest time of signoff's ngspice runs of the arc at that point, which cover the side states that the arc's `when` allows. Both are equal when the runs agree. The error is (table_ps - highest) / highest x 100. The highest is taken because the written tables hold the slowest side state, with its greatest delay and its greatest slew. Note that the arcs check does not judge the table against the highest value alone, so an item can pass that check and still show an error here beyond its tolerance." "" \
        "| Error | Bins | Below the bins | Above the bins |" "|---|---|---|---|" \
        [format "| kit | %d of %g%% from %g%% to %+g%% | under %g%% | %+g%% and over |" [expr {[llength $kit] - 1}] \
            [expr {[lindex $kit 1] - [lindex $kit 0]}] [lindex $kit 0] [lindex $kit end] [lindex $kit 0] [lindex $kit end]] \
        [format "| ngspice | %d of %g%% from %g%% to %+g%% | under %g%% | %+g%% and over |" [expr {[llength $ngspice] - 1}] \
            [expr {[lindex $ngspice 1] - [lindex $ngspice 0]}] [lindex $ngspice 0] [lindex $ngspice end] [lindex $ngspice 0] [lindex $ngspice end]] \
        "" "A value on an edge is counted in the bin above that edge. The median keeps its sign, so it need not equal the figure of signoff's reference check. The worst error is the one of greatest magnitude, given with its sign and its point, and of two equal magnitudes the first read is kept. The PNG plots drawn by gnuplot are in `[file tail $plots_folder]/` of the build folder, one for each library, corner and error."

    # Tabulate each library and corner
    foreach study $studies {
        set library [dict get $study library]
        foreach corner [values_of [concat [dict get $study kit] [dict get $study ngspice]] corner] {
            lappend lines "" "## $library $corner"
            foreach kind {kit ngspice} {
                set points [of_corner [dict get $study $kind] $corner]
                lappend lines "" "### [dict get $titles $kind]" ""
                if {![llength $points]} {
                    lappend lines "Signoff gave no point of this kind at $corner."
                    continue
                }
                if {$kind eq "ngspice"} {
                    set spread [llength [lmap point $points {expr {[dict get $point spread] ? 1 : [continue]}}]]
                    lappend lines "The lowest and the highest ngspice result differ in $spread of the [llength $points] items." ""
                }
                set png [plot $plots_folder $library $corner $kind $points]
                lappend lines "| Cell | Table | Points | Median (%) | Worst (%) | Worst point |" "|---|---|---|---|---|---|" \
                    {*}[summary_rows $library $points] "" "Points per bin ([file tail $png])" "" {*}[histogram_rows $library $kind $points]
            }
        }
    }
    lappend lines "" "This report was made by `$command` in run $run."
    return [stage::write_report histograms $path $lines]
}
