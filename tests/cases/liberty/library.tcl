# Two-cell test library

set header {
    time_unit 1ns
    voltage_unit 1V
    leakage_power_unit 1nW
    current_unit 1mA
    pulling_resistance_unit 1kohm
    capacitive_load_unit {1.0 pf}
    input_threshold_pct_rise 50
    input_threshold_pct_fall 50
    output_threshold_pct_rise 50
    output_threshold_pct_fall 50
    slew_lower_threshold_pct_rise 30
    slew_lower_threshold_pct_fall 30
    slew_upper_threshold_pct_rise 70
    slew_upper_threshold_pct_fall 70
    slew_derate_from_library 1.0
    nom_voltage 1.5
    nom_temperature 30
    nom_process 1.0
    default_operating_conditions nominal_030C_1v50
    operating_conditions {
        nominal_030C_1v50 {voltage 1.5 process 1.0 temperature 30 tree_type balanced_tree}
    }
    voltage_map {{VPWR 1.5} {VGND 0} {VPB 1.5} {VNB 0}}
}

# Share the supply pins
set pg_pins {VGND primary_ground VNB pwell VPB nwell VPWR primary_power}

# Inverter tables on a 3 x 3 grid
set slews {10e-12 50e-12 200e-12}
set loads {1e-15 4e-15 16e-15}
set inverter_rise [dict create index_1 $slews index_2 $loads values {
    {12.5e-12 31.0e-12 96.0e-12}
    {19.0e-12 40.5e-12 108.0e-12}
    {37.0e-12 66.0e-12 141.0e-12}
}]
set inverter_fall [dict create index_1 $slews index_2 $loads values {
    {9.0e-12 22.0e-12 71.0e-12}
    {16.5e-12 33.0e-12 85.0e-12}
    {41.0e-12 63.5e-12 122.0e-12}
}]
set inverter_rise_slew [dict create index_1 $slews index_2 $loads values {
    {14.0e-12 45.0e-12 170.0e-12}
    {23.0e-12 52.0e-12 176.0e-12}
    {61.0e-12 84.0e-12 193.0e-12}
}]
set inverter_fall_slew [dict create index_1 $slews index_2 $loads values {
    {10.0e-12 31.0e-12 118.0e-12}
    {20.0e-12 39.0e-12 124.0e-12}
    {55.0e-12 70.0e-12 141.0e-12}
}]
set inverter_rise_power [dict create index_1 $slews index_2 $loads values {
    {3.0e-15 3.2e-15 3.9e-15}
    {3.4e-15 3.5e-15 4.1e-15}
    {4.6e-15 4.7e-15 5.0e-15}
}]
set inverter_fall_power [dict create index_1 $slews index_2 $loads values {
    {1.1e-15 1.3e-15 1.8e-15}
    {1.4e-15 1.5e-15 1.9e-15}
    {2.2e-15 2.3e-15 2.6e-15}
}]
set inverter_sigma [dict create index_1 $slews index_2 $loads values {
    {0.8e-12 1.9e-12 5.5e-12}
    {1.1e-12 2.3e-12 6.0e-12}
    {2.0e-12 3.4e-12 7.2e-12}
}]

# Nand2 tables on a 2 x 4 grid
set nand_slews {20e-12 300e-12}
set nand_loads {1e-15 3e-15 9e-15 27e-15}
set nand_rise [dict create index_1 $nand_slews index_2 $nand_loads values {
    {18.0e-12 34.0e-12 79.0e-12 212.0e-12}
    {55.0e-12 77.0e-12 126.0e-12 262.0e-12}
}]
set nand_fall [dict create index_1 $nand_slews index_2 $nand_loads values {
    {15.0e-12 27.0e-12 58.0e-12 149.0e-12}
    {62.0e-12 80.0e-12 114.0e-12 205.0e-12}
}]
set nand_rise_slew [dict create index_1 $nand_slews index_2 $nand_loads values {
    {21.0e-12 50.0e-12 135.0e-12 390.0e-12}
    {70.0e-12 91.0e-12 160.0e-12 400.0e-12}
}]
set nand_fall_slew [dict create index_1 $nand_slews index_2 $nand_loads values {
    {17.0e-12 35.0e-12 88.0e-12 250.0e-12}
    {75.0e-12 86.0e-12 120.0e-12 265.0e-12}
}]
set nand_power [dict create index_1 $nand_slews index_2 $nand_loads values {
    {4.0e-15 4.3e-15 5.1e-15 6.6e-15}
    {5.5e-15 5.7e-15 6.2e-15 7.4e-15}
}]

# Assemble the two cells
set inverter [dict create \
    name test_inverter \
    area 3.1 \
    leakage {{when "A" power 1.0e-11} {when "!A" power 3.0e-12}} \
    cell_leakage_power 6.5e-12 \
    pg_pins $pg_pins \
    pins [list \
        {name A direction input capacitance 2.0e-15 rise_capacitance 2.1e-15
         fall_capacitance 1.9e-15 max_transition 1.5e-9} \
        [dict create name Y direction output function "(!A)" max_capacitance 16e-15 \
            timing [list [dict create related_pin A timing_sense negative_unate \
                timing_type combinational when {} \
                tables [dict create cell_rise $inverter_rise cell_fall $inverter_fall \
                    rise_transition $inverter_rise_slew fall_transition $inverter_fall_slew] \
                ocv [dict create ocv_sigma_cell_rise $inverter_sigma \
                    ocv_sigma_cell_fall $inverter_sigma]]] \
            internal_power [list [dict create related_pin A \
                rise_power $inverter_rise_power fall_power $inverter_fall_power]]]]]

set nand2 [dict create \
    name test_nand2 \
    area 4.4 \
    leakage {{when "A&B" power 2.0e-11} {when "A&!B" power 6.0e-12}
             {when "!A&B" power 5.0e-12} {when "!A&!B" power 1.0e-12}} \
    pg_pins $pg_pins \
    pins [list \
        {name A direction input capacitance 2.4e-15 max_transition 1.5e-9} \
        {name B direction input capacitance 2.6e-15 max_transition 1.5e-9} \
        [dict create name Y direction output function "(!A) | (!B)" max_capacitance 27e-15 \
            timing [list \
                [dict create related_pin A timing_sense negative_unate timing_type combinational \
                    tables [dict create cell_rise $nand_rise cell_fall $nand_fall \
                        rise_transition $nand_rise_slew fall_transition $nand_fall_slew]] \
                [dict create related_pin B timing_sense negative_unate timing_type combinational \
                    tables [dict create cell_rise $nand_rise cell_fall $nand_fall \
                        rise_transition $nand_rise_slew fall_transition $nand_fall_slew]]] \
            internal_power [list \
                [dict create related_pin A rise_power $nand_power fall_power $nand_power] \
                [dict create related_pin B rise_power $nand_power fall_power $nand_power]]]]]

set library [dict create \
    name lucidring_test_nominal \
    header $header \
    comments {{generated by lucidring for the Liberty writer tests} {command: tests/liberty.test}} \
    cells [list $inverter $nand2]]
