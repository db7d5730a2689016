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
            "0.91873, 0.94378, 1.0255, 1.1616, 1.3527", \
            "0.93106, 0.95611, 1.0378, 1.1739, 1.365", \
            "0.95146, 0.9765, 1.0582, 1.1943, 1.3854", \
            "1.0332, 1.0583, 1.14, 1.2761, 1.4672", \
            "1.3229, 1.3479, 1.4296, 1.5657, 1.7567" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.37395, 0.40139, 0.50332, 0.69799, 1.0107", \
            "0.37389, 0.40141, 0.50332, 0.69797, 1.0107", \
            "0.37388, 0.4014, 0.50329, 0.69796, 1.0107", \
            "0.3738, 0.40128, 0.50322, 0.69787, 1.0106", \
            "0.37323, 0.40075, 0.50265, 0.69734, 1.0102" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.5675, 1.5854, 1.6423, 1.7324, 1.8552", \
            "1.5758, 1.5938, 1.6506, 1.7408, 1.8636", \
            "1.5904, 1.6084, 1.6652, 1.7554, 1.8782", \
            "1.6534, 1.6713, 1.7281, 1.8182, 1.941", \
            "1.867, 1.8849, 1.9417, 2.0318, 2.1545" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.2336, 0.2512, 0.3103, 0.4166, 0.5855", \
            "0.2337, 0.2513, 0.3104, 0.4167, 0.5855", \
            "0.2337, 0.2513, 0.3104, 0.4167, 0.5855", \
            "0.2337, 0.2515, 0.3105, 0.4168, 0.5857", \
            "0.2339, 0.2516, 0.3107, 0.4169, 0.5858" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.31428, 0.30585, 0.28507, 0.26768, 0.25624", \
            "0.31417, 0.30572, 0.28494, 0.26755, 0.2561", \
            "0.31403, 0.30558, 0.28479, 0.2674, 0.25595", \
            "0.31375, 0.3053, 0.28451, 0.26712, 0.25568", \
            "0.31381, 0.30537, 0.28461, 0.26727, 0.25582" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.39092, 0.38738, 0.37808, 0.36971, 0.36541", \
            "0.39052, 0.38696, 0.37771, 0.36932, 0.36506", \
            "0.38998, 0.38643, 0.37716, 0.3688, 0.36456", \
            "0.38838, 0.38479, 0.37549, 0.36722, 0.36311", \
            "0.38561, 0.38195, 0.37264, 0.36459, 0.36081" \
          );
        }
      }
    }
  }
}
