/* ls_up_x4 at fast (mos_ff, VDD 1.32 V, VDDH 3.6 V, -40 C).
   Tables from ngspice on the extracted netlist; written by bslice from ls_up_x4_fast.char and ls_up_x4.recipe. */
library (ls_up_x4_fast) {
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
    index_2 ("0.004, 0.02, 0.08, 0.2, 0.4");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.3, 1");
    index_2 ("0.004, 0.02, 0.08, 0.2, 0.4");
  }
  cell (ls_up_x4) {
    area : 177.81;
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
    cell_leakage_power : 0.091353;
    leakage_power () {
      when : "!A";
      value : 0.1347;
    }
    leakage_power () {
      when : "A";
      value : 0.048007;
    }
    pin (A) {
      direction : input;
      capacitance : 0.046435;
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
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.19814, 0.20842, 0.23853, 0.28699, 0.3607", \
            "0.20818, 0.21846, 0.24858, 0.29704, 0.37074", \
            "0.22492, 0.2352, 0.26533, 0.31382, 0.38751", \
            "0.29309, 0.30337, 0.33351, 0.38193, 0.45548", \
            "0.51734, 0.5287, 0.56105, 0.61073, 0.68254" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.07913, 0.08944, 0.12955, 0.20852, 0.35081", \
            "0.07925, 0.08954, 0.12962, 0.20858, 0.35086", \
            "0.07967, 0.09002, 0.12993, 0.20882, 0.351", \
            "0.07958, 0.08979, 0.13002, 0.20884, 0.35108", \
            "0.10363, 0.11341, 0.15212, 0.22729, 0.36384" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.4993, 0.5088, 0.5366, 0.5792, 0.6379", \
            "0.5061, 0.5156, 0.5434, 0.586, 0.6447", \
            "0.5192, 0.5287, 0.5564, 0.599, 0.6577", \
            "0.5748, 0.5843, 0.612, 0.6545, 0.7133", \
            "0.7065, 0.716, 0.7437, 0.7862, 0.845" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0745, 0.0841, 0.1136, 0.1652, 0.2497", \
            "0.0748, 0.0845, 0.1138, 0.1654, 0.2497", \
            "0.0756, 0.085, 0.1144, 0.1657, 0.2501", \
            "0.0758, 0.0852, 0.1146, 0.1659, 0.2502", \
            "0.0762, 0.0857, 0.1151, 0.1664, 0.2505" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "1.2152, 1.1673, 1.0816, 1.0243, 0.99429", \
            "1.2148, 1.167, 1.0813, 1.0239, 0.9938", \
            "1.2146, 1.1668, 1.0813, 1.0238, 0.99352", \
            "1.2189, 1.1713, 1.0859, 1.0277, 0.99495", \
            "1.5217, 1.4649, 1.344, 1.2459, 1.1671" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "1.5545, 1.5207, 1.4417, 1.3806, 1.3488", \
            "1.5504, 1.5167, 1.4373, 1.3759, 1.3438", \
            "1.5467, 1.5128, 1.4335, 1.3716, 1.3389", \
            "1.54, 1.5063, 1.427, 1.3648, 1.3314", \
            "1.5417, 1.508, 1.429, 1.3661, 1.3316" \
          );
        }
      }
    }
  }
}
