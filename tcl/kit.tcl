# Kit views

namespace eval kit {
    variable views {netlist cdl liberty lef verilog}
    variable power_pins {VPWR VGND VPB VNB}
    variable kept_keys {w l m mult sa sb sd}
    variable dropped_keys {topography area perim}
    variable extracted_keys {w l ad pd as ps}
    variable stress_keys {sa sb sd}

    # Folder of the extracted netlists that signoff extract writes; empty means build/extracted.
    # Tests point it at their own cases.
    variable extracted_folder {}
    variable prefixes {f -15 p -12 n -9 u -6 m -3 {} 0 k 3 M 6 G 9}
    variable spice_suffixes {t 12 g 9 meg 6 k 3 m -3 u -6 n -9 p -12 f -15 a -18}

    # Parsed files, each read once per process
    variable netlists [dict create]
    variable subckts [dict create]
    variable headers [dict create]
    variable liberties [dict create]
    variable lefs [dict create]
    variable verilogs [dict create]
    variable functions [dict create]

    # Liberty parser state
    variable parser
    array set parser {}
}

# Library and corner tables

proc kit::table {} {
    return [lucidring::config libraries libraries]
}

proc kit::libraries {} {
    return [dict keys [table]]
}

proc kit::check_library {library} {
    if {![dict exists [table] $library]} {
        error "kit: unknown library $library"
    }
    return $library
}

proc kit::corners {} {
    return [dict keys [lucidring::config corners corners]]
}

proc kit::check_corner {corner} {
    if {![dict exists [lucidring::config corners corners] $corner]} {
        error "kit: unknown corner $corner"
    }
    return $corner
}

# Return the file of one kit view
proc kit::path {library view {corner {}}} {
    variable views
    check_library $library
    if {$view ni $views} {
        error "kit: unknown view $view"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kit: PDK_ROOT is not set"
    }
    set template [dict get [table] $library $view]

    # Check the corner when the view needs one
    if {$corner ne ""} {
        check_corner $corner
    } elseif {[string first {${corner}} $template] >= 0} {
        error "kit: the $view view of $library needs a corner"
    }

    set path [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {${corner}} $corner] $template]
    if {![file exists $path]} {
        error "kit: $path does not exist"
    }
    return $path
}

proc kit::cell_name {library cell} {
    check_library $library
    set prefix [dict get [table] $library prefix]
    if {[string match ${prefix}__* $cell]} {
        return $cell
    }
    return ${prefix}__$cell
}

# Numbers and units

# Convert a SPICE number with an optional scale suffix
proc kit::spice_number {text} {
    variable spice_suffixes
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?$}
    if {![regexp -nocase $pattern $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq "mil"} {
        return [scaled [expr {$mantissa * 25.4}] -6]
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [scaled $mantissa [dict get $spice_suffixes $suffix]]
}

# Scale by a power of ten, dividing for negative powers so that 650000u is exactly 0.65
proc kit::scaled {mantissa exponent} {
    if {$exponent < 0} {
        return [expr {$mantissa / double("1e[expr {-$exponent}]")}]
    }
    return [expr {$mantissa * double("1e$exponent")}]
}

# Return the SI factor of a Liberty unit such as 1ns or {1.0 pf}
proc kit::unit_scale {unit} {
    variable prefixes
    if {[llength $unit] == 2} {
        lassign $unit mantissa symbol
        if {![string is double -strict $mantissa]} {
            error "kit: bad unit $unit"
        }
        return [expr {$mantissa * [unit_scale 1$symbol]}]
    }
    set pattern {^\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)?\s*([A-Za-z]+)\s*$}
    if {![regexp $pattern $unit -> mantissa symbol]} {
        error "kit: bad unit $unit"
    }
    if {$mantissa eq ""} {
        set mantissa 1
    }

    # Split the symbol into a prefix and a base unit
    set bases {s V W A ohm f F}
    if {$symbol in $bases} {
        set prefix {}
    } else {
        set prefix [string index $symbol 0]
        if {[string range $symbol 1 end] ni $bases || ![dict exists $prefixes $prefix]} {
            error "kit: bad unit $unit"
        }
    }
    return [scaled $mantissa [dict get $prefixes $prefix]]
}

# Netlist reader

# Return the cards of a netlist as line number and text pairs
proc kit::netlist_cards {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }

        # Join continuation lines to their card
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "kit: $path line $number continues no card"
            }
            lset cards end "[lindex $cards end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend cards $number $line
    }
    return $cards
}

# Index every subcircuit of a netlist file
proc kit::netlist_index {path} {
    variable netlists
    if {[dict exists $netlists $path]} {
        return [dict get $netlists $path]
    }
    if {![file readable $path]} {
        error "kit: cannot read $path"
    }

    set index [dict create]
    set name {}
    foreach {number card} [netlist_cards $path] {
        set words [regexp -all -inline {\S+} $card]
        switch -- [string tolower [lindex $words 0]] {
            .subckt {
                if {$name ne ""} {
                    error "kit: $path line $number opens a subcircuit inside $name"
                }
                set name [lindex $words 1]
                set ports [lrange $words 2 end]
                set body {}
            }
            .ends {
                if {$name eq ""} {
                    error "kit: $path line $number ends no subcircuit"
                }
                if {![dict exists $index $name]} {
                    dict set index $name [dict create ports $ports cards $body]
                }
                set name {}
            }
            default {
                if {$name ne ""} {
                    lappend body $number $card
                }
            }
        }
    }
    if {$name ne ""} {
        error "kit: $path has no .ends for $name"
    }
    dict set netlists $path $index
    return $index
}

