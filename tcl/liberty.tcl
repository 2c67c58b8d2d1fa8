# Liberty writer

namespace eval liberty {
    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0 k 1e3 M 1e6}
    variable bases {ohm s W V A f F}
    variable header_keys {
        time_unit voltage_unit leakage_power_unit current_unit pulling_resistance_unit
        capacitive_load_unit
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_voltage nom_temperature nom_process
        default_operating_conditions operating_conditions voltage_map
    }
    variable header_figures {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage
    }
    variable cell_keys {name area leakage cell_leakage_power pg_pins pins}
    variable pin_keys {
        name direction function capacitance rise_capacitance fall_capacitance
        max_capacitance max_transition timing internal_power
    }
    variable timing_keys {related_pin timing_sense timing_type when sdf_cond tables ocv}
    variable power_keys {related_pin when rise_power fall_power}
    variable delay_tables {cell_rise cell_fall rise_transition fall_transition}
    variable sigma_tables {
        ocv_sigma_cell_rise ocv_sigma_cell_fall ocv_sigma_rise_transition ocv_sigma_fall_transition
    }
    variable pg_types {
        primary_power primary_ground backup_power backup_ground internal_power internal_ground
        nwell pwell deepnwell deeppwell
    }

    # Hold the output of one format call
    variable lines {}
    variable depth 0
    variable templates {}
}

