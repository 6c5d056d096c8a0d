/* A kit flip-flop with clock power for each state and a default, in the layout of the kit's Liberty.
   Units ns, pF, pW; the table point is an input slew of 0.1 ns and a load of 0.01 pF. */
library (kit_clock_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (energy_2) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.15");
  }
  cell (sg13g2_dfrbp_1) {
    area : 50;
    cell_leakage_power : 4.0;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.005;
      internal_power () {
        when : "(D * RESET_B * Q * !Q_N)";
        rise_power (energy_2) {
          values ("0.010, 0.012");
        }
        fall_power (energy_2) {
          values ("0.020, 0.022");
        }
      }
      internal_power () {
        when : "(D * RESET_B * !Q * Q_N)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (energy_2) {
          values ("0.030, 0.032");
        }
      }
      internal_power () {
        when : "(!D * RESET_B * !Q * Q_N)";
        rise_power (energy_2) {
          values ("0.008, 0.010");
        }
        fall_power (energy_2) {
          values ("0.010, 0.012");
        }
      }
      internal_power () {
        rise_power (energy_2) {
          values ("0.5, 0.5");
        }
        fall_power (energy_2) {
          values ("0.5, 0.5");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ("0.40, 0.44", "0.42, 0.46");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ("0.10, 0.14", "0.12, 0.16");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ("0.30, 0.32", "0.32, 0.34");
        }
        fall_power (energy_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ("0.20, 0.22", "0.22, 0.24");
        }
      }
    }
  }
}