# Read one transistor card into a device dict
proc kit::netlist_device {path form cell card} {
    variable kept_keys
    variable dropped_keys
    variable extracted_keys
    variable stress_keys
    set words [regexp -all -inline {\S+} $card]
    set name [lindex $words 0]

    # Split nodes and model from parameters
    set positional {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        set equals [string first = $word]
        if {$equals > 0} {
            lappend parameters [string tolower [string range $word 0 $equals-1]] \
                [string range $word $equals+1 end]
        } elseif {[llength $parameters]} {
            error "kit: $path cell $cell device $name has a stray word $word"
        } else {
            lappend positional $word
        }
    }
    set model [lindex $positional end]
    set nodes [lrange $positional 0 end-1]

    # Check the device kind and model family
    set full $model
    if {$form eq "cdl"} {
        set letter M
        if {![string match sky130_fd_pr__* $model]} {
            set full sky130_fd_pr__$model
        }
    } else {
        set letter X
    }
    if {[string toupper [string index $name 0]] ne $letter || [llength $nodes] != 4
        || ![regexp {^sky130_fd_pr__([np])fet_[0-9a-z_]+$} $full -> type]} {
        error "kit: $path cell $cell has an unknown device $name ($model)"
    }

    # Check and convert the parameters
    set allowed $kept_keys
    if {$form eq "cdl"} {
        lappend allowed {*}$dropped_keys
    } elseif {$form eq "extracted"} {
        set allowed $extracted_keys
    }
    set values [dict create m 1.0 mult 1.0]
    set kept [dict create]
    foreach {key value} $parameters {
        if {$key ni $allowed} {
            error "kit: $path cell $cell device $name has unknown key $key"
        }
        if {$key in $dropped_keys} {
            continue
        }
        if {[catch {spice_number $value} number]} {
            error "kit: $path cell $cell device $name has a bad value $key=$value"
        }
        dict set values $key $number
        dict set kept $key $value
    }
    foreach key {w l} {
        if {![dict exists $values $key]} {
            error "kit: $path cell $cell device $name has no $key"
        }
    }

    # Write the card as an X instance of the kit model
    if {$form eq "cdl"} {
        set instance X$name
        set line [list $instance {*}$nodes $full]
        foreach key $kept_keys {
            if {[dict exists $kept $key]} {
                lappend line $key=[dict get $kept $key]
            }
        }
        set line [join $line]
    } else {
        set instance $name
        set line $card
    }

    # Keep the stress keys that the card gives
    set stress [dict create]
    foreach key $stress_keys {
        if {[dict exists $values $key]} {
            dict set stress $key [dict get $values $key]
        }
    }

    lassign $nodes drain gate source bulk
    set device [dict create name $instance drain $drain gate $gate source $source bulk $bulk \
        model $full type $type w [dict get $values w] l [dict get $values l] \
        m [dict get $values m] mult [dict get $values mult] stress $stress]
    return [list $device $line]
}

# Read one cell of a netlist file in ngspice form
proc kit::read_netlist_file {path form cell} {
    variable subckts
    if {$form ni {spice cdl}} {
        error "kit: unknown netlist form $form"
    }
    set key [list $path $form $cell]
    if {[dict exists $subckts $key]} {
        return [dict get $subckts $key]
    }

    set index [netlist_index $path]
    if {![dict exists $index $cell]} {
        error "kit: cell $cell is not in $path"
    }
    set ports [dict get $index $cell ports]
    set lines [list [join [list .subckt $cell {*}$ports]]]
    set devices {}
    foreach {- card} [dict get $index $cell cards] {
        lassign [netlist_device $path $form $cell $card] device line
        lappend devices $device
        lappend lines $line
    }
    lappend lines .ends

    set result [dict create name $cell ports $ports text [join $lines \n] devices $devices]
    dict set subckts $key $result
    return $result
}

# Return the path of a cell's extracted netlist
proc kit::extracted_path {name} {
    variable extracted_folder
    set folder $extracted_folder
    if {$folder eq ""} {
        set folder [lucidring::path build extracted]
    }
    return [file join $folder $name.spice]
}

