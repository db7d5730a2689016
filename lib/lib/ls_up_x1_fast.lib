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
      value : 0.052436;
    }
    leakage_power () {
      when : "A";
      value : 0.027069;
    }
    pin (A) {
      direction : input;
      capacitance : 0.013407;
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
            "0.25842, 0.26691, 0.2948, 0.34283, 0.41637", \
            "0.26845, 0.27695, 0.30484, 0.35287, 0.42642", \
            "0.28521, 0.2937, 0.3216, 0.36965, 0.4432", \
            "0.35374, 0.36224, 0.39013, 0.43813, 0.51161", \
            "0.5958, 0.6045, 0.63261, 0.68003, 0.75176" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.11331, 0.12362, 0.16287, 0.24103, 0.38165", \
            "0.11339, 0.1237, 0.16294, 0.24108, 0.38168", \
            "0.11367, 0.1239, 0.16313, 0.24124, 0.38178", \
            "0.11344, 0.1238, 0.16297, 0.24108, 0.38175", \
            "0.12795, 0.13774, 0.17562, 0.25155, 0.38906" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.4836, 0.4917, 0.5179, 0.5609, 0.622", \
            "0.4907, 0.4988, 0.5249, 0.568, 0.6292", \
            "0.5042, 0.5123, 0.5385, 0.5815, 0.6426", \
            "0.558, 0.5661, 0.5922, 0.6352, 0.6963", \
            "0.6807, 0.6888, 0.7149, 0.7579, 0.8189" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.1075, 0.1158, 0.1439, 0.1964, 0.2819", \
            "0.1077, 0.116, 0.144, 0.1965, 0.282", \
            "0.1081, 0.1164, 0.1443, 0.1967, 0.2821", \
            "0.108, 0.1163, 0.1444, 0.1967, 0.2821", \
            "0.1083, 0.1167, 0.1447, 0.197, 0.2824" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.41304, 0.40434, 0.38664, 0.37264, 0.36506", \
            "0.41271, 0.40402, 0.38634, 0.37233, 0.36474", \
            "0.4125, 0.40384, 0.3862, 0.3722, 0.36457", \
            "0.41362, 0.40488, 0.38726, 0.37317, 0.36515", \
            "0.47694, 0.46688, 0.44485, 0.42414, 0.40715" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.591, 0.5842, 0.56646, 0.55097, 0.54391", \
            "0.58926, 0.58242, 0.56471, 0.54918, 0.54208", \
            "0.58749, 0.58066, 0.56289, 0.54732, 0.54017", \
            "0.58507, 0.57825, 0.56045, 0.54486, 0.53761", \
            "0.58983, 0.58297, 0.56506, 0.54931, 0.54185" \
          );
        }
      }
    }
  }
}
