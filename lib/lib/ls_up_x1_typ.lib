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
    cell_leakage_power : 0.02458;
    leakage_power () {
      when : "!A";
      value : 0.018481;
    }
    leakage_power () {
      when : "A";
      value : 0.030678;
    }
    pin (A) {
      direction : input;
      capacitance : 0.012817;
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
            "0.45484, 0.4687, 0.51407, 0.59092, 0.70191", \
            "0.46632, 0.48019, 0.52556, 0.60241, 0.71341", \
            "0.48539, 0.49925, 0.54464, 0.62149, 0.7325", \
            "0.56271, 0.57658, 0.62196, 0.69881, 0.80979", \
            "0.83894, 0.85279, 0.89811, 0.9748, 1.0855" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.19097, 0.20715, 0.26882, 0.38478, 0.5867", \
            "0.191, 0.20718, 0.26885, 0.3848, 0.58671", \
            "0.19116, 0.20733, 0.26898, 0.38489, 0.58676", \
            "0.19102, 0.20723, 0.26881, 0.38475, 0.58672", \
            "0.19029, 0.20656, 0.26826, 0.38439, 0.58669" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.8105, 0.822, 0.8589, 0.9185, 1.0011", \
            "0.8181, 0.8297, 0.8666, 0.9261, 1.0087", \
            "0.8322, 0.8437, 0.8806, 0.9401, 1.0228", \
            "0.8934, 0.9049, 0.9417, 1.0012, 1.0839", \
            "1.0683, 1.0797, 1.1165, 1.176, 1.2587" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.1459, 0.1575, 0.1967, 0.2684, 0.383", \
            "0.146, 0.1577, 0.1968, 0.2684, 0.3831", \
            "0.1463, 0.1579, 0.197, 0.2686, 0.3832", \
            "0.1465, 0.158, 0.1971, 0.2687, 0.3832", \
            "0.1466, 0.1581, 0.1972, 0.2687, 0.3834" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.35201, 0.34333, 0.32452, 0.31002, 0.30125", \
            "0.35178, 0.3431, 0.32429, 0.30979, 0.30103", \
            "0.35153, 0.34286, 0.32406, 0.30957, 0.3008", \
            "0.35138, 0.3427, 0.32392, 0.30943, 0.30062", \
            "0.35596, 0.34731, 0.32857, 0.3139, 0.30435" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.47223, 0.46725, 0.45451, 0.44394, 0.43957", \
            "0.4714, 0.46639, 0.4537, 0.44311, 0.43875", \
            "0.47039, 0.4654, 0.45268, 0.4421, 0.43773", \
            "0.46799, 0.46295, 0.45021, 0.43968, 0.4353", \
            "0.46747, 0.46241, 0.44966, 0.43921, 0.43488" \
          );
        }
      }
    }
  }
}
