/* ls_dlat_x1 at slow (mos_ss, VDD 1.08 V, VDDH 3 V, 125 C).
   Tables from ngspice on the extracted netlist; written by bslice from ls_dlat_x1_slow.char and ls_dlat_x1.recipe. */
library (ls_dlat_x1_slow) {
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
    cell_leakage_power : 0.5764;
    leakage_power () {
      when : "!D&!CLK&!Q";
      value : 0.53887;
    }
    leakage_power () {
      when : "!D&!CLK&Q";
      value : 0.48228;
    }
    leakage_power () {
      when : "!D&CLK&!Q";
      value : 0.5413;
    }
    leakage_power () {
      when : "D&!CLK&!Q";
      value : 0.68974;
    }
    leakage_power () {
      when : "D&!CLK&Q";
      value : 0.58697;
    }
    leakage_power () {
      when : "D&CLK&Q";
      value : 0.61921;
    }
    pin (D) {
      direction : input;
      capacitance : 0.013412;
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
            "0.84375, 0.8125, 0.60938", \
            "0.90625, 0.875, 0.67188", \
            "1.2344, 1.2109, 1" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "2.0391, 2.0156, 1.8672", \
            "2.0781, 2.0547, 1.9141", \
            "2.3125, 2.2891, 2.1484" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "-0.6875, -0.66406, -0.45312", \
            "-0.75, -0.72656, -0.51562", \
            "-1.0859, -1.0547, -0.85156" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "-1.8438, -1.8203, -1.6875", \
            "-1.8828, -1.8672, -1.7344", \
            "-2.1172, -2.1016, -1.9688" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0033994;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_template) {
          values ( \
            "0.64062, 0.66406, 0.78906" \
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
            "1.6029, 1.6335, 1.721, 1.8599, 2.0599", \
            "1.6233, 1.6538, 1.7414, 1.8803, 2.0803", \
            "1.6641, 1.6946, 1.7822, 1.9212, 2.1211", \
            "1.7874, 1.8179, 1.9055, 2.0444, 2.2443", \
            "1.9953, 2.0258, 2.1134, 2.2523, 2.4522" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.18561, 0.21936, 0.33684, 0.55513, 0.90602", \
            "0.18564, 0.21943, 0.33684, 0.55514, 0.90601", \
            "0.1856, 0.21939, 0.33683, 0.55514, 0.90602", \
            "0.18565, 0.21943, 0.33684, 0.55514, 0.906", \
            "0.18567, 0.21945, 0.33685, 0.55514, 0.906" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "2.3134, 2.3442, 2.4298, 2.5538, 2.714", \
            "2.327, 2.3578, 2.4434, 2.5674, 2.7276", \
            "2.357, 2.3879, 2.4734, 2.5974, 2.7576", \
            "2.4525, 2.4833, 2.5689, 2.6928, 2.853", \
            "2.5919, 2.6227, 2.7082, 2.8321, 2.9922" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.2278, 0.2593, 0.3488, 0.4855, 0.6759", \
            "0.2278, 0.2593, 0.3488, 0.4855, 0.6759", \
            "0.2277, 0.2593, 0.3488, 0.4854, 0.6759", \
            "0.2278, 0.2593, 0.3489, 0.4854, 0.6759", \
            "0.2278, 0.2594, 0.3489, 0.4854, 0.6759" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "1.1384, 1.169, 1.2566, 1.3954, 1.5952", \
            "1.1486, 1.1791, 1.2667, 1.4055, 1.6053", \
            "1.1693, 1.1999, 1.2875, 1.4263, 1.6261", \
            "1.233, 1.2635, 1.3511, 1.49, 1.6897", \
            "1.3228, 1.3533, 1.4409, 1.5798, 1.7795" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.18596, 0.21969, 0.33713, 0.55536, 0.90631", \
            "0.18597, 0.21971, 0.33716, 0.55538, 0.9063", \
            "0.18588, 0.21967, 0.33714, 0.55538, 0.90631", \
            "0.18595, 0.21971, 0.33716, 0.55539, 0.90629", \
            "0.18594, 0.21966, 0.33715, 0.55536, 0.90636" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.8691, 0.8999, 0.9856, 1.1097, 1.2702", \
            "0.8793, 0.9101, 0.9957, 1.12, 1.2804", \
            "0.9004, 0.9312, 1.0168, 1.141, 1.3014", \
            "0.9636, 0.9944, 1.0801, 1.2043, 1.3646", \
            "1.0496, 1.0804, 1.166, 1.2901, 1.4504" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.2258, 0.2575, 0.3473, 0.4848, 0.6767", \
            "0.2258, 0.2575, 0.3472, 0.4848, 0.6766", \
            "0.2258, 0.2574, 0.3472, 0.4848, 0.6766", \
            "0.2258, 0.2574, 0.3471, 0.4847, 0.6766", \
            "0.2255, 0.2571, 0.3469, 0.4846, 0.6764" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          values ( \
            "0.54584, 0.53806, 0.52267, 0.51179, 0.50498", \
            "0.54567, 0.53789, 0.52249, 0.51161, 0.50479", \
            "0.54548, 0.5377, 0.5223, 0.51141, 0.50458", \
            "0.54544, 0.53765, 0.52223, 0.51133, 0.50449", \
            "0.54596, 0.53817, 0.52274, 0.51181, 0.50495" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.68242, 0.67525, 0.65669, 0.63651, 0.6215", \
            "0.68157, 0.67444, 0.65591, 0.63583, 0.62086", \
            "0.68028, 0.67315, 0.65472, 0.63477, 0.61993", \
            "0.67772, 0.67067, 0.65247, 0.63288, 0.61832", \
            "0.67571, 0.66874, 0.65083, 0.63162, 0.61737" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          values ( \
            "0.37237, 0.36458, 0.34913, 0.33814, 0.33113", \
            "0.3722, 0.3644, 0.34895, 0.33796, 0.33095", \
            "0.37203, 0.36423, 0.34877, 0.33777, 0.33076", \
            "0.37265, 0.36485, 0.34938, 0.33837, 0.33134", \
            "0.37631, 0.3685, 0.35302, 0.34198, 0.33493" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.39214, 0.3851, 0.36702, 0.34768, 0.33297", \
            "0.3918, 0.38477, 0.36673, 0.34735, 0.33273", \
            "0.39124, 0.38422, 0.36624, 0.34697, 0.33248", \
            "0.39084, 0.38387, 0.36605, 0.347, 0.3327", \
            "0.39339, 0.38649, 0.36884, 0.34999, 0.33588" \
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
