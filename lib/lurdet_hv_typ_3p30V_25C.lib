library (lurdet_hv_typ_3p30V_25C) {
  comment : "lurdet_hv: 3.3 V thick-oxide cells on IHP SG13G2; corner typ_3p30V_25C (mos_tt, 3.30 V, 25 C); NLDM from ngspice on Magic RC extraction (lurdet.char); internal_power per output edge = (E_VDD + E_VSS) / 2 - C_load * VDD^2 / 2 (the split of the kit's sg13g2_stdcell), E_VDD and E_VSS = VDD x the charge through each rail pin less leakage";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (typ_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : typ_3p30V_25C;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 2.5;
  default_max_fanout : 8;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
    index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
  }
  power_lut_template (power_template_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
    index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
  }
  cell (hvinv_1) {
    area : 6.6528;
    cell_leakage_power : 0.77964;
    leakage_power () {
      value : 0.29269;
      when : "!A";
    }
    leakage_power () {
      value : 1.2666;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0060954;
      rise_capacitance : 0.006158;
      rise_capacitance_range (0.0055304, 0.0064305);
      fall_capacitance : 0.0060327;
      fall_capacitance_range (0.0053025, 0.0064288);
      max_transition : 2.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.1;
      max_transition : 2.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.040913, 0.060409, 0.1084, 0.22611, 0.50632", \
            "0.0686, 0.10055, 0.15875, 0.27478, 0.55394", \
            "0.11753, 0.16738, 0.25392, 0.40833, 0.6901", \
            "0.19749, 0.27171, 0.39922, 0.61697, 0.98902", \
            "0.27185, 0.36443, 0.52383, 0.79391, 1.2421" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.027766, 0.050359, 0.1165, 0.28298, 0.68253", \
            "0.053193, 0.08013, 0.13328, 0.2841, 0.68253", \
            "0.10013, 0.13895, 0.20914, 0.34723, 0.69577", \
            "0.17997, 0.24007, 0.3401, 0.51571, 0.84839", \
            "0.25484, 0.33199, 0.4597, 0.67125, 1.0499" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.037172, 0.056151, 0.10085, 0.21028, 0.4709", \
            "0.049242, 0.08136, 0.13908, 0.2488, 0.50824", \
            "0.054857, 0.10444, 0.1918, 0.34636, 0.61727", \
            "0.038974, 0.1115, 0.23842, 0.45839, 0.83142", \
            "0.0078249, 0.097398, 0.25445, 0.52537, 0.97862" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.023179, 0.042609, 0.099344, 0.24329, 0.58878", \
            "0.050194, 0.074833, 0.12094, 0.2465, 0.58878", \
            "0.10092, 0.13974, 0.20556, 0.32749, 0.61288", \
            "0.18862, 0.2502, 0.34932, 0.51401, 0.80768", \
            "0.27182, 0.35185, 0.48014, 0.68571, 1.0285" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.017845, 0.018737, 0.020428, 0.021953, 0.022817", \
            "0.031569, 0.028911, 0.026101, 0.024307, 0.02369", \
            "0.075772, 0.069735, 0.060491, 0.049124, 0.038711", \
            "0.17958, 0.17065, 0.15463, 0.13018, 0.10051", \
            "0.29631, 0.28573, 0.26582, 0.23231, 0.18691" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.016909, 0.018099, 0.019815, 0.021183, 0.021916", \
            "0.030008, 0.027671, 0.025334, 0.023866, 0.023163", \
            "0.074188, 0.068593, 0.059652, 0.048624, 0.038666", \
            "0.17817, 0.16995, 0.15478, 0.13059, 0.10093", \
            "0.29505, 0.28537, 0.26672, 0.23425, 0.18846" \
          );
        }
      }
    }
  }
  cell (hvtap) {
    area : 4.4352;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (hvfill_1) {
    area : 2.2176;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}
