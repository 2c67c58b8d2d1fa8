/* Kit reader case, a complete header without cells */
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
}
