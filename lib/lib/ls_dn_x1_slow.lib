/* ls_dn_x1 at slow (mos_ss, VDD 1.08 V, VDDH 3 V, 125 C).
   Tables from ngspice on the extracted netlist; written by bslice from ls_dn_x1_slow.char and ls_dn_x1.recipe. */
library (ls_dn_x1_slow) {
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
    index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.3, 1");
    index_2 ("0.001, 0.005, 0.02, 0.05, 0.1");
  }
  cell (ls_dn_x1) {
    area : 72.576;
    dont_touch : true;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3, 3.6);
    output_voltage_range (1.08, 1.32);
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
    cell_leakage_power : 1.613;
    leakage_power () {
      when : "!A";
      value : 2.547;
    }
    leakage_power () {
      when : "A";
      value : 0.67897;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0050186;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      input_signal_level : VDDH;
      input_voltage_range (3, 3.6);
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDH + VSS";
      output_voltage_range (1.08, 1.32);
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.29489, 0.30663, 0.34241, 0.39528, 0.46263", \
            "0.30114, 0.31288, 0.34866, 0.40154, 0.46889", \
            "0.3114, 0.32314, 0.35892, 0.41179, 0.47912", \
            "0.35164, 0.36338, 0.39912, 0.45188, 0.51907", \
            "0.44413, 0.45653, 0.49515, 0.55234, 0.62393" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.15349, 0.16375, 0.19947, 0.26074, 0.35092", \
            "0.15354, 0.16378, 0.19951, 0.26077, 0.35093", \
            "0.15363, 0.16393, 0.19961, 0.26084, 0.35102", \
            "0.15363, 0.16394, 0.19965, 0.26104, 0.35135", \
            "0.19583, 0.20524, 0.239, 0.29717, 0.38199" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.0746, 1.0871, 1.1298, 1.1984, 1.2835", \
            "1.086, 1.0985, 1.1412, 1.2097, 1.2949", \
            "1.1055, 1.1179, 1.1605, 1.229, 1.3142", \
            "1.1917, 1.2041, 1.2466, 1.3151, 1.4002", \
            "1.537, 1.5493, 1.5919, 1.6603, 1.7454" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.4475, 0.4526, 0.4749, 0.5193, 0.5833", \
            "0.4475, 0.4527, 0.4749, 0.5193, 0.5832", \
            "0.4475, 0.4527, 0.4749, 0.5194, 0.5833", \
            "0.4475, 0.4528, 0.4749, 0.5193, 0.5833", \
            "0.4475, 0.4527, 0.4749, 0.5194, 0.5833" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.017251, 0.016919, 0.01657, 0.016807, 0.017396", \
            "0.017267, 0.016935, 0.016585, 0.016821, 0.017411", \
            "0.017269, 0.016937, 0.016587, 0.016821, 0.0174", \
            "0.017181, 0.016849, 0.016483, 0.016655, 0.017124", \
            "0.018577, 0.017977, 0.016972, 0.016614, 0.016722" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.050749, 0.04938, 0.045524, 0.041728, 0.039662", \
            "0.050666, 0.04928, 0.045455, 0.041643, 0.039579", \
            "0.050523, 0.049154, 0.04531, 0.041496, 0.039432", \
            "0.050041, 0.048654, 0.044816, 0.041017, 0.038935", \
            "0.049312, 0.047925, 0.044081, 0.040282, 0.038199" \
          );
        }
      }
    }
  }
}
