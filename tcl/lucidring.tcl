# lucidring package

namespace eval lucidring {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config [dict create]

    # Report folder inside the project: reports unless a build sets another
    variable reports reports
}

# Read a configuration file into a dict of its variables
proc lucidring::read_config {name} {
    variable root
    set path [file join $root config $name.tcl]
    if {![file readable $path]} {
        error "config: cannot read $path"
    }
    set variables [read_variables $path]
    check_numbers $path $name $variables
    return $variables
}

# Source a file in a safe interpreter and return its scalar variables as a dict. An error
# names the file, and the line where Tcl gives one.
proc lucidring::read_variables {path} {
    set interp [interp create -safe]
    try {
        if {[catch {$interp invokehidden source $path} message options]} {
            set where $path
            if {[regexp {\(file "[^"]*" line (\d+)\)} [dict get $options -errorinfo] -> line]} {
                append where " line $line"
            }
            error "config: $where: $message"
        }
        set result [dict create]
        foreach var [$interp eval {info vars}] {
            if {[$interp eval [list array exists $var]]} continue
            dict set result $var [$interp eval [list set $var]]
        }
        return $result
    } finally {
        interp delete $interp
    }
}

# Entries of each configuration file that must hold numbers, as key paths in which * stands
# for every key of a dict, [] for every element of a list and #N for its element N from 0
namespace eval lucidring {
    variable numbers {
        corners {{corners * temp} {corners * vdd}}
        montecarlo {{samples} {quick_samples} {limits *} {window *} {window_limit}}
        extraction {{floor} {sensitivity_error} {limits *} {budget *} {bootstrap *} {kit_montecarlo *}}
        comparisons {{rings [] #2} {sample_rings [] #2} {sample_check_share}}
        seeds {{kit_sigma *} {montecarlo *}}
        sensitivity {{steps *} {supply_step} {tolerances *} {limits *} {bench *} {stress_bench limit} {stress_bench shifts *}}
        sweep {
            {supplies * * []} {ring stages} {ring startup_periods} {ring measured_periods} {ring window_periods}
            {ring retries} {ring retry_factor} {ring steps_per_period} {ring tolerances *} {ring saved_settling_periods}
            {ring saved_measured_periods} {ring saved_window_periods} {range_study *} {allowed * * []}
        }
    }
}

# Fail where an entry that must be a number holds a text, naming the file and the entry
proc lucidring::check_numbers {path name variables} {
    variable numbers
    if {![dict exists $numbers $name]} {
        return
    }
    foreach pattern [dict get $numbers $name] {
        set variable [lindex $pattern 0]
        if {![dict exists $variables $variable]} continue
        check_number_path $path $variable [dict get $variables $variable] [lrange $pattern 1 end]
    }
}

# Walk one key path of a value and check each leaf that it reaches
proc lucidring::check_number_path {path where value pattern} {
    if {![llength $pattern]} {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || ![string is double -strict $value]
                || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "config: $path: $where is '$value', where a finite decimal number belongs"
        }
        return
    }
    set step [lindex $pattern 0]
    set rest [lrange $pattern 1 end]
    if {$step eq {[]}} {
        if {[catch {llength $value}]} {
            error "config: $path: $where is '$value', where a list of numbers belongs"
        }
        set position 0
        foreach element $value {
            check_number_path $path "$where element [incr position]" $element $rest
        }
        return
    }
    if {[regexp {^#(\d+)$} $step -> position]} {
        if {[catch {llength $value} length] || $length <= $position} {
            error "config: $path: $where is '$value', where a list of at least [expr {$position + 1}] elements belongs"
        }
        check_number_path $path "$where element [expr {$position + 1}]" [lindex $value $position] $rest
        return
    }
    if {[catch {dict size $value}]} {
        error "config: $path: $where is '$value', where a dict belongs"
    }
    if {$step eq "*"} {
        dict for {key element} $value {
            check_number_path $path "$where $key" $element $rest
        }
    } elseif {[dict exists $value $step]} {
        check_number_path $path "$where $step" [dict get $value $step] $rest
    }
}

# Return one variable of a configuration file
proc lucidring::config {name var} {
    variable config
    if {![dict exists $config $name]} {
        dict set config $name [read_config $name]
    }
    if {![dict exists $config $name $var]} {
        error "config: $name.tcl has no variable $var"
    }
    return [dict get $config $name $var]
}

# Write the lines of a report through a temporary file, so that a reader never sees half of it
proc lucidring::write_report {path lines} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $temporary $path
    return $path
}

# Return the path of a report
proc lucidring::report_path {name} {
    variable reports
    return [path {*}[file split $reports] $name]
}

# Return a path inside the project
proc lucidring::path {args} {
    variable root
    return [file join $root {*}$args]
}

foreach part {kit deck cache measure pool table nldm truth index build stage gate ring sensitivity variation eq6 montecarlo extraction methods liberty sta kitsigma range pending kittables histogram study} {
    set file [file join [file dirname [info script]] $part.tcl]
    if {[file exists $file]} {
        source $file
    }
}
unset part file

package provide lucidring 0.1
