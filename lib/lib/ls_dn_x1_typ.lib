/* ls_dn_x1 at typ (mos_tt, VDD 1.2 V, VDDH 3.3 V, 25 C).
   Tables from ngspice on the extracted netlist; written by bslice from ls_dn_x1_typ.char and ls_dn_x1.recipe. */
library (ls_dn_x1_typ) {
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
    cell_leakage_power : 0.32732;
    leakage_power () {
      when : "!A";
      value : 0.44469;
    }
    leakage_power () {
      when : "A";
      value : 0.20996;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0051971;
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
            "0.19849, 0.20545, 0.22745, 0.26096, 0.30408", \
            "0.20378, 0.21074, 0.23274, 0.26626, 0.30937", \
            "0.21242, 0.21938, 0.24139, 0.27489, 0.31799", \
            "0.24531, 0.25223, 0.27411, 0.30746, 0.35042", \
            "0.26877, 0.276, 0.30002, 0.33779, 0.38583" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.10148, 0.10744, 0.12948, 0.16868, 0.22668", \
            "0.10147, 0.10745, 0.12942, 0.16864, 0.22667", \
            "0.10152, 0.10742, 0.12937, 0.16865, 0.22669", \
            "0.10208, 0.10814, 0.13021, 0.16951, 0.22749", \
            "0.1515, 0.15651, 0.17631, 0.21402, 0.26985" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.6749, 0.6816, 0.7053, 0.7452, 0.7965", \
            "0.6866, 0.6933, 0.7169, 0.7567, 0.8081", \
            "0.7066, 0.7133, 0.7369, 0.7767, 0.828", \
            "0.797, 0.8036, 0.8272, 0.8669, 0.9183", \
            "1.157, 1.1637, 1.1873, 1.227, 1.2783" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.2801, 0.2827, 0.2943, 0.3198, 0.3593", \
            "0.2801, 0.2826, 0.2942, 0.3198, 0.3593", \
            "0.2802, 0.2827, 0.2942, 0.3197, 0.3594", \
            "0.2801, 0.2826, 0.2943, 0.3198, 0.3593", \
            "0.2801, 0.2827, 0.2943, 0.3198, 0.3593" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.023739, 0.022958, 0.021668, 0.021463, 0.021987", \
            "0.023667, 0.022884, 0.021588, 0.021379, 0.021899", \
            "0.023575, 0.02279, 0.0215, 0.021287, 0.021778", \
            "0.023764, 0.02295, 0.021542, 0.021124, 0.021376", \
            "0.02866, 0.027306, 0.024222, 0.022235, 0.021587" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.070505, 0.068561, 0.062687, 0.055903, 0.051578", \
            "0.070333, 0.068377, 0.062536, 0.055704, 0.051401", \
            "0.070071, 0.068128, 0.062275, 0.055445, 0.051114", \
            "0.069338, 0.067388, 0.061531, 0.054707, 0.050371", \
            "0.068461, 0.066511, 0.060648, 0.053824, 0.049487" \
          );
        }
      }
    }
  }
}
