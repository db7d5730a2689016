/* ls_up_x4 at slow (mos_ss, VDD 1.08 V, VDDH 3 V, 125 C).
   Tables from ngspice on the extracted netlist; written by bslice from ls_up_x4_slow.char and ls_up_x4.recipe. */
library (ls_up_x4_slow) {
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
    index_2 ("0.004, 0.02, 0.08, 0.2, 0.4");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.3, 1");
    index_2 ("0.004, 0.02, 0.08, 0.2, 0.4");
  }
  cell (ls_up_x4) {
    area : 177.81;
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
    cell_leakage_power : 1.0531;
    leakage_power () {
      when : "!A";
      value : 1.1828;
    }
    leakage_power () {
      when : "A";
      value : 0.92333;
    }
    pin (A) {
      direction : input;
      capacitance : 0.042241;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      input_signal_level : VDD;
      input_voltage_range (1.08, 1.32);
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      power_down_function : "!VDDH + !VDD + VSS";
      output_voltage_range (3, 3.6);
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.70004, 0.73002, 0.81838, 0.95555, 1.1422", \
            "0.71235, 0.74234, 0.83069, 0.96787, 1.1545", \
            "0.73269, 0.76268, 0.85104, 0.98822, 1.1748", \
            "0.81473, 0.84471, 0.93307, 1.0702, 1.2568", \
            "1.1035, 1.1335, 1.2219, 1.359, 1.5455" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.26178, 0.29084, 0.39786, 0.59497, 0.91221", \
            "0.26179, 0.29086, 0.39788, 0.59499, 0.91223", \
            "0.26187, 0.29094, 0.39798, 0.59503, 0.91228", \
            "0.26189, 0.291, 0.39797, 0.59508, 0.9123", \
            "0.26184, 0.29092, 0.3979, 0.59501, 0.91233" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.4481, 1.4701, 1.532, 1.6226, 1.7416", \
            "1.4562, 1.4781, 1.5401, 1.6308, 1.7497", \
            "1.4706, 1.4926, 1.5545, 1.6451, 1.7642", \
            "1.5335, 1.5554, 1.6173, 1.7078, 1.8269", \
            "1.7542, 1.7761, 1.838, 1.9285, 2.0476" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.1702, 0.1913, 0.2538, 0.358, 0.5234", \
            "0.1704, 0.1914, 0.2539, 0.3581, 0.5235", \
            "0.1706, 0.1917, 0.2542, 0.3584, 0.5237", \
            "0.1711, 0.1921, 0.2546, 0.3587, 0.5239", \
            "0.1716, 0.1926, 0.2551, 0.3592, 0.5243" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.92986, 0.88876, 0.79799, 0.73456, 0.69453", \
            "0.92968, 0.88857, 0.79779, 0.73436, 0.69433", \
            "0.92947, 0.88834, 0.79755, 0.73411, 0.69405", \
            "0.92923, 0.88803, 0.79718, 0.73371, 0.69357", \
            "0.9301, 0.88884, 0.79798, 0.73443, 0.6938" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.9738, 0.95374, 0.90833, 0.87423, 0.8589", \
            "0.97298, 0.95298, 0.90746, 0.87339, 0.85807", \
            "0.97194, 0.95193, 0.90643, 0.87228, 0.85693", \
            "0.96897, 0.94883, 0.90324, 0.86913, 0.85369", \
            "0.96363, 0.94346, 0.89793, 0.86412, 0.84886" \
          );
        }
      }
    }
  }
}
