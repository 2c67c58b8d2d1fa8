/* Linear-table test library */
library (lucidring_linear) {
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

  /* Every table is a + b * load + c * slew, which bilinear lookup keeps exact */
  lu_table_template (grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.2");
    index_2 ("0.001, 0.02");
  }

  /* cell_rise 0.010 + 2.0 C + 0.1 S, cell_fall 0.008 + 1.5 C + 0.2 S,
     rise_transition 0.020 + 3.0 C + 0.25 S, fall_transition 0.015 + 2.0 C + 0.25 S */
  cell (test_inverter) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid) {
          values ("0.013, 0.051", "0.032, 0.070");
        }
        cell_fall (grid) {
          values ("0.0115, 0.040", "0.0495, 0.078");
        }
        rise_transition (grid) {
          values ("0.0255, 0.0825", "0.073, 0.130");
        }
        fall_transition (grid) {
          values ("0.0195, 0.0575", "0.067, 0.105");
        }
      }
    }
  }

  /* The same tables on a non-inverting arc */
  cell (test_buffer) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (grid) {
          values ("0.013, 0.051", "0.032, 0.070");
        }
        cell_fall (grid) {
          values ("0.0115, 0.040", "0.0495, 0.078");
        }
        rise_transition (grid) {
          values ("0.0255, 0.0825", "0.073, 0.130");
        }
        fall_transition (grid) {
          values ("0.0195, 0.0575", "0.067, 0.105");
        }
      }
    }
  }

  /* Output slew 0.010 + 1.0 S grows by a fixed step at every stage, so it never settles */
  cell (test_drift) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid) {
          values ("0.013, 0.051", "0.032, 0.070");
        }
        cell_fall (grid) {
          values ("0.0115, 0.040", "0.0495, 0.078");
        }
        rise_transition (grid) {
          values ("0.020, 0.020", "0.210, 0.210");
        }
        fall_transition (grid) {
          values ("0.020, 0.020", "0.210, 0.210");
        }
      }
    }
  }
}
