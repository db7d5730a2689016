/* ls_up_x4 at fast (mos_ff, VDD 1.32 V, VDDH 3.6 V, -40 C).
   Tables from ngspice on the extracted netlist; written by bslice from ls_up_x4_fast.char and ls_up_x4.recipe. */
library (ls_up_x4_fast) {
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
    cell_leakage_power : 0.091353;
    leakage_power () {
      when : "!A";
      value : 0.1347;
    }
    leakage_power () {
      when : "A";
      value : 0.048007;
    }
    pin (A) {
      direction : input;
      capacitance : 0.046435;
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
            "0.19814, 0.20842, 0.23856, 0.28705, 0.36076", \
            "0.20822, 0.21849, 0.24864, 0.29712, 0.37083", \
            "0.22501, 0.23529, 0.26543, 0.31392, 0.38761", \
            "0.29309, 0.30337, 0.33351, 0.38193, 0.45548", \
            "0.51735, 0.5287, 0.56104, 0.61072, 0.68252" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.07941, 0.09, 0.12992, 0.20876, 0.35096", \
            "0.07952, 0.08986, 0.12998, 0.20874, 0.35095", \
            "0.07965, 0.08992, 0.13, 0.20879, 0.35099", \
            "0.07957, 0.08979, 0.13003, 0.20884, 0.35109", \
            "0.1036, 0.11343, 0.15207, 0.22727, 0.36379" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.4993, 0.5088, 0.5366, 0.5792, 0.638", \
            "0.5061, 0.5156, 0.5433, 0.586, 0.6447", \
            "0.5192, 0.5288, 0.5565, 0.599, 0.6578", \
            "0.5748, 0.5843, 0.612, 0.6545, 0.7132", \
            "0.7065, 0.716, 0.7437, 0.7862, 0.845" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0753, 0.0846, 0.1141, 0.1655, 0.2498", \
            "0.0755, 0.0848, 0.1141, 0.1655, 0.2499", \
            "0.0755, 0.085, 0.1143, 0.1657, 0.25", \
            "0.0758, 0.0852, 0.1146, 0.1659, 0.2502", \
            "0.0762, 0.0857, 0.1151, 0.1664, 0.2505" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "1.2153, 1.1675, 1.0821, 1.0248, 0.99486", \
            "1.215, 1.1671, 1.0816, 1.0243, 0.99416", \
            "1.2148, 1.167, 1.0815, 1.024, 0.99371", \
            "1.2189, 1.1713, 1.086, 1.0277, 0.99502", \
            "1.5218, 1.4651, 1.3437, 1.2458, 1.167" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "1.5552, 1.5212, 1.4424, 1.3812, 1.3494", \
            "1.5509, 1.5172, 1.4379, 1.3764, 1.3442", \
            "1.5467, 1.5128, 1.4335, 1.3716, 1.339", \
            "1.5401, 1.5064, 1.427, 1.3648, 1.3314", \
            "1.5417, 1.508, 1.4289, 1.3661, 1.3316" \
          );
        }
      }
    }
  }
}
