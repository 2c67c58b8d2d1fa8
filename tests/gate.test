# Gates read from the committed reports

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

# Keep this file's made-up reports apart from the project's
set work [file join $here work gate]
file delete -force $work
file mkdir $work

# Write a made-up report of a title, a header and rows, and return its path
proc report {name header rows {title ""}} {
    set path [file join $::work $name.md]
    set handle [open $path w]
    puts $handle "# [expr {$title eq "" ? $name : $title}]\n"
    puts $handle "| [join $header { | }] |"
    puts $handle "|[string repeat ---| [llength $header]]"
    foreach row $rows {
        puts $handle "| [join $row { | }] |"
    }
    puts $handle "\nThis report was made by hand for a test."
    close $handle
    return $path
}

set lattice_header {Library Corner Cell Arc Index {Check points} Table {Worst (of the bound)}}
proc lattice_row {worst} {
    list hd tt_025C_1v80 sky130_fd_sc_hd__inv_1 A-Y 13x13 456 cell_rise $worst
}

# Return a row at 0.4 of the bound for every written library, corner and cell after some rows
proc lattice_rows {rows} {
    foreach library [kit::libraries] {
        foreach corner [concat [lucidring::config corners library_corners] [lucidring::config corners check_corners]] {
            foreach cell [lucidring::config cells cells] {
                lappend rows [list $library $corner [kit::cell_name $library $cell] A-Y 13x13 456 cell_fall 0.400]
            }
        }
    }
    return $rows
}

# Return a row 0.50% off for every ring, library and supply of the Eq. (1) check after some rows
proc eq1_rows {rows} {
    foreach cell [lucidring::config cells homogeneous_rings] {
        foreach library [kit::libraries] {
            foreach vdd {1.80 1.20} {
                lappend rows [list $cell $library $vdd 1.0 1.0 +0.50 yes]
            }
        }
    }
    return $rows
}
set eq1_header {Cell Library {Supply (V)} {ngspice period (ns)} {Eq. (1) period (ns)} {Error (%)} {Within 10%}}
set eq6_header {Library Ring {Supply (V)} Gated {F0 (MHz)} {Eq. (6) error (%)}}
proc eq6_rows {error} {
    set rows {}
    foreach entry [lucidring::config comparisons rings] {
        lassign $entry library type vdd
        lappend rows [list $library [string map {_ -} [string toupper $type]] [format %.2f $vdd] yes 100.0 [lindex [list $error +1.00] [expr {[llength $rows] > 0}]]]
    }
    lappend rows [list hd INV-STD 1.50 no 100.0 -40.00]
    return $rows
}
set sensitivity_header {Library Ring {Supply (V)} Device Parameter Check Sensitivity Checked {Change (%)} Within}
proc sensitivity_row {change within} {
    list hd NPASS-I 0.90 stage1.Xp vth {twice the step} 1e8 1e8 $change $within
}

test gate-committed "the committed reports pass every gate they hold, and each gate checks rows" -body {
    set verdict [gate::judge [gate::committed] [study::pending_keys]]
    foreach line [dict get $verdict lines] { puts $line }
    list [dict get $verdict failures] [llength [lmap line [dict get $verdict lines] {expr {[regexp { 0 checked} $line] ? $line : [continue]}}]]
} -result {{} 0}

test gate-lattice-inside "a worst point at 1.000 of the bound passes the lattice" -body {
    dict get [gate::lattice [report lattice $lattice_header [lattice_rows [list [lattice_row 1.000]]]]] misses
} -result {}

test gate-lattice-past "a worst point at 1.001 of the bound misses the lattice, an accuracy gate, even when listed" -body {
    set result [gate::lattice [report lattice $lattice_header [lattice_rows [list [lattice_row 1.001]]]]]
    dict get [gate::judge [list $result] {miss:lattice/hd}] failures
} -result {{accuracy gate lattice missed: hd tt_025C_1v80 sky130_fd_sc_hd__inv_1 A-Y cell_rise at 1.001 of the bound}}

test gate-lattice-garbled "a worst point that is not a number fails" -body {
    gate::lattice [report lattice $lattice_header [lattice_rows [list [lattice_row 0.4x]]]]
} -returnCodes error -match glob -result {gate: '0.4x' in column Worst (of the bound) of */lattice.md is not a number}

