# Stage digests of the committed reports

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

# Copy the files that the stages read into a project root of their own
set work [file join $here work stage]
file delete -force $work
file mkdir $work [file join $work build]
foreach folder {tcl decks config cells liberty signoff} {
    file copy [lucidring::path $folder] [file join $work $folder]
}
if {![file isdirectory [lucidring::path build extracted]]} {
    puts "stage: extracting the kit layouts, which the digests read"
    exec [info nameofexecutable] [lucidring::path bin lucidring] extract
}
file copy [lucidring::path build extracted] [file join $work build extracted]
file mkdir [file join $work reports]
set saved_root $::lucidring::root
set ::lucidring::root $work

# Write a made-up library of every library and written corner, and a made-up report of every
# stage, under the work root
proc write_reports {} {
    stage::forget
    foreach library [kit::libraries] {
        foreach corner [lucidring::config corners library_corners] {
            set handle [open [file join [build::folder] [build::library_name $library $corner].lib] w]
            puts $handle "/*"
            foreach line [build::comments $library $corner [lucidring::config cells cells] {lucidring liberty full} {a run}] {
                puts $handle " * $line"
            }
            puts $handle " */"
            puts $handle "library (\"made_up\") {}"
            close $handle
        }
    }
    foreach name [stage::names] {
        foreach report [stage::entry $name reports] {
            stage::write_report $name [lucidring::path {*}[file split $report]] [list "# $name" "" "| a | b |" "|---|---|" "| 1 | 2 |"]
        }
    }
}

# Return the stages whose reports are stale, in data-flow order, after forgetting the digests
proc stale_stages {} {
    stage::forget
    return [lmap name [stage::names] {expr {[llength [stage::check_stage $name]] ? $name : [continue]}}]
}

# Append a line to a file under the work root, and take it away again
proc touch {relative} {
    stage::forget
    set path [lucidring::path {*}[file split $relative]]
    set handle [open $path r]; set text [read $handle]; close $handle
    set handle [open $path a]; puts $handle "# changed by the stage test"; close $handle
    return [list $path $text]
}
proc untouch {saved} {
    lassign $saved path text
    set handle [open $path w]; puts -nonewline $handle $text; close $handle
    stage::forget
}

# Change one line of a written report
proc edit_report {relative from to} {
    set path [lucidring::path {*}[file split $relative]]
    set handle [open $path r]; set text [read $handle]; close $handle
    set handle [open $path w]; puts -nonewline $handle [regsub -line $from $text $to]; close $handle
    return $path
}

# Return what a script prints
proc with_output {script} {
    set channel [open [file join $::work output.txt] w]
    set saved [interp alias {} ::puts]
    rename ::puts ::real_puts
    proc ::puts {args} {
        if {[llength $args] == 1} {
            ::real_puts $::capture [lindex $args 0]
        } else {
            ::real_puts {*}$args
        }
    }
    set ::capture $channel
    try {
        uplevel 1 $script
    } finally {
        rename ::puts {}
        rename ::real_puts ::puts
        close $channel
    }
    set channel [open [file join $::work output.txt] r]
    set text [read $channel]
    close $channel
    return $text
}

puts "stage: writing a made-up report of every stage"
write_reports

test stage-current "every report just written is current" -body {
    stale_stages
} -result {}

test stage-changed-eq6 "a change to eq6.tcl makes eq6 and the stages that read its code stale: montecarlo and both extraction stages" -body {
    set saved [touch tcl/eq6.tcl]
    try { stale_stages } finally { untouch $saved }
} -result {eq6 montecarlo extraction-rows extraction}

test stage-changed-kitsigma "a change to kitsigma.tcl makes kit-sigma and the stages that read its sigmas stale" -body {
    set saved [touch tcl/kitsigma.tcl]
    try { stale_stages } finally { untouch $saved }
} -result {kit-sigma range sensitivity eq6 montecarlo extraction-rows extraction sizing}

test stage-changed-ring-deck "a change to the ring deck makes rings, range, sensitivity and the stages that read them stale" -body {
    set saved [touch decks/ring_runs.sp]
    try { stale_stages } finally { untouch $saved }
} -result {rings range sensitivity eq6 montecarlo extraction-rows extraction sizing}

test stage-changed-index "a change to a committed index makes liberty and the stages that read its libraries stale" -body {
    set saved [touch config/index/hd/tt_025C_1v80/inv_1.tcl]
    try { stale_stages } finally { untouch $saved }
} -result {liberty rings histograms index}

test stage-changed-montecarlo-config "a change to the Monte Carlo settings makes montecarlo and the extraction, which reads them, stale" -body {
    set saved [touch config/montecarlo.tcl]
    try { stale_stages } finally { untouch $saved }
} -result {montecarlo extraction}

test stage-changed-helper "a change to a file that a stage's code calls only through another makes it stale" -body {
    set saved [touch tcl/variation.tcl]
    try { stale_stages } finally { untouch $saved }
} -result {range sensitivity eq6 montecarlo extraction-rows extraction sizing}

test stage-changed-study "a change to the study commands makes every stage stale" -body {
    set saved [touch tcl/study.tcl]
    try { llength [stale_stages] } finally { untouch $saved }
} -result [llength [stage::names]]

test stage-changed-signoff "a change to a full sign-off configuration makes the histograms stale" -body {
    set saved [touch signoff/lucidring_hd_full.toml]
    try { stale_stages } finally { untouch $saved }
} -result {histograms}

