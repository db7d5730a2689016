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
      capacitance : 0.042548;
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
            "0.70008, 0.73016, 0.81875, 0.95622, 1.1432", \
            "0.71246, 0.74254, 0.83112, 0.96859, 1.1556", \
            "0.7329, 0.76298, 0.85157, 0.98904, 1.176", \
            "0.81479, 0.84487, 0.93346, 1.0709, 1.2579", \
            "1.1036, 1.1337, 1.2223, 1.3597, 1.5465" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.26295, 0.29205, 0.39908, 0.59635, 0.91337", \
            "0.26294, 0.29205, 0.3991, 0.59635, 0.91337", \
            "0.26292, 0.29201, 0.39912, 0.59634, 0.91338", \
            "0.26294, 0.29206, 0.39909, 0.59637, 0.91341", \
            "0.26289, 0.29199, 0.39907, 0.59634, 0.91348" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "1.5137, 1.5358, 1.5978, 1.6882, 1.8073", \
            "1.522, 1.544, 1.606, 1.6965, 1.8154", \
            "1.5364, 1.5584, 1.6204, 1.7109, 1.83", \
            "1.5991, 1.621, 1.6829, 1.7734, 1.8925", \
            "1.8222, 1.844, 1.9059, 1.9964, 2.1155" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.1711, 0.192, 0.2544, 0.3585, 0.5237", \
            "0.1711, 0.1922, 0.2545, 0.3586, 0.5238", \
            "0.1714, 0.1923, 0.2546, 0.3588, 0.5238", \
            "0.1717, 0.1926, 0.255, 0.3591, 0.5242", \
            "0.1723, 0.1932, 0.2557, 0.3596, 0.5246" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.92921, 0.88816, 0.79716, 0.73334, 0.69307", \
            "0.92909, 0.888, 0.79696, 0.73313, 0.69283", \
            "0.92896, 0.88782, 0.79674, 0.7329, 0.69259", \
            "0.92876, 0.88754, 0.79638, 0.73249, 0.69208", \
            "0.92985, 0.88856, 0.79734, 0.73334, 0.69238" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.98403, 0.96392, 0.91836, 0.88386, 0.86764", \
            "0.98324, 0.96318, 0.91749, 0.88301, 0.86678", \
            "0.98219, 0.96211, 0.91643, 0.88185, 0.86562", \
            "0.97934, 0.95913, 0.91334, 0.87876, 0.86239", \
            "0.97419, 0.95393, 0.90817, 0.87379, 0.85754" \
          );
        }
      }
    }
  }
}