test gate-lattice-no-table "a report without the table fails" -body {
    gate::lattice [report lattice {Library Corner Cell} {{hd tt inv_1}}]
} -returnCodes error -match glob -result {gate: */lattice.md has no table with the columns Library, Corner, Cell, Arc, Table, Worst (of the bound)}

test gate-lattice-no-rows "a table of no rows fails" -body {
    gate::lattice [report lattice $lattice_header {}]
} -returnCodes error -match glob -result {gate: a table of * in */lattice.md has no rows}

test gate-lattice-short-row "a row of another width fails" -body {
    gate::lattice [report lattice $lattice_header [list [lrange [lattice_row 0.4] 0 end-1]]]
} -returnCodes error -match glob -result {gate: line 5 of */lattice.md has 7 cells where its table has 8}

test gate-lattice-missing "a missing report fails" -body {
    gate::lattice [file join $work nowhere.md]
} -returnCodes error -match glob -result {gate: the report */nowhere.md is missing}

test gate-eq1-inside "an Eq. (1) error of -10.00% passes" -body {
    dict get [gate::eq1 [report rings $eq1_header [eq1_rows {{inv_1 hd 1.80 1.0 0.9 -10.00 yes}}]]] misses
} -result {}

test gate-eq1-past "an Eq. (1) error of +10.01% misses, in either row order" -body {
    list [dict get [gate::eq1 [report rings $eq1_header [eq1_rows {{inv_1 hd 1.80 1.0 1.1 +10.01 no}}]]] misses] \
        [dict get [gate::eq1 [report rings $eq1_header [concat [eq1_rows {}] {{inv_1 hd 1.80 1.0 1.1 +10.01 no}}]]] misses]
} -result {{{inv_1 hd 1.80 V off by +10.01%}} {{inv_1 hd 1.80 V off by +10.01%}}}

test gate-eq6-inside "a gated Eq. (6) error of -15.00% passes, and an ungated row is not judged" -body {
    dict get [gate::eq6 [report montecarlo $eq6_header [eq6_rows -15.00]]] misses
} -result {}

test gate-eq6-past "a gated Eq. (6) error of -15.01% misses" -body {
    dict get [gate::eq6 [report montecarlo $eq6_header [eq6_rows -15.01]]] misses
} -result {{hd inv_std 0.90 V off by -15.01%}}

test gate-eq6-missing-row "a report without one gated comparison fails" -body {
    gate::eq6 [report montecarlo $eq6_header [lrange [eq6_rows -1.00] 1 end]]
} -returnCodes error -match glob -result {gate: */montecarlo.md has no gated row of the comparison hd inv_std 0.90}

test gate-eq6-garbled "a Gated cell that is neither yes nor no fails" -body {
    set rows [eq6_rows -1.00]
    lset rows 0 3 maybe
    gate::eq6 [report montecarlo $eq6_header $rows]
} -returnCodes error -match glob -result {gate: 'maybe' in column Gated of */montecarlo.md is neither yes nor no}

set key miss:sensitivity/hd/npass_i/0.90/stage1.Xp/vth/step

test gate-sensitivity-listed "a listed miss passes" -body {
    set result [gate::sensitivity [report sensitivity $sensitivity_header [list [sensitivity_row -1.01 no] [sensitivity_row +1.00 yes]]]]
    dict get [gate::judge [list $result] [list $key]] failures
} -result {}

test gate-sensitivity-unlisted "an unlisted miss fails" -body {
    set result [gate::sensitivity [report sensitivity $sensitivity_header [list [sensitivity_row -1.01 no]]]]
    dict get [gate::judge [list $result] {}] failures
} -result "{gate sensitivity: $key misses and signoff/pending does not list it}"

test gate-sensitivity-passing "a listed check that passes fails" -body {
    set result [gate::sensitivity [report sensitivity $sensitivity_header [list [sensitivity_row +0.99 yes]]]]
    dict get [gate::judge [list $result] [list $key]] failures
} -result "{gate sensitivity: signoff/pending lists $key, which no longer misses}"

