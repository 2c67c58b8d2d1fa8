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
    return [read_variables $path]
}

# Source a file in a safe interpreter and return its scalar variables as a dict
proc lucidring::read_variables {path} {
    set interp [interp create -safe]
    try {
        $interp invokehidden source $path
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

foreach part {kit deck cache measure pool table nldm truth index build ring sensitivity variation eq6 montecarlo liberty sta kitsigma range pending kittables histogram study} {
    set file [file join [file dirname [info script]] $part.tcl]
    if {[file exists $file]} {
        source $file
    }
}
unset part file

package provide lucidring 0.1
