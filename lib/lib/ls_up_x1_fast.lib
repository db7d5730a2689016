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
    input_voltage_range (1.188, 1.452);
    output_voltage_range (3.24, 3.96);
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
      value : 0.052436;
    }
    leakage_power () {
      when : "A";
      value : 0.02707;
    }
    pin (A) {
      direction : input;
      capacitance : 0.015964;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      input_signal_level : VDD;
      input_voltage_range (1.188, 1.452);
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      power_down_function : "!VDDH + !VDD + VSS";
      output_voltage_range (3.24, 3.96);
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.27992, 0.288, 0.31506, 0.36249, 0.4354", \
            "0.28991, 0.298, 0.32506, 0.3725, 0.44541", \
            "0.30659, 0.31468, 0.34174, 0.38921, 0.46212", \
            "0.37475, 0.38283, 0.40991, 0.45736, 0.5302", \
            "0.47933, 0.48741, 0.51441, 0.56166, 0.63408" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.12832, 0.13778, 0.17555, 0.25193, 0.39126", \
            "0.12839, 0.13786, 0.1756, 0.25197, 0.39128", \
            "0.12861, 0.13807, 0.17584, 0.25212, 0.39138", \
            "0.1285, 0.13803, 0.17566, 0.25208, 0.39142", \
            "0.12842, 0.13792, 0.17586, 0.25247, 0.39196" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.4877, 0.4955, 0.5209, 0.5635, 0.6243", \
            "0.4946, 0.5023, 0.5278, 0.5703, 0.6313", \
            "0.5079, 0.5156, 0.541, 0.5835, 0.6444", \
            "0.561, 0.5687, 0.594, 0.6365, 0.6973", \
            "0.6231, 0.6308, 0.6562, 0.6986, 0.7594" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.1184, 0.1262, 0.1534, 0.2053, 0.2909", \
            "0.1185, 0.1263, 0.1535, 0.2053, 0.2909", \
            "0.1188, 0.1267, 0.1538, 0.2056, 0.2911", \
            "0.119, 0.1266, 0.1538, 0.2057, 0.2912", \
            "0.119, 0.1267, 0.1538, 0.2057, 0.2912" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.42494, 0.41475, 0.39374, 0.37879, 0.37146", \
            "0.42463, 0.41445, 0.39345, 0.37851, 0.37118", \
            "0.42445, 0.41431, 0.39333, 0.37836, 0.37099", \
            "0.42543, 0.41529, 0.39433, 0.37924, 0.37146", \
            "0.43702, 0.42678, 0.40552, 0.38939, 0.37947" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.64741, 0.63945, 0.61796, 0.59765, 0.58729", \
            "0.64539, 0.6374, 0.61593, 0.59555, 0.58514", \
            "0.64326, 0.63528, 0.61374, 0.5933, 0.5828", \
            "0.64022, 0.63217, 0.61058, 0.59004, 0.57936", \
            "0.64115, 0.6331, 0.61144, 0.59085, 0.58007" \
          );
        }
      }
    }
  }
}
