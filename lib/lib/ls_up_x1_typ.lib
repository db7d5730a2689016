/* ls_up_x1 at typ (mos_tt, VDD 1.2 V, VDDH 3.3 V, 25 C).
   Tables from ngspice on the extracted netlist; written by bslice from ls_up_x1_typ.char and ls_up_x1.recipe. */
library (ls_up_x1_typ) {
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
  cell (ls_up_x1) {
    area : 79.834;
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
    cell_leakage_power : 0.024579;
    leakage_power () {
      when : "!A";
      value : 0.018481;
    }
    leakage_power () {
      when : "A";
      value : 0.030677;
    }
    pin (A) {
      direction : input;
      capacitance : 0.012112;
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
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.44863, 0.46236, 0.50739, 0.58382, 0.69452", \
            "0.46016, 0.47389, 0.51893, 0.59535, 0.70605", \
            "0.47932, 0.49305, 0.53809, 0.61451, 0.72521", \
            "0.55658, 0.57031, 0.61533, 0.69174, 0.80242", \
            "0.83308, 0.84678, 0.89173, 0.96797, 1.0783" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.1903, 0.20651, 0.26796, 0.38366, 0.58594", \
            "0.19038, 0.20651, 0.26795, 0.38365, 0.58595", \
            "0.19035, 0.20649, 0.26793, 0.38363, 0.58594", \
            "0.1901, 0.20633, 0.26779, 0.38351, 0.58585", \
            "0.1894, 0.20553, 0.2671, 0.38309, 0.58578" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.8327, 0.8442, 0.8807, 0.94, 1.0222", \
            "0.8406, 0.852, 0.8886, 0.9478, 1.0301", \
            "0.8547, 0.8661, 0.9026, 0.9619, 1.0441", \
            "0.9158, 0.9272, 0.9637, 1.0229, 1.1051", \
            "1.0923, 1.1037, 1.1402, 1.1994, 1.2816" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.1465, 0.158, 0.1968, 0.2681, 0.3824", \
            "0.1467, 0.158, 0.1968, 0.2681, 0.3825", \
            "0.1467, 0.1581, 0.1969, 0.2681, 0.3825", \
            "0.1468, 0.1581, 0.197, 0.2682, 0.3826", \
            "0.1468, 0.1582, 0.1971, 0.2683, 0.3826" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.34712, 0.3386, 0.32027, 0.30615, 0.29772", \
            "0.34694, 0.33842, 0.32005, 0.30593, 0.29749", \
            "0.34675, 0.33822, 0.31985, 0.30572, 0.29729", \
            "0.34658, 0.33805, 0.31969, 0.30557, 0.29708", \
            "0.35136, 0.34284, 0.32454, 0.31022, 0.30094" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.47869, 0.47379, 0.46131, 0.4511, 0.44699", \
            "0.47784, 0.47292, 0.4605, 0.45026, 0.44616", \
            "0.47681, 0.4719, 0.45945, 0.44923, 0.44512", \
            "0.47435, 0.46942, 0.45697, 0.4468, 0.44269", \
            "0.47366, 0.46872, 0.45632, 0.44624, 0.44219" \
          );
        }
      }
    }
  }
}
