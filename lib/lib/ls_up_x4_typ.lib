/* ls_up_x4 at typ (mos_tt, VDD 1.2 V, VDDH 3.3 V, 25 C).
   Tables from ngspice on the extracted netlist; written by bslice from ls_up_x4_typ.char and ls_up_x4.recipe. */
library (ls_up_x4_typ) {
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
    cell_leakage_power : 0.039919;
    leakage_power () {
      when : "!A";
      value : 0.034046;
    }
    leakage_power () {
      when : "A";
      value : 0.045792;
    }
    pin (A) {
      direction : input;
      capacitance : 0.043807;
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
            "0.34581, 0.36245, 0.41147, 0.48894, 0.59902", \
            "0.35736, 0.374, 0.42303, 0.50049, 0.61057", \
            "0.37654, 0.39317, 0.4422, 0.51966, 0.62973", \
            "0.45364, 0.47029, 0.5193, 0.59675, 0.70678", \
            "0.72796, 0.74458, 0.79348, 0.87055, 0.97993" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.1332, 0.14998, 0.21368, 0.33112, 0.53618", \
            "0.13323, 0.1499, 0.21368, 0.33111, 0.53617", \
            "0.13325, 0.14988, 0.21371, 0.33111, 0.53619", \
            "0.13318, 0.15004, 0.21377, 0.33115, 0.53625", \
            "0.13318, 0.14989, 0.21402, 0.33191, 0.5372" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.8344, 0.848, 0.8873, 0.9462, 1.0256", \
            "0.8419, 0.8555, 0.8948, 0.9537, 1.0331", \
            "0.8555, 0.8692, 0.9084, 0.9673, 1.0468", \
            "0.9164, 0.93, 0.9692, 1.0281, 1.1075", \
            "1.1027, 1.1163, 1.1555, 1.2144, 1.2938" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.1053, 0.1185, 0.1589, 0.2285, 0.3408", \
            "0.1052, 0.1186, 0.159, 0.2286, 0.3409", \
            "0.1055, 0.1188, 0.1592, 0.2287, 0.3409", \
            "0.1057, 0.119, 0.1595, 0.2291, 0.3412", \
            "0.1061, 0.1195, 0.16, 0.2294, 0.3414" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "1.0226, 0.97862, 0.89524, 0.84159, 0.81049", \
            "1.0224, 0.97839, 0.89496, 0.84126, 0.81015", \
            "1.0222, 0.97815, 0.8947, 0.84094, 0.80973", \
            "1.0223, 0.97821, 0.89471, 0.84076, 0.8091", \
            "1.0545, 1.0104, 0.92613, 0.86835, 0.82926" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "1.2288, 1.2031, 1.1447, 1.1015, 1.0812", \
            "1.2268, 1.2012, 1.1426, 1.0993, 1.0789", \
            "1.2244, 1.1988, 1.1402, 1.0967, 1.0762", \
            "1.2192, 1.1935, 1.1349, 1.0913, 1.0703", \
            "1.2137, 1.1881, 1.13, 1.0868, 1.0655" \
          );
        }
      }
    }
  }
}