# Read the extracted netlist of one cell: one flat subcircuit of X devices with their
# drain and source areas and perimeters, and wiring capacitors, whose ports follow the
# schematic. Every finger is its own device, so m is 1 throughout.
proc kit::read_extracted_file {path cell ports} {
    variable subckts
    set key [list $path extracted $cell]
    if {[dict exists $subckts $key]} {
        return [dict get $subckts $key]
    }
    if {![file readable $path]} {
        error "kit: cell $cell has no extracted netlist $path; run lucidring extract"
    }
    if {[catch {netlist_index $path} index]} {
        error "kit: the extracted netlist of cell $cell is garbled: $index"
    }
    if {[dict keys $index] ne [list $cell]} {
        error "kit: the extracted netlist $path holds the subcircuits '[dict keys $index]', not the one cell $cell"
    }
    set found [dict get $index $cell ports]
    if {$found ne $ports} {
        error "kit: the extracted netlist $path gives cell $cell the ports '$found', where its schematic has '$ports'"
    }

    set lines [list [join [list .subckt $cell {*}$ports]]]
    set devices {}
    set capacitors 0
    foreach {number card} [dict get $index $cell cards] {
        set words [regexp -all -inline {\S+} $card]
        switch -- [string toupper [string index $card 0]] {
            X {
                lassign [netlist_device $path extracted $cell $card] device line
                lappend devices $device
            }
            C {
                if {[llength $words] != 4 || [catch {spice_number [lindex $words 3]} value] || $value <= 0} {
                    error "kit: $path line $number of cell $cell is not a capacitor of two nodes and a positive value: $card"
                }
                set line $card
                incr capacitors
            }
            default {
                error "kit: $path line $number of cell $cell is neither a device nor a capacitor: $card"
            }
        }
        lappend lines $line
    }
    if {![llength $devices]} {
        error "kit: the extracted netlist $path of cell $cell has no device"
    }
    lappend lines .ends

    set result [dict create name $cell ports $ports text [join $lines \n] devices $devices \
        capacitors $capacitors view extracted]
    dict set subckts $key $result
    return $result
}

# Tell whether an extracted device sits where a schematic device does: the same model, gate
# and bulk, and the same drain and source nets in either order. Nets are compared without
# case, as SPICE reads them, because Magic writes the CDL's sndA as snda.
proc kit::same_place {device other} {
    foreach key {model gate bulk} {
        if {![string equal -nocase [dict get $device $key] [dict get $other $key]]} {
            return 0
        }
    }
    set nets [lsort [string tolower [list [dict get $device drain] [dict get $device source]]]]
    return [expr {$nets eq [lsort [string tolower [list [dict get $other drain] [dict get $other source]]]]}]
}

# Read the extracted netlist of one cell with the sa, sb and sd of the kit CDL added to each
# device. Every extracted device must match CDL devices of one set of stress keys.
proc kit::read_stress_file {path cdl_path cell ports} {
    variable subckts
    variable stress_keys
    set key [list $path $cdl_path stress $cell]
    if {[dict exists $subckts $key]} {
        return [dict get $subckts $key]
    }
    set extracted [read_extracted_file $path $cell $ports]
    set schematic [read_netlist_file $cdl_path cdl $cell]

    # Find the stress keys of each extracted device
    set added [dict create]
    set devices {}
    foreach device [dict get $extracted devices] {
        set name [dict get $device name]
        set place [format "%s, gate %s, bulk %s, drain and source %s %s" [dict get $device model] \
            [dict get $device gate] [dict get $device bulk] [dict get $device drain] [dict get $device source]]
        set found [dict create]
        foreach other [dict get $schematic devices] {
            if {[same_place $device $other]} {
                dict lappend found [dict get $other stress] [dict get $other name]
            }
        }
        if {![dict size $found]} {
            error "kit: device $name of cell $cell in $path matches no device of $cdl_path ($place)"
        }
        if {[dict size $found] > 1} {
            set listed [lmap {stress names} $found {
                format "%s with %s" [join $names {, }] [join [lmap {stress_key value} $stress {string cat $stress_key = $value}]]
            }]
            error "kit: device $name of cell $cell in $path matches devices of $cdl_path with different stress keys: [join $listed {; }]"
        }
        set stress [lindex [dict keys $found] 0]
        foreach stress_key $stress_keys {
            if {![dict exists $stress $stress_key]} {
                error "kit: device $name of cell $cell in $path matches [join [dict get $found $stress] {, }] of $cdl_path, which has no $stress_key"
            }
        }
        dict set added $name [join [lmap stress_key $stress_keys {
            format %s=%.10g $stress_key [dict get $stress $stress_key]
        }]]
        dict set device stress $stress
        lappend devices $device
    }

    # Add the keys to each device card
    set lines {}
    foreach line [split [dict get $extracted text] \n] {
        set first [lindex [split $line] 0]
        if {[dict exists $added $first]} {
            append line " [dict get $added $first]"
        }
        lappend lines $line
    }

    set result [dict merge $extracted [dict create text [join $lines \n] devices $devices view stress]]
    dict set subckts $key $result
    return $result
}

# Return a kit cell's netlist: its extracted layout (every deck), the same with the stress keys
# of the kit CDL (for the shuttle team), or the plain netlist of the kit (for comparison)
proc kit::subckt {library cell {view extracted}} {
    set name [cell_name $library $cell]
    set form [dict get [table] $library netlist_form]
    set plain [read_netlist_file [path $library netlist] $form $name]
    switch -- $view {
        plain {
            return $plain
        }
        extracted {
            return [read_extracted_file [extracted_path $name] $name [dict get $plain ports]]
        }
        stress {
            return [read_stress_file [extracted_path $name] [path $library cdl] $name [dict get $plain ports]]
        }
        default {
            error "kit: unknown netlist view $view; use extracted, stress or plain"
        }
    }
}

