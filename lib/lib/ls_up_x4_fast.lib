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
    cell_leakage_power : 0.091348;
    leakage_power () {
      when : "!A";
      value : 0.13469;
    }
    leakage_power () {
      when : "A";
      value : 0.048007;
    }
    pin (A) {
      direction : input;
      capacitance : 0.046114;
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
            "0.19807, 0.20832, 0.23836, 0.28673, 0.36041", \
            "0.20811, 0.21836, 0.24841, 0.29678, 0.37046", \
            "0.22485, 0.2351, 0.26516, 0.31356, 0.38722", \
            "0.29303, 0.30327, 0.33334, 0.38168, 0.45519", \
            "0.51734, 0.52866, 0.56092, 0.61052, 0.68228" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0787, 0.08904, 0.12917, 0.20822, 0.35061", \
            "0.0788, 0.08914, 0.12925, 0.20828, 0.35065", \
            "0.07925, 0.0896, 0.12956, 0.2085, 0.35079", \
            "0.0791, 0.08941, 0.12962, 0.20853, 0.35086", \
            "0.10298, 0.11287, 0.15156, 0.22683, 0.36349" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.4782, 0.4877, 0.5155, 0.558, 0.6168", \
            "0.485, 0.4945, 0.5223, 0.5649, 0.6236", \
            "0.4982, 0.5077, 0.5354, 0.578, 0.6367", \
            "0.5532, 0.5627, 0.5904, 0.6329, 0.6916", \
            "0.6766, 0.6861, 0.7138, 0.7563, 0.815" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.074, 0.0837, 0.1131, 0.1648, 0.2493", \
            "0.0743, 0.0839, 0.1133, 0.1649, 0.2495", \
            "0.0747, 0.0843, 0.1138, 0.1653, 0.2496", \
            "0.0749, 0.0845, 0.114, 0.1655, 0.2498", \
            "0.0756, 0.0851, 0.1145, 0.1659, 0.2502" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "1.2215, 1.1732, 1.0866, 1.0277, 0.99667", \
            "1.221, 1.1727, 1.0862, 1.0273, 0.99613", \
            "1.2207, 1.1725, 1.0861, 1.0271, 0.99581", \
            "1.2243, 1.1764, 1.0903, 1.0307, 0.9971", \
            "1.523, 1.466, 1.3452, 1.2469, 1.1681" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "1.5359, 1.5022, 1.4241, 1.365, 1.3356", \
            "1.5317, 1.498, 1.4196, 1.3603, 1.3305", \
            "1.5277, 1.4941, 1.4156, 1.3558, 1.3256", \
            "1.5211, 1.4874, 1.409, 1.349, 1.318", \
            "1.5225, 1.489, 1.411, 1.3503, 1.3182" \
          );
        }
      }
    }
  }
}
