/* Kit reader case, an inverter with a cell_rise table and no cell_fall table */
library ("nokit__slow_085C_1v60") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "10ps";
    voltage_unit : "1mV";
    leakage_power_unit : "1pW";
    current_unit : "1uA";
    pulling_resistance_unit : "1ohm";
    capacitive_load_unit (1, "ff");
    default_operating_conditions : "slow";
    operating_conditions ("slow") {
        voltage : 1.6;
        process : 1;
        temperature : 85;
        tree_type : "worst_case_tree";
    }
    operating_conditions ("fast") {
        voltage : 2.0;
        process : 1;
        temperature : 0;
        tree_type : "best_case_tree";
    }
    voltage_map ("VPWR", 1.6);
    voltage_map ("VGND", 0);
    input_threshold_pct_rise : 40;
    input_threshold_pct_fall : 60;
    output_threshold_pct_rise : 45;
    output_threshold_pct_fall : 55;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 10;
    slew_upper_threshold_pct_rise : 90;
    slew_upper_threshold_pct_fall : 90;
    slew_derate_from_library : 0.5;
    nom_voltage : 1.6;
    nom_temperature : 85;
    nom_process : 1;
    cell ("nokit__inv_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 2.0;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_template2x3") {
                    index_1 ("1.0, 5.0");
                    index_2 ("0.5, 2.0, 8.0");
                    values ("2.5, 3.5, 7.5", \
                            "4.0, 5.0, 9.0");
                }
                rise_transition ("delay_template2x3") {
                    index_1 ("1.0, 5.0");
                    index_2 ("0.5, 2.0, 8.0");
                    values ("1.5, 2.5, 6.5", \
                            "3.0, 4.0, 8.0");
                }
            }
        }
    }
}
