# Lookup tables

namespace eval table {}

# Accept a finite number
proc table::is_number {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# Check one index of a table
proc table::check_index {name index} {
    if {[llength $index] == 0} {
        error "table: $name is empty"
    }
    set previous {}
    foreach value $index {
        if {![is_number $value]} {
            error "table: $name value \"$value\" is not a number"
        }
        if {$previous ne {} && $value == $previous} {
            error "table: $name holds $value twice"
        }
        if {$previous ne {} && $value < $previous} {
            error "table: $name is not sorted ($value after $previous)"
        }
        set previous $value
    }
}

# Check the shape and figures of a table
proc table::check {table} {
    if {[catch {dict size $table}]} {
        error "table: not a dict of index_1, index_2 and values"
    }
    foreach key {index_1 index_2 values} {
        if {![dict exists $table $key]} {
            error "table: no $key"
        }
    }
    set index_1 [dict get $table index_1]
    set index_2 [dict get $table index_2]
    set rows [dict get $table values]
    check_index index_1 $index_1
    check_index index_2 $index_2

    # Match the values to the indexes
    if {[llength $rows] != [llength $index_1]} {
        error "table: values has [llength $rows] rows for [llength $index_1] index_1 values"
    }
    set row_number 0
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            error "table: values row $row_number has [llength $row] values for [llength $index_2] index_2 values"
        }
        foreach value $row {
            if {![is_number $value]} {
                error "table: values row $row_number value \"$value\" is not a number"
            }
        }
        incr row_number
    }
}

# Return the table size as {rows columns}
proc table::size {table} {
    return [list [llength [dict get $table index_1]] [llength [dict get $table index_2]]]
}

# Return the first point of the interval that holds or extrapolates X
proc table::locate {index x} {
    set last [expr {[llength $index] - 2}]
    if {$last < 0} {
        return 0
    }
    set position 0
    while {$position < $last && $x >= [lindex $index $position+1]} {
        incr position
    }
    return $position
}

# Return the two index values of the interval that holds X, or X alone where it is a
# point of the index
proc table::enclosing {index x} {
    foreach value $index {
        if {$value == $x} {
            return [list $value]
        }
    }
    if {[llength $index] == 1} {
        return $index
    }
    set position [locate $index $x]
    return [lrange $index $position $position+1]
}

# Return the interval position and the fraction of X along it
proc table::fraction {index x} {
    if {[llength $index] == 1} {
        return {0 0 0}
    }
    set position [locate $index $x]
    set low [lindex $index $position]
    set high [lindex $index $position+1]
    return [list $position [expr {$position + 1}] [expr {($x - $low) / double($high - $low)}]]
}

# Interpolate a table at X (index_1) and Y (index_2)
proc table::bilinear {table x y} {
    check $table
    if {![is_number $x] || ![is_number $y]} {
        error "table: point ($x, $y) is not numeric"
    }
    set rows [dict get $table values]
    lassign [fraction [dict get $table index_1] $x] i0 i1 fx
    lassign [fraction [dict get $table index_2] $y] j0 j1 fy

    # Weigh the four corners
    set v00 [lindex $rows $i0 $j0]
    set v01 [lindex $rows $i0 $j1]
    set v10 [lindex $rows $i1 $j0]
    set v11 [lindex $rows $i1 $j1]
    return [expr {(1.0 - $fx) * (1.0 - $fy) * $v00 + (1.0 - $fx) * $fy * $v01
                  + $fx * (1.0 - $fy) * $v10 + $fx * $fy * $v11}]
}

# Insert VALUE into a sorted index unless it is already there
proc table::merge_index {index value} {
    if {![is_number $value]} {
        error "table: index value \"$value\" is not a number"
    }
    foreach present $index {
        set scale [expr {max(abs($present), abs($value))}]
        if {abs($present - $value) <= 1e-6 * $scale} {
            return $index
        }
    }
    return [lsort -real [linsert $index end $value]]
}

# Return the point at a fraction of the way from LOW to HIGH
proc table::between {low high fraction} {
    return [expr {$low + $fraction * ($high - $low)}]
}

# Return the midpoint of every neighbouring pair
proc table::midpoints {index} {
    set result {}
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        lappend result [between $low $high 0.5]
    }
    return $result
}

