/* ls_up_x1 at slow (mos_ss, VDD 1.08 V, VDDH 3 V, 125 C).
   Tables from ngspice on the extracted netlist; written by bslice from ls_up_x1_slow.char and ls_up_x1.recipe. */
library (ls_up_x1_slow) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (slow) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : slow;
  voltage_map (VDD, 1.08);
  voltage_map (VDDH, 3);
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
  cell (ls_up_x1) {
    area : 79.834;
    dont_touch : true;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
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
    cell_leakage_power : 0.37049;
    leakage_power () {
      when : "!A";
      value : 0.33713;
    }
    leakage_power () {
      when : "A";
      value : 0.40385;
    }
    pin (A) {
      direction : input;
      capacitance : 0.011745;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      input_signal_level : VDD;
      input_voltage_range (1.08, 1.32);
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      power_down_function : "!VDDH + !VDD + VSS";
      output_voltage_range (3, 3.6);
      max_capacitance : 0.09828;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.91871, 0.94375, 1.0255, 1.1616, 1.3527", \
            "0.93098, 0.95603, 1.0377, 1.1738, 1.3649", \
            "0.95127, 0.97632, 1.058, 1.1941, 1.3852", \
            "1.0332, 1.0583, 1.14, 1.2761, 1.4672", \
            "1.3229, 1.3479, 1.4296, 1.5657, 1.7567" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.37381, 0.4013, 0.50323, 0.69792, 1.0107", \
            "0.37383, 0.40132, 0.50325, 0.69792, 1.0107", \
            "0.37391, 0.4014, 0.50329, 0.69796, 1.0107", \
            "0.37379, 0.40128, 0.50321, 0.69787, 1.0106", \
            "0.37324, 0.40075, 0.50265, 0.69734, 1.0102" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.5675, 1.5855, 1.6423, 1.7324, 1.8552", \
            "1.5757, 1.5937, 1.6505, 1.7407, 1.8635", \
            "1.5903, 1.6083, 1.6651, 1.7553, 1.8781", \
            "1.6534, 1.6713, 1.7281, 1.8182, 1.941", \
            "1.867, 1.885, 1.9417, 2.0318, 2.1545" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.2334, 0.251, 0.3102, 0.4165, 0.5854", \
            "0.2334, 0.251, 0.3102, 0.4165, 0.5855", \
            "0.2337, 0.2513, 0.3104, 0.4167, 0.5856", \
            "0.2337, 0.2515, 0.3105, 0.4168, 0.5857", \
            "0.2339, 0.2516, 0.3108, 0.4169, 0.5858" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.31429, 0.30584, 0.28504, 0.26765, 0.2562", \
            "0.31417, 0.30571, 0.28492, 0.26752, 0.25608", \
            "0.31401, 0.30556, 0.28477, 0.26738, 0.25593", \
            "0.31375, 0.3053, 0.28451, 0.26712, 0.25568", \
            "0.31382, 0.30537, 0.28461, 0.26727, 0.25582" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.39089, 0.38736, 0.37806, 0.36968, 0.36539", \
            "0.3905, 0.38695, 0.37769, 0.36931, 0.36505", \
            "0.38997, 0.38643, 0.37715, 0.36878, 0.36456", \
            "0.38838, 0.38479, 0.37549, 0.36722, 0.36311", \
            "0.38561, 0.38196, 0.37264, 0.36459, 0.36081" \
          );
        }
      }
    }
  }
}
