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
            "0.25507, 0.26348, 0.29118, 0.33898, 0.4125", \
            "0.26511, 0.27352, 0.30123, 0.34903, 0.42254", \
            "0.28187, 0.29029, 0.318, 0.36582, 0.43934", \
            "0.35049, 0.3589, 0.3866, 0.43437, 0.50781", \
            "0.59233, 0.60095, 0.6289, 0.67611, 0.74773" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.11291, 0.12323, 0.16237, 0.24063, 0.3815", \
            "0.11297, 0.1233, 0.1624, 0.24067, 0.38153", \
            "0.11328, 0.12362, 0.16263, 0.24083, 0.38163", \
            "0.11309, 0.12333, 0.16243, 0.24072, 0.38161", \
            "0.12811, 0.13797, 0.17571, 0.25152, 0.38916" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.4946, 0.5027, 0.5287, 0.5715, 0.6323", \
            "0.5018, 0.5098, 0.5358, 0.5786, 0.6395", \
            "0.5154, 0.5234, 0.5494, 0.5922, 0.653", \
            "0.5694, 0.5774, 0.6033, 0.6461, 0.7069", \
            "0.6948, 0.7028, 0.7287, 0.7715, 0.8322" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.1072, 0.1155, 0.1435, 0.1958, 0.2813", \
            "0.1074, 0.1155, 0.1436, 0.1959, 0.2813", \
            "0.1078, 0.1159, 0.1438, 0.1961, 0.2815", \
            "0.1078, 0.116, 0.1439, 0.1961, 0.2815", \
            "0.108, 0.1162, 0.1442, 0.1964, 0.2817" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.40743, 0.39888, 0.38161, 0.368, 0.36079", \
            "0.40714, 0.39861, 0.38133, 0.36773, 0.36051", \
            "0.40699, 0.39852, 0.38125, 0.36761, 0.36036", \
            "0.40807, 0.39958, 0.38238, 0.36865, 0.36097", \
            "0.47267, 0.46272, 0.44088, 0.42031, 0.40347" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.59722, 0.59058, 0.57332, 0.55846, 0.55188", \
            "0.59548, 0.58882, 0.57158, 0.55668, 0.55006", \
            "0.59371, 0.58703, 0.56977, 0.55483, 0.54815", \
            "0.59129, 0.58458, 0.56729, 0.55234, 0.54556", \
            "0.59605, 0.58936, 0.57197, 0.55684, 0.54987" \
          );
        }
      }
    }
  }
}
