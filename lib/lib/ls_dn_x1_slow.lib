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
            "0.29491, 0.30665, 0.34243, 0.3953, 0.46264", \
            "0.30117, 0.31291, 0.34869, 0.40156, 0.46891", \
            "0.31143, 0.32317, 0.35895, 0.41182, 0.47915", \
            "0.35162, 0.36335, 0.3991, 0.45186, 0.51905", \
            "0.44412, 0.45652, 0.49514, 0.55233, 0.62392" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.15368, 0.16387, 0.19965, 0.26088, 0.35098", \
            "0.1537, 0.16389, 0.19965, 0.26088, 0.35097", \
            "0.15365, 0.16389, 0.19965, 0.26088, 0.35102", \
            "0.15363, 0.16394, 0.19965, 0.26103, 0.35135", \
            "0.1958, 0.20522, 0.23898, 0.29716, 0.38199" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.0747, 1.0871, 1.1298, 1.1984, 1.2836", \
            "1.0863, 1.0987, 1.1413, 1.2099, 1.2952", \
            "1.1059, 1.1183, 1.1609, 1.2294, 1.3146", \
            "1.1918, 1.2042, 1.2467, 1.3152, 1.4003", \
            "1.537, 1.5493, 1.5919, 1.6603, 1.7454" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.4475, 0.4527, 0.4749, 0.5194, 0.5833", \
            "0.4475, 0.4527, 0.4749, 0.5194, 0.5833", \
            "0.4475, 0.4527, 0.4749, 0.5194, 0.5833", \
            "0.4475, 0.4528, 0.4749, 0.5194, 0.5833", \
            "0.4475, 0.4527, 0.4749, 0.5194, 0.5833" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.017375, 0.01705, 0.016708, 0.016944, 0.017536", \
            "0.017323, 0.016994, 0.016648, 0.016892, 0.017475", \
            "0.017264, 0.016934, 0.016586, 0.016822, 0.017401", \
            "0.017181, 0.016848, 0.016483, 0.016655, 0.017124", \
            "0.018576, 0.017977, 0.016969, 0.016611, 0.01672" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.050678, 0.049301, 0.045452, 0.041682, 0.039606", \
            "0.050604, 0.049215, 0.045393, 0.041586, 0.039528", \
            "0.050473, 0.049094, 0.045261, 0.041457, 0.039379", \
            "0.050034, 0.048647, 0.044809, 0.04101, 0.038928", \
            "0.049312, 0.047925, 0.044082, 0.040282, 0.038199" \
          );
        }
      }
    }
  }
}
