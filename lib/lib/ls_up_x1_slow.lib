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
  default_max_transition : 0.6;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.3, 0.6");
    index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.3, 0.6");
    index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
  }
  cell (ls_up_x1) {
    area : 90.72;
    dont_touch : true;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.972, 1.188);
    output_voltage_range (2.7, 3.3);
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VDDH) {
      voltage_name : VDDH;
      pg_type : primary_power;
      std_cell_main_rail : true;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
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
      capacitance : 0.011911;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      input_signal_level : VDD;
      input_voltage_range (0.972, 1.188);
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      power_down_function : "!VDDH + !VDD + VSS";
      output_voltage_range (2.7, 3.3);
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "1.0115, 1.0351, 1.1141, 1.2484, 1.4397", \
            "1.0237, 1.0473, 1.1263, 1.2606, 1.4519", \
            "1.0438, 1.0675, 1.1465, 1.2808, 1.4721", \
            "1.1253, 1.149, 1.2279, 1.3622, 1.5536", \
            "1.2481, 1.2717, 1.3507, 1.485, 1.6764" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.43671, 0.46077, 0.55468, 0.74535, 1.0511", \
            "0.43672, 0.46079, 0.5547, 0.74536, 1.0511", \
            "0.43679, 0.46086, 0.55473, 0.7454, 1.0511", \
            "0.43672, 0.4608, 0.55471, 0.74537, 1.0511", \
            "0.43663, 0.46071, 0.55462, 0.74528, 1.051" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.5166, 1.5336, 1.5885, 1.6774, 1.8001", \
            "1.5246, 1.5416, 1.5966, 1.6855, 1.8082", \
            "1.5389, 1.5559, 1.6109, 1.6998, 1.8225", \
            "1.601, 1.618, 1.6729, 1.7618, 1.8845", \
            "1.6965, 1.7135, 1.7683, 1.8571, 1.9797" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.2514, 0.2681, 0.326, 0.4329, 0.6041", \
            "0.2515, 0.2682, 0.3261, 0.433, 0.6041", \
            "0.2517, 0.2683, 0.3263, 0.433, 0.6042", \
            "0.2518, 0.2686, 0.3264, 0.4332, 0.6044", \
            "0.252, 0.2687, 0.3265, 0.4333, 0.6044" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.33664, 0.32669, 0.30081, 0.27911, 0.26623", \
            "0.3365, 0.32656, 0.30068, 0.27898, 0.26611", \
            "0.33634, 0.3264, 0.30052, 0.27883, 0.26595", \
            "0.33606, 0.32612, 0.30024, 0.27854, 0.26567", \
            "0.33596, 0.32602, 0.30015, 0.27846, 0.26558" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.41916, 0.41487, 0.40353, 0.393, 0.38747", \
            "0.41877, 0.41446, 0.40316, 0.39261, 0.38709", \
            "0.41825, 0.41396, 0.40262, 0.39206, 0.38655", \
            "0.41673, 0.41238, 0.40098, 0.39044, 0.38492", \
            "0.41523, 0.41084, 0.39937, 0.38881, 0.38333" \
          );
        }
      }
    }
  }
}
