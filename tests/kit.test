# Kit view tests

package require tcltest
namespace import tcltest::*
set auto_path [linsert $auto_path 0 [file normalize [file join [file dirname [info script]] .. tcl]]]
package require lucidring
configure -verbose {start pass error}

set cases [file normalize [file join [file dirname [info script]] cases kit]]
set work [file normalize [file join [file dirname [info script]] work kit]]
file mkdir $work
set corner tt_025C_1v80

# Return the devices of a subcircuit of one type
proc devices_of {subckt type} {
    return [lmap device [dict get $subckt devices] {
        expr {[dict get $device type] eq $type ? $device : [continue]}
    }]
}

# Tell whether two numbers agree to a relative tolerance
proc near {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Return the error message of a script
proc message_of {script} {
    catch {uplevel 1 $script} message
    return $message
}

# Library and corner tables

test kit-tables-1 {both libraries and the three kit corners are listed} -body {
    list [kit::libraries] [expr {[llength [kit::corners]] >= 3}]
} -result {{hd hdll} 1}

test kit-tables-2 {a known library passes the check} -body {
    kit::check_library hdll
} -result hdll

test kit-tables-3 {cell names gain the library prefix once} -body {
    list [kit::cell_name hd inv_1] [kit::cell_name hdll inv_1] \
        [kit::cell_name hd sky130_fd_sc_hd__inv_1]
} -result {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hdll__inv_1 sky130_fd_sc_hd__inv_1}

test kit-tables-4 {every view of both libraries resolves to a file} -body {
    set missing {}
    foreach library [kit::libraries] {
        foreach view {netlist cdl lef verilog} {
            if {![file exists [kit::path $library $view]]} {
                lappend missing $library/$view
            }
        }
        if {![file exists [kit::path $library liberty $corner]]} {
            lappend missing $library/liberty
        }
    }
    set missing
} -result {}

test kit-tables-5 {the liberty view needs a corner} -body {
    kit::path hd liberty
} -returnCodes error -result {kit: the liberty view of hd needs a corner}

# Netlist reader, plain form

test kit-netlist-1 {hd inv_1 has its ports in order and two devices} -body {
    set subckt [kit::subckt hd inv_1 plain]
    list [dict get $subckt name] [dict get $subckt ports] [llength [dict get $subckt devices]]
} -result {sky130_fd_sc_hd__inv_1 {A VGND VNB VPB VPWR Y} 2}

test kit-netlist-2 {hd inv_1 device sizes are in micrometres} -body {
    set subckt [kit::subckt hd inv_1 plain]
    lassign [devices_of $subckt n] nfet
    lassign [devices_of $subckt p] pfet
    list [dict get $nfet model] [near [dict get $nfet w] 0.65] [near [dict get $nfet l] 0.15] \
        [dict get $nfet gate] [dict get $pfet model] [near [dict get $pfet w] 1.0] \
        [dict get $nfet m] [dict get $nfet mult]
} -result {sky130_fd_pr__nfet_01v8 1 1 A sky130_fd_pr__pfet_01v8_hvt 1 1.0 1.0}

test kit-netlist-3 {hd text keeps the kit X cards} -body {
    set text [dict get [kit::subckt hd inv_1 plain] text]
    list [lindex [split $text \n] 0] [lindex [split $text \n] end] \
        [regexp {^X\S+ \S+ A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u$} [lindex [split $text \n] 1]]
} -result {{.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y} .ends 1}

test kit-netlist-4 {hdll inv_1 has its ports in order and two devices} -body {
    set subckt [kit::subckt hdll inv_1 plain]
    list [dict get $subckt name] [dict get $subckt ports] \
        [lsort [lmap device [dict get $subckt devices] {dict get $device type}]]
} -result {sky130_fd_sc_hdll__inv_1 {A VGND VNB VPB VPWR Y} {n p}}

test kit-netlist-5 {hdll inv_1 sizes read the same as hd} -body {
    set subckt [kit::subckt hdll inv_1 plain]
    lassign [devices_of $subckt n] nfet
    lassign [devices_of $subckt p] pfet
    list [dict get $nfet model] [near [dict get $nfet w] 0.65] [near [dict get $nfet l] 0.15] \
        [dict get $pfet model] [near [dict get $pfet w] 1.0] [dict get $nfet name]
} -result {sky130_fd_pr__nfet_01v8 1 1 sky130_fd_pr__pfet_01v8_hvt 1 XMMIN1}

test kit-netlist-6 {hdll cards become X instances with only the kept keys} -body {
    set text [dict get [kit::subckt hdll inv_1 plain] text]
    set cards [lrange [split $text \n] 1 end-1]
    list [lindex [split $text \n] 0] [lindex [split $text \n] end] \
        [regexp {topography|area|perim} $text] \
        [lsort -unique [lmap card $cards {string index $card 0}]] \
        [lmap word [lrange [lindex $cards 0] 6 end] {lindex [split $word =] 0}]
} -result {{.subckt sky130_fd_sc_hdll__inv_1 A VGND VNB VPB VPWR Y} .ends 0 X {w l m mult sa sb sd}}

test kit-netlist-7 {hdll nand2_2 keeps m=2 on every device} -body {
    set subckt [kit::subckt hdll nand2_2 plain]
    list [lsort -unique [lmap device [dict get $subckt devices] {dict get $device m}]] \
        [regexp -all { m=2 } [dict get $subckt text]] \
        [regexp {topography|area|perim} [dict get $subckt text]]
} -result {2.0 4 0}

test kit-netlist-8 {a cell is parsed once and then served from the cache} -body {
    set first [kit::subckt hdll nand2_2 plain]
    set seconds [lindex [time {kit::subckt hdll nand2_2 plain} 10] 0]
    list [string equal $first [kit::subckt hdll sky130_fd_sc_hdll__nand2_2 plain]] [expr {$seconds < 1000}]
} -result {1 1}

test kit-netlist-9 {the CDL of both libraries gives each inv_1 device its numeric sa, sb and sd} -body {
    set result {}
    foreach library {hd hdll} {
        set subckt [kit::read_netlist_file [kit::path $library cdl] cdl [kit::cell_name $library inv_1]]
        foreach device [dict get $subckt devices] {
            lappend result [dict get $device name] [dict get $device stress]
        }
    }
    set result
} -result {XMMIN1 {sa 0.265 sb 0.265 sd 0.28} XMMIP1 {sa 0.265 sb 0.265 sd 0.28} XMMIN1 {sa 0.265 sb 0.265 sd 0.28} XMMIP1 {sa 0.265 sb 0.265 sd 0.28}}

test kit-netlist-10 {the hd cdl view is the kit CDL and the hdll one is its plain netlist} -body {
    list [file tail [kit::path hd cdl]] [string equal [kit::path hdll cdl] [kit::path hdll netlist]]
} -result {sky130_fd_sc_hd.cdl 1}

test kit-netlist-11 {extracted and hd SPICE devices carry no stress keys} -body {
    lmap view {extracted plain} {
        lsort -unique [lmap device [dict get [kit::subckt hd inv_1 $view] devices] {dict get $device stress}]
    }
} -result {{{}} {{}}}

test kit-error-13 {a non-numeric sa in the CDL names the file, cell, device and value} -body {
    kit::read_netlist_file [file join $cases netlist_bad_stress.cdl] cdl nokit__inv_1
} -returnCodes error -match glob -result {kit: */netlist_bad_stress.cdl cell nokit__inv_1 device MMIN1 has a bad value sa=0.2x65}

# Netlist reader, extracted form

# Point the reader at a folder of made-up extracted netlists and return the message of reading a cell
proc extracted_message {folder library cell} {
    set kit::extracted_folder [file join $::cases extracted $folder]
    try {
        return [message_of [list kit::subckt $library $cell]]
    } finally {
        set kit::extracted_folder ""
    }
}

test kit-extracted-1 {hd inv_1 is read from its layout, with areas, perimeters and wiring capacitors} -body {
    set subckt [kit::subckt hd inv_1]
    set lines [split [dict get $subckt text] \n]
    list [dict get $subckt view] [dict get $subckt ports] [llength [dict get $subckt devices]] \
        [dict get $subckt capacitors] [lindex $lines 0] [lindex $lines end] \
        [lsort -unique [lmap device [dict get $subckt devices] {dict get $device m}]] \
        [regexp -all -line {^X\S+ .* ad=\S+ pd=\S+ as=\S+ ps=\S+ w=\S+ l=\S+$} [dict get $subckt text]]
} -result {extracted {A VGND VNB VPB VPWR Y} 2 15 {.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y} .ends 1.0 2}

test kit-extracted-2 {the four m=2 cards of the hdll nand2_2 are eight devices of m=1 in its layout} -body {
    set plain [kit::subckt hdll nand2_2 plain]
    set extracted [kit::subckt hdll nand2_2]
    set fingers 0
    foreach device [dict get $plain devices] {
        incr fingers [expr {int([dict get $device m] * [dict get $device mult])}]
    }
    list [llength [dict get $plain devices]] $fingers [llength [dict get $extracted devices]] \
        [lsort -unique [lmap device [dict get $extracted devices] {dict get $device m}]] \
        [lsort -unique [lmap device [dict get $extracted devices] {
            expr {[dict get $device type] eq "p" ? [dict get $device l] : [continue]}}]]
} -result {4 8 8 1.0 0.18}

test kit-extracted-3 {the ports of every extracted kit cell follow its schematic} -body {
    set misses {}
    foreach library {hd hdll} {
        foreach cell [lucidring::config cells kit_cells] {
            if {[dict get [kit::subckt $library $cell] ports] ne [dict get [kit::subckt $library $cell plain] ports]} {
                lappend misses $library/$cell
            }
        }
    }
    set misses
} -result {}

test kit-extracted-4 {a missing extracted netlist names the cell and the file} -body {
    extracted_message none hd inv_1
} -match glob -result {kit: cell sky130_fd_sc_hd__inv_1 has no extracted netlist */extracted/none/sky130_fd_sc_hd__inv_1.spice; run lucidring extract}

test kit-extracted-5 {a card that is neither a device nor a capacitor names the cell and line} -body {
    extracted_message resistor hd inv_1
} -match glob -result {kit: */resistor/sky130_fd_sc_hd__inv_1.spice line 5 of cell sky130_fd_sc_hd__inv_1 is neither a device nor a capacitor: R0 A Y 100}

test kit-extracted-6 {ports out of the schematic's order name the cell and both orders} -body {
    extracted_message ports hd inv_1
} -match glob -result {kit: the extracted netlist */ports/sky130_fd_sc_hd__inv_1.spice gives cell sky130_fd_sc_hd__inv_1 the ports 'Y A VGND VNB VPB VPWR', where its schematic has 'A VGND VNB VPB VPWR Y'}

test kit-extracted-7 {a netlist cut before .ends names the cell} -body {
    extracted_message unended hd inv_1
} -match glob -result {kit: the extracted netlist of cell sky130_fd_sc_hd__inv_1 is garbled: kit: */unended/sky130_fd_sc_hd__inv_1.spice has no .ends for sky130_fd_sc_hd__inv_1}

test kit-extracted-8 {a capacitor without a value names the cell and line} -body {
    extracted_message capacitor hd inv_1
} -match glob -result {kit: */capacitor/sky130_fd_sc_hd__inv_1.spice line 6 of cell sky130_fd_sc_hd__inv_1 is not a capacitor of two nodes and a positive value: Cw1 A VNB fF}

test kit-extracted-9 {a device key that the layout does not write names the cell, device and key} -body {
    extracted_message key hd inv_1
} -match glob -result {kit: */key/sky130_fd_sc_hd__inv_1.spice cell sky130_fd_sc_hd__inv_1 device X1 has unknown key nf}

test kit-extracted-12 {a netlist without a device names the cell} -body {
    extracted_message nodevice hd inv_1
} -match glob -result {kit: the extracted netlist */nodevice/sky130_fd_sc_hd__inv_1.spice of cell sky130_fd_sc_hd__inv_1 has no device}

test kit-extracted-13 {a netlist of two subcircuits names the cell and both} -body {
    extracted_message twocells hd inv_1
} -match glob -result {kit: the extracted netlist */twocells/sky130_fd_sc_hd__inv_1.spice holds the subcircuits 'sky130_fd_sc_hd__inv_1 nokit_1', not the one cell sky130_fd_sc_hd__inv_1}

test kit-extracted-10 {an unknown cell fails in signoff extract, which is named with the cell} -body {
    kit::extract hd nokit_1
} -returnCodes error -match glob -result {kit: signoff extract signoff/lucidring_hd.toml failed for sky130_fd_sc_hd__nokit_1: *no .subckt sky130_fd_sc_hd__nokit_1*}

test kit-extracted-11 {an unknown netlist view is refused} -body {
    kit::subckt hd inv_1 nokit
} -returnCodes error -result {kit: unknown netlist view nokit; use extracted, stress or plain}

# Stress view

# Read a stress view case of tests/cases/kit/stress, and return its subcircuit or error message
proc stress_case {folder cell} {
    set base [file join $::cases stress $folder cell]
    set ports {A VGND VNB VPB VPWR}
    lappend ports [expr {[string match *buf* $cell] ? "X" : "Y"}]
    catch {kit::read_stress_file $base.spice $base.cdl $cell $ports} result
    return $result
}

test kit-stress-1 {the stress view of inv_1 is the extracted netlist with exactly the CDL's sa, sb and sd added to each device} -body {
    set result {}
    foreach library {hd hdll} {
        set extracted [split [dict get [kit::subckt $library inv_1] text] \n]
        set stress [split [dict get [kit::subckt $library inv_1 stress] text] \n]
        set schematic [kit::read_netlist_file [kit::path $library cdl] cdl [kit::cell_name $library inv_1]]
        set added {}
        set other 0
        foreach plain_line $extracted stress_line $stress {
            if {![string match X* $plain_line]} {
                incr other [expr {$plain_line ne $stress_line}]
                continue
            }
            if {[string first "$plain_line " $stress_line] != 0} {
                lappend added "$plain_line is not the start of $stress_line"
                continue
            }

            # Compare the added keys with those of the CDL device on the same nets
            set words [lrange [split $plain_line] 1 2]
            set device [lmap other_device [dict get $schematic devices] {
                expr {[list [dict get $other_device drain] [dict get $other_device gate]] eq $words ? $other_device : [continue]}
            }]
            set expected [join [lmap {key value} [dict get [lindex $device 0] stress] {format %s=%.10g $key $value}]]
            lappend added [expr {[string range $stress_line [string length $plain_line]+1 end] eq $expected}] $expected
        }
        puts "    $library: [llength $extracted] cards in both, $other other cards changed"
        lappend result $library [llength $extracted] [llength $stress] $other $added \
            [dict get [kit::subckt $library inv_1 stress] view]
    }
    set result
} -result {hd 19 19 0 {1 {sa=0.265 sb=0.265 sd=0.28} 1 {sa=0.265 sb=0.265 sd=0.28}} stress hdll 19 19 0 {1 {sa=0.265 sb=0.265 sd=0.28} 1 {sa=0.265 sb=0.265 sd=0.28}} stress}

test kit-stress-2 {the stress view keeps the extracted devices and gives each its CDL stress keys} -body {
    set stress [kit::subckt hd inv_1 stress]
    set extracted [kit::subckt hd inv_1]
    list [lmap device [dict get $stress devices] {dict get $device name}] \
        [lmap device [dict get $stress devices] {dict get $device stress}] \
        [string equal [lmap device [dict get $stress devices] {dict remove $device stress}] \
            [lmap device [dict get $extracted devices] {dict remove $device stress}]] \
        [dict get $stress capacitors] [dict get $stress ports]
} -result {{X0 X1} {{sa 0.265 sb 0.265 sd 0.28} {sa 0.265 sb 0.265 sd 0.28}} 1 15 {A VGND VNB VPB VPWR Y}}

test kit-stress-3 {fingers that match CDL devices of equal stress keys, in either drain and source order, take them} -body {
    set subckt [stress_case shared nokit__inv_2]
    regexp -all -line { sa=0.265 sb=0.265 sd=0.28$} [dict get $subckt text]
} -result 4

test kit-stress-4 {a device on a net that the CDL names otherwise names the cell and the device} -body {
    stress_case unmatched nokit__buf_1
} -match glob -result {kit: device X0 of cell nokit__buf_1 in */unmatched/cell.spice matches no device of */unmatched/cell.cdl (sky130_fd_pr__nfet_01v8, gate A, bulk VNB, drain and source a_27_47 VGND)}

test kit-stress-5 {a device that matches CDL devices of different stress keys names the cell and both} -body {
    stress_case conflict nokit__inv_2
} -match glob -result {kit: device X0 of cell nokit__inv_2 in */conflict/cell.spice matches devices of */conflict/cell.cdl with different stress keys: XMMIN1 with sa=0.265 sb=0.545 sd=0.28; XMMIN2 with sa=0.545 sb=0.265 sd=0.28}

test kit-stress-6 {a CDL device without sd names the cell and the key} -body {
    stress_case nostress nokit__inv_2
} -match glob -result {kit: device X0 of cell nokit__inv_2 in */nostress/cell.spice matches XMMIN1 of */nostress/cell.cdl, which has no sd}

test kit-stress-8 {the hdll nand2_2 matches its CDL although Magic writes the internal net sndA as snda} -body {
    set text [dict get [kit::subckt hdll nand2_2 stress] text]
    list [regexp -all -line {^X\S+ .* sa=0.265 sb=0.265 sd=0.28$} $text] [regexp -all -line {^X\S+ .*\msnda\M} $text]
} -result {8 4}

test kit-stress-7 {a hd cell whose internal nets the layout names otherwise has no stress view} -body {
    message_of {kit::subckt hd nand2_2 stress}
} -match glob -result {kit: device * of cell sky130_fd_sc_hd__nand2_2 in */sky130_fd_sc_hd__nand2_2.spice matches no device of */sky130_fd_sc_hd.cdl (*)}

# Liberty header reader

test kit-header-1 {hd header at tt has the ramp derate and thresholds} -body {
    set header [kit::liberty_header hd $corner]
    list [dict get $header library_name] [dict get $header slew_derate_from_library] \
        [dict get $header input_threshold_pct_rise] [dict get $header output_threshold_pct_fall] \
        [dict get $header slew_lower_threshold_pct_rise] [dict get $header slew_upper_threshold_pct_fall] \
        [dict get $header driver_model] [dict get $header default_operating_conditions]
} -result {sky130_fd_sc_hd__tt_025C_1v80 1.0 50.0 50.0 20.0 80.0 ramp tt_025C_1v80}

test kit-header-2 {hdll header at tt is read from the gzipped Liberty} -body {
    set header [kit::liberty_header hdll $corner]
    list [dict get $header library_name] [dict get $header slew_derate_from_library] \
        [dict get $header input_threshold_pct_fall] [dict get $header slew_upper_threshold_pct_rise] \
        [dict get $header driver_model]
} -result {sky130_fd_sc_hdll__tt_025C_1v80 0.75 50.0 80.0 snps_predriver}

test kit-header-3 {units are kept as strings and scale to SI} -body {
    set result {}
    foreach library {hd hdll} {
        set header [kit::liberty_header $library $corner]
        set scales [lmap key {time_unit voltage_unit leakage_power_unit current_unit pulling_resistance_unit capacitive_load_unit} {
            kit::unit_scale [dict get $header $key]
        }]
        lappend result [dict get $header time_unit] [dict get $header capacitive_load_unit] $scales
    }
    set result
} -result {1ns {1.0 pf} {1e-9 1.0 1e-9 0.001 1000.0 1e-12} 1ns {1.0 pf} {1e-9 1.0 1e-9 0.001 1000.0 1e-12}}

test kit-header-4 {nominal values and operating conditions match the corner table} -body {
    set result {}
    foreach library {hd hdll} {
        set header [kit::liberty_header $library $corner]
        set condition [dict get $header operating_conditions $corner]
        lappend result [dict get $header nom_voltage] [dict get $header nom_temperature] \
            [dict get $condition voltage] [dict get $condition temperature]
    }
    set result
} -result {1.8 25.0 1.8 25.0 1.8 25.0 1.8 25.0}

test kit-header-5 {voltage map keeps the order of the file} -body {
    lrange [dict get [kit::liberty_header hdll $corner] voltage_map] 0 1
} -result {{VPWR 1.8} {VGND 0.0}}

test kit-header-6 {a cut-down header without cells reads in full} -body {
    set header [kit::read_header_file [file join $cases header_good.lib]]
    list [dict get $header library_name] [dict get $header time_unit] \
        [kit::unit_scale [dict get $header time_unit]] [kit::unit_scale [dict get $header capacitive_load_unit]] \
        [dict keys [dict get $header operating_conditions]] [dict get $header voltage_map] \
        [dict exists $header driver_model]
} -result {nokit__slow_085C_1v60 10ps 1e-11 1e-15 {slow fast} {{VPWR 1.6} {VGND 0.0}} 0}

test kit-header-7 {unit scales cover the Liberty prefixes} -body {
    lmap unit {1ns 1nW 1mA 1V 1kohm 1pW 10ps 1uA 1mV 1ohm {1.0 pf} {1 ff}} {kit::unit_scale $unit}
} -result {1e-9 1e-9 0.001 1.0 1000.0 1e-12 1e-11 1e-6 0.001 1.0 1e-12 1e-15}

# Liberty grids and LEF areas

test kit-grid-1 {inv_1 delay grid is 7 by 7 and increasing in both libraries} -body {
    set result {}
    foreach library {hd hdll} {
        set grid [kit::grid $library $corner inv_1]
        foreach axis {index_1 index_2} {
            set values [dict get $grid $axis]
            lappend result [llength $values] [string equal $values [lsort -real -unique $values]]
        }
    }
    set result
} -result {7 1 7 1 7 1 7 1}

test kit-area-1 {inv_1 area is the LEF width times height} -body {
    list [near [kit::area hd inv_1] [expr {1.38 * 2.72}]] [expr {[kit::area hdll inv_1] > 0}]
} -result {1 1}

# Function reader

set expected {
    inv_1 {Y {expr {!$A}}}
    nand2_2 {Y {expr {!($A && $B)}}}
    a21oi_1 {Y {expr {!(($A1 && $A2) || $B1)}}}
    mux2_1 {X {expr {$S ? $A1 : $A0}}}
    xor2_1 {X {expr {$A ^ $B}}}
    buf_8 {X {expr {$A}}}
}

foreach library {hd hdll} {
    dict for {cell check} $expected {
        lassign $check output formula
        test kit-function-$library-$cell "$library $cell matches its Boolean function" -body {
            set function [kit::function $library $cell]
            set inputs [dict get $function inputs]
            set expression [dict get $function outputs $output]
            set wrong {}
            for {set row 0} {$row < (1 << [llength $inputs])} {incr row} {
                set values [dict create]
                foreach pin $inputs bit [lrange [split [format %08b $row] {}] end-[expr {[llength $inputs] - 1}] end] {
                    dict set values $pin $bit
                    set $pin $bit
                }
                if {[kit::evaluate $expression $values] != [eval $formula]} {
                    lappend wrong $values
                }
            }
            list [lsort $inputs] [dict keys [dict get $function outputs]] $wrong
        } -result [list [lsort [regexp -all -inline {[A-Z][A-Z0-9]*} [lindex $check 1]] ] $output {}]
    }
}

test kit-function-1 {mux2_1 is written in Liberty syntax} -body {
    dict get [kit::function hd mux2_1] outputs X
} -result {(A0&!S) | (A1&S)}

test kit-evaluate-1 {evaluator handles implicit and postfix forms} -body {
    list [kit::evaluate {A B + C'} {A 1 B 1 C 1}] [kit::evaluate {A B + C'} {A 0 B 1 C 1}] \
        [kit::evaluate {!(A*B)^1} {A 1 B 1}] [kit::evaluate {(A|B)&!C} {A 0 B 1 C 0}]
} -result {1 0 1 1}

# Error handling

test kit-error-1 {an unknown library is named} -body {
    kit::check_library nokit
} -returnCodes error -result {kit: unknown library nokit}

test kit-error-2 {an unknown library fails in every reader} -body {
    lmap script {{kit::subckt nokit inv_1} {kit::liberty_header nokit tt_025C_1v80} {kit::area nokit inv_1}} {
        message_of $script
    }
} -result [lrepeat 3 {kit: unknown library nokit}]

test kit-error-3 {an unknown corner is named} -body {
    kit::liberty_header hd nokit
} -returnCodes error -result {kit: unknown corner nokit}

test kit-error-4 {an unset PDK_ROOT is reported} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        message_of {kit::path hd netlist}
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -result {kit: PDK_ROOT is not set}

test kit-error-5 {a cell absent from the kit names the cell and the file} -body {
    set messages {}
    foreach script {
        {kit::subckt hd inv_99} {kit::subckt hdll inv_99} {kit::grid hd tt_025C_1v80 inv_99}
        {kit::area hd inv_99} {kit::function hdll inv_99}
    } {
        set message [message_of $script]
        lappend messages [expr {[string match *__inv_99* $message] && [string first $::env(PDK_ROOT) $message] >= 0}]
    }
    set messages
} -result {1 1 1 1 1}

test kit-error-6 {a non-numeric threshold names the file and attribute} -body {
    kit::read_header_file [file join $cases header_garbled.lib]
} -returnCodes error -match glob -result {kit: */header_garbled.lib has a non-numeric input_threshold_pct_rise (fifty)}

test kit-error-7 {a missing attribute names the file and attribute} -body {
    kit::read_header_file [file join $cases header_missing.lib]
} -returnCodes error -match glob -result {kit: */header_missing.lib has no slew_derate_from_library}

test kit-error-8 {an unterminated group names the file, group and line} -body {
    kit::read_header_file [file join $cases header_unterminated.lib]
} -returnCodes error -match glob -result {kit: */header_unterminated.lib has an unterminated group operating_conditions at line 12}

test kit-error-9 {an unknown CDL model names the file, cell and device} -body {
    kit::read_netlist_file [file join $cases netlist_unknown_device.cdl] cdl nokit__inv_1
} -returnCodes error -match glob -result {kit: */netlist_unknown_device.cdl cell nokit__inv_1 has an unknown device MMIN1 (nokit_fet)}

test kit-error-10 {a CDL resistor is an unknown device} -body {
    kit::read_netlist_file [file join $cases netlist_unknown_device.cdl] cdl nokit__conb_1
} -returnCodes error -match glob -result {kit: */netlist_unknown_device.cdl cell nokit__conb_1 has an unknown device rI1 (sky130_fd_pr__res_generic_po)}

test kit-error-11 {an unknown CDL key names the file, cell and key} -body {
    kit::read_netlist_file [file join $cases netlist_unknown_key.cdl] cdl nokit__inv_1
} -returnCodes error -match glob -result {kit: */netlist_unknown_key.cdl cell nokit__inv_1 device MMIN1 has unknown key nf}

test kit-error-12 {an unknown Verilog primitive is named} -body {
    set path [file join $work nokit.v]
    set channel [open $path w]
    puts $channel "module nokit__inv_1 (Y, A);\n    output Y;\n    input A;\n    nokit_gate gate0 (Y, A);\nendmodule"
    close $channel
    kit::read_function_file $path nokit__inv_1
} -returnCodes error -match glob -result {kit: */nokit.v module nokit__inv_1 uses an unknown primitive nokit_gate}

# Converted netlist in ngspice

# Write a deck that drives the nMOS of both inverters and nand2_2 at full gate and drain bias
proc current_deck {path} {
    global corner
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set lines [list "* nMOS current, hd and hdll inv_1 and nand2_2, $corner, 1.80 V" \
        {.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1}]
    foreach name {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet} {
        lappend lines ".include [file join $models $name.spice]"
    }
    lappend lines {.temp 25}

    # Add each cell, and an hdll copy without the stress keys
    foreach library {hd hdll} {
        foreach cell {inv_1 nand2_2} {
            lappend lines [dict get [kit::subckt $library $cell plain] text]
        }
    }
    foreach cell {inv_1 nand2_2} {
        set text [dict get [kit::subckt hdll $cell plain] text]
        set text [regsub -all { s[abd]=\S+} $text {}]
        lappend lines [string map [list __$cell __${cell}_plain] $text]
    }

    # Tie input and output high and measure the ground current of each cell
    lappend lines {vdd vdd 0 1.8}
    set probes {}
    foreach {instance cell pins} {
        hd_inv sky130_fd_sc_hd__inv_1 {vdd}
        hdll_inv sky130_fd_sc_hdll__inv_1 {vdd}
        plain_inv sky130_fd_sc_hdll__inv_1_plain {vdd}
        hd_nand sky130_fd_sc_hd__nand2_2 {vdd vdd}
        hdll_nand sky130_fd_sc_hdll__nand2_2 {vdd vdd}
        plain_nand sky130_fd_sc_hdll__nand2_2_plain {vdd vdd}
    } {
        lappend lines "v$instance g_$instance 0 0" "x$instance $pins g_$instance 0 vdd vdd vdd $cell"
        lappend probes $instance
    }
    lappend lines .control op
    foreach instance $probes {
        lappend lines "echo \"$instance = \$&i(v$instance)\""
    }
    lappend lines .endc .end
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

test kit-ngspice-1 {converted hdll cells conduct like hd apart from the stress keys} -body {
    set deck [file join $work current.sp]
    current_deck $deck
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $work
    try {
        set output [exec ngspice -b $deck 2>@1]
    } finally {
        cd $here
    }
    set currents [dict create]
    set result {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set currents $name $value
    }
    foreach cell {inv nand} {
        set hd [dict get $currents hd_$cell]
        set plain [expr {[dict get $currents plain_$cell] / $hd}]
        set full [expr {[dict get $currents hdll_$cell] / $hd}]
        puts [format "    %s: hd %.4g A, hdll/hd %.4f without sa/sb/sd, %.4f as converted" $cell $hd $plain $full]
        lappend result [expr {$hd > 1e-5}] [expr {abs($plain - 1) < 0.01}] [expr {abs($full - 1) < 0.10}]
    }
    set result
} -result {1 1 1 1 1 1}

# Cell groups of a written library, each to its own closing brace
test kit-cell-text-first {a cell before another ends at its own closing brace, not at the next cell} -body {
    set text [kit::liberty_cell_text [file join $cases cells_two.lib] first_1]
    list [string range $text 0 15] [string range $text end-4 end] [regexp {last_1} $text]
} -result [list {cell ("first_1")} "    \}" 0]

test kit-cell-text-last {the last cell ends at its own closing brace, without the library's} -body {
    set text [kit::liberty_cell_text [file join $cases cells_two.lib] last_1]
    list [string range $text end-4 end] [regexp -all {\}} $text] [regexp -all {\{} $text]
} -result [list "    \}" 2 2]

test kit-cell-text-unclosed {a cell group that never closes fails with the cell and file} -body {
    kit::liberty_cell_text [file join $cases cells_unclosed.lib] open_1
} -returnCodes error -match glob -result {kit: the group of cell open_1 in */cells_unclosed.lib does not close}

cleanupTests
