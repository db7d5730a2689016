/* ls_up_x1 at fast (mos_ff, VDD 1.32 V, VDDH 3.6 V, -40 C).
   Tables from ngspice on the extracted netlist; written by bslice from ls_up_x1_fast.char and ls_up_x1.recipe. */
library (ls_up_x1_fast) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.32;
  nom_temperature : -40;
  operating_conditions (fast) {
    process : 1;
    voltage : 1.32;
    temperature : -40;
  }
  default_operating_conditions : fast;
  voltage_map (VDD, 1.32);
  voltage_map (VDDH, 3.6);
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
    cell_leakage_power : 0.039753;
    leakage_power () {
      when : "!A";
      value : 0.052437;
    }
    leakage_power () {
      when : "A";
      value : 0.027069;
    }
    pin (A) {
      direction : input;
      capacitance : 0.012637;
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
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.25506, 0.26348, 0.2912, 0.33902, 0.41255", \
            "0.26514, 0.27356, 0.30128, 0.34909, 0.42262", \
            "0.28197, 0.29038, 0.3181, 0.36592, 0.43944", \
            "0.35049, 0.3589, 0.3866, 0.43437, 0.50781", \
            "0.59232, 0.60095, 0.6289, 0.67611, 0.74773" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.11327, 0.12363, 0.16267, 0.2408, 0.38164", \
            "0.11327, 0.12364, 0.16266, 0.2408, 0.38163", \
            "0.1133, 0.12353, 0.16264, 0.24084, 0.38165", \
            "0.1131, 0.12333, 0.16244, 0.24072, 0.38162", \
            "0.1281, 0.13796, 0.17569, 0.25151, 0.38914" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.4946, 0.5026, 0.5287, 0.5715, 0.6323", \
            "0.5019, 0.5098, 0.5358, 0.5786, 0.6396", \
            "0.5154, 0.5234, 0.5494, 0.5922, 0.653", \
            "0.5693, 0.5773, 0.6033, 0.646, 0.7068", \
            "0.6947, 0.7028, 0.7287, 0.7715, 0.8322" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.1077, 0.1159, 0.1438, 0.196, 0.2814", \
            "0.1078, 0.1159, 0.1438, 0.1961, 0.2814", \
            "0.1078, 0.116, 0.1438, 0.196, 0.2814", \
            "0.1078, 0.1161, 0.1439, 0.1961, 0.2815", \
            "0.108, 0.1162, 0.1443, 0.1964, 0.2817" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.4074, 0.39885, 0.38168, 0.36813, 0.36093", \
            "0.40714, 0.39867, 0.38144, 0.36783, 0.36063", \
            "0.40706, 0.39857, 0.3813, 0.36767, 0.36042", \
            "0.40808, 0.39958, 0.38238, 0.36866, 0.36098", \
            "0.47266, 0.46271, 0.44089, 0.42031, 0.40347" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.59733, 0.59067, 0.57343, 0.5586, 0.55198", \
            "0.59561, 0.58892, 0.57167, 0.55677, 0.55014", \
            "0.59373, 0.58704, 0.56978, 0.55487, 0.54815", \
            "0.59128, 0.58457, 0.56728, 0.55233, 0.54555", \
            "0.59603, 0.58935, 0.57196, 0.55683, 0.54985" \
          );
        }
      }
    }
  }
}
