/* ls_dlat_x1 at fast (mos_ff, VDD 1.32 V, VDDH 3.6 V, -40 C).
   Tables from ngspice on the extracted netlist; written by bslice from ls_dlat_x1_fast.char and ls_dlat_x1.recipe. */
library (ls_dlat_x1_fast) {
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
    cell_leakage_power : 0.052717;
    leakage_power () {
      when : "!D&!CLK&!Q";
      value : 0.069647;
    }
    leakage_power () {
      when : "!D&!CLK&Q";
      value : 0.052794;
    }
    leakage_power () {
      when : "!D&CLK&!Q";
      value : 0.067764;
    }
    leakage_power () {
      when : "D&!CLK&!Q";
      value : 0.055678;
    }
    leakage_power () {
      when : "D&!CLK&Q";
      value : 0.038789;
    }
    leakage_power () {
      when : "D&CLK&Q";
      value : 0.031632;
    }
    pin (D) {
      direction : input;
      capacitance : 0.015271;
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
            "0.24219, 0.21094, -0.0078125", \
            "0.28906, 0.25781, 0.046875", \
            "0.5625, 0.53125, 0.3125" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.6875, 0.66406, 0.52344", \
            "0.72656, 0.70312, 0.5625", \
            "0.85938, 0.83594, 0.69531" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "-0.16406, -0.13281, 0.085938", \
            "-0.21875, -0.1875, 0.03125", \
            "-0.48438, -0.45312, -0.24219" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "-0.58594, -0.5625, -0.42969", \
            "-0.63281, -0.60938, -0.46875", \
            "-0.75781, -0.74219, -0.60156" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0035343;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_template) {
          values ( \
            "0.29688, 0.30469, 0.34375" \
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
            "0.59311, 0.60663, 0.64431, 0.70256, 0.78779", \
            "0.60996, 0.62348, 0.66118, 0.71942, 0.80465", \
            "0.64416, 0.65769, 0.69537, 0.75361, 0.83885", \
            "0.74936, 0.76287, 0.80057, 0.85881, 0.94405", \
            "0.91573, 0.92926, 0.96695, 1.0252, 1.1104" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.09657, 0.10921, 0.15534, 0.24517, 0.39218", \
            "0.09656, 0.10936, 0.1554, 0.2452, 0.39219", \
            "0.09662, 0.10921, 0.1553, 0.2452, 0.39217", \
            "0.0965, 0.10937, 0.15541, 0.24518, 0.39218", \
            "0.09661, 0.10935, 0.15537, 0.24521, 0.39219" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.8139, 0.8273, 0.8653, 0.9219, 0.9972", \
            "0.8272, 0.8407, 0.8788, 0.9353, 1.0106", \
            "0.8544, 0.8679, 0.9059, 0.9625, 1.0377", \
            "0.9169, 0.9305, 0.9685, 1.025, 1.1003", \
            "0.9862, 0.9997, 1.0378, 1.0943, 1.1695" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.1093, 0.1237, 0.1641, 0.227, 0.3184", \
            "0.1093, 0.1237, 0.1641, 0.227, 0.3184", \
            "0.1094, 0.1237, 0.164, 0.227, 0.3184", \
            "0.1094, 0.1237, 0.1641, 0.227, 0.3184", \
            "0.1095, 0.1236, 0.1641, 0.227, 0.3184" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "0.547, 0.56052, 0.59821, 0.65645, 0.74165", \
            "0.55467, 0.56819, 0.60588, 0.66411, 0.74932", \
            "0.57118, 0.58471, 0.6224, 0.68063, 0.76584", \
            "0.61245, 0.62598, 0.66366, 0.7219, 0.80711", \
            "0.64216, 0.65567, 0.69335, 0.75157, 0.83677" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.09664, 0.10938, 0.15541, 0.24527, 0.39227", \
            "0.09655, 0.10939, 0.15545, 0.24522, 0.39226", \
            "0.0966, 0.1094, 0.15544, 0.24526, 0.39227", \
            "0.09668, 0.1093, 0.15535, 0.24528, 0.39226", \
            "0.09653, 0.10937, 0.15543, 0.2452, 0.39225" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.3899, 0.4034, 0.4417, 0.4983, 0.5739", \
            "0.3975, 0.4111, 0.4493, 0.5061, 0.5816", \
            "0.4136, 0.4272, 0.4654, 0.5222, 0.5977", \
            "0.452, 0.4655, 0.5037, 0.5604, 0.6358", \
            "0.4809, 0.4945, 0.5327, 0.5893, 0.6646" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.1079, 0.1222, 0.1628, 0.2264, 0.3184", \
            "0.1078, 0.1221, 0.1628, 0.2263, 0.3184", \
            "0.1079, 0.1222, 0.1628, 0.2263, 0.3184", \
            "0.1076, 0.122, 0.1628, 0.2263, 0.3185", \
            "0.1097, 0.1238, 0.1648, 0.2282, 0.32" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
            "0.87022, 0.85663, 0.82261, 0.79415, 0.77463", \
            "0.8701, 0.85651, 0.82249, 0.79403, 0.77451", \
            "0.87045, 0.85686, 0.82283, 0.79437, 0.77484", \
            "0.87776, 0.86416, 0.83013, 0.80166, 0.78213", \
            "0.90786, 0.89427, 0.86023, 0.83174, 0.8122" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "1.066, 1.0543, 1.0231, 0.98707, 0.95857", \
            "1.0641, 1.0524, 1.0211, 0.98522, 0.95663", \
            "1.0624, 1.0508, 1.0195, 0.98357, 0.95505", \
            "1.0627, 1.0511, 1.0198, 0.98395, 0.95541", \
            "1.0652, 1.0535, 1.0223, 0.98645, 0.9579" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          values ( \
            "0.62714, 0.61354, 0.57949, 0.55098, 0.53131", \
            "0.62732, 0.61372, 0.57967, 0.55115, 0.53148", \
            "0.62936, 0.61576, 0.58171, 0.55319, 0.53352", \
            "0.64314, 0.62954, 0.59549, 0.56695, 0.54727", \
            "0.67227, 0.65868, 0.62463, 0.59608, 0.57637" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.63825, 0.62658, 0.5955, 0.56011, 0.53169", \
            "0.63833, 0.62666, 0.59558, 0.56009, 0.53173", \
            "0.64007, 0.6284, 0.59735, 0.56186, 0.53359", \
            "0.65475, 0.64309, 0.612, 0.57636, 0.5479", \
            "0.6914, 0.67964, 0.64809, 0.61153, 0.58207" \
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