# Split a unit into number, prefix and base
proc liberty::unit_parts {unit} {
    variable prefixes
    variable bases
    set text [string trim [string map {\" " " , " "} $unit]]
    if {![regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)?\s*([A-Za-z]+)$} $text -> number name]} {
        error "liberty: unit \"$unit\" is not understood"
    }
    if {$number eq {}} {
        set number 1
    }
    foreach base $bases {
        if {![string match *$base $name]} continue
        set prefix [string range $name 0 end-[string length $base]]
        if {[dict exists $prefixes $prefix] && [string is double -strict $number]} {
            return [list $number $prefix [string map {F f} $base]]
        }
    }
    error "liberty: unit \"$unit\" is not understood"
}

# Return the SI size of one Liberty unit
proc liberty::unit_scale {unit} {
    variable prefixes
    lassign [unit_parts $unit] number prefix
    return [expr {$number * [dict get $prefixes $prefix]}]
}

# Return the SI size of a header unit of the expected kind
proc liberty::header_unit {header key base} {
    set unit [dict get $header $key]
    lassign [unit_parts $unit] number prefix found
    if {$found ne $base} {
        error "liberty: header $key \"$unit\" is not a unit of $base"
    }
    return [unit_scale $unit]
}

# Write a number without exponent
proc liberty::number {value} {
    # Call the builtin by its full name, because liberty::format shadows it here.
    set text [::format %.7g $value]
    if {[regexp {e([-+][0-9]+)$} $text -> exponent]} {
        set exponent [scan $exponent %d]
        if {$exponent < 0} {
            set text [::format %.*f [expr {6 - $exponent}] $value]
        } else {
            set text [::format %.0f $value]
        }
    }
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

# Accept a finite number
proc liberty::is_number {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# Convert one SI figure to library units
proc liberty::figure {context key value scale} {
    if {![is_number $value]} {
        error "liberty: $context $key \"$value\" is not a number"
    }
    return [number [expr {$value / $scale}]]
}

# Return a required key of a dict
proc liberty::require {dictionary key context} {
    if {[catch {dict size $dictionary}]} {
        error "liberty: $context is not a dict"
    }
    if {![dict exists $dictionary $key]} {
        error "liberty: $context has no $key"
    }
    return [dict get $dictionary $key]
}

# Refuse keys outside the allowed list
proc liberty::allow {dictionary keys context} {
    foreach key [dict keys $dictionary] {
        if {$key ni $keys} {
            error "liberty: $context has unknown key $key"
        }
    }
}

# Add one line at the current depth
proc liberty::emit {text} {
    variable lines
    variable depth
    if {$text eq {}} {
        lappend lines {}
    } else {
        lappend lines "[string repeat {    } $depth]$text"
    }
}

# Open a group
proc liberty::begin {head} {
    variable depth
    emit "$head \{"
    incr depth
}

# Close a group
proc liberty::end {} {
    variable depth
    incr depth -1
    emit "\}"
}

# Write one table group and record its template
proc liberty::table_group {kind name table scales context {attributes {}}} {
    variable templates
    lassign $scales index_1_scale index_2_scale value_scale
    if {[catch {table::check $table} message]} {
        regsub {^table: } $message {} message
        error "liberty: $context $name: $message"
    }
    lassign [table::size $table] rows columns
    set template ${kind}_${rows}x${columns}
    dict set templates $kind $template [list $rows $columns]

    # Convert the indexes and values
    set index_1 [lmap value [dict get $table index_1] {number [expr {$value / $index_1_scale}]}]
    set index_2 [lmap value [dict get $table index_2] {number [expr {$value / $index_2_scale}]}]
    set body {}
    foreach row [dict get $table values] {
        lappend body "\"[join [lmap value $row {number [expr {$value / $value_scale}]}] {, }]\""
    }

    begin "$name ($template)"
    foreach attribute $attributes {
        emit $attribute
    }
    emit "index_1 (\"[join $index_1 {, }]\");"
    emit "index_2 (\"[join $index_2 {, }]\");"
    set lead "values ("
    set pad [string repeat " " [string length $lead]]
    foreach row [lrange $body 0 end-1] {
        emit "$lead$row, \\"
        set lead $pad
    }
    emit "$lead[lindex $body end]);"
    end
}

# Write one timing group
proc liberty::timing {arc units context} {
    variable timing_keys
    variable delay_tables
    variable sigma_tables
    set related [require $arc related_pin $context]
    set context "$context timing $related"
    allow $arc $timing_keys $context
    set sense [require $arc timing_sense $context]
    set tables [require $arc tables $context]
    if {[catch {dict size $tables}] || [dict size $tables] == 0} {
        error "liberty: $context tables is empty or not a dict"
    }
    allow $tables $delay_tables "$context tables"
    set sigmas {}
    if {[dict exists $arc ocv]} {
        set sigmas [dict get $arc ocv]
        if {[catch {dict size $sigmas}]} {
            error "liberty: $context ocv is not a dict"
        }
        allow $sigmas $sigma_tables "$context ocv"
    }
    set scales [list [dict get $units time] [dict get $units capacitance] [dict get $units time]]

    begin "timing ()"
    emit "related_pin : \"$related\";"
    emit "timing_sense : $sense;"
    if {[dict exists $arc timing_type] && [dict get $arc timing_type] ne {}} {
        emit "timing_type : [dict get $arc timing_type];"
    }
    if {[dict exists $arc when] && [dict get $arc when] ne {}} {
        emit "when : \"[dict get $arc when]\";"
    }
    if {[dict exists $arc sdf_cond] && [dict get $arc sdf_cond] ne {}} {
        emit "sdf_cond : \"[dict get $arc sdf_cond]\";"
    }
    foreach name $delay_tables {
        if {[dict exists $tables $name]} {
            table_group delay $name [dict get $tables $name] $scales $context
        }
    }
    foreach name $sigma_tables {
        if {[dict exists $sigmas $name]} {
            table_group delay $name [dict get $sigmas $name] $scales $context {{sigma_type : "early_and_late";}}
        }
    }
    end
}

# Write one internal power group
proc liberty::internal_power {power units context} {
    variable power_keys
    set related [require $power related_pin $context]
    set context "$context internal_power $related"
    allow $power $power_keys $context
    if {![dict exists $power rise_power] && ![dict exists $power fall_power]} {
        error "liberty: $context has no rise_power or fall_power"
    }
    set scales [list [dict get $units time] [dict get $units capacitance] [dict get $units energy]]

    begin "internal_power ()"
    emit "related_pin : \"$related\";"
    if {[dict exists $power when] && [dict get $power when] ne {}} {
        emit "when : \"[dict get $power when]\";"
    }
    foreach name {rise_power fall_power} {
        if {[dict exists $power $name]} {
            table_group power $name [dict get $power $name] $scales $context
        }
    }
    end
}

# Write one signal pin
proc liberty::pin {pin units supplies context} {
    variable pin_keys
    set name [require $pin name $context]
    set context "$context pin $name"
    allow $pin $pin_keys $context
    set direction [require $pin direction $context]
    if {$direction ni {input output inout}} {
        error "liberty: $context direction \"$direction\" is not input, output or inout"
    }
    if {$direction eq "input"} {
        require $pin capacitance $context
    }
    set time [dict get $units time]
    set capacitance [dict get $units capacitance]

    begin "pin (\"$name\")"
    emit "direction : $direction;"
    if {[dict exists $pin function]} {
        emit "function : \"[dict get $pin function]\";"
    }
    foreach {key scale} [list capacitance $capacitance rise_capacitance $capacitance \
            fall_capacitance $capacitance max_capacitance $capacitance max_transition $time] {
        if {[dict exists $pin $key]} {
            emit "$key : [figure $context $key [dict get $pin $key] $scale];"
        }
    }
    emit "related_power_pin : \"[dict get $supplies power]\";"
    emit "related_ground_pin : \"[dict get $supplies ground]\";"
    if {[dict exists $pin timing]} {
        foreach arc [dict get $pin timing] {
            timing $arc $units $context
        }
    }
    if {[dict exists $pin internal_power]} {
        foreach power [dict get $pin internal_power] {
            internal_power $power $units $context
        }
    }
    end
}

# Write the power and ground pins of a cell
proc liberty::pg_pins {pg_pins voltages context} {
    variable pg_types
    if {[catch {dict size $pg_pins}] || [dict size $pg_pins] == 0} {
        error "liberty: $context pg_pins is empty or not a dict"
    }
    set supplies {}
    set bias {}
    dict for {name type} $pg_pins {
        if {$type ni $pg_types} {
            error "liberty: $context pg_pins $name type \"$type\" is not a pg_type"
        }
        if {$name ni $voltages} {
            error "liberty: $context pg_pins $name has no voltage_map entry"
        }
        switch -- $type {
            primary_power {dict set supplies power $name}
            primary_ground {dict set supplies ground $name}
            nwell {if {![dict exists $bias power]} {dict set bias power $name}}
            pwell {if {![dict exists $bias ground]} {dict set bias ground $name}}
        }
    }
    foreach side {power ground} {
        if {![dict exists $supplies $side]} {
            error "liberty: $context pg_pins has no primary_$side pin"
        }
    }

    # Write each pin with its well
    dict for {name type} $pg_pins {
        begin "pg_pin (\"$name\")"
        emit "pg_type : $type;"
        if {$type in {nwell pwell deepnwell deeppwell}} {
            emit "physical_connection : device_layer;"
        }
        if {$type eq "primary_power" && [dict exists $bias power]} {
            emit "related_bias_pin : \"[dict get $bias power]\";"
        }
        if {$type eq "primary_ground" && [dict exists $bias ground]} {
            emit "related_bias_pin : \"[dict get $bias ground]\";"
        }
        emit "voltage_name : \"$name\";"
        end
    }
    return $supplies
}

# Write one cell
proc liberty::cell {cell units voltages} {
    variable cell_keys
    set name [require $cell name "a cell"]
    set context "cell $name"
    allow $cell $cell_keys $context
    foreach key {area leakage pg_pins pins} {
        require $cell $key $context
    }
    set leakage_scale [dict get $units leakage]

    begin "cell (\"$name\")"
    emit "area : [figure $context area [dict get $cell area] 1.0];"

    # Write the leakage of every state
    set states [dict get $cell leakage]
    if {[llength $states] == 0} {
        error "liberty: $context leakage is empty"
    }
    set total 0.0
    foreach state $states {
        set power [require $state power "$context leakage"]
        set value [figure $context leakage $power $leakage_scale]
        set total [expr {$total + $power}]
        begin "leakage_power ()"
        if {[dict exists $state when] && [dict get $state when] ne {}} {
            emit "when : \"[dict get $state when]\";"
        }
        emit "value : $value;"
        end
    }

    # Write the mean leakage, checking a given one against it
    set mean [expr {$total / [llength $states]}]
    if {[dict exists $cell cell_leakage_power]} {
        set given [dict get $cell cell_leakage_power]
        figure $context cell_leakage_power $given 1.0
        if {abs($given - $mean) > 1e-6 * max(abs($given), abs($mean))} {
            error "liberty: $context cell_leakage_power $given is not the mean $mean of its states"
        }
    }
    emit "cell_leakage_power : [figure $context cell_leakage_power $mean $leakage_scale];"

    set supplies [pg_pins [dict get $cell pg_pins] $voltages $context]
    foreach pin [dict get $cell pins] {
        pin $pin $units $supplies $context
    }
    end
}

# List 1 to COUNT for a template index
proc liberty::counting {count} {
    set result {}
    for {set position 1} {$position <= $count} {incr position} {
        lappend result $position
    }
    return [join $result {, }]
}

# Return the text of one Liberty library
proc liberty::format {data} {
    variable lines
    variable depth
    variable templates
    variable header_keys
    variable header_figures
    set lines {}
    set depth 0
    set templates {}

    # Read the header and its units
    set name [require $data name library]
    set header [require $data header library]
    foreach key $header_keys {
        require $header $key "library header"
    }
    set voltage [header_unit $header voltage_unit V]
    set capacitance [header_unit $header capacitive_load_unit f]
    set units [dict create \
        time [header_unit $header time_unit s] \
        capacitance $capacitance \
        leakage [header_unit $header leakage_power_unit W] \
        energy [expr {$capacitance * $voltage * $voltage}]]
    header_unit $header current_unit A
    header_unit $header pulling_resistance_unit ohm
    set voltages [lmap entry [dict get $header voltage_map] {lindex $entry 0}]

    # Write the cells first to learn the table sizes
    set depth 1
    set cells [require $data cells library]
    if {[llength $cells] == 0} {
        error "liberty: library has no cells"
    }
    foreach cell $cells {
        emit {}
        cell $cell $units $voltages
    }
    set cell_lines $lines
    set lines {}
    set depth 0

    # Write the run comment
    if {[dict exists $data comments]} {
        emit "/*"
        foreach comment [dict get $data comments] {
            if {[string first */ $comment] >= 0} {
                error "liberty: comment \"$comment\" holds */"
            }
            emit [string trimright " * $comment"]
        }
        emit " */"
    }

    # Write the library attributes
    begin "library (\"$name\")"
    emit "define (driver_model, library, string);"
    emit "technology (cmos);"
    emit "delay_model : table_lookup;"
    foreach key {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit} {
        emit "$key : \"[dict get $header $key]\";"
    }
    lassign [unit_parts [dict get $header capacitive_load_unit]] number prefix base
    emit "capacitive_load_unit ([number $number], $prefix$base);"
    foreach key $header_figures {
        emit "$key : [figure {library header} $key [dict get $header $key] 1.0];"
    }

    # Write the operating conditions and supplies
    dict for {condition settings} [dict get $header operating_conditions] {
        begin "operating_conditions (\"$condition\")"
        foreach key {process temperature voltage} {
            set value [require $settings $key "operating_conditions $condition"]
            emit "$key : [figure "operating_conditions $condition" $key $value 1.0];"
        }
        if {[dict exists $settings tree_type]} {
            emit "tree_type : [dict get $settings tree_type];"
        }
        end
    }
    emit "default_operating_conditions : \"[dict get $header default_operating_conditions]\";"
    foreach entry [dict get $header voltage_map] {
        lassign $entry supply value
        emit "voltage_map ($supply, [figure {library header} "voltage_map $supply" $value 1.0]);"
    }
    emit "driver_model : \"ramp\";"

    # Write the templates
    set variables {
        delay {lu_table_template input_net_transition}
        power {power_lut_template input_transition_time}
    }
    foreach kind {delay power} {
        if {![dict exists $templates $kind]} continue
        lassign [dict get $variables $kind] group variable_1
        foreach template [lsort -dictionary [dict keys [dict get $templates $kind]]] {
            lassign [dict get $templates $kind $template] rows columns
            emit {}
            begin "$group ($template)"
            emit "variable_1 : $variable_1;"
            emit "variable_2 : total_output_net_capacitance;"
            emit "index_1 (\"[counting $rows]\");"
            emit "index_2 (\"[counting $columns]\");"
            end
        }
    }

    lappend lines {*}$cell_lines
    end
    set text "[join $lines \n]\n"
    set lines {}
    return $text
}

# Write one Liberty library to a file
proc liberty::write {path data} {
    set text [liberty::format $data]
    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    try {
        fconfigure $channel -translation lf -encoding utf-8
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
    file rename -force $temporary $path
    return $path
}

# Read every table of a Liberty file as a list of dicts of cell, pin, related pin, name and
# table, in the file's own units
proc liberty::read_tables {path} {
    set channel [kit::liberty_open $path]
    set text [read $channel]
    close $channel
    kit::liberty_tokens $path $text
    set found {}
    foreach statement [kit::liberty_statements 0 0] {
        lappend found {*}[tables_below $path $statement {}]
    }
    return $found
}

# Collect the tables of one group and the groups inside it
proc liberty::tables_below {path statement scope} {
    if {[dict get $statement kind] ne "group"} {
        return {}
    }
    set name [dict get $statement name]
    set arguments [dict get $statement arguments]
    switch -- $name {
        cell - pin { dict set scope $name [lindex $arguments 0] }
    }
    foreach child [dict get $statement children] {
        if {[dict get $child kind] eq "simple" && [dict get $child name] in {related_pin when}} {
            dict set scope [dict get $child name] [dict get $child value]
        }
    }
    set table [dict create]
    foreach child [dict get $statement children] {
        if {[dict get $child kind] ne "complex" || [dict get $child name] ni {index_1 index_2 values}} continue
        set rows [lmap row [dict get $child arguments] {
            lmap value [split $row ,] {
                set value [string trim $value]
                if {![table::is_number $value]} {
                    error "liberty: $path line [dict get $child line] has the value '$value' in $name"
                }
                expr {double($value)}
            }
        }]
        dict set table [dict get $child name] [expr {[dict get $child name] eq "values" ? $rows : [lindex $rows 0]}]
    }
    set found {}
    if {[dict exists $table values]} {
        table::check $table
        lappend found [dict merge $scope [dict create name $name table $table]]
    }
    foreach child [dict get $statement children] {
        lappend found {*}[tables_below $path $child $scope]
    }
    return $found
}
