/* The compare tests' fe_inv_1 with the letter O in a number of cell_rise. */
library (compare_inverter) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.002;
  default_input_pin_cap : 0.002;
  default_output_pin_cap : 0;
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (compare_inverter) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : compare_inverter;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.0966, 0.6408, 2.5074");
    index_2 ("0.0186, 0.0966, 0.6408, 2.5074");
  }
  power_lut_template (passive_energy_template) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (fe_inv_1) {
    area : 4.2336;
    cell_leakage_power : 54.5025;
    leakage_power () {
      value : 34.897;
      when : "!A";
    }
    leakage_power () {
      value : 74.1081;
      when : "A";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      min_capacitance : 0.001;
      max_capacitance : 0.5679;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.044296");
          values ( \
            "0.0195714, 0.147832", \
            "0.04O6842, 0.181462" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.044296");
          values ( \
            "0.0121802, 0.196127", \
            "0.0294672, 0.19617" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.044296");
          values ( \
            "0.0180483, 0.119767", \
            "0.039726, 0.155141" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.044296");
          values ( \
            "0.00926041, 0.145363", \
            "0.0253648, 0.145423" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.044296");
          values ( \
            "0.00361228, 0.00402554", \
            "0.00362679, 0.00384783" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.044296");
          values ( \
            "-0.000566244, -0.000145401", \
            "-0.000582104, -0.000276262" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00295996;
      rise_capacitance : 0.00295947;
      rise_capacitance_range (0.00295913, 0.00296721);
      fall_capacitance : 0.00296045;
      fall_capacitance_range (0.00295953, 0.00297067);
    }
  }
}
