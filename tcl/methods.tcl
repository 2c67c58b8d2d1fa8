# Extraction methods and the kit-shaped model

namespace eval methods {
    # Ring types of each method, and whether it reads the whole allowed sweep or one supply
    variable methods {
        paper {types {inv_std npass_i ppass_i} supplies sweep}
        single {types {inv_std npass_i ppass_i} supplies one}
        homogeneous {types {inv_std nand2_2 a21oi_1 mux2_1 xor2_1 buf_8} supplies sweep}
    }

    # Names of the k factors of the kit-shaped rule, by unknown
    variable names {n k_N p k_P}
}

# Return the ring types of a method
proc methods::types {method} {
    variable methods
    if {![dict exists $methods $method]} {
        error "methods: no method '$method'; the methods are [join [dict keys $methods] {, }]"
    }
    return [dict get $methods $method types]
}

# Keep the rows of a method from rows keyed by library, ring type and supply: its ring types, at
# every supply or at the one given, and fail where they are too few for its unknowns
proc methods::rows {method rows unknowns {supply ""}} {
    variable methods
    set types [types $method]
    set one [expr {[dict get $methods $method supplies] eq "one"}]
    if {$one && $supply eq ""} {
        error "methods: the $method method reads one supply, and none was given"
    }
    set kept {}
    foreach row $rows {
        lassign [dict get $row key] library type vdd
        if {$type ni $types} continue
        if {$one && abs($vdd - $supply) > 1e-6} continue
        lappend kept $row
    }
    if {[llength $kept] < [llength $unknowns]} {
        error "methods: the $method method keeps [llength $kept] rows for [llength $unknowns] unknowns, too few to fit"
    }
    return $kept
}

# Judge whether a k factor of a kit-shaped fit may stand in the committed LVF: it must be
# resolved, within the limit in percent of 1, and have both ends of its bootstrap interval
# inside the same band. Return each factor's value, verdict and reason.
proc methods::usable {result bootstrap limit} {
    variable names
    set low [expr {1.0 - $limit / 100.0}]
    set high [expr {1.0 + $limit / 100.0}]
    set verdicts [dict create]
    foreach unknown {n p} {
        set name [dict get $names $unknown]
        if {![dict exists $result $unknown] || ![dict exists $bootstrap $unknown]} {
            error "methods: the fit gives no $name"
        }
        set entry [dict get $result $unknown]
        set spread [dict get $bootstrap $unknown]
        if {![dict get $entry resolved]} {
            dict set verdicts $unknown [dict create usable 0 reason [format "%s is unresolved (k squared %.4g)" $name [dict get $entry variance]]]
            continue
        }
        set k [table::check_number [dict get $entry sigma]]
        dict set verdicts $unknown [dict create usable 1 value $k reason [format "%s = %.4f" $name $k]]
        if {$k < $low || $k > $high} {
            dict set verdicts $unknown [dict create usable 0 value $k \
                reason [format "%s = %.4f lies more than %g%% from 1" $name $k $limit]]
            continue
        }
        if {![dict exists $spread low] || [dict get $spread unresolved]} {
            dict set verdicts $unknown [dict create usable 0 value $k \
                reason [format "%s = %.4f has no bootstrap interval of resolved resamples" $name $k]]
            continue
        }
        set from [table::check_number [dict get $spread low]]
        set to [table::check_number [dict get $spread high]]
        if {$from < $low || $to > $high} {
            dict set verdicts $unknown [dict create usable 0 value $k \
                reason [format "%s = %.4f has a bootstrap interval of %.4f to %.4f, not inside ±%g%%" $name $k $from $to $limit]]
        }
    }
    return $verdicts
}

# Return the rule that the committed LVF must use: the kit-shaped rule with the recovered k_N and
# k_P where both are usable, else the kit rule, with the reason
proc methods::lvf_model {verdicts} {
    set reasons {}
    foreach unknown {n p} {
        if {![dict get $verdicts $unknown usable]} {
            lappend reasons [dict get $verdicts $unknown reason]
        }
    }
    if {[llength $reasons]} {
        return [dict create rule kit k {n 1.0 p 1.0} sigma_l 0.0 reason "the kit rule, because [join $reasons { and }]"]
    }
    return [dict create rule kit_shaped k [dict create n [dict get $verdicts n value] p [dict get $verdicts p value]] \
        sigma_l 0.0 reason "the kit-shaped rule with the recovered k_N and k_P"]
}
