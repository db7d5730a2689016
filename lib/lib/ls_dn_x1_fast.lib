/* ls_dn_x1 at fast (mos_ff, VDD 1.32 V, VDDH 3.6 V, -40 C).
   Tables from ngspice on the extracted netlist; written by bslice from ls_dn_x1_fast.char and ls_dn_x1.recipe. */
library (ls_dn_x1_fast) {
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
    cell_leakage_power : 0.60401;
    leakage_power () {
      when : "!A";
      value : 0.81787;
    }
    leakage_power () {
      when : "A";
      value : 0.39015;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0054288;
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
            "0.14639, 0.15041, 0.16376, 0.18526, 0.21364", \
            "0.15059, 0.1546, 0.16795, 0.18946, 0.21784", \
            "0.15737, 0.16138, 0.17473, 0.19623, 0.22459", \
            "0.1794, 0.18339, 0.1968, 0.21824, 0.24657", \
            "0.1389, 0.14285, 0.15685, 0.18085, 0.21318" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.07476, 0.07799, 0.09077, 0.11568, 0.1533", \
            "0.07488, 0.07796, 0.09077, 0.11571, 0.15333", \
            "0.07472, 0.07797, 0.09091, 0.11575, 0.15335", \
            "0.08249, 0.08544, 0.09764, 0.12158, 0.15824", \
            "0.12965, 0.13189, 0.14202, 0.16439, 0.20023" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.4069, 0.4105, 0.4237, 0.4466, 0.4776", \
            "0.4189, 0.4225, 0.4357, 0.4585, 0.4896", \
            "0.44, 0.4437, 0.4568, 0.4797, 0.5106", \
            "0.5347, 0.5384, 0.5515, 0.5744, 0.6053", \
            "0.8998, 0.9034, 0.9166, 0.9394, 0.9703" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.1734, 0.1748, 0.1813, 0.1968, 0.2226", \
            "0.1734, 0.1748, 0.1813, 0.1967, 0.2226", \
            "0.1734, 0.1747, 0.1813, 0.1967, 0.2227", \
            "0.1733, 0.1747, 0.1813, 0.1967, 0.2226", \
            "0.1734, 0.1748, 0.1812, 0.1967, 0.2227" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.037236, 0.035573, 0.031612, 0.028847, 0.028267", \
            "0.037129, 0.035482, 0.031493, 0.028718, 0.028148", \
            "0.037003, 0.035336, 0.031358, 0.02858, 0.027933", \
            "0.03958, 0.03777, 0.033258, 0.029682, 0.028279", \
            "0.054575, 0.052143, 0.045003, 0.037189, 0.032356" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.10259, 0.10002, 0.091693, 0.08038, 0.070856", \
            "0.10225, 0.099665, 0.091394, 0.08004, 0.070522", \
            "0.1018, 0.099223, 0.09095, 0.079574, 0.070037", \
            "0.10073, 0.098152, 0.089871, 0.078511, 0.068968", \
            "0.099759, 0.09718, 0.088893, 0.077533, 0.067987" \
          );
        }
      }
    }
  }
}
