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
    set handle [open [file join $::pool::folder owner] w]; puts $handle $sleeper; close $handle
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
    list $current [expr {$owner == [pid]}]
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

cleanupTests
