# Lookup table tests

package require tcltest
namespace import tcltest::*
set auto_path [linsert $auto_path 0 [file normalize [file join [file dirname [info script]] .. tcl]]]
package require lucidring

# Build a 3 x 4 table of a surface that is not bilinear
proc surface {x y} {
    return [expr {3.0 + 2.0 * $x * $x + 5.0 * $y + 0.7 * $x * $y * $y}]
}
set index_1 {0.1 0.4 1.5}
set index_2 {1.0 2.5 7.0 20.0}
set values [lmap x $index_1 {lmap y $index_2 {surface $x $y}}]
set surface_table [dict create index_1 $index_1 index_2 $index_2 values $values]

# Interpolate by hand inside one cell of the grid
proc hand_value {xa xb ya yb x y} {
    set area [expr {($xb - $xa) * ($yb - $ya)}]
    return [expr {([surface $xa $ya] * ($xb - $x) * ($yb - $y)
                   + [surface $xb $ya] * ($x - $xa) * ($yb - $y)
                   + [surface $xa $yb] * ($xb - $x) * ($y - $ya)
                   + [surface $xb $yb] * ($x - $xa) * ($y - $ya)) / $area}]
}

# Compare within a relative tolerance
proc near {a b} {
    return [expr {abs($a - $b) <= 1e-12 * max(1.0, abs($b))}]
}

puts "table: corner values differ"
test corners-differ {the table corners all differ} -body {
    llength [lsort -unique -real [list [lindex $values 0 0] [lindex $values 0 end] \
        [lindex $values end 0] [lindex $values end end]]]
} -result 4

puts "table: interpolation on the grid"
test on-grid {every grid point returns its own value} -body {
    set misses {}
    foreach x $index_1 {
        foreach y $index_2 {
            if {![near [table::bilinear $surface_table $x $y] [surface $x $y]]} {
                lappend misses "$x $y"
            }
        }
    }
    set misses
} -result {}

puts "table: interpolation off the grid"
test first-interval {off the grid in both axes, first interval} -body {
    set got [table::bilinear $surface_table 0.25 1.9]
    set want [hand_value 0.1 0.4 1.0 2.5 0.25 1.9]
    list [near $got $want] [expr {abs($got - [surface 0.25 1.9]) > 1e-3}]
} -result {1 1}

test last-interval {off the grid in both axes, last interval} -body {
    set got [table::bilinear $surface_table 1.1 13.0]
    set want [hand_value 0.4 1.5 7.0 20.0 1.1 13.0]
    list [near $got $want] [expr {abs($got - [surface 1.1 13.0]) > 1e-3}]
} -result {1 1}

test mixed-intervals {first interval in index_1, last in index_2} -body {
    set got [table::bilinear $surface_table 0.3 15.0]
    near $got [hand_value 0.1 0.4 7.0 20.0 0.3 15.0]
} -result 1

test swapped-axes {the point (y, x) is not the point (x, y)} -body {
    set table [dict create index_1 {1.0 2.0 3.0} index_2 {1.0 2.0 3.0} \
        values [lmap x {1.0 2.0 3.0} {lmap y {1.0 2.0 3.0} {expr {10.0 * $x + $y}}}]]
    list [table::bilinear $table 1.5 2.5] [table::bilinear $table 2.5 1.5]
} -result {17.5 26.5}

puts "table: extrapolation"
test extrapolate-high {beyond the last index in both axes} -body {
    near [table::bilinear $surface_table 2.0 30.0] [hand_value 0.4 1.5 7.0 20.0 2.0 30.0]
} -result 1

test extrapolate-low {below the first index in both axes} -body {
    near [table::bilinear $surface_table 0.05 0.5] [hand_value 0.1 0.4 1.0 2.5 0.05 0.5]
} -result 1