# Extract the kit layouts of some cells of one library with signoff extract, into the
# folder of the extracted netlists, and read each back so that a garbled one fails here
proc kit::extract {library cells} {
    set names [lmap cell $cells {cell_name $library $cell}]
    set config [dict get [table] $library signoff_config]
    set to [file dirname [extracted_path x]]
    set log [lucidring::path build extract $library]
    set here [pwd]
    cd [lucidring::path]
    try {
        if {[catch {exec signoff extract $config {*}$names --out $log --to $to -j [set pool::size] 2>@1} output]} {
            error "kit: signoff extract $config failed for [join $names {, }]: $output"
        }
    } finally {
        cd $here
    }
    foreach cell $cells {
        subckt $library $cell
    }
    return [lmap name $names {extracted_path $name}]
}

# Liberty header reader

# Open a Liberty file, unpacking it when gzipped
proc kit::liberty_open {path} {
    if {![file readable $path]} {
        error "kit: cannot read $path"
    }
    set channel [open $path rb]
    if {[file extension $path] eq ".gz"} {
        zlib push gunzip $channel
    }
    fconfigure $channel -translation binary
    return $channel
}

# Return the text before the first cell and whether a cell was found
proc kit::liberty_head {path} {
    set channel [liberty_open $path]
    set text {}
    set found 0
    try {
        while {![eof $channel]} {
            append text [read $channel 65536]
            if {[regexp -indices {\mcell\s*\(} $text match]} {
                set text [string range $text 0 [lindex $match 0]-1]
                set found 1
                break
            }
        }
    } finally {
        close $channel
    }
    return [list $text $found]
}

# Split Liberty text into tokens with their offsets
proc kit::liberty_tokens {path text} {
    variable parser

    # Blank comments and line continuations, keeping the line count
    set text [regsub -all {\\\r?\n} $text " \n"]
    while {[set start [string first /* $text]] >= 0} {
        set end [string first */ $text $start+2]
        if {$end < 0} {
            error "kit: $path line [line_of $text $start] has an unterminated comment"
        }
        set comment [string range $text $start $end+1]
        set text [string replace $text $start $end+1 [string repeat \n [regexp -all \n $comment]]]
    }

    set parser(path) $path
    set parser(text) $text
    set parser(tokens) {}
    set parser(offsets) {}
    set parser(next) 0
    set pattern {"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+|"}
    foreach span [regexp -all -indices -inline $pattern $text] {
        set token [string range $text {*}$span]
        if {$token eq "\""} {
            error "kit: $path line [line_of $text [lindex $span 0]] has an unterminated string"
        }
        lappend parser(tokens) $token
        lappend parser(offsets) [lindex $span 0]
    }
}

proc kit::line_of {text offset} {
    return [expr {[regexp -all \n [string range $text 0 $offset-1]] + 1}]
}

# Return the next token, or an empty string at the end
proc kit::token_peek {} {
    variable parser
    return [lindex $parser(tokens) $parser(next)]
}

proc kit::token_take {} {
    variable parser
    set token [lindex $parser(tokens) $parser(next)]
    incr parser(next)
    return $token
}

proc kit::token_line {{shift 0}} {
    variable parser
    set offset [lindex $parser(offsets) [expr {$parser(next) + $shift}]]
    if {$offset eq ""} {
        set offset [string length $parser(text)]
    }
    return [line_of $parser(text) $offset]
}

proc kit::token_word {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Parse statements up to a closing brace or the end of the tokens
proc kit::liberty_statements {depth cut} {
    variable parser
    set statements {}
    while {[set token [token_peek]] ne "" && $token ne "\}"} {
        lappend statements [liberty_statement $depth $cut]
    }
    if {$token eq "\}" && $depth == 0} {
        error "kit: $parser(path) line [token_line] has an unmatched \}"
    }
    return $statements
}

# Parse one attribute or group
proc kit::liberty_statement {depth cut} {
    variable parser
    set path $parser(path)
    set line [token_line]
    set name [token_take]
    if {[string match {[(){}:;,]} $name]} {
        error "kit: $path line $line has an unexpected $name"
    }

    set next [token_take]
    if {$next eq ":"} {
        set value [token_take]
        if {$value eq "" || [string match {[(){}:;,]} $value]} {
            error "kit: $path line $line has no value for $name"
        }
        if {[token_peek] eq ";"} {
            token_take
        }
        return [dict create kind simple name $name value [token_word $value] line $line]
    }
    if {$next ne "("} {
        error "kit: $path line $line has an unexpected [expr {$next eq {} ? {end} : $next}] after $name"
    }

    # Collect the arguments of a complex attribute or group
    set arguments {}
    while {[set token [token_take]] ne ")"} {
        if {$token eq "" || [string match {[{};:]} $token]} {
            error "kit: $path line $line has an unterminated argument list for $name"
        }
        if {$token ne ","} {
            lappend arguments [token_word $token]
        }
    }
    if {[token_peek] eq ";"} {
        token_take
    }
    if {[token_peek] ne "\{"} {
        return [dict create kind complex name $name arguments $arguments line $line]
    }

    # Parse the group body and its closing brace
    token_take
    set children [liberty_statements [expr {$depth + 1}] $cut]
    if {[token_peek] eq "\}"} {
        token_take
    } elseif {!($cut && $depth == 0)} {
        error "kit: $path has an unterminated group $name at line $line"
    }
    return [dict create kind group name $name arguments $arguments line $line children $children]
}

# Read the library-level header of a Liberty file
proc kit::read_header_file {path} {
    variable headers
    if {[dict exists $headers $path]} {
        return [dict get $headers $path]
    }

    lassign [liberty_head $path] text cut
    liberty_tokens $path $text
    set statements [liberty_statements 0 $cut]
    set libraries [lmap statement $statements {
        expr {[dict get $statement name] eq "library" ? $statement : [continue]}
    }]
    if {![llength $libraries]} {
        error "kit: $path has no library group"
    }
    set library [lindex $libraries 0]
    set header [dict create library_name [lindex [dict get $library arguments] 0]]

    # Index the library-level statements by name
    set simple [dict create]
    set complex [dict create]
    set groups [dict create]
    foreach statement [dict get $library children] {
        set name [dict get $statement name]
        switch -- [dict get $statement kind] {
            simple {
                if {![dict exists $simple $name]} {
                    dict set simple $name [dict get $statement value]
                }
            }
            complex {
                dict lappend complex $name [dict get $statement arguments]
            }
            group {
                dict lappend groups $name $statement
            }
        }
    }

    # Take the units
    foreach name {time_unit voltage_unit leakage_power_unit current_unit pulling_resistance_unit} {
        set value [header_simple $path $simple $name]
        if {[catch {unit_scale $value}]} {
            error "kit: $path has a bad $name ($value)"
        }
        dict set header $name $value
    }
    if {![dict exists $complex capacitive_load_unit]} {
        error "kit: $path has no capacitive_load_unit"
    }
    set load [lindex [dict get $complex capacitive_load_unit] 0]
    lassign $load mantissa symbol
    if {[llength $load] != 2 || ![string is double -strict $mantissa]
        || [catch {unit_scale [list $mantissa $symbol]}]} {
        error "kit: $path has a bad capacitive_load_unit ($load)"
    }
    dict set header capacitive_load_unit [list [expr {double($mantissa)}] $symbol]

    # Take the thresholds and nominal conditions
    set numbers {}
    foreach kind {input_threshold output_threshold slew_lower_threshold slew_upper_threshold} {
        lappend numbers ${kind}_pct_rise ${kind}_pct_fall
    }
    lappend numbers slew_derate_from_library nom_voltage nom_temperature nom_process
    foreach name $numbers {
        dict set header $name [header_number $path $simple $name]
    }
    dict set header default_operating_conditions \
        [header_simple $path $simple default_operating_conditions]
    if {[dict exists $simple driver_model]} {
        dict set header driver_model [dict get $simple driver_model]
    }

    # Take the operating conditions
    if {![dict exists $groups operating_conditions]} {
        error "kit: $path has no operating_conditions"
    }
    set conditions [dict create]
    foreach group [dict get $groups operating_conditions] {
        set name [lindex [dict get $group arguments] 0]
        set values [dict create]
        foreach statement [dict get $group children] {
            if {[dict get $statement kind] eq "simple"} {
                dict set values [dict get $statement name] [dict get $statement value]
            }
        }
        set condition [dict create]
        foreach field {voltage process temperature} {
            dict set condition $field [header_number $path $values $field "operating_conditions $name "]
        }
        dict set condition tree_type [header_simple $path $values tree_type "operating_conditions $name "]
        dict set conditions $name $condition
    }
    dict set header operating_conditions $conditions

    # Take the voltage map in file order
    if {![dict exists $complex voltage_map]} {
        error "kit: $path has no voltage_map"
    }
    set map {}
    foreach arguments [dict get $complex voltage_map] {
        lassign $arguments name value
        if {[llength $arguments] != 2 || ![string is double -strict $value]} {
            error "kit: $path has a bad voltage_map ($arguments)"
        }
        lappend map [list $name [expr {double($value)}]]
    }
    dict set header voltage_map $map

    dict set headers $path $header
    return $header
}

proc kit::header_simple {path values name {scope {}}} {
    if {![dict exists $values $name]} {
        error "kit: $path has no $scope$name"
    }
    return [dict get $values $name]
}

proc kit::header_number {path values name {scope {}}} {
    set value [header_simple $path $values $name $scope]
    if {![string is double -strict $value]} {
        error "kit: $path has a non-numeric $scope$name ($value)"
    }
    return [expr {double($value)}]
}

proc kit::liberty_header {library corner} {
    return [read_header_file [path $library liberty $corner]]
}

# Liberty cell grids

# Index the cells of a Liberty file by offset
proc kit::liberty_index {path} {
    variable liberties
    if {[dict exists $liberties $path]} {
        return [dict get $liberties $path]
    }
    set channel [liberty_open $path]
    set text [read $channel]
    close $channel

    set cells [dict create]
    set previous {}
    set pattern {\mcell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{}
    foreach {match name} [regexp -all -indices -inline $pattern $text] {
        set start [lindex $match 0]
        if {$previous ne ""} {
            dict set cells $previous end [expr {$start - 1}]
        }
        set previous [string range $text {*}$name]
        dict set cells $previous [dict create start $start end [expr {[string length $text] - 1}]]
    }

    # Keep unpacked text only for gzipped files, which cannot seek
    set index [dict create cells $cells text {}]
    if {[file extension $path] eq ".gz"} {
        dict set index text $text
    }
    dict set liberties $path $index
    return $index
}

# Return the text of one cell group of a Liberty file, from its name to its closing brace
proc kit::liberty_cell_text {path cell} {
    set index [liberty_index $path]
    if {![dict exists $index cells $cell]} {
        error "kit: cell $cell is not in $path"
    }
    set start [dict get $index cells $cell start]
    set end [dict get $index cells $cell end]
    if {[file extension $path] eq ".gz"} {
        set text [string range [dict get $index text] $start $end]
    } else {
        set channel [liberty_open $path]
        seek $channel $start
        set text [read $channel [expr {$end - $start + 1}]]
        close $channel
    }

    # End at the brace that closes the group, so that the last cell leaves out the library's
    # own closing brace and every other cell the space before the next
    set depth 0
    foreach position [regexp -all -indices -inline {[{}]} $text] {
        set at [lindex $position 0]
        if {[string index $text $at] eq "\{"} {
            incr depth
        } elseif {[incr depth -1] == 0} {
            return [string range $text 0 $at]
        }
    }
    error "kit: the group of cell $cell in $path does not close"
}

# Return the index values of the first delay table of a cell
proc kit::read_grid_file {path cell} {
    set text [liberty_cell_text $path $cell]
    foreach table {cell_rise cell_fall} {
        set pattern [string map [list TABLE $table] {\mTABLE\s*\([^)]*\)\s*\{}]
        if {![regexp -indices $pattern $text match]} {
            continue
        }
        set start [lindex $match 1]
        set body [string range $text $start [string first "\}" $text $start]]
        set grid [dict create]
        foreach axis {index_1 index_2} {
            set pattern [string map [list AXIS $axis] {\mAXIS\s*\(\s*"([^"]*)"}]
            if {![regexp $pattern $body -> values]} {
                error "kit: $table of $cell in $path has no $axis"
            }
            set numbers {}
            foreach value [split $values ,] {
                set value [string trim $value]
                if {![string is double -strict $value]} {
                    error "kit: $table of $cell in $path has a bad $axis value $value"
                }
                lappend numbers [expr {double($value)}]
            }
            dict set grid $axis $numbers
        }
        return $grid
    }
    error "kit: cell $cell in $path has no cell_rise or cell_fall table"
}

proc kit::grid {library corner cell} {
    return [read_grid_file [path $library liberty $corner] [cell_name $library $cell]]
}

# Read one timing table of a cell's arc from related to pin, with index_1 and the values in
# seconds and index_2 in farads. The kit writes a transition as the time between the slew
# thresholds divided by slew_derate_from_library, as the project writes its slew.
proc kit::read_table_file {path cell pin related table} {
    set header [read_header_file $path]
    set time [unit_scale [dict get $header time_unit]]
    set capacitance [unit_scale [dict get $header capacitive_load_unit]]

    # Parse the cell group alone; the text after it may close the library
    set text [liberty_cell_text $path $cell]
    liberty_tokens $path $text
    set group [liberty_statement 0 0]
    set label "$table of $cell from $related to $pin in $path"

    # Find the timing group of the arc
    set timings {}
    foreach statement [children_named $group pin $pin] {
        foreach timing [children_named $statement timing] {
            foreach child [dict get $timing children] {
                if {[dict get $child kind] eq "simple" && [dict get $child name] eq "related_pin"
                    && [dict get $child value] eq $related} {
                    lappend timings $timing
                }
            }
        }
    }
    if {[llength $timings] != 1} {
        error "kit: cell $cell in $path has [llength $timings] timing groups from $related to $pin, not one"
    }
    set found [children_named [lindex $timings 0] $table]
    if {[llength $found] != 1} {
        error "kit: cell $cell in $path has no $table table from $related to $pin"
    }

    # Read the indexes and the rows
    set attributes [dict create]
    foreach child [dict get [lindex $found 0] children] {
        if {[dict get $child kind] eq "complex"} {
            dict set attributes [dict get $child name] [dict get $child arguments]
        }
    }
    set result [dict create]
    foreach {name scale} [list index_1 $time index_2 $capacitance] {
        if {![dict exists $attributes $name] || [llength [dict get $attributes $name]] != 1} {
            error "kit: $label has no single $name"
        }
        dict set result $name [table_numbers $label [lindex [dict get $attributes $name] 0] $scale]
    }
    if {![dict exists $attributes values]} {
        error "kit: $label has no values"
    }
    set rows [lmap row [dict get $attributes values] {table_numbers $label $row $time}]
    set columns [llength [dict get $result index_2]]
    if {[llength $rows] != [llength [dict get $result index_1]]
        || [llength [lsort -unique [lmap row $rows {llength $row}]]] != 1 || [llength [lindex $rows 0]] != $columns} {
        error "kit: $label has [llength $rows] rows of [lsort -unique [lmap row $rows {llength $row}]] values, not [llength [dict get $result index_1]] of $columns"
    }
    dict set result values $rows
    return $result
}

# Return the child groups of a Liberty group with a name and, where given, a first argument
proc kit::children_named {group name {argument {}}} {
    return [lmap child [dict get $group children] {
        expr {[dict get $child kind] eq "group" && [dict get $child name] eq $name
            && ($argument eq "" || [lindex [dict get $child arguments] 0] eq $argument) ? $child : [continue]}
    }]
}

# Convert a comma-separated list of Liberty numbers by a unit
proc kit::table_numbers {label text scale} {
    set numbers {}
    foreach value [split $text ,] {
        set value [string trim $value]
        if {![string is double -strict $value]} {
            error "kit: $label has a bad value '$value'"
        }
        lappend numbers [expr {double($value) * $scale}]
    }
    return $numbers
}

proc kit::timing_table {library corner cell pin related table} {
    return [read_table_file [path $library liberty $corner] [cell_name $library $cell] $pin $related $table]
}

# LEF reader

proc kit::read_area_file {path cell} {
    variable lefs
    if {![dict exists $lefs $path]} {
        if {![file readable $path]} {
            error "kit: cannot read $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel

        # Record the first SIZE of every macro
        set sizes [dict create]
        set macro {}
        foreach line [split $text \n] {
            if {[regexp {^\s*MACRO\s+(\S+)} $line -> macro]} {
                continue
            }
            if {$macro ne "" && ![dict exists $sizes $macro]
                && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]} {
                dict set sizes $macro [list $width $height]
            } elseif {[regexp {^\s*END\s+(\S+)} $line -> name] && $name eq $macro} {
                set macro {}
            }
        }
        dict set lefs $path $sizes
    }

    set sizes [dict get $lefs $path]
    if {![dict exists $sizes $cell]} {
        error "kit: macro $cell is not in $path"
    }
    lassign [dict get $sizes $cell] width height
    if {![string is double -strict $width] || ![string is double -strict $height]} {
        error "kit: macro $cell in $path has a bad SIZE"
    }
    return [expr {$width * $height}]
}

proc kit::area {library cell} {
    return [read_area_file [path $library lef] [cell_name $library $cell]]
}

# Verilog function reader

# Index the module texts of a Verilog file
proc kit::verilog_index {path} {
    variable verilogs
    if {[dict exists $verilogs $path]} {
        return [dict get $verilogs $path]
    }
    if {![file readable $path]} {
        error "kit: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set modules [dict create]
    foreach {match name} [regexp -all -indices -inline {(?n)^module\s+([A-Za-z_][\w$]*)} $text] {
        set start [lindex $match 0]
        set end [string first endmodule $text $start]
        if {$end < 0} {
            error "kit: $path has no endmodule for [string range $text {*}$name]"
        }
        dict lappend modules [string range $text {*}$name] [string range $text $start $end-1]
    }
    dict set verilogs $path $modules
    return $modules
}

# Wrap a compound expression so that it can be an operand
proc kit::operand {expression} {
    if {[regexp {^!*[A-Za-z_][\w\[\]]*$} $expression] || [grouped $expression]} {
        return $expression
    }
    return ($expression)
}

# Tell whether an expression is one parenthesised group, possibly negated
proc kit::grouped {expression} {
    set body [string trimleft $expression !]
    if {[string index $body 0] ne "(" || [string index $body end] ne ")"} {
        return 0
    }
    set depth 0
    set last [expr {[string length $body] - 1}]
    for {set position 0} {$position < $last} {incr position} {
        switch -- [string index $body $position] {
            ( { incr depth }
            ) { if {[incr depth -1] == 0} { return 0 } }
        }
    }
    return 1
}

proc kit::negate {expression} {
    set expression [operand $expression]
    if {[string index $expression 0] eq "!"} {
        return [string range $expression 1 end]
    }
    return !$expression
}

# Build the output functions of one module text
proc kit::module_function {path cell text} {
    variable power_pins

    # Drop comments and specify blocks
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {//[^\n]*} $text {} text
    regsub -all {\mspecify\M.*?\mendspecify\M} $text {} text

    set inputs {}
    set outputs {}
    set instances {}
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {![regexp {^([A-Za-z_][\w$]*)(?: ([A-Za-z_][\w$]*))? ?\((.*)\)$} $statement -> primitive instance arguments]} {
            if {[regexp {^(input|output) (.*)$} $statement -> direction names]} {
                foreach name [split $names ,] {
                    set name [string trim $name]
                    if {$name ni $power_pins} {
                        lappend ${direction}s $name
                    }
                }
            }
            continue
        }
        if {$primitive in {module input output inout wire supply0 supply1 reg}} {
            continue
        }
        set nets [lmap net [split $arguments ,] {string trim $net}]
        lappend instances [list $primitive $instance $nets]
    }

    # Evaluate instances until every net is known
    set known [dict create]
    foreach name $inputs {
        dict set known $name $name
    }
    while {[llength $instances]} {
        set waiting {}
        foreach item $instances {
            lassign $item primitive instance nets
            set result [gate_function $path $cell $primitive $nets $known]
            if {$result eq ""} {
                lappend waiting $item
                continue
            }
            foreach {net expression} $result {
                dict set known $net $expression
            }
        }
        if {[llength $waiting] == [llength $instances]} {
            set missing {}
            foreach item $waiting {
                foreach net [lrange [lindex $item 2] 1 end] {
                    if {![dict exists $known $net] && $net ni $missing} {
                        lappend missing $net
                    }
                }
            }
            error "kit: $path module $cell has undriven nets [join $missing {, }]"
        }
        set instances $waiting
    }

    set functions [dict create]
    foreach name $outputs {
        if {![dict exists $known $name]} {
            error "kit: $path module $cell does not drive $name"
        }
        set expression [dict get $known $name]
        if {[grouped $expression] && [string index $expression 0] eq "("} {
            set expression [string range $expression 1 end-1]
        }
        dict set functions $name $expression
    }
    return [dict create inputs $inputs outputs $functions]
}

# Return net and expression pairs for one gate, or nothing while inputs are unknown
proc kit::gate_function {path cell primitive nets known} {
    switch -glob -- $primitive {
        buf - not {
            set sources [lrange $nets end end]
            set targets [lrange $nets 0 end-1]
        }
        *__udp_pwrgood_pp$* {
            set sources [lrange $nets 1 1]
            set targets [lrange $nets 0 0]
        }
        default {
            set sources [lrange $nets 1 end]
            set targets [lrange $nets 0 0]
        }
    }
    set terms {}
    foreach net $sources {
        if {![dict exists $known $net]} {
            return {}
        }
        lappend terms [operand [dict get $known $net]]
    }

    switch -glob -- $primitive {
        buf - *__udp_pwrgood_pp$* { set expression [lindex $terms 0] }
        not { set expression [negate [lindex $terms 0]] }
        and { set expression ([join $terms &]) }
        nand { set expression !([join $terms &]) }
        or { set expression ([join $terms |]) }
        nor { set expression !([join $terms |]) }
        xor { set expression ([join $terms ^]) }
        xnor { set expression !([join $terms ^]) }
        *__udp_mux_2to1 {
            if {[llength $terms] != 3} {
                error "kit: $path module $cell has a $primitive with [llength $nets] ports"
            }
            lassign $terms zero one select
            set expression "(($zero&[negate $select]) | ($one&$select))"
        }
        default {
            error "kit: $path module $cell uses an unknown primitive $primitive"
        }
    }
    set result {}
    foreach net $targets {
        lappend result $net $expression
    }
    return $result
}

# Read the function of a cell from its model without power pins
proc kit::read_function_file {path cell} {
    variable functions
    variable power_pins
    set key [list $path $cell]
    if {[dict exists $functions $key]} {
        return [dict get $functions $key]
    }
    set modules [verilog_index $path]
    if {![dict exists $modules $cell]} {
        error "kit: module $cell is not in $path"
    }

    # Prefer the variant whose port list has only signal pins
    set chosen [lindex [dict get $modules $cell] 0]
    foreach text [dict get $modules $cell] {
        regexp {\(([^)]*)\)} $text -> ports
        set ports [lmap port [split $ports ,] {string trim $port}]
        if {![llength [lmap pin $power_pins {expr {$pin in $ports ? $pin : [continue]}}]]} {
            set chosen $text
            break
        }
    }
    set result [module_function $path $cell $chosen]
    dict set functions $key $result
    return $result
}

proc kit::function {library cell} {
    return [read_function_file [path $library verilog] [cell_name $library $cell]]
}

# Liberty expression evaluator

proc kit::evaluate {expression values} {
    set tokens [regexp -all -inline {[A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()]|\S} $expression]
    set position 0
    set result [evaluate_or $tokens position $values $expression]
    if {$position < [llength $tokens]} {
        error "kit: unexpected [lindex $tokens $position] in $expression"
    }
    return $result
}

proc kit::evaluate_or {tokens position_name values expression} {
    upvar 1 $position_name position
    set value [evaluate_and $tokens position $values $expression]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        set right [evaluate_and $tokens position $values $expression]
        set value [expr {$value | $right}]
    }
    return $value
}

proc kit::evaluate_and {tokens position_name values expression} {
    upvar 1 $position_name position
    set value [evaluate_xor $tokens position $values $expression]
    while 1 {
        set token [lindex $tokens $position]
        if {$token in {& *}} {
            incr position
        } elseif {!($token in {! ( 0 1} || [regexp {^[A-Za-z_]} $token])} {
            break
        }
        set right [evaluate_xor $tokens position $values $expression]
        set value [expr {$value & $right}]
    }
    return $value
}

proc kit::evaluate_xor {tokens position_name values expression} {
    upvar 1 $position_name position
    set value [evaluate_unary $tokens position $values $expression]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set right [evaluate_unary $tokens position $values $expression]
        set value [expr {$value ^ $right}]
    }
    return $value
}

proc kit::evaluate_unary {tokens position_name values expression} {
    upvar 1 $position_name position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        return [expr {1 - [evaluate_unary $tokens position $values $expression]}]
    }
    if {$token eq "("} {
        set value [evaluate_or $tokens position $values $expression]
        if {[lindex $tokens $position] ne ")"} {
            error "kit: missing ) in $expression"
        }
        incr position
    } elseif {$token in {0 1}} {
        set value $token
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        if {![dict exists $values $token]} {
            error "kit: no value for pin $token in $expression"
        }
        set value [dict get $values $token]
        if {$value ni {0 1}} {
            error "kit: pin $token has value $value, not 0 or 1"
        }
    } else {
        error "kit: unexpected [expr {$token eq {} ? {end} : $token}] in $expression"
    }

    # Apply postfix complements
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set value [expr {1 - $value}]
    }
    return $value
}