test gate-sensitivity-disagrees "a Within cell that disagrees with its change fails" -body {
    gate::sensitivity [report sensitivity $sensitivity_header [list [sensitivity_row -1.01 yes]]]
} -returnCodes error -match glob -result {gate: a row of */sensitivity.md says 'yes' for a change of -1.01% against a limit of 1.0%}

test provenance-equal "a sample report whose figures equal the committed ones passes, counting what it compared" -body {
    set committed [report committed $eq6_header [eq6_rows -1.00] {Monte Carlo}]
    set sample [report sample $eq6_header [lrange [eq6_rows -1.00] 0 1] {Monte Carlo}]
    gate::provenance $sample $committed
} -result 4

test provenance-digit "one changed digit of a figure fails and names its place" -body {
    set committed [report committed $eq6_header [eq6_rows -1.00] {Monte Carlo}]
    set sample [report sample $eq6_header [lrange [eq6_rows -1.01] 0 1] {Monte Carlo}]
    gate::provenance $sample $committed
} -returnCodes error -match glob -result {gate: */sample.md differs from */committed.md in section 'Monte Carlo', Library hd, Ring INV-STD, Supply (V) 0.90, Gated yes, column Eq. (6) error (%): -1.00 committed, -1.01 built}

test provenance-no-twin "a sample figure that the committed report does not hold fails" -body {
    set committed [report committed $eq6_header [eq6_rows -1.00] {Monte Carlo}]
    set sample [report sample $eq6_header {{hd INV-STD 1.10 no 100.0 -2.00}} {Monte Carlo}]
    gate::provenance $sample $committed
} -returnCodes error -match glob -result {gate: */sample.md has a figure that */committed.md does not hold, in section 'Monte Carlo', Library hd, Ring INV-STD, Supply (V) 1.10, Gated no, column F0 (MHz)}

test provenance-empty "a sample report of no table fails" -body {
    set committed [report committed $eq6_header [eq6_rows -1.00] {Monte Carlo}]
    set sample [file join $work empty.md]
    set handle [open $sample w]; puts $handle "# Monte Carlo\n\nNo table."; close $handle
    gate::provenance $sample $committed
} -returnCodes error -match glob -result {gate: */empty.md shares no figure with */committed.md}

test gate-lattice-missing-cell "a lattice report without the rows of one cell fails and names it" -body {
    gate::lattice [report lattice $lattice_header [lrange [lattice_rows {}] 1 end]]
} -returnCodes error -match glob -result {gate: */lattice.md has no row of the library, corner and cell hd tt_025C_1v80 sky130_fd_sc_hd__inv_1}

test gate-lattice-second-table "a miss in a second table of the same columns is found" -body {
    set path [report lattice $lattice_header [lattice_rows {}]]
    set handle [open $path a]
    puts $handle "\n| [join $lattice_header { | }] |\n|[string repeat ---| [llength $lattice_header]]\n| [join [lattice_row 9.999] { | }] |"
    close $handle
    dict get [gate::lattice $path] misses
} -result {{hd tt_025C_1v80 sky130_fd_sc_hd__inv_1 A-Y cell_rise at 9.999 of the bound}}

test gate-eq1-missing-ring "an Eq. (1) report without one ring and supply fails and names it" -body {
    gate::eq1 [report rings $eq1_header [lrange [eq1_rows {}] 1 end]]
} -returnCodes error -match glob -result {gate: */rings.md has no row of the ring and supply inv_1 hd 1.80}

test gate-sensitivity-unknown-check "a check text that is none of the known ones fails and names them" -body {
    gate::sensitivity [report sensitivity $sensitivity_header [list [lreplace [sensitivity_row -1.01 no] 5 5 {thrice the step}]]]
} -returnCodes error -match glob -result {gate: the check 'thrice the step' of */sensitivity.md is none of 'twice the step', 'half the time step'}

test provenance-garbled "a sample row of another width fails" -body {
    set committed [report committed $eq6_header [eq6_rows -1.00] {Monte Carlo}]
    set sample [report sample $eq6_header {{hd INV-STD 0.90 yes 100.0}}]
    gate::provenance $sample $committed
} -returnCodes error -match glob -result {gate: line 5 of */sample.md has 5 cells where its table has 6}

