# Engine tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require lucidring

# Keep this file's cache and templates apart from the build
set work [file join $here work engine]
file delete -force $work
file mkdir $work
set ::cache::folder [file join $work cache]
set ::pool::quiet 1
set ::deck::folder [file join $work decks]
file mkdir $::deck::folder

# Write a test template
proc template {name text} {
    set handle [open [file join $::deck::folder $name.sp] w]
    puts $handle $text
    close $handle
}
template test_divider {* ${title}
v1 a 0 ${volts}
r1 a 0 1k
.control
set numdgt=10
op
let current = -i(v1)
print current
.endc
.end}
template test_window {* ${title}
v1 a 0 1
r1 a 0 1k
.control
set numdgt=10
op
let current = -i(v1)
if ${window} >= ${needed}
  print current
end
.endc
.end}
template test_broken {* ${title}
x1 a 0 nokit_device
.control
op
print v(a)
.endc
.end}

proc divider_job {name volts} {
    return [dict create name $name template test_divider expect current \
        values [dict create title "divider $name" volts $volts]]
}

proc window_job {name needed} {
    return [dict create name $name template test_window expect current \
        values [dict create title "window $name" window 1 needed $needed] \
        retry [dict create var window factor 4 count 3 message "window test"]]
}

# Parser
test measure-parse "reads expected name = value lines" -body {
    measure::parse "x = 1.5e-3\nother = 2\n  y =   -4.0000000000e+00\n" {x y}
} -result {x 0.0015 y -4.0}

test measure-missing "a missing name fails" -body {
    measure::parse "x = 1\n" {x y}
} -returnCodes error -result {measure: missing y}

test measure-twice "a name printed twice fails" -body {
    measure::parse "x = 1\nx = 2\n" {x}
} -returnCodes error -result {measure: x is printed twice}

test measure-nan "a nan value fails" -body {
    measure::parse "x = nan\n" {x}
} -returnCodes error -result {measure: x has the value 'nan'}

test measure-garbled "an unparsable value fails" -body {
    measure::parse "x = 1.2.3\n" {x}
} -returnCodes error -result {measure: x has the value '1.2.3'}

# Deck builder
test deck-fill "fills a template and keeps its title line" -body {
    string range [deck::fill test_divider {title "divider a" volts 2}] 0 10
} -result {* divider a}

test deck-missing-value "a template value that is not given fails" -body {
    deck::fill test_divider {title t}
} -returnCodes error -match glob -result {*volts*}

test deck-no-template "an unknown template fails with its path" -body {
    deck::fill nokit_template {}
} -returnCodes error -match glob -result {deck: no template *nokit_template.sp}

test deck-models "the model lines hold every model file and the temperature" -body {
    set text [deck::models ss_n40C_1v44]
    list [llength [deck::includes $text]] [regexp {parameters_fet_ss} $text] [regexp {\.temp -40} $text]
} -result {5 1 1}

test deck-unknown-corner "an unknown corner fails" -body {
    deck::models nokit_corner
} -returnCodes error -result {deck: unknown corner nokit_corner}

# Cache
test cache-key-includes "the key follows every included file" -body {
    set include [file join $work include.sp]
    set handle [open $include w]; puts $handle "* one"; close $handle
    set text "* deck\n.include $include\n"
    set first [cache::key $text]
    after 1100
    set handle [open $include w]; puts $handle "* two"; close $handle
    expr {$first ne [cache::key $text]}
} -result 1

test cache-roundtrip "an entry reads back as written and leaves no temporary file" -body {
    cache::put 00abc {x 1.5 y 2}
    list [cache::get 00abc] [glob -nocomplain -directory [file dirname [cache::entry 00abc]] *.tmp]
} -result {{x 1.5 y 2} {}}

test cache-truncated "a truncated entry fails and names its file" -body {
    cache::put 01abc {x 1.5 y 2}
    set path [cache::entry 01abc]
    set handle [open $path r]; set text [read $handle]; close $handle
    set handle [open $path w]; puts -nonewline $handle [string range $text 0 end-6]; close $handle
    cache::get 01abc
} -returnCodes error -match glob -result {cache: entry *01abc is damaged*}

# Rewrite an entry's text through a command prefix that takes and returns the text
proc rewrite_entry {key change} {
    set path [cache::entry $key]
    set handle [open $path r]; set text [read $handle]; close $handle
    set handle [open $path w]; puts -nonewline $handle [{*}$change $text]; close $handle
}