test single-row {a one-row table is constant along index_1} -body {
    set table [dict create index_1 {0.2} index_2 {1.0 3.0} values {{4.0 8.0}}]
    list [table::bilinear $table 0.9 2.0] [table::bilinear $table 0.1 4.0]
} -result {6.0 10.0}

puts "table: interval location"
test locate {interval positions, clamped at both ends} -body {
    lmap x {-1 0.1 0.2 0.4 1.0 1.5 9} {table::locate $index_1 $x}
} -result {0 0 0 1 1 1 1}

puts "table: garbled tables"
test short-row {a row too short fails} -body {
    table::bilinear [dict create index_1 {1 2} index_2 {1 2 3} values {{1 2 3} {4 5}}] 1.5 1.5
} -returnCodes error -result {table: values row 1 has 2 values for 3 index_2 values}

test missing-row {a missing row fails} -body {
    table::bilinear [dict create index_1 {1 2 3} index_2 {1 2} values {{1 2} {4 5}}] 1.5 1.5
} -returnCodes error -result {table: values has 2 rows for 3 index_1 values}

test non-numeric {a non-numeric value fails} -body {
    table::bilinear [dict create index_1 {1 2} index_2 {1 2} values {{1 2} {4 x5}}] 1.5 1.5
} -returnCodes error -result {table: values row 1 value "x5" is not a number}

test not-a-number {a NaN value fails} -body {
    table::bilinear [dict create index_1 {1 2} index_2 {1 2} values {{1 nan} {4 5}}] 1.5 1.5
} -returnCodes error -result {table: values row 0 value "nan" is not a number}

test unsorted {an unsorted index fails} -body {
    table::bilinear [dict create index_1 {1 3 2} index_2 {1 2} values {{1 2} {3 4} {5 6}}] 1.5 1.5
} -returnCodes error -result {table: index_1 is not sorted (2 after 3)}

test duplicate {a repeated index value fails} -body {
    table::bilinear [dict create index_1 {1 2} index_2 {1 1} values {{1 2} {3 4}}] 1.5 1.5
} -returnCodes error -result {table: index_2 holds 1 twice}

test missing-key {a table without values fails} -body {
    table::bilinear [dict create index_1 {1 2} index_2 {1 2}] 1.5 1.5
} -returnCodes error -result {table: no values}

puts "table: index refinement"
test merge-new {a new value is inserted in order} -body {
    table::merge_index {0.01 0.05 0.2} 0.03
} -result {0.01 0.03 0.05 0.2}

test merge-ends {values beyond both ends are inserted} -body {
    table::merge_index [table::merge_index {0.01 0.05} 0.2] 0.001
} -result {0.001 0.01 0.05 0.2}

test merge-near {a value within 1e-6 relative is not added} -body {
    table::merge_index {0.01 0.05 0.2} 0.0500000004
} -result {0.01 0.05 0.2}

test merge-apart {a value 1e-5 relative apart is added} -body {
    llength [table::merge_index {0.01 0.05 0.2} 0.0500005]
} -result 4

test midpoints {midpoints of neighbouring pairs} -body {
    table::midpoints {0.0 1.0 3.0 7.0}
} -result {0.5 2.0 5.0}

test midpoints-single {one point has no midpoints} -body {
    table::midpoints {0.4}
} -result {}

puts "table: points off their row or column"

# Build a 3 x 5 table of equal values with one point set apart
proc flat_table {row column value} {
    set values [lmap r {0 1 2} {lmap c {0 1 2 3 4} {expr {1e-15}}}]
    lset values $row $column $value
    return [dict create index_1 {0.01 0.1 1.0} index_2 {1 2 4 8 16} values $values]
}

test outlier-inner-past {an inner point 2.01 times its equal neighbours is off its row} -body {
    lmap hit [table::outliers [flat_table 1 2 2.01e-15] 1.0] {
        list [dict get $hit along] [dict get $hit row] [dict get $hit column]
    }
} -result {{row 1 2} {column 1 2}}

