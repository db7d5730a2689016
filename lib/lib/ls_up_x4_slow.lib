/* ls_up_x4 at slow (mos_ss, VDD 1.08 V, VDDH 3 V, 125 C).
   Tables from ngspice on the extracted netlist; written by bslice from ls_up_x4_slow.char and ls_up_x4.recipe. */
library (ls_up_x4_slow) {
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
    cell_leakage_power : 1.0531;
    leakage_power () {
      when : "!A";
      value : 1.1828;
    }
    leakage_power () {
      when : "A";
      value : 0.92333;
    }
    pin (A) {
      direction : input;
      capacitance : 0.042548;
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
            "0.70005, 0.73013, 0.81872, 0.95618, 1.1431", \
            "0.71237, 0.74245, 0.83103, 0.9685, 1.1555", \
            "0.73272, 0.7628, 0.85139, 0.98885, 1.1758", \
            "0.81477, 0.84485, 0.93344, 1.0709, 1.2578", \
            "1.1036, 1.1337, 1.2223, 1.3597, 1.5465" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.26282, 0.2919, 0.39897, 0.59626, 0.91332", \
            "0.26284, 0.29194, 0.39899, 0.59628, 0.91334", \
            "0.26295, 0.29204, 0.3991, 0.59634, 0.91338", \
            "0.26294, 0.29206, 0.39909, 0.59638, 0.91341", \
            "0.26289, 0.29199, 0.39906, 0.59633, 0.91347" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.5138, 1.5358, 1.5978, 1.6882, 1.8072", \
            "1.5219, 1.5439, 1.6059, 1.6965, 1.8154", \
            "1.5363, 1.5583, 1.6203, 1.7108, 1.8299", \
            "1.5991, 1.621, 1.6829, 1.7734, 1.8925", \
            "1.8222, 1.844, 1.9059, 1.9964, 2.1155" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.1707, 0.1917, 0.2542, 0.3583, 0.5236", \
            "0.1709, 0.1919, 0.2544, 0.3584, 0.5237", \
            "0.1712, 0.1922, 0.2546, 0.3586, 0.5239", \
            "0.1717, 0.1926, 0.255, 0.3591, 0.5242", \
            "0.1723, 0.1932, 0.2557, 0.3596, 0.5246" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.92921, 0.88811, 0.79704, 0.73321, 0.69292", \
            "0.92907, 0.88795, 0.79687, 0.73304, 0.69274", \
            "0.9289, 0.88775, 0.79666, 0.73282, 0.6925", \
            "0.92875, 0.88754, 0.79637, 0.73249, 0.69208", \
            "0.92985, 0.88856, 0.79734, 0.73334, 0.69238" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.98396, 0.96386, 0.91829, 0.88376, 0.86755", \
            "0.98318, 0.96313, 0.91744, 0.88294, 0.86673", \
            "0.98218, 0.96211, 0.91644, 0.88185, 0.86561", \
            "0.97933, 0.95913, 0.91333, 0.87876, 0.86239", \
            "0.97419, 0.95393, 0.90817, 0.87379, 0.85754" \
          );
        }
      }
    }
  }
}
