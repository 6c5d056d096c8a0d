/* dfrbp_1_setup.lib : a flip-flop's setup_rising tables, for scripts/dfrbp_1_setup.py */
library (dfrbp_1_setup_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.5, 2");
    index_2 ("0.05, 0.5, 2");
  }
  cell (detox_dfrbp_1) {
    area : 93.744;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.005;
    }
    pin (D) {
      direction : input;
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.5, 2");
          index_2 ("0.05, 0.5, 2");
          values ("-0.033203, -0.134766, -0.251954", \
                  "0.085937, -0.000001, -0.103126", \
                  "0.266405, 0.16328, 0.085155");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.5, 2");
          index_2 ("0.05, 0.5, 2");
          values ("0.015625, -0.05, -0.098437", \
                  "0.155078, 0.089453, 0.078516", \
                  "0.3, 0.2, 0.1");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.5, 2");
          index_2 ("0.05, 0.5, 2");
          values ("0.1, 0.2, 0.3", "0.1, 0.2, 0.3", "0.1, 0.2, 0.777");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