test cache-digit-changed "an entry with one digit of one figure changed fails its digest" -body {
    cache::put 02abc {x 1.5 y 2}
    rewrite_entry 02abc {string map {{x 1.5} {x 1.6}}}
    cache::get 02abc
} -returnCodes error -match glob -result {cache: entry *02abc does not match its own digest*}

test cache-lines-swapped "an entry whose results and digest lines trade places fails" -body {
    cache::put 03abc {x 1.5 y 2}
    rewrite_entry 03abc {apply {{text} {
        set lines [split $text \n]
        join [list [lindex $lines 0] [lindex $lines 2] [lindex $lines 1] {*}[lrange $lines 3 end]] \n
    }}}
    cache::get 03abc
} -returnCodes error -match glob -result {cache: entry *03abc does not match its own digest*}

test cache-copied-key "an entry copied under another key fails" -body {
    cache::put 04abc {x 1.5 y 2}
    file mkdir [file dirname [cache::entry 05abc]]
    file copy -force [cache::entry 04abc] [cache::entry 05abc]
    cache::get 05abc
} -returnCodes error -match glob -result {cache: entry *05abc is damaged*}

test cache-copied-key-renamed "an entry copied under another key with its first line renamed fails its digest" -body {
    cache::put 06abc {x 1.5 y 2}
    file mkdir [file dirname [cache::entry 07abc]]
    file copy -force [cache::entry 06abc] [cache::entry 07abc]
    rewrite_entry 07abc {string map {06abc 07abc}}
    cache::get 07abc
} -returnCodes error -match glob -result {cache: entry *07abc does not match its own digest*}

test cache-older-format "an entry of the older format without a digest is a miss" -body {
    set path [cache::entry 08abc]
    file mkdir [file dirname $path]
    set handle [open $path w]; puts $handle "lucidring-cache 1 08abc\n{x 1.5 y 2}\nend"; close $handle
    cache::get 08abc
} -result {}

# Job pool
test pool-run "runs jobs on the workers and returns each job's results" -body {
    set results [pool::run [list [divider_job one 1] [divider_job two 2] [divider_job three 3]]]
    lmap name {one two three} {dict get $results $name current}
} -result {0.001 0.002 0.003}