# Return the median of a list of numbers
proc table::median {values} {
    foreach value $values {
        check_number $value
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {!$count} {
        error "table: median of nothing"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Return the value at X on the line through two points
proc table::line {x x1 y1 x2 y2} {
    return [expr {$y1 + ($y2 - $y1) * ($x - $x1) / double($x2 - $x1)}]
}

# Return the points of one line of values that lie far off their neighbours. An inner point is
# judged against the line through its two neighbours. An end point is judged against the
# nearest two inner points that passed, by the nearer of the first one's value and the line
# through both, so that an end point is judged apart from an outlier beside it. A point is
# off when it is further from its reference than LIMIT times the larger neighbour's magnitude,
# so with LIMIT 2 a point three times its equal neighbours is off. A quarter of the line's
# median magnitude is the least scale, so that the small values where a line crosses zero do
# not flag their neighbours.
proc table::line_outliers {index values limit {least 0.0}} {
    set count [llength $values]
    if {$count < 3} {
        error "table: a line of $count values is too short to judge"
    }
    set floor [expr {max([median [lmap value $values {expr {abs($value)}}]] / 4.0, $least)}]

    # Judge the inner points
    set found {}
    set passed {}
    for {set position 1} {$position < $count - 1} {incr position} {
        set a [expr {$position - 1}]
        set b [expr {$position + 1}]
        set value [lindex $values $position]
        set reference [line [lindex $index $position] [lindex $index $a] [lindex $values $a] \
            [lindex $index $b] [lindex $values $b]]
        set near [expr {max(abs([lindex $values $a]), abs([lindex $values $b]), $floor)}]
        if {abs($value - $reference) > $limit * $near} {
            lappend found [list $position $value $reference]
        } else {
            lappend passed $position
        }
    }

    # Judge each end point against the nearest inner points that passed, or the other end
    foreach position [list 0 [expr {$count - 1}]] {
        set order [expr {$position == 0 ? "-increasing" : "-decreasing"}]
        set other [expr {$count - 1 - $position}]
        set nearest [lrange [concat [lsort -integer $order $passed] $other] 0 1]
        lassign $nearest a b
        set value [lindex $values $position]
        set reference [lindex $values $a]
        if {$b ne ""} {
            set extended [line [lindex $index $position] [lindex $index $a] [lindex $values $a] \
                [lindex $index $b] [lindex $values $b]]
            if {abs($value - $extended) < abs($value - $reference)} {
                set reference $extended
            }
        }
        set near [expr {max(abs([lindex $values $a]), $floor)}]
        if {abs($value - $reference) > $limit * $near} {
            lappend found [list $position $value $reference]
        }
    }
    return [lsort -integer -index 0 $found]
}

# Return every point of a table that lies far off its row or its column
proc table::outliers {table {limit 2.0} {least 0.0}} {
    check $table
    set index_1 [dict get $table index_1]
    set index_2 [dict get $table index_2]
    set rows [dict get $table values]
    set found {}
    set row 0
    foreach values $rows {
        foreach hit [line_outliers $index_2 $values $limit $least] {
            lassign $hit column value reference
            lappend found [dict create row $row column $column along row value $value reference $reference]
        }
        incr row
    }
    for {set column 0} {$column < [llength $index_2]} {incr column} {
        set values [lmap values $rows {lindex $values $column}]
        foreach hit [line_outliers $index_1 $values $limit $least] {
            lassign $hit row value reference
            lappend found [dict create row $row column $column along column value $value reference $reference]
        }
    }
    return $found
}

# Count values into the bins between rising edges, with those below and above the edges apart
proc table::histogram {values edges} {
    foreach value [concat $edges $values] {
        if {![is_number $value]} {
            error "table: '$value' is not a number"
        }
    }
    if {[llength $edges] < 2 || [lsort -real $edges] ne $edges} {
        error "table: histogram edges must rise, not '$edges'"
    }
    set counts [lrepeat [expr {[llength $edges] - 1}] 0]
    set below 0
    set above 0
    foreach value $values {
        if {$value < [lindex $edges 0]} {
            incr below
            continue
        }
        if {$value >= [lindex $edges end]} {
            incr above
            continue
        }
        for {set bin 0} {$value >= [lindex $edges $bin+1]} {incr bin} {}
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return [dict create counts $counts below $below above $above]
}

# Return the integers from 0 below a count
proc table::sequence {count} {
    set list {}
    for {set index 0} {$index < $count} {incr index} {
        lappend list $index
    }
    return $list
}

# Refuse a value that is not a finite number, and return it
proc table::check_number {value} {
    if {![is_number $value]} {
        error "table: '$value' is not a number"
    }
    return $value
}
