/* The compare tests' fe_inv_1 and fe_cfgbit without the hold timing of D. */
library (compare_two_cells_hold_dropped) {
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
  operating_conditions (compare_two_cells_hold_dropped) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : compare_two_cells_hold_dropped;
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
            "0.0406842, 0.181462" \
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
  cell (fe_cfgbit) {
    area : 8.4672;
    cell_leakage_power : 115.596;
    leakage_power () {
      value : 63.1784;
      when : "!D&!WN&!Q";
    }
    leakage_power () {
      value : 168.013;
      when : "D&!WN&Q";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    latch ("IQ", "IQN") {
      enable : "!WN";
      data_in : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      min_capacitance : 0.001;
      max_capacitance : 0.0292;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.002278");
          values ( \
            "0.0287268, 0.0338875", \
            "0.0760587, 0.0805834" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.002278");
          values ( \
            "0.0482479, 0.0571647", \
            "0.0581508, 0.0653829" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.002278");
          values ( \
            "0.322195, 0.365534", \
            "0.307235, 0.350234" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.002278");
          values ( \
            "0.471113, 0.563981", \
            "0.491505, 0.583345" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.002278");
          values ( \
            "-0.000938354, -0.000883777", \
            "-0.000987987, -0.000913976" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.002278");
          values ( \
            "0.00998453, 0.0106991", \
            "0.0100893, 0.0108123" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.0111389;
      rise_capacitance : 0.0162058;
      rise_capacitance_range (0.00102387, 0.0554842);
      fall_capacitance : 0.00607192;
      fall_capacitance_range (0.0010224, 0.012675);
      timing () {
        related_pin : "WN";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0186, 0.0966");
          values ( \
            "0.116793, 0.142084", \
            "0.160814, 0.186225" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0186, 0.0966");
          values ( \
            "0.361202, 0.4011", \
            "0.346514, 0.386339" \
          );
        }
      }
      internal_power () {
        when : "WN";
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966");
          values ( \
            "-0.000741555, -0.000740119" \
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966");
          values ( \
            "0.000849661, 0.00084901" \
          );
        }
      }
    }
    pin (WN) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00147642;
      rise_capacitance : 0.00128066;
      rise_capacitance_range (0.00102782, 0.00128659);
      fall_capacitance : 0.00167217;
      fall_capacitance_range (0.000635701, 0.00167345);
      min_pulse_width_low : 3.84131;
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966");
          values ( \
            "-0.000185333, -0.000189201" \
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966");
          values ( \
            "0.000184981, 0.00022655" \
          );
        }
      }
    }
  }
}