test provenance-missing "a missing sample report fails" -body {
    gate::provenance [file join $work nowhere.md] [report committed $eq6_header [eq6_rows -1.00] {Monte Carlo}]
} -returnCodes error -match glob -result {gate: the report */nowhere.md is missing}

test provenance-twice "a report whose two tables give one place two figures fails" -body {
    set path [file join $work twice.md]
    set handle [open $path w]
    puts $handle "# Monte Carlo\n"
    foreach figure {-1.00 -2.00} {
        puts $handle "| [join $eq6_header { | }] |\n|[string repeat ---| [llength $eq6_header]]\n| hd | INV-STD | 0.90 | yes | 100.0 | $figure |\n"
    }
    close $handle
    gate::provenance $path $path
} -returnCodes error -match glob -result {gate: two figures of */twice.md share section 'Monte Carlo', Library hd, Ring INV-STD, Supply (V) 0.90, Gated yes, column F0 (MHz)}

test provenance-caption "two tables of one section with their own short captions keep their figures apart" -body {
    set path [file join $work captions.md]
    set handle [open $path w]
    puts $handle "# Monte Carlo\n"
    foreach caption {{hd INV-STD} {hdll INV-STD}} figure {-1.00 -2.00} {
        puts $handle "$caption\n\n| [join $eq6_header { | }] |\n|[string repeat ---| [llength $eq6_header]]\n| hd | INV-STD | 0.90 | yes | 100.0 | $figure |\n"
    }
    close $handle
    gate::provenance $path $path
} -result 4

test provenance-repeated-column "a header that repeats a column name keeps both figures" -body {
    set path [report repeated {Library Ring {Change (%)} {Change (%)}} {{hd INV-STD +1.0 +2.0}} {Monte Carlo}]
    dict values [gate::figures $path]
} -result {+1.0 +2.0}


# Write a made-up extraction report: the recovered sigmas with one error of hd sigma_VthN, a kept
# row of a paired error, and the budget of the recovery case with one miss chance
proc extraction_report {error {paired +1.00} {chance 1.0} {linearity +1.00}} {
    set path [file join $::work extraction.md]
    set limits [lucidring::config extraction limits]
    set handle [open $path w]
    puts $handle "# Extraction\n\n## Rows\n"
    puts $handle "| Library | Ring | Supply (V) | Case | Paired error, linearity run (%) | Paired error, case (%) | Within |\n|---|---|---|---|---|---|---|"
    set within [expr {abs($paired) <= [dict get $limits linear] && abs($linearity) <= [dict get $limits linear] ? "yes" : "no"}]
    puts $handle "| hd | NPASS-I | 0.90 | recovery | $linearity | $paired | $within |"
    puts $handle "| hd | NPASS-I | 0.90 | kit_like |  | +2.00 | yes |"
    puts $handle "\n## Budget\n"
    puts $handle "| Library | Case | Sigma | Miss chance (%) | Within |\n|---|---|---|---|---|"
    puts $handle "| hd | recovery | sigma L | $chance | [expr {$chance <= [dict get $limits miss_chance] ? "yes" : "no"}] |"
    puts $handle "| hd | kit_like | sigma L | 60.0 | reported |"
    puts $handle "\n## Recovered sigmas\n"
    puts $handle "| Library | Case | Sigma | Injected | Recovered | Error (%) | Within |\n|---|---|---|---|---|---|---|"
    foreach library [kit::libraries] {
        foreach sigma {sigma_VthN sigma_VthP {sigma L}} {
            set value +1.00
            if {$library eq "hd" && $sigma eq "sigma_VthN"} {
                set value $error
            }
            set within [expr {[string is double -strict $value] && abs($value) <= [dict get $limits recovery] ? "yes" : "no"}]
            puts $handle "| $library | recovery | $sigma | 1 | 1 | $value | $within |"
            puts $handle "| $library | kit_like | $sigma | 1 | 1 | +40.00 | reported |"
        }
    }
    puts $handle "\n## Kit mismatch\n"
    puts $handle "| Library | Fit | Factor | Recovered | Usable |\n|---|---|---|---|---|"
    puts $handle "| hd | k_N, k_P and sigma L | k_N | 0.3000 | reported |"
    puts $handle "| hd | k_N and k_P | k_N | $::kit_k | [expr {abs($::kit_k - 1.0) <= 0.15 ? "yes" : "no"}] |"
    puts $handle "| hd | k_N and k_P | k_P | 1.0000 | yes |"
    puts $handle "\nThis report was made by hand for a test."
    close $handle
    return $path
}
set kit_k 1.0000
set recovery_key miss:extraction/hd/recovery/vth_n

