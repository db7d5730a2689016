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
    cell_leakage_power : 0.03992;
    leakage_power () {
      when : "!A";
      value : 0.034047;
    }
    leakage_power () {
      when : "A";
      value : 0.045793;
    }
    pin (A) {
      direction : input;
      capacitance : 0.043502;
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
            "0.34571, 0.3623, 0.4112, 0.48849, 0.59845", \
            "0.35721, 0.37381, 0.4227, 0.5, 0.60995", \
            "0.3763, 0.39289, 0.4418, 0.5191, 0.62906", \
            "0.45354, 0.47013, 0.51903, 0.59632, 0.70625", \
            "0.72789, 0.74445, 0.79323, 0.87014, 0.97942" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.1324, 0.14916, 0.21294, 0.33039, 0.53568", \
            "0.13247, 0.14923, 0.21299, 0.33042, 0.53571", \
            "0.13265, 0.14943, 0.21317, 0.33057, 0.53579", \
            "0.13265, 0.1495, 0.2132, 0.33058, 0.53584", \
            "0.13259, 0.14936, 0.21343, 0.33127, 0.53675" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.797, 0.8106, 0.8498, 0.9087, 0.9881", \
            "0.8044, 0.818, 0.8571, 0.9162, 0.9955", \
            "0.8181, 0.8317, 0.8709, 0.9298, 1.0092", \
            "0.8791, 0.8927, 0.9319, 0.9908, 1.0702", \
            "1.0597, 1.0733, 1.1125, 1.1714, 1.2507" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.104, 0.1174, 0.1579, 0.2277, 0.3402", \
            "0.1042, 0.1175, 0.1582, 0.2279, 0.3403", \
            "0.1048, 0.1182, 0.1586, 0.2282, 0.3404", \
            "0.1051, 0.1184, 0.1588, 0.2284, 0.3407", \
            "0.1054, 0.1187, 0.1591, 0.2288, 0.341" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "1.0242, 0.98005, 0.89685, 0.84343, 0.81254", \
            "1.0238, 0.97974, 0.89655, 0.8431, 0.81217", \
            "1.0235, 0.97943, 0.89628, 0.8428, 0.81181", \
            "1.0235, 0.97945, 0.89629, 0.84265, 0.81123", \
            "1.0549, 1.0109, 0.92709, 0.86975, 0.83103" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "1.2141, 1.1885, 1.1305, 1.0885, 1.07", \
            "1.2121, 1.1866, 1.1285, 1.0864, 1.0678", \
            "1.2098, 1.1843, 1.1262, 1.084, 1.0652", \
            "1.2044, 1.1788, 1.1208, 1.0785, 1.0593", \
            "1.1988, 1.1734, 1.1159, 1.0741, 1.0546" \
          );
        }
      }
    }
  }
}
