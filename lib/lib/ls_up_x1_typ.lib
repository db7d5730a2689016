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
    input_voltage_range (1.08, 1.32);
    output_voltage_range (2.97, 3.63);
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
      value : 0.018481;
    }
    leakage_power () {
      when : "A";
      value : 0.030678;
    }
    pin (A) {
      direction : input;
      capacitance : 0.015091;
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
      output_voltage_range (2.97, 3.63);
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.4929, 0.506, 0.54982, 0.62572, 0.73603", \
            "0.50433, 0.51743, 0.56125, 0.63716, 0.74747", \
            "0.52331, 0.53641, 0.58025, 0.65616, 0.76648", \
            "0.60026, 0.61336, 0.65719, 0.73311, 0.84341", \
            "0.71703, 0.73012, 0.77396, 0.84986, 0.96011" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.21852, 0.23307, 0.29149, 0.40502, 0.60374", \
            "0.21854, 0.23311, 0.29152, 0.40504, 0.60376", \
            "0.21869, 0.23324, 0.29163, 0.40514, 0.60381", \
            "0.21858, 0.23315, 0.29155, 0.40504, 0.60379", \
            "0.21845, 0.23303, 0.29142, 0.40494, 0.60377" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.8146, 0.8255, 0.8613, 0.92, 1.0024", \
            "0.8221, 0.8331, 0.8688, 0.9275, 1.0099", \
            "0.8359, 0.8468, 0.8825, 0.9413, 1.0237", \
            "0.8962, 0.9071, 0.9428, 1.0014, 1.0838", \
            "0.9791, 0.99, 1.0256, 1.0843, 1.1666" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.1612, 0.172, 0.2099, 0.2809, 0.3959", \
            "0.1613, 0.1721, 0.21, 0.281, 0.396", \
            "0.1616, 0.1724, 0.2102, 0.2811, 0.3961", \
            "0.1618, 0.1725, 0.2102, 0.2812, 0.3961", \
            "0.1618, 0.1726, 0.2103, 0.2813, 0.3962" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.36607, 0.35599, 0.3333, 0.31704, 0.3081", \
            "0.36585, 0.35577, 0.33308, 0.31683, 0.30789", \
            "0.36561, 0.35555, 0.33287, 0.31662, 0.30768", \
            "0.36547, 0.35539, 0.33273, 0.31647, 0.30748", \
            "0.36604, 0.35598, 0.33332, 0.31705, 0.30788" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.51783, 0.51199, 0.49653, 0.4826, 0.47595", \
            "0.51691, 0.51104, 0.49563, 0.48167, 0.47501", \
            "0.51578, 0.50993, 0.49446, 0.48049, 0.4738", \
            "0.51309, 0.50717, 0.49163, 0.47762, 0.47084", \
            "0.51176, 0.5058, 0.49023, 0.47619, 0.46936" \
          );
        }
      }
    }
  }
}
