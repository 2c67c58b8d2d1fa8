# Pending list tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

set work [file join $here work pending]
file delete -force $work
file mkdir $work

# Write a pending file for one test
proc list_file {text} {
    set path [file join $::work pending]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

test pending-committed "the committed list reads and passes its check" -body {
    expr {[pending::check [pending::read [lucidring::path signoff pending]] [pending::configurations]] > 0}
} -result 1

test pending-rows "rows keep their key and whole reason, and comments are skipped" -body {
    pending::read [list_file "# comment\nunbuilt:cell/x not built yet\n\nmiss:arc/y off by 6%"]
} -result {{unbuilt:cell/x {not built yet}} {miss:arc/y {off by 6%}}}

test pending-no-reason "a row without a reason fails with its line" -body {
    pending::read [list_file "unbuilt:cell/x not built\nmiss:arc/y"]
} -returnCodes error -match glob -result {pending: * line 2 has no reason: miss:arc/y}

test pending-missing "a missing list fails" -body {
    pending::read [file join $work nokit_pending]
} -returnCodes error -match glob -result {pending: cannot read *}

test pending-kind "a row of an unknown kind fails" -body {
    pending::check {{later:cell/x {some day}}} {lucidring_hd}
} -returnCodes error -match glob -result {pending: later:cell/x is neither*}

test pending-gate "an accuracy gate on the list fails" -body {
    pending::check {{miss:reference/hd {median 26%}}} {lucidring_hd}
} -returnCodes error -match glob -result {*accuracy gate*}

test pending-signoff-gate "a signoff accuracy row on the list fails" -body {
    pending::check {{lucidring_hd:reference:tt_025C_1v80/plain {median 26%}}} {lucidring_hd}
} -returnCodes error -match glob -result {*accuracy gate*}

test pending-signoff-row "a signoff row of a known configuration passes" -body {
    pending::check {{lucidring_hd:liberty:sky130_fd_sc_hd__inv_1/ss_n40C_1v44/present {left out}}} {lucidring_hd}
} -result 1

test pending-twice "a key listed twice fails" -body {
    pending::check {{miss:arc/a {one}} {miss:arc/a {two}}} {}
} -returnCodes error -result {pending: miss:arc/a is listed twice}

# Listed test misses
set listed_rows {{miss:test/nldm/energy-window {1.7%}} {miss:test/ring/other {a row of another file}}}

test judge-listed "a listed test that fails is a listed miss, and an unlisted one fails" -body {
    pending::judge_tests nldm {a b} {energy-window c} $listed_rows
} -result {failed c missed energy-window stale {}}

test judge-order "the outcome does not follow the order of the failures" -body {
    pending::judge_tests nldm {a b} {c energy-window} $listed_rows
} -result {failed c missed energy-window stale {}}

test judge-stale "a listed test that passed is stale" -body {
    pending::judge_tests nldm {a energy-window} {} $listed_rows
} -result {failed {} missed {} stale energy-window}

test judge-not-run "a listed test that did not run is stale" -body {
    pending::judge_tests nldm {a} {} $listed_rows
} -result {failed {} missed {} stale energy-window}

test judge-other-file "rows of another file are not this file's" -body {
    pending::judge_tests ring {energy-window} {other} $listed_rows
} -result {failed {} missed other stale {}}

test judge-both "a test read as passed and failed is garbled output" -body {
    pending::judge_tests nldm {a} {a} $listed_rows
} -returnCodes error -result {pending: test a of nldm both passed and failed}

cleanupTests
