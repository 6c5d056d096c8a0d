/* clock_energy.lib : a flip-flop's clock pin power and CLK to Q power, for scripts/clock_energy.py */
library (clock_energy_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  power_lut_template (energy_3) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.1, 0.2");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2");
    index_2 ("0.001, 0.008, 0.02");
  }
  cell (detox_dfrbp_1) {
    area : 93.744;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.005;
      internal_power () {
        rise_power (energy_3) {
          index_1 ("0.05, 0.1, 0.2");
          values ("0.15, 0.16, 0.18");
        }
        fall_power (energy_3) {
          index_1 ("0.05, 0.1, 0.2");
          values ("0.21, 0.22, 0.24");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.008, 0.02");
          values ("0.28, 0.29, 0.31", "0.29, 0.30, 0.32", "0.31, 0.32, 0.34");
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.001, 0.008, 0.02");
          values ("0.23, 0.24, 0.26", "0.24, 0.25, 0.27", "0.26, 0.27, 0.29");
        }
      }
    }
  }
}