test gate-extraction-listed "a recovered sigma 16% off with its pending row passes" -body {
    dict get [gate::judge [list [gate::extraction [extraction_report +16.00]]] [list $recovery_key]] failures
} -result {}

test gate-extraction-unlisted "a recovered sigma 16% off without its pending row fails" -body {
    dict get [gate::judge [list [gate::extraction [extraction_report -16.00]]] {}] failures
} -result "{gate extraction: $recovery_key misses and signoff/pending does not list it}"

test gate-extraction-passing "a recovered sigma 14% off with a pending row fails, as the row no longer misses" -body {
    dict get [gate::judge [list [gate::extraction [extraction_report +14.00]]] [list $recovery_key]] failures
} -result "{gate extraction: signoff/pending lists $recovery_key, which no longer misses}"

test gate-extraction-bound "a recovered sigma at 15.00% passes and one at 15.01% misses; an unresolved one misses" -body {
    lmap error {-15.00 +15.01 unresolved} {dict get [gate::extraction [extraction_report $error]] misses}
} -result [list {} $recovery_key $recovery_key]

test gate-extraction-rows "a kept row at 5.01% paired error and a budget at 5.1% miss chance are misses that must be listed" -body {
    dict get [gate::extraction [extraction_report +1.00 -5.01 5.1]] misses
} -result {miss:extraction/hd/npass_i/0.90/recovery/paired miss:extraction/hd/recovery/l/budget}

test gate-extraction-linearity "a kept row at 5.00% paired error in the linearity run passes and one at -5.01% is a miss that must be listed" -body {
    list [dict get [gate::extraction [extraction_report +1.00 +1.00 1.0 +5.00]] misses] \
        [dict get [gate::extraction [extraction_report +1.00 +1.00 1.0 -5.01]] misses]
} -result {{} miss:extraction/hd/npass_i/0.90/recovery/paired}

test gate-extraction-kit "a kit k_N of 0.3 that LVF may not use is a miss that must be listed, and one of 1.0 is none" -body {
    set ::kit_k 0.3000
    set path [extraction_report +1.00]
    set ::kit_k 1.0000
    list [dict get [gate::judge [list [gate::extraction $path]] {}] failures] \
        [dict get [gate::judge [list [gate::extraction $path]] {miss:extraction/hd/kit/k_n}] failures] \
        [dict get [gate::extraction [extraction_report +1.00]] misses]
} -result {{{gate extraction: miss:extraction/hd/kit/k_n misses and signoff/pending does not list it}} {} {}}

test gate-extraction-disagrees "a Within cell that disagrees with its error fails" -body {
    set path [extraction_report +16.00]
    set text [string map {"| +16.00 | no |" "| +16.00 | yes |"} [build::file_text $path]]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    gate::extraction $path
} -returnCodes error -match glob -result {gate: a row of */extraction.md says 'yes' for an error of +16.00 against a limit of 15.0%}

test gate-extraction-missing-sigma "a report without the hdll recovery rows fails and names one" -body {
    set path [extraction_report +1.00]
    set lines [lmap line [split [build::file_text $path] \n] {expr {[string match "| hdll | recovery *" $line] ? [continue] : $line}}]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    gate::extraction $path
} -returnCodes error -result "gate: [file join $work extraction.md] has no row of the library and sigma of the recovery hdll vth_n"

test gate-extraction-garbled "a garbled error fails" -body {
    gate::extraction [extraction_report abc]
} -returnCodes error -match glob -result {gate: 'abc' in column Error (%) of */extraction.md is not a number}

cleanupTests
