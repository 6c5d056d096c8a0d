/* detox_tap with an area of nan, line 193.
   kit_detox_cells.lib otherwise. */
library (detox_case_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  cell (detox_inv_1) {
    area : 9.072;
    cell_leakage_power : 0.4738;
    pin (A) {
      direction : input;
      capacitance : 0.0053;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.05, 0.07, 0.12", \
                  "0.06, 0.10, 0.16", \
                  "0.09, 0.22, 0.40");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.03, 0.04, 0.07", \
                  "0.04, 0.05, 0.09", \
                  "0.06, 0.08, 0.14");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.04, 0.06, 0.09", \
                  "0.05, 0.08, 0.12", \
                  "0.07, 0.14, 0.26");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.03, 0.05, 0.09", \
                  "0.04, 0.06, 0.12", \
                  "0.05, 0.09, 0.18");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.009, 0.009, 0.009", \
                  "0.010, 0.010, 0.010", \
                  "0.013, 0.013, 0.013");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.007, 0.007, 0.007", \
                  "0.008, 0.008, 0.008", \
                  "0.011, 0.011, 0.011");
        }
      }
    }
  }
  cell (detox_nand2_1) {
    area : 15.12;
    leakage_power () {
      value : 0.4;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.6;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.8;
      when : "A&!B";
    }
    leakage_power () {
      value : 1.0;
      when : "A&B";
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.11, 0.11, 0.11", "0.11, 0.11, 0.11", "0.11, 0.11, 0.11");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.12, 0.12, 0.12", "0.12, 0.12, 0.12", "0.12, 0.12, 0.12");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.15, 0.15, 0.15", "0.15, 0.15, 0.15", "0.15, 0.15, 0.15");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.08, 0.08, 0.08", "0.08, 0.08, 0.08", "0.08, 0.08, 0.08");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.9, 0.9, 0.9", "0.9, 0.9, 0.9", "0.9, 0.9, 0.9");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.9, 0.9, 0.9", "0.9, 0.9, 0.9", "0.9, 0.9, 0.9");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.02, 0.02, 0.02", "0.02, 0.02, 0.02", "0.02, 0.02, 0.02");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.03, 0.03, 0.03", "0.03, 0.03, 0.03", "0.03, 0.03, 0.03");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0069;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0067;
    }
  }
  cell (detox_nor2_1) {
    area : 15.12;
    cell_leakage_power : 0.5;
    pin (A) {
      direction : input;
      capacitance : 0.0071;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0070;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.2, 0.2, 0.2", "0.2, 0.2, 0.2", "0.2, 0.2, 0.2");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.25, 0.25, 0.25", "0.25, 0.25, 0.25", "0.25, 0.25, 0.25");
        }
      }
    }
  }
  cell (detox_tap) {
    area : nan;
    cell_leakage_power : 0;
  }
  cell (detox_tiehi) {
    area : 9.072;
    cell_leakage_power : -0.000009;
    pin (HI) {
      direction : output;
      function : "1";
    }
  }
}
