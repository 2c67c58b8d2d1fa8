/* Mixed-chain test library */
library (lucidring_mixed) {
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
    index_1 ("0.005, 0.2");
    index_2 ("0.001, 0.02");
  }

  /* Made-up tables under the names of the hd inv_1 and buf_8, so that the chain of the
     buf_8 ring can be timed. The two cells differ in every term, and their rise and fall
     differ most in the slew terms, so that a swapped edge moves the period.
     inv_1: cell_rise 0.012 + 2.5 C + 0.30 S, cell_fall 0.009 + 1.6 C + 0.05 S,
     rise_transition 0.040 + 6.0 C + 0.30 S, fall_transition 0.010 + 1.5 C + 0.10 S */
  cell (sky130_fd_sc_hd__inv_1) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid) {
          values ("0.016, 0.0635", "0.0745, 0.122");
        }
        cell_fall (grid) {
          values ("0.01085, 0.04125", "0.0206, 0.051");
        }
        rise_transition (grid) {
          values ("0.0475, 0.1615", "0.106, 0.22");
        }
        fall_transition (grid) {
          values ("0.012, 0.0405", "0.0315, 0.06");
        }
      }
    }
  }

  /* buf_8: cell_rise 0.030 + 0.6 C + 0.25 S, cell_fall 0.034 + 0.5 C + 0.05 S,
     rise_transition 0.030 + 1.5 C + 0.15 S, fall_transition 0.008 + 0.4 C + 0.05 S */
  cell (sky130_fd_sc_hd__buf_8) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.007;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (grid) {
          values ("0.03185, 0.04325", "0.0806, 0.092");
        }
        cell_fall (grid) {
          values ("0.03475, 0.04425", "0.0445, 0.054");
        }
        rise_transition (grid) {
          values ("0.03225, 0.06075", "0.0615, 0.09");
        }
        fall_transition (grid) {
          values ("0.00865, 0.01625", "0.0184, 0.026");
        }
      }
    }
  }
}
