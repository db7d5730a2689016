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
            "0.14637, 0.15037, 0.16371, 0.18523, 0.21361", \
            "0.15057, 0.15457, 0.16792, 0.18943, 0.21782", \
            "0.15738, 0.16139, 0.17474, 0.19624, 0.2246", \
            "0.17944, 0.18344, 0.19684, 0.21827, 0.2466", \
            "0.13891, 0.14286, 0.15686, 0.18086, 0.21319" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.07444, 0.07762, 0.09048, 0.11539, 0.15309", \
            "0.07455, 0.07773, 0.09055, 0.11543, 0.15314", \
            "0.07477, 0.07802, 0.09079, 0.11568, 0.15334", \
            "0.08252, 0.08548, 0.09769, 0.12164, 0.15826", \
            "0.12967, 0.13193, 0.14207, 0.16441, 0.20026" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.4068, 0.4105, 0.4236, 0.4465, 0.4775", \
            "0.4187, 0.4223, 0.4354, 0.4583, 0.4893", \
            "0.4396, 0.4433, 0.4564, 0.4793, 0.5102", \
            "0.5346, 0.5383, 0.5514, 0.5743, 0.6052", \
            "0.8998, 0.9034, 0.9165, 0.9394, 0.9703" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.1732, 0.1746, 0.1811, 0.1966, 0.2224", \
            "0.1733, 0.1746, 0.1812, 0.1966, 0.2224", \
            "0.1734, 0.1747, 0.1813, 0.1967, 0.2226", \
            "0.1733, 0.1747, 0.1813, 0.1967, 0.2226", \
            "0.1734, 0.1748, 0.1812, 0.1967, 0.2226" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.037016, 0.035345, 0.031352, 0.028573, 0.027989", \
            "0.037025, 0.035354, 0.031362, 0.028584, 0.027991", \
            "0.036999, 0.035332, 0.031351, 0.028571, 0.027923", \
            "0.039587, 0.037778, 0.033268, 0.029679, 0.028259", \
            "0.054574, 0.052139, 0.045003, 0.037188, 0.032358" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.10267, 0.10012, 0.091812, 0.080456, 0.070935", \
            "0.10235, 0.099773, 0.091508, 0.080123, 0.070603", \
            "0.10189, 0.099331, 0.091036, 0.079647, 0.070129", \
            "0.10074, 0.098163, 0.089884, 0.078523, 0.06898", \
            "0.099759, 0.097179, 0.088892, 0.077533, 0.067987" \
          );
        }
      }
    }
  }
}
