# Deck builder

namespace eval deck {
    # Template folder, decks/ unless set
    variable folder ""

    # FET model files, each read once per process
    variable fet_files [dict create]
}

# Return the model and corner lines that every deck starts with
proc deck::models {corner} {
    set corners [lucidring::config corners corners]
    if {![dict exists $corners $corner]} {
        error "deck: unknown corner $corner"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "deck: PDK_ROOT is not set"
    }
    set process [dict get $corners $corner process]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set lines [list ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach name [list parameters_fet_$process parameters_res_nom parameters_cap_nom models_global models_fet] {
        set path [file join $models $name.spice]
        if {![file readable $path]} {
            error "deck: missing device model file $path"
        }
        lappend lines ".include $path"
    }
    lappend lines ".temp [dict get $corners $corner temp]"
    return [join $lines \n]
}

# Return the text of a template from decks/
proc deck::template_text {template} {
    variable folder
    set path [file join [expr {$folder eq "" ? [lucidring::path decks] : $folder}] $template.sp]
    if {![file readable $path]} {
        error "deck: no template $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Fill a template from decks/ with a dict of values
proc deck::fill {template values} {
    set text [template_text $template]
    set filled [apply {{__text __values} {
        dict with __values {}
        subst -nocommands $__text
    }} $text $values]
    if {![string match "\\**" $filled]} {
        error "deck: template $template does not start with a title line"
    }
    return $filled
}

# List the files that a deck includes
proc deck::includes {text} {
    set files {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)"?} $line -> file]} {
            lappend files $file
        }
    }
    return $files
}

# Read a FET model file once: the binned model names inside each device subcircuit, and the
# subcircuits that draw mismatch through an AGAUSS call outside a comment
proc deck::fet_models {path} {
    variable fet_files
    if {[dict exists $fet_files $path]} {
        return [dict get $fet_files $path]
    }
    if {![file readable $path]} {
        error "deck: missing device model file $path"
    }

    # Walk the subcircuits
    set bins [dict create]
    set drawn {}
    set subckt ""
    set channel [open $path r]
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> subckt]} {
            continue
        }
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            set subckt ""
            continue
        }
        if {$subckt eq ""} continue
        if {[regexp -nocase {^\s*\.model\s+(\S+)} $line -> name]} {
            dict lappend bins [string tolower $subckt] [string tolower $name]
        }
        if {$subckt ni $drawn && [string index [string trimleft $line] 0] ne "*"
            && [string match -nocase *agauss(* $line]} {
            lappend drawn $subckt
        }
    }
    close $channel
    dict set fet_files $path [dict create bins $bins drawn $drawn]
    return [dict get $fet_files $path]
}
