/* Conditional-arc test library */
library (lucidring_when) {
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
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.02");
  }

  /* Y = A xor B. The A arc with B low is positive unate with the tables of linear.lib:
     cell_rise 0.010 + 2.0 C + 0.1 S, cell_fall 0.008 + 1.5 C + 0.2 S,
     rise_transition 0.020 + 3.0 C + 0.25 S, fall_transition 0.015 + 2.0 C + 0.25 S.
     The A arc with B high is negative unate with three times the constant and load
     terms and the same slew terms, so that its slews settle as fast. */
  cell (test_select) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (B) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "(A&!B)|(!A&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_rise (grid) {
          values ("0.013, 0.051", "0.062, 0.1");
        }
        cell_fall (grid) {
          values ("0.0115, 0.04", "0.1095, 0.138");
        }
        rise_transition (grid) {
          values ("0.0255, 0.0825", "0.148, 0.205");
        }
        fall_transition (grid) {
          values ("0.0195, 0.0575", "0.142, 0.18");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (grid) {
          values ("0.037, 0.151", "0.086, 0.2");
        }
        cell_fall (grid) {
          values ("0.0305, 0.116", "0.1285, 0.214");
        }
        rise_transition (grid) {
          values ("0.0715, 0.2425", "0.194, 0.365");
        }
        fall_transition (grid) {
          values ("0.0535, 0.1675", "0.176, 0.29");
        }
      }
    }
  }

  /* The same function with the tables of the two groups swapped, so that the
     negative-unate group with B high is the faster one */
  cell (test_select_swapped) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (B) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "(A&!B)|(!A&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_rise (grid) {
          values ("0.037, 0.151", "0.086, 0.2");
        }
        cell_fall (grid) {
          values ("0.0305, 0.116", "0.1285, 0.214");
        }
        rise_transition (grid) {
          values ("0.0715, 0.2425", "0.194, 0.365");
        }
        fall_transition (grid) {
          values ("0.0535, 0.1675", "0.176, 0.29");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (grid) {
          values ("0.013, 0.051", "0.062, 0.1");
        }
        cell_fall (grid) {
          values ("0.0115, 0.04", "0.1095, 0.138");
        }
        rise_transition (grid) {
          values ("0.0255, 0.0825", "0.148, 0.205");
        }
        fall_transition (grid) {
          values ("0.0195, 0.0575", "0.142, 0.18");
        }
      }
    }
  }
}
