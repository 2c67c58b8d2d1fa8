# DC truth table

namespace eval truth {
    # Shares of the supply above which an output is a 1 and below which it is a 0
    variable high_share 0.9
    variable low_share 0.1
}

# Check the function of a cell against the truth table of its netlist, with the kit
# function unless another is given
proc truth::check {library corner cell {function ""}} {
    set context [nldm::context $library $corner $cell]
    if {$function ne ""} {
        dict set context function $function
    }
    return [table $context]
}

# Run every input state of a context's cell and judge each output against the function;
# return the table of each state, output, level and voltage
proc truth::table {context} {
    set job [job $context]
    set results [dict get [pool::run [list $job]] [dict get $job name]]
    return [judge $context $job $results]
}

# Build the job of one deck that holds an operating point for every input state
proc truth::job {context} {
    set function [dict get $context function]
    set inputs [dict get $function inputs]
    set outputs [dict keys [dict get $function outputs]]
    set vdd [dict get $context vdd]
    set cell [dict get $context cell]

    # Refuse a function pin that the netlist lacks, whose source or voltage would float
    set ports [dict get $context subckt ports]
    foreach pin [concat $inputs $outputs] {
        if {$pin ni $ports} {
            error "truth: [dict get $context library] $cell has no port $pin, which its function names"
        }
    }

    # Write one operating point for each state
    set states [nldm::side_states $inputs]
    set lines {}
    set expect {}
    set number 0
    foreach state $states {
        incr number
        lappend lines "" "* State $number, [label $state]"
        dict for {pin value} $state {
            lappend lines "alter vpin_$pin dc=[expr {$value ? $vdd : 0}]"
        }
        lappend lines op
        set names {}
        foreach output $outputs {
            set name [result_name $output $number]
            lappend lines "let $name = v(open_$output)"
            lappend names $name
        }
        lappend lines "print [join $names]" "destroy all"
        lappend expect {*}$names
    }
    set sources [lmap pin $inputs {string cat "vpin_$pin side_$pin 0 0"}]
    return [dict create name "[dict get $context library][nldm::view_label $context name]/[dict get $context corner]/$cell/truth" \
        template truth states $states expect $expect values [dict create \
            title "$cell truth table, [dict get $context library][nldm::view_label $context], [dict get $context corner]" \
            models [dict get $context models] subckt [dict get $context subckt text] \
            cell $cell vdd $vdd sources [join $sources \n] \
            connections [nldm::connections $context "" ""] states [join $lines \n]]]
}

# Name the printed voltage of one output in one state. ngspice prints vector names in
# lower case, so the name is written that way.
proc truth::result_name {output number} {
    return "out_[string tolower $output]_r$number"
}

# Label an input state, such as A0=0 A1=1 S=0
proc truth::label {state} {
    return [join [lmap {pin value} $state {string cat $pin = $value}]]
}

# Return 1 above the high share of the supply, 0 below the low share, and an empty
# string between them
proc truth::level {voltage vdd} {
    variable high_share
    variable low_share
    if {![string is double -strict $voltage] || ![string is double -strict $vdd]} {
        error "truth: voltage '$voltage' or supply '$vdd' is not a number"
    }
    if {$voltage > $high_share * $vdd} {
        return 1
    }
    if {$voltage < $low_share * $vdd} {
        return 0
    }
    return ""
}

# Judge the printed voltages of a truth job against the function; return the table
proc truth::judge {context job results} {
    variable high_share
    variable low_share
    set function [dict get $context function]
    set vdd [dict get $context vdd]
    set where "[dict get $context library][nldm::view_label $context] [dict get $context corner] [dict get $context cell]"
    set table [dict create]
    set number 0
    foreach state [dict get $job states] {
        incr number
        dict for {output expression} [dict get $function outputs] {
            set name [result_name $output $number]
            if {![dict exists $results $name]} {
                error "truth: $where state [label $state]: no voltage of $output was printed"
            }
            set voltage [dict get $results $name]
            set level [level $voltage $vdd]
            if {$level eq ""} {
                error [format "truth: %s state %s: %s is at %.6g V, neither a 1 above %.6g V nor a 0 below %.6g V" \
                    $where [label $state] $output $voltage [expr {$high_share * $vdd}] [expr {$low_share * $vdd}]]
            }
            set expected [kit::evaluate $expression $state]
            if {$level != $expected} {
                error [format "truth: %s state %s: %s is %d at %.6g V, where the function %s gives %d" \
                    $where [label $state] $output $level $voltage $expression $expected]
            }
            dict set table $state $output [dict create level $level voltage $voltage]
        }
    }
    return $table
}
