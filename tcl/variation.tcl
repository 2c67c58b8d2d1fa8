# Variation models

namespace eval variation {
    # Model folder, config/variation unless set
    variable folder ""

    # Models read, by path
    variable models [dict create]
}

# Read a variation model from config/variation and check its rule and values
proc variation::model {name} {
    variable folder
    variable models
    set path [file join [expr {$folder eq "" ? [lucidring::path config variation] : $folder}] $name.tcl]
    if {[dict exists $models $path]} {
        return [dict get $models $path]
    }
    if {![file readable $path]} {
        error "variation: no model $path"
    }
    set model [dict merge [dict create name $name] [lucidring::read_variables $path]]
    dict set models $path [check $path $model]
    return [dict get $models $path]
}

# Check that a model names a known rule and gives the values that the rule needs
proc variation::check {path model} {
    if {![dict exists $model rule]} {
        error "variation: $path names no rule"
    }
    switch -- [dict get $model rule] {
        uniform { set needs {sigma_vth sigma_l} }
        kit_shaped { set needs {k sigma_l} }
        kit { set needs {} }
        default { error "variation: $path has the rule '[dict get $model rule]'; use uniform, kit_shaped or kit" }
    }
    foreach key $needs {
        if {![dict exists $model $key]} {
            error "variation: $path gives no $key"
        }
    }
    foreach key {sigma_vth k} {
        if {$key in $needs} {
            foreach type {n p} {
                if {![dict exists $model $key $type] || ![positive [dict get $model $key $type]]} {
                    error "variation: $path gives no positive $key of type $type"
                }
            }
        }
    }
    if {"sigma_l" in $needs && (![string is double -strict [dict get $model sigma_l]] || [dict get $model sigma_l] < 0)} {
        error "variation: $path gives a sigma_l of '[dict get $model sigma_l]', not a length of zero or more"
    }
    return $model
}

# Tell whether a value is a positive finite number
proc variation::positive {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value] && $value > 0}]
}

# Return the number of fingers of a card
proc variation::fingers {device} {
    return [expr {[dict get $device m] * [dict get $device mult]}]
}

# Return the kit's own sigma of a card: the sigma of one finger over the root of its fingers
proc variation::kit_sigma {sigmas device} {
    set key [kitsigma::key [dict get $device model] [dict get $device w] [dict get $device l]]
    if {![dict exists $sigmas $key]} {
        error "variation: the kit sigma probe gives no sigma for [kitsigma::label $key]"
    }
    return [expr {[dict get $sigmas $key] / sqrt([fingers $device])}]
}

# Return the sigma of Vth in volts and of L in metres of one device under a model
proc variation::sigmas {model device {kit_sigmas {}}} {
    set root [expr {sqrt([fingers $device])}]
    set type [dict get $device type]
    switch -- [dict get $model rule] {
        uniform {
            return [dict create vth [expr {[dict get $model sigma_vth $type] / $root}] \
                l [expr {[dict get $model sigma_l] / $root}]]
        }
        kit_shaped {
            return [dict create vth [expr {[dict get $model k $type] * [kit_sigma $kit_sigmas $device]}] \
                l [expr {[dict get $model sigma_l] / $root}]]
        }
        kit {
            return [sigmas [dict create rule kit_shaped k {n 1.0 p 1.0} sigma_l 0.0] $device $kit_sigmas]
        }
    }
    error "variation: unknown rule [dict get $model rule]"
}