test outlier-inner-within {an inner point 1.99 times its equal neighbours stays} -body {
    table::outliers [flat_table 1 2 1.99e-15] 1.0
} -result {}

test outlier-floor-within {an inner point 1.01e-15 off its line stays under a floor of 1.02e-15} -body {
    table::outliers [flat_table 1 2 2.01e-15] 1.0 1.02e-15
} -result {}

test outlier-floor-past {an inner point 1.01e-15 off its line is off under a floor of 1.00e-15} -body {
    llength [table::outliers [flat_table 1 2 2.01e-15] 1.0 1.00e-15]
} -result 2

test outlier-end-past {an end point 2.01 times its neighbour is off its row} -body {
    lmap hit [table::outliers [flat_table 0 4 2.01e-15] 1.0] {
        list [dict get $hit along] [dict get $hit row] [dict get $hit column]
    }
} -result {{row 0 4} {column 0 4}}

test outlier-end-within {an end point 1.99 times its neighbour stays} -body {
    table::outliers [flat_table 0 4 1.99e-15] 1.0
} -result {}

test outlier-three-times {a point three times its row is off at the limit of 2} -body {
    llength [table::outliers [flat_table 2 0 3.01e-15] 2.0]
} -result 2

test outlier-three-times-within {a point 2.99 times its row stays at the limit of 2} -body {
    table::outliers [flat_table 2 0 2.99e-15] 2.0
} -result {}

test outlier-opposite-sign {a point of the opposite sign is off} -body {
    llength [table::outliers [flat_table 1 3 -1.1e-15] 1.0]
} -result 2

test outlier-linear {a steep line through zero has no outlier} -body {
    set row {-60e-12 -42e-12 -24e-12 -6e-12 12e-12 30e-12}
    table::line_outliers {1 2 3 4 5 6} $row 1.0
} -result {}

test outlier-end-beside-outlier {an end point beside an outlier is judged against its neighbour too} -body {
    set row {-1.3e-15 -1.3e-15 -1.3e-15 -4.3e-15 -1.3e-15 -4.3e-15}
    lmap hit [table::line_outliers {1 2 3 4 5 6} $row 1.0] {lindex $hit 0}
} -result {3 5}

test outlier-short {a line of two values cannot be judged} -body {
    table::line_outliers {1 2} {1.0 2.0} 1.0
} -returnCodes error -result {table: a line of 2 values is too short to judge}

test outlier-garbled {a table with a non-numeric value fails} -body {
    table::outliers [flat_table 1 1 nan] 1.0
} -returnCodes error -result {table: values row 1 value "nan" is not a number}

test median-orders {the median of an even and an odd count} -body {
    list [table::median {4 1 3 2}] [table::median {5 1 3}]
} -result {2.5 3}

test median-empty {the median of nothing fails} -body {
    table::median {}
} -returnCodes error -result {table: median of nothing}

test median-garbled {a garbled value fails} -body {
    table::median {1 x 2}
} -returnCodes error -result {table: 'x' is not a number}

puts "table: points between index values"
test between-quarter {a quarter of the way from 2 to 10} -body {
    table::between 2.0 10.0 0.25
} -result 4.0

tcltest::test enclosing-inside "a value between index points gives the two around it, in both orders of the index's spacing" -body {
    list [table::enclosing {1 2 4 8} 3] [table::enclosing {1 5 6 8} 3]
} -result {{2 4} {1 5}}

test enclosing-last "a value in the last interval gives its two ends" -body {
    table::enclosing {1 2 4 8} 7.5
} -result {4 8}

test enclosing-grid "an index point gives itself alone, the first and the last too" -body {
    list [table::enclosing {1 2 4 8} 2] [table::enclosing {1 2 4 8} 1] [table::enclosing {1 2 4 8} 8.0]
} -result {2 1 8}

test enclosing-single "a one-point index gives its point" -body {
    table::enclosing {5} 3
} -result 5

cleanupTests
