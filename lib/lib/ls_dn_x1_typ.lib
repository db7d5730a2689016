/* ls_dn_x1 at typ (mos_tt, VDD 1.2 V, VDDH 3.3 V, 25 C).
   Tables from ngspice on the extracted netlist; written by bslice from ls_dn_x1_typ.char and ls_dn_x1.recipe. */
library (ls_dn_x1_typ) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (typ) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : typ;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_max_transition : 1;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.3, 1");
    index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.3, 1");
    index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
  }
  cell (ls_dn_x1) {
    area : 72.576;
    dont_touch : true;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3, 3.6);
    output_voltage_range (1.08, 1.32);
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
      std_cell_main_rail : true;
    }
    pg_pin (VDDH) {
      voltage_name : VDDH;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 0.32732;
    leakage_power () {
      when : "!A";
      value : 0.44469;
    }
    leakage_power () {
      when : "A";
      value : 0.20996;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0051971;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      input_signal_level : VDDH;
      input_voltage_range (3, 3.6);
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDH + VSS";
      output_voltage_range (1.08, 1.32);
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.19846, 0.20542, 0.22742, 0.26094, 0.30406", \
            "0.20375, 0.21071, 0.23272, 0.26624, 0.30935", \
            "0.21241, 0.21937, 0.24137, 0.27488, 0.31797", \
            "0.24533, 0.25226, 0.27413, 0.30749, 0.35045", \
            "0.26878, 0.276, 0.30004, 0.3378, 0.38585" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.10118, 0.10715, 0.12919, 0.16847, 0.22653", \
            "0.10125, 0.10718, 0.12924, 0.16852, 0.22657", \
            "0.10149, 0.10744, 0.12948, 0.16868, 0.2267", \
            "0.10209, 0.10815, 0.13022, 0.16952, 0.22751", \
            "0.15154, 0.15653, 0.17635, 0.21408, 0.26987" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.6748, 0.6816, 0.7053, 0.7451, 0.7964", \
            "0.6862, 0.693, 0.7167, 0.7564, 0.8078", \
            "0.7062, 0.7129, 0.7365, 0.7762, 0.8276", \
            "0.7969, 0.8035, 0.8271, 0.8668, 0.9182", \
            "1.157, 1.1637, 1.1873, 1.227, 1.2783" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.28, 0.2826, 0.2941, 0.3197, 0.3592", \
            "0.28, 0.2826, 0.2942, 0.3197, 0.3592", \
            "0.2801, 0.2827, 0.2943, 0.3198, 0.3593", \
            "0.28, 0.2826, 0.2943, 0.3198, 0.3593", \
            "0.2801, 0.2827, 0.2943, 0.3198, 0.3593" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.023574, 0.022786, 0.021489, 0.02128, 0.021804", \
            "0.023591, 0.022803, 0.021506, 0.021295, 0.021814", \
            "0.023584, 0.022798, 0.021505, 0.02129, 0.02178", \
            "0.023763, 0.022948, 0.021537, 0.021114, 0.021361", \
            "0.02866, 0.027305, 0.024223, 0.022237, 0.021591" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.070593, 0.068664, 0.062786, 0.055966, 0.05165", \
            "0.070417, 0.068466, 0.062624, 0.055783, 0.051469", \
            "0.07014, 0.06821, 0.062344, 0.055499, 0.051185", \
            "0.069347, 0.067397, 0.06154, 0.054716, 0.050379", \
            "0.068461, 0.06651, 0.060647, 0.053823, 0.049486" \
          );
        }
      }
    }
  }
}
