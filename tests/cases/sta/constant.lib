/* Constant-delay test library */
library (lucidring_constant) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;

  lu_table_template (grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.0");
    index_2 ("0.001, 0.1");
  }

  cell (test_inverter) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid) {
          values ("0.010, 0.010", "0.010, 0.010");
        }
        cell_fall (grid) {
          values ("0.020, 0.020", "0.020, 0.020");
        }
        rise_transition (grid) {
          values ("0.050, 0.050", "0.050, 0.050");
        }
        fall_transition (grid) {
          values ("0.040, 0.040", "0.040, 0.040");
        }
      }
    }
  }
}
