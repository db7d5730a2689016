/* ls_dlat_x1 at typ (mos_tt, VDD 1.2 V, VDDH 3.3 V, 25 C).
   Tables from ngspice on the extracted netlist; written by bslice from ls_dlat_x1_typ.char and ls_dlat_x1.recipe. */
library (ls_dlat_x1_typ) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (typ) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : typ;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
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
    index_1 ("0.05, 0.1, 0.2, 0.5, 1");
    index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2, 0.5, 1");
    index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
  }
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.2, 1");
    index_2 ("0.05, 0.2, 1");
  }
  lu_table_template (mpw_template) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.05, 0.2, 1");
  }
  cell (ls_dlat_x1) {
    area : 130.64;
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
    cell_leakage_power : 0.027126;
    leakage_power () {
      when : "!D&!CLK&!Q";
      value : 0.021178;
    }
    leakage_power () {
      when : "!D&!CLK&Q";
      value : 0.020129;
    }
    leakage_power () {
      when : "!D&CLK&!Q";
      value : 0.0213;
    }
    leakage_power () {
      when : "D&!CLK&!Q";
      value : 0.034532;
    }
    leakage_power () {
      when : "D&!CLK&Q";
      value : 0.033039;
    }
    leakage_power () {
      when : "D&CLK&Q";
      value : 0.032579;
    }
    pin (D) {
      direction : input;
      capacitance : 0.013888;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      input_signal_level : VDD;
      input_voltage_range (1.08, 1.32);
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
            "0.41406, 0.38281, 0.17188", \
            "0.47656, 0.44531, 0.22656", \
            "0.78906, 0.75781, 0.54688" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "1.125, 1.1016, 0.96094", \
            "1.1719, 1.1484, 1.0078", \
            "1.3594, 1.3359, 1.1953" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "-0.32031, -0.28906, -0.070312", \
            "-0.375, -0.34375, -0.13281", \
            "-0.69531, -0.66406, -0.44531" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "-0.99219, -0.96875, -0.83594", \
            "-1.0312, -1.0156, -0.88281", \
            "-1.2266, -1.2031, -1.0703" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0034604;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_template) {
          values ( \
            "0.42188, 0.4375, 0.51562" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      power_down_function : "!VDDH + !VDD + VSS";
      output_voltage_range (3, 3.6);
      max_capacitance : 0.1;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.90403, 0.92323, 0.97781, 1.0644, 1.1903", \
            "0.92319, 0.94239, 0.99697, 1.0836, 1.2095", \
            "0.96173, 0.98092, 1.0355, 1.1221, 1.248", \
            "1.079, 1.0982, 1.1528, 1.2394, 1.3653", \
            "1.2785, 1.2977, 1.3523, 1.4389, 1.5648" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.12426, 0.14447, 0.21601, 0.35229, 0.5715", \
            "0.12425, 0.14447, 0.21601, 0.35229, 0.57149", \
            "0.12439, 0.14443, 0.21594, 0.3523, 0.57149", \
            "0.12438, 0.14444, 0.21594, 0.3523, 0.57149", \
            "0.12434, 0.14438, 0.21601, 0.35229, 0.57148" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.2962, 1.3156, 1.3701, 1.4502, 1.5551", \
            "1.3098, 1.3292, 1.3837, 1.4638, 1.5686", \
            "1.3398, 1.3592, 1.4138, 1.4938, 1.5987", \
            "1.4241, 1.4436, 1.4981, 1.5781, 1.683", \
            "1.5297, 1.5492, 1.6037, 1.6837, 1.7886" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.1493, 0.1694, 0.2265, 0.3145, 0.4399", \
            "0.1493, 0.1693, 0.2265, 0.3145, 0.4399", \
            "0.1493, 0.1694, 0.2265, 0.3145, 0.4399", \
            "0.1493, 0.1693, 0.2264, 0.3145, 0.4399", \
            "0.1493, 0.1694, 0.2264, 0.3145, 0.4399" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "0.75125, 0.77045, 0.82504, 0.91164, 1.0375", \
            "0.76007, 0.77926, 0.83384, 0.92045, 1.0463", \
            "0.77856, 0.79776, 0.85234, 0.93894, 1.0648", \
            "0.83224, 0.85144, 0.90603, 0.99263, 1.1185", \
            "0.88738, 0.90658, 0.96116, 1.0478, 1.1736" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.12437, 0.14461, 0.21615, 0.35242, 0.57167", \
            "0.12454, 0.14449, 0.21614, 0.35243, 0.57166", \
            "0.12448, 0.14452, 0.21617, 0.35245, 0.57166", \
            "0.12438, 0.14461, 0.21616, 0.35244, 0.57167", \
            "0.12457, 0.14454, 0.21615, 0.35247, 0.57169" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.5557, 0.5752, 0.6299, 0.71, 0.8152", \
            "0.5645, 0.584, 0.6387, 0.7189, 0.8241", \
            "0.5831, 0.6026, 0.6573, 0.7375, 0.8426", \
            "0.6344, 0.6539, 0.7086, 0.7888, 0.8939", \
            "0.6883, 0.7078, 0.7624, 0.8425, 0.9476" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.1475, 0.1677, 0.2249, 0.3138, 0.4402", \
            "0.1475, 0.1676, 0.225, 0.3138, 0.4401", \
            "0.1475, 0.1677, 0.225, 0.3138, 0.4401", \
            "0.1474, 0.1675, 0.2248, 0.3137, 0.4401", \
            "0.1481, 0.1684, 0.2257, 0.3146, 0.4407" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
            "0.67805, 0.66753, 0.6449, 0.62842, 0.61745", \
            "0.67783, 0.6673, 0.64467, 0.62819, 0.61722", \
            "0.67769, 0.66716, 0.64452, 0.62804, 0.61706", \
            "0.67837, 0.66784, 0.64519, 0.6287, 0.61771", \
            "0.68326, 0.67273, 0.65007, 0.63357, 0.62257" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.84829, 0.83918, 0.81538, 0.78916, 0.7695", \
            "0.84697, 0.8379, 0.81411, 0.78796, 0.76828", \
            "0.84534, 0.83627, 0.81256, 0.78646, 0.76684", \
            "0.84349, 0.83447, 0.81089, 0.78497, 0.7654", \
            "0.84375, 0.83477, 0.8113, 0.78549, 0.76596" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          values ( \
            "0.4763, 0.46577, 0.44309, 0.42653, 0.41538", \
            "0.47612, 0.46558, 0.4429, 0.42634, 0.41518", \
            "0.47632, 0.46578, 0.4431, 0.42653, 0.41538", \
            "0.48041, 0.46987, 0.44718, 0.4306, 0.41944", \
            "0.49176, 0.48121, 0.45851, 0.44191, 0.43072" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.49729, 0.48826, 0.46476, 0.43913, 0.4195", \
            "0.497, 0.48798, 0.4645, 0.43881, 0.41924", \
            "0.49691, 0.4879, 0.46446, 0.43882, 0.41935", \
            "0.50046, 0.49148, 0.46813, 0.44256, 0.4231", \
            "0.51313, 0.50414, 0.48068, 0.45484, 0.43512" \
          );
        }
      }
    }
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
  }
}