test stage-names-input "a stale report names the input that changed" -body {
    set saved [touch config/seeds.tcl]
    try {
        stage::check_report [lucidring::path reports kit_sigma.md]
    } finally { untouch $saved }
} -returnCodes error -result {stage: reports/kit_sigma.md is stale: config/seeds.tcl changed since it was written; run make update and commit it}

test stage-names-stage "a report of a later stage names the stage that changed" -body {
    set saved [touch config/seeds.tcl]
    try {
        stage::check_report [lucidring::path reports eq6.md]
    } finally { untouch $saved }
} -returnCodes error -result {stage: reports/eq6.md is stale: stage sensitivity, stage kit-sigma changed since it was written; run make update and commit it}

test stage-design "a stale design step says to run it again" -body {
    set saved [touch tcl/range.tcl]
    try {
        stage::check_report [lucidring::path reports cell_sizing.md]
    } finally { untouch $saved }
} -returnCodes error -match glob -result {stage: reports/cell_sizing.md is stale: tcl/range.tcl changed since it was written; run its design step again and commit it}

test stage-garbled-digest "a report whose digest line is one character short fails as garbled" -body {
    write_reports
    edit_report reports/rings.md {^Digest: .(.*)$} {Digest: \1}
    stage::check_report [lucidring::path reports rings.md]
} -returnCodes error -match glob -result {stage: the header line 'Digest: *' of */reports/rings.md is garbled}

test stage-garbled-input "a report with an input line of a bad digest fails as garbled" -body {
    write_reports
    edit_report reports/rings.md {^(Input: tcl/ring.tcl [0-9a-f]{15}).$} {\1x}
    stage::check_report [lucidring::path reports rings.md]
} -returnCodes error -match glob -result {stage: the header line 'Input: tcl/ring.tcl *x' of */reports/rings.md is garbled}

test stage-no-digest "a report whose header lost its digest line fails" -body {
    write_reports
    edit_report reports/rings.md {^Digest: .*\n} {}
    stage::check_report [lucidring::path reports rings.md]
} -returnCodes error -match glob -result {stage: the header comment of */reports/rings.md records no Digest line}

test stage-body-changed "a report whose body was changed after it was written fails" -body {
    write_reports
    edit_report reports/montecarlo.md {^\| 1 \| 2 \|$} {| 1 | 3 |}
    stage::check_report [lucidring::path reports montecarlo.md]
} -returnCodes error -result {stage: reports/montecarlo.md was changed after it was written: its body does not match its Body digest}

test stage-no-header "a report without a header comment fails" -body {
    set path [lucidring::path reports eq6.md]
    set handle [open $path w]; puts $handle "# eq6"; close $handle
    stage::check_report $path
} -returnCodes error -match glob -result {stage: */reports/eq6.md has no stage header comment}

test stage-missing "a missing report fails" -body {
    write_reports
    file delete [lucidring::path reports eq6.md]
    stage::check_report [lucidring::path reports eq6.md]
} -returnCodes error -match glob -result {stage: the report */reports/eq6.md is missing}

test stage-other-stage "a report that names another stage fails" -body {
    write_reports
    edit_report reports/eq6.md {^<!-- Generated by lucidring, stage eq6;} {<!-- Generated by lucidring, stage rings;}
    stage::check_report [lucidring::path reports eq6.md]
} -returnCodes error -result {stage: reports/eq6.md says it is of stage rings, where stage eq6 writes it}

test stage-no-stage "a report in reports/ of no stage is named" -body {
    write_reports
    set handle [open [lucidring::path reports extra.md] w]; puts $handle "# extra"; close $handle
    try {
        lsearch -all -inline [study::stale_reports] *extra.md*
    } finally {
        file delete [lucidring::path reports extra.md]
    }
} -result {{reports/extra.md is a report of no stage; remove it or give it a stage}}

test stage-library-input "a stale library names the input that changed" -body {
    set path [file join $work input.lib]
    set handle [open $path w]
    puts $handle "/*"
    foreach line [build::comments hd tt_025C_1v80 inv_1 {lucidring liberty full} {a run}] {
        puts $handle " * $line"
    }
    puts $handle " */"
    puts $handle {library ("made_up") {}}
    close $handle
    set saved [touch config/index/hd/tt_025C_1v80/inv_1.tcl]
    try {
        build::check_stale $path hd tt_025C_1v80
    } finally { untouch $saved }
} -returnCodes error -match glob -result {build: */input.lib is stale: config/index/hd/tt_025C_1v80/inv_1.tcl changed since it was written; rebuild it with make and commit it}

test stage-update-order "update reruns only the stale stages, in data-flow order, and names the ones it skipped" -body {
    write_reports
    set saved [touch config/montecarlo.tcl]
    set ::reran {}
    rename study::run_stage real_run_stage
    proc study::run_stage {name command run} {
        lappend ::reran $name
        foreach report [stage::entry $name reports] {
            stage::write_report $name [lucidring::path {*}[file split $report]] [list "# $name again"]
        }
    }
    try {
        set output [with_output {study::update {lucidring update} {a run}}]
    } finally {
        rename study::run_stage {}
        rename real_run_stage study::run_stage
        untouch $saved
    }
    list $::reran [llength [regexp -all -inline {is current, skipped} $output]] [lindex [split [string trim $output] \n] end]
} -result {{montecarlo extraction} 11 {update: reran montecarlo, extraction}}

test stage-update-design "update stops at a stale design step and says to run it" -body {
    write_reports
    set saved [touch config/sizing.tcl]
    try {
        study::update {lucidring update} {a run}
    } finally { untouch $saved }
} -returnCodes error -result {update: stage sizing is a design step, which update does not run; run lucidring sizing and commit its outputs}

set ::lucidring::root $saved_root
cleanupTests