test pool-cached "a second run takes every result from the cache" -body {
    set ::pool::quiet 0
    set output [exec [info nameofexecutable] << "
        lappend auto_path [list [file join [file dirname $here] tcl]]
        package require lucidring
        set ::cache::folder [list $::cache::folder]
        set ::deck::folder [list $::deck::folder]
        pool::run [list [list [divider_job one 1] [divider_job two 2]]]
    "]
    set ::pool::quiet 1
    string match "*2 jobs, 2 cached, 0 to run*" $output
} -result 1

test pool-duplicate "a job name used twice fails" -body {
    pool::run [list [divider_job same 1] [divider_job same 2]]
} -returnCodes error -result {pool: job name same is used twice}

test pool-failed-run "a failed ngspice run names the job and its folder, and nothing is cached" -body {
    set job [dict create name broken template test_broken expect v(a) values {title broken}]
    set key [cache::key [pool::deck_text $job]]
    catch {pool::run [list $job]} message
    list [string match "job broken failed: measure: missing*worker*" $message] [file exists [cache::entry $key]]
} -result {1 0}

test pool-failed-leaves-deck "the failed job's deck and log stay in its worker folder" -body {
    catch {pool::run [list [dict create name broken2 template test_broken expect v(a) values {title broken2}]]} message
    regexp {in (\S+)$} $message -> folder
    list [file exists [file join $folder job.sp]] [file exists [file join $folder job.log]]
} -result {1 1}

test pool-circuit-same "an output that names the deck's title in lower case is the deck's own" -body {
    pool::same_circuit "* Divider, Two Volts\nv1 a 0 2" "\nCircuit: * divider, two volts\n\ncurrent = 2e-3"
} -result 1

test pool-circuit-other "an output that names another deck's title is not the deck's own" -body {
    pool::same_circuit "* Divider, Two Volts\nv1 a 0 2" "\nCircuit: * divider, three volts\n\ncurrent = 3e-3"
} -result 0

test pool-circuit-missing "an output that names no circuit is not the deck's own" -body {
    pool::same_circuit "* Divider, Two Volts\nv1 a 0 2" "current = 2e-3"
} -result 0

test pool-claim-live "run folders that a running process owns are refused" -setup {
    set saved $::pool::folder
    set ::pool::folder [file join $work claimed]
    file mkdir $::pool::folder
    set sleeper [exec sleep 30 &]
    set start [exec awk {{print $22}} /proc/$sleeper/stat]
    set handle [open [file join $::pool::folder owner] w]; puts $handle "$sleeper $start"; close $handle
} -body {
    pool::run [list [divider_job claimed 7]]
} -cleanup {
    exec kill $sleeper
    set ::pool::folder $saved
} -returnCodes error -match glob -result "pool: the run folders in */claimed belong to process *, which is still running*"

test pool-claim-stale "run folders whose owner has ended are taken over" -setup {
    set saved $::pool::folder
    set ::pool::folder [file join $work stale]
    file mkdir $::pool::folder
    set handle [open [file join $::pool::folder owner] w]; puts $handle 999999999; close $handle
} -body {
    set current [dict get [pool::run [list [divider_job stale 5]]] stale current]
    set handle [open [file join $::pool::folder owner] r]; set owner [string trim [read $handle]]; close $handle
    list $current [expr {[lindex $owner 0] == [pid]}]
} -cleanup {
    set ::pool::folder $saved
} -result {0.005 1}

test pool-retry-within "a window that needs three retries passes" -body {
    dict get [pool::run [list [window_job within 64]]] within current
} -result 0.001

test pool-retry-tries "a retried job's results, and its cached ones, say how many longer windows it needed" -body {
    set first [dict get [pool::run [list [window_job sixteen 16]]] sixteen tries]
    set again [dict get [pool::run [list [window_job sixteen 16]]] sixteen tries]
    set plain [pool::run [list [window_job once 1]]]
    list $first $again [dict exists [dict get $plain once] tries]
} -result {2 2 0}

test pool-retry-past "a window that needs a fourth retry fails with the job's message" -body {
    pool::run [list [window_job past 256]]
} -returnCodes error -match glob -result {job past failed: window test: measure: missing current*3 retries*}

# First error lines of real ngspice logs
puts "engine: first error lines of the ngspice logs in tests/fixtures/ngspice"

# Read one of the committed ngspice logs
proc fixture_log {name} {
    set handle [open [file join $::here fixtures ngspice $name.out] r]
    set text [read $handle]
    close $handle
    return $text
}

foreach {name line} {
    unknown_model {Error on line 3 or its substitute:}
    unknown_subckt {Error: unknown subckt: x1 a 0 nokit_cell}
    bad_param {ERROR: fatal error in ngspice, exit(1)}
    missing_include {Error: Could not find include file nokit_models.sp}
} {
    test measure-error-$name "the first error line of the $name log is '$line'" -body {
        measure::first_error [fixture_log $name]
    } -result $line
}

test measure-error-word-inside "a line that begins with error or fatal inside a longer word has no error, and one that begins with the word alone after spaces has" -body {
    list [measure::first_error "terror on line 3\n"] [measure::first_error "errorless run\n"] \
        [measure::first_error "fatalism\n"] [measure::first_error "  error: x\n"]
} -result {{} {} {} {error: x}}

test measure-error-empty "an empty log, as of an ngspice that printed nothing, and a log of blank lines alone have no error" -body {
    list [measure::first_error ""] [measure::first_error "\n  \n"]
} -result {{} {}}

# Exit status of ngspice
puts "engine: jobs whose ngspice exits non-zero"
template test_exit {* ${title}
v1 a 0 1
r1 a 0 1k
.control
set numdgt=10
op
let current = -i(v1)
if ${window} >= ${needed}
  print current
end
${ending}
.endc
.end}
template test_exit_runs {* ${title}
v1 a 0 1
r1 a 0 1k
.control
set numdgt=10
op
let window = ${window}
print window
let reached_r1 = ${window}
print reached_r1
let reached_r2 = ${window}
print reached_r2
if ${window} >= ${needed}
  let period_r1 = 1e-9
  print period_r1
  let period_r2 = 1e-9
  print period_r2
end
${ending}
.endc
.end}

# Build a job whose deck prints its figure once the window reaches the needed one, then runs an ending command
proc exit_job {name needed ending args} {
    return [dict create name $name template test_exit expect current {*}$args \
        values [dict create title "exit $name" window 1 needed $needed ending $ending] \
        retry [dict create var window factor 4 count 3 message "exit test"]]
}

# Build a batched job of a number of runs, each printing its period once the window reaches the needed one
proc exit_runs_job {name runs needed ending} {
    set expect [list window]
    for {set run 1} {$run <= $runs} {incr run} {
        lappend expect reached_r$run
    }
    return [dict create name $name template test_exit_runs expect $expect optional {period_r*} \
        runs $runs run_expect period values [dict create title "exit $name" window 1 needed $needed ending $ending] \
        retry [dict create var window factor 4 count 3 message "exit runs test"]]
}

# Run one job and return its error and whether its first deck was cached
proc failed_uncached {job} {
    set key [cache::key [pool::deck_text $job]]
    catch {pool::run [list $job]} message
    return [list $message [file exists [cache::entry $key]]]
}

test pool-exit-retry "a single-run job that prints no figure and exits with status 3 fails at once with the status, never retried and never cached" -body {
    lassign [failed_uncached [exit_job exit-retry 4 "quit 3"]] message cached
    regexp {in (\S+)$} $message -> folder
    set handle [open [file join $folder job.sp] r]; set deck [read $handle]; close $handle
    list $message $cached [string match "*if 1 >= 4*" $deck]
} -match glob -result {{job exit-retry failed: measure: missing current (ngspice exited with status 3); deck and log in *worker*} 0 1}

test pool-exit-error-line "a single-run job that prints no figure and whose ngspice exits with an error fails with the first error line, never retried" -body {
    lindex [failed_uncached [exit_job exit-error-line 4 "source nokit_file.sp"]] 0
} -match glob -result {job exit-error-line failed: measure: missing current (ERROR: fatal error in ngspice, exit(1)); deck and log in *}

test pool-exit-parsed "a job that printed every figure but whose ngspice exited with status 1 fails with the status and the first error line, and nothing is cached" -body {
    failed_uncached [exit_job exit-parsed 1 "source nokit_file.sp"]
} -match glob -result {{job exit-parsed failed: ngspice exited with status 1 (ERROR: fatal error in ngspice, exit(1)); deck and log in *} 0}

test pool-exit-zero-errors "a job whose ngspice exits 0 with error lines in its log, as a bin probe's does, is kept" -body {
    dict get [pool::run [list [exit_job exit-zero-errors 1 "altermod nokit_model vto=1"]]] exit-zero-errors current
} -result 0.001

test pool-exit-may-stop "a job that may stop but whose ngspice exits with status 3 fails at once instead of being kept as stopped" -body {
    failed_uncached [exit_job exit-may-stop 1000 "quit 3" may_stop 1]
} -match glob -result {{job exit-may-stop failed: measure: missing current (ngspice exited with status 3); deck and log in *} 0}

test pool-exit-runs-short "a batched job of one short run whose ngspice exits with status 3 fails at once, never retried" -body {
    failed_uncached [exit_runs_job exit-runs-short 1 4 "quit 3"]
} -match glob -result {{job exit-runs-short failed: ngspice exited with status 3; deck and log in *} 0}

test pool-exit-runs-parsed "a batched job of two runs that printed every figure but whose ngspice exited with status 3 fails" -body {
    failed_uncached [exit_runs_job exit-runs-parsed 2 1 "quit 3"]
} -match glob -result {{job exit-runs-parsed failed: ngspice exited with status 3; deck and log in *} 0}

test pool-exit-runs-zero "the same batched job whose ngspice exits 0 is kept with no short run" -body {
    dict get [pool::run [list [exit_runs_job exit-runs-zero 2 1 ""]]] exit-runs-zero short
} -result {}

template test_abort {* ${title}
v1 a 0 pulse(0 100 1n 1f 1f 1n 2n)
d1 a 0 dmod
.model dmod d is=1e-30 n=0.001
.options itl4=2 reltol=1e-9
.control
set num_threads=1
set numdgt=10
let window = 5e-9
print window

* Run 1 ends before the pulse
let window_r1 = 0.5e-9
print window_r1
tran 1p 0.5n
let reached_r1 = time[length(time) - 1]
print reached_r1
destroy all

* Run 2 aborts on the pulse edge with a timestep too small
tran 1p 5n
let reached_r2 = time[length(time) - 1]
print reached_r2
.endc
.end}

test pool-exit-runs-abort "a batched job whose second run aborts with a timestep too small, so that ngspice exits with status 1, fails with the run's number and the first error line" -body {
    failed_uncached [dict create name exit-runs-abort template test_abort expect {window reached_r1 reached_r2} \
        optional {window_r*} runs 2 run_expect {} values {title "exit runs abort"}]
} -match glob -result {{job exit-runs-abort failed: run 2 stopped at 1e-09 s of its 5e-09 s window (doAnalyses: TRAN:  Timestep too small;*); deck and log in *} 0}

test pool-judge-status "a run whose figures all parsed but whose status is not ok is judged a failure" -body {
    pool::judge [dict create expect current tries 0] "current = 1e-3\n" "ngspice was killed by SIGSEGV"
} -result {fail {ngspice was killed by SIGSEGV}}

# Owner of the run folders
puts "engine: owner of the run folders"

# Return the start time of a process in clock ticks since boot, field 22 of its stat file
proc start_ticks {pid} {
    return [exec awk {{print $22}} /proc/$pid/stat]
}

# Point the pool at a run folder of its own, holding an owner file with the given text
proc owned_folder {name text} {
    set ::pool::folder [file join $::work $name]
    file mkdir $::pool::folder
    set handle [open [file join $::pool::folder owner] w]; puts $handle $text; close $handle
}

# Read the owner file of the pool's run folder
proc owner_text {} {
    set handle [open [file join $::pool::folder owner] r]; set text [string trim [read $handle]]; close $handle
    return $text
}

test pool-claim-live-start "an owner file of a live process with its own start time blocks the claim and names the file to remove" -setup {
    set saved $::pool::folder
    set sleeper [exec sleep 30 &]
    owned_folder live-start "$sleeper [start_ticks $sleeper]"
} -body {
    pool::claim
} -cleanup {
    exec kill $sleeper
    set ::pool::folder $saved
} -returnCodes error -match glob -result "pool: the run folders in */live-start belong to process *, which is still running;*remove */live-start/owner*"

test pool-claim-pid-alone "an owner file of the id 1 alone, a live process, is stale and is replaced" -setup {
    set saved $::pool::folder
    owned_folder pid-alone 1
} -body {
    pool::claim
    expr {[owner_text] eq "[pid] [start_ticks [pid]]"}
} -cleanup {
    set ::pool::folder $saved
} -result 1

test pool-claim-start-off "an owner file of a live process with a start time one tick off is stale and is replaced" -setup {
    set saved $::pool::folder
    set sleeper [exec sleep 30 &]
    owned_folder start-off "$sleeper [expr {[start_ticks $sleeper] + 1}]"
} -body {
    pool::claim
    expr {[owner_text] eq "[pid] [start_ticks [pid]]"}
} -cleanup {
    exec kill $sleeper
    set ::pool::folder $saved
} -result 1

test pool-claim-garbled "a garbled owner file is stale and is replaced" -setup {
    set saved $::pool::folder
    owned_folder garbled "pid=[pid] start=?"
} -body {
    pool::claim
    expr {[owner_text] eq "[pid] [start_ticks [pid]]"}
} -cleanup {
    set ::pool::folder $saved
} -result 1

test pool-claim-again "a process that claims its own run folders again keeps them" -setup {
    set saved $::pool::folder
    owned_folder again ""
} -body {
    pool::claim
    pool::claim
    expr {[owner_text] eq "[pid] [start_ticks [pid]]"}
} -cleanup {
    set ::pool::folder $saved
} -result 1

test pool-claim-two-processes "a claim on run folders that another live tclsh has claimed fails" -setup {
    set saved $::pool::folder
    set ::pool::folder [file join $work two-processes]
    set child [open [list | [info nameofexecutable] << "
        lappend auto_path [list [file join [file dirname $here] tcl]]
        package require lucidring
        set ::pool::folder [list $::pool::folder]
        pool::claim
        puts claimed
        flush stdout
        after 30000
    "] r]
    gets $child
} -body {
    pool::claim
} -cleanup {
    exec kill [pid $child]
    catch {close $child}
    set ::pool::folder $saved
} -returnCodes error -match glob -result "pool: the run folders in */two-processes belong to process *, which is still running*"

test bench-live-owner "bench with a live owner of its run folders fails before it deletes anything, so a marker in its cache folder survives" -setup {
    set saved $::pool::folder
    set bench [file join $work bench]
    set sleeper [exec sleep 30 &]
    file mkdir [file join $bench run] [file join $bench cache]
    set handle [open [file join $bench run owner] w]; puts $handle "$sleeper [start_ticks $sleeper]"; close $handle
    set handle [open [file join $bench cache marker] w]; puts $handle marker; close $handle
} -body {
    catch {study::bench $bench} message
    list $message [file exists [file join $bench cache marker]] [expr {$::pool::folder eq $saved}]
} -cleanup {
    exec kill $sleeper
    set ::pool::folder $saved
} -match glob -result {{pool: the run folders in */bench/run belong to process *, which is still running*} 1 1}

cleanupTests
