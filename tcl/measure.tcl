# Result parser

namespace eval measure {}

# Read the expected name = value lines of an ngspice log, and any that match an optional pattern
proc measure::parse {text expect {optional {}}} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $expect && ![matches $name $optional]} {
            continue
        }
        if {[dict exists $found $name]} {
            error "measure: $name is printed twice"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "measure: $name has the value '$value'"
        }
        dict set found $name [expr {double($value)}]
    }
    set missing [lmap name $expect {expr {[dict exists $found $name] ? [continue] : $name}}]
    if {[llength $missing]} {
        error "measure: missing [join $missing {, }]"
    }
    return $found
}

# Tell whether a name matches one of a list of glob patterns
proc measure::matches {name patterns} {
    foreach pattern $patterns {
        if {[string match $pattern $name]} {
            return 1
        }
    }
    return 0
}

# Return the first error line of an ngspice log, or an empty string
proc measure::first_error {text} {
    foreach line [split $text \n] {
        # End the word with \y, because \b is a backspace in Tcl's expressions
        if {[regexp -nocase {^\s*(error|fatal)\y} $line]} {
            return [string trim $line]
        }
        if {[regexp {(doAnalyses|Timestep too small|singular matrix|no model available|unknown subckt|could not find)} $line]} {
            return [string trim $line]
        }
    }
    return ""
}
