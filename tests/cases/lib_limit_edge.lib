/* A made-up buffer whose rise transition reaches exactly default_max_transition (1.0 ns) at
   its max_capacitance (0.1 pF): 0.6 ns at 0.02 pF to 1.5 ns at 0.2 pF is 1.0 ns at 0.1 pF.
   test_40 checks it passes, and fails with max_capacitance 0.101. */
library (tst_buf_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_temperature : 25;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  default_max_transition : 1.0;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1.0");
    index_2 ("0.02, 0.2");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1.0");
    index_2 ("0.02, 0.2");
  }
  cell (tst_buf) {
    area : 5;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
      std_cell_main_rail : true;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 1.5;
    leakage_power () {
      when : "!A";
      value : 1;
    }
    leakage_power () {
      when : "A";
      value : 2;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.1, 0.5", "0.2, 0.6");
        }
        rise_transition (delay_template) {
          values ("0.6, 1.5", "0.6, 1.5");
        }
        cell_fall (delay_template) {
          values ("0.1, 0.4", "0.2, 0.5");
        }
        fall_transition (delay_template) {
          values ("0.3, 0.8", "0.3, 0.8");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ("0.01, 0.01", "0.01, 0.01");
        }
        fall_power (energy_template) {
          values ("0.01, 0.01", "0.01, 0.01");
        }
      }
    }
  }
}
