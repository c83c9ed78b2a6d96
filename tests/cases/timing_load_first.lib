/* Two small cells for erleak.liberty.timing: a template with the load as variable_1, and overlapping conditional arcs */
library (timing_load_first) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.8;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_fall : 70;
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.01");
    index_2 ("0.01, 0.1, 1");
  }
  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01");
  }
  cell (load_first) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (load_by_slew) {
          values ("1, 2, 3", "4, 5, 6");
        }
        cell_fall (load_by_slew) {
          index_1 ("0.002, 0.02");
          index_2 ("0.02, 0.2, 2");
          values ("11, 12, 13", "14, 15, 16");
        }
        rise_transition (load_by_slew) {
          values ("21, 22, 23", "24, 25, 26");
        }
        fall_transition (slew_by_load) {
          values ("31, 34", "32, 35", "33, 36");
        }
      }
    }
  }
  cell (overlapping) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (C) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A&(B|C))";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (slew_by_load) {
          values ("1, 1", "1, 1", "1, 1");
        }
        cell_fall (slew_by_load) {
          values ("1, 1", "1, 1", "1, 1");
        }
        rise_transition (slew_by_load) {
          values ("1, 1", "1, 1", "1, 1");
        }
        fall_transition (slew_by_load) {
          values ("1, 1", "1, 1", "1, 1");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "C";
        cell_rise (slew_by_load) {
          values ("2, 2", "2, 2", "2, 2");
        }
        cell_fall (slew_by_load) {
          values ("2, 2", "2, 2", "2, 2");
        }
        rise_transition (slew_by_load) {
          values ("2, 2", "2, 2", "2, 2");
        }
        fall_transition (slew_by_load) {
          values ("2, 2", "2, 2", "2, 2");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (slew_by_load) {
          values ("3, 3", "3, 3", "3, 3");
        }
        cell_fall (slew_by_load) {
          values ("3, 3", "3, 3", "3, 3");
        }
        rise_transition (slew_by_load) {
          values ("3, 3", "3, 3", "3, 3");
        }
        fall_transition (slew_by_load) {
          values ("3, 3", "3, 3", "3, 3");
        }
      }
    }
  }
}
