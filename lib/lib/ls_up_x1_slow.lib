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
      capacitance : 0.012445;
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
      max_capacitance : 0.0978;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.93181, 0.95712, 1.0395, 1.1765, 1.3687", \
            "0.94408, 0.96939, 1.0518, 1.1888, 1.3809", \
            "0.96436, 0.98967, 1.0721, 1.2091, 1.4012", \
            "1.0463, 1.0716, 1.154, 1.291, 1.4831", \
            "1.3358, 1.3611, 1.4435, 1.5804, 1.7725" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.37573, 0.40338, 0.50564, 0.70112, 1.0137", \
            "0.37574, 0.4034, 0.50566, 0.70113, 1.0137", \
            "0.37578, 0.40347, 0.50572, 0.70116, 1.0137", \
            "0.37575, 0.40336, 0.50563, 0.7011, 1.0137", \
            "0.37527, 0.40293, 0.50519, 0.70065, 1.0134" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.521, 1.5391, 1.5962, 1.6867, 1.8099", \
            "1.5291, 1.5472, 1.6043, 1.6948, 1.818", \
            "1.5436, 1.5617, 1.6188, 1.7093, 1.8326", \
            "1.6066, 1.6247, 1.6817, 1.7723, 1.8955", \
            "1.8197, 1.8378, 1.8948, 1.9852, 2.1084" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.2307, 0.2485, 0.3083, 0.4154, 0.5852", \
            "0.2308, 0.2486, 0.3083, 0.4155, 0.5853", \
            "0.2309, 0.2488, 0.3086, 0.4156, 0.5854", \
            "0.2311, 0.2489, 0.3086, 0.4157, 0.5854", \
            "0.2313, 0.2491, 0.3087, 0.4158, 0.5856" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.31881, 0.31026, 0.2891, 0.27131, 0.25955", \
            "0.31867, 0.31012, 0.28896, 0.27117, 0.25941", \
            "0.3185, 0.30995, 0.28879, 0.27101, 0.25925", \
            "0.31821, 0.30966, 0.28851, 0.27073, 0.25897", \
            "0.31829, 0.30974, 0.28862, 0.27088, 0.2591" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.38447, 0.38089, 0.3715, 0.36302, 0.35868", \
            "0.38409, 0.38049, 0.37113, 0.36264, 0.35832", \
            "0.38356, 0.37998, 0.37059, 0.36212, 0.35783", \
            "0.38204, 0.37839, 0.36897, 0.36058, 0.35639", \
            "0.37946, 0.37574, 0.36624, 0.35803, 0.35413" \
          );
        }
      }
    }
  }
}
