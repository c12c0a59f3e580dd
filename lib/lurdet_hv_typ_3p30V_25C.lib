library (lurdet_hv_typ_3p30V_25C) {
  comment : "lurdet_hv: 3.3 V thick-oxide cells on IHP SG13G2; corner typ_3p30V_25C (mos_tt, 3.30 V, 25 C); NLDM from ngspice on Magic RC extraction (lurdet.char); internal_power per output edge = (E_VDD + E_VSS) / 2 - C_load * VDD^2 / 2 (the split of the kit's sg13g2_stdcell), E_VDD and E_VSS = VDD x the charge through each rail pin less leakage; double-edge flops (statetable, both edges): CLK->Q with D settled half a period before the edge; setup / hold = the least time from D's 50 % to CLK's 50 % (hold: CLK's 50 % to D's 50 %, D returning to the old value) at which Q takes (keeps) the new value with CLK->Q at most 10 % (at least 0.02 ns) above its long-setup value, and min_pulse_width = the narrowest CLK pulse (50 % to 50 %, CLK transition 0.2 ns) after whose edges Q is correct, each by bisection in 10 steps over a stated range, both ends simulated first (Q load 0.015 pF); CLK internal_power with D steady, D internal_power with CLK steady, the output's internal_power the mean of the rising- and falling-edge events; leakage: the power VDD, CLK and D deliver, averaged 95-100 us after the state is set";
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
  voltage_map (VNW, 3.3);
  voltage_map (VPW, 0);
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
  lu_table_template (constraint_template_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.2, 2.5");
    index_2 ("0.2, 2.5");
  }
  power_lut_template (passive_power_template_5) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
  }
  cell (hvinv_1) {
    area : 6.6528;
    cell_leakage_power : 0.77963;
    leakage_power () {
      value : 0.29268;
      when : "!A";
    }
    leakage_power () {
      value : 1.2666;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
      related_bias_pin : "VNW";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
      related_bias_pin : "VPW";
    }
    pg_pin (VNW) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : VNW;
    }
    pg_pin (VPW) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : VPW;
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
    area : 6.6528;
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
      related_bias_pin : "VNW";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
      related_bias_pin : "VPW";
    }
    pg_pin (VNW) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : VNW;
    }
    pg_pin (VPW) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : VPW;
    }
  }
  cell (hvnand2_1) {
    area : 11.088;
    cell_leakage_power : 0.88168;
    leakage_power () {
      value : 0.10803;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.50179;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.37633;
      when : "A&!B";
    }
    leakage_power () {
      value : 2.5406;
      when : "A&B";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
      related_bias_pin : "VNW";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
      related_bias_pin : "VPW";
    }
    pg_pin (VNW) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : VNW;
    }
    pg_pin (VPW) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : VPW;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0074327;
      rise_capacitance : 0.0074021;
      rise_capacitance_range (0.0061919, 0.0079911);
      fall_capacitance : 0.0074633;
      fall_capacitance_range (0.0065465, 0.0079933);
      max_transition : 2.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0072923;
      rise_capacitance : 0.007427;
      rise_capacitance_range (0.0069299, 0.0076531);
      fall_capacitance : 0.0071576;
      fall_capacitance_range (0.0064408, 0.0076035);
      max_transition : 2.5;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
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
            "0.051934, 0.07227, 0.12162, 0.24069, 0.52173", \
            "0.088644, 0.11676, 0.17138, 0.28797, 0.5684", \
            "0.15629, 0.1989, 0.27812, 0.42591, 0.70525", \
            "0.2738, 0.33718, 0.45298, 0.65747, 1.0161", \
            "0.38696, 0.46632, 0.61109, 0.86395, 1.2914" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.033792, 0.059443, 0.12603, 0.29249, 0.69203", \
            "0.060653, 0.085895, 0.13882, 0.29276, 0.69203", \
            "0.11093, 0.14516, 0.2123, 0.34962, 0.7029", \
            "0.19628, 0.24873, 0.34209, 0.51259, 0.84492", \
            "0.27464, 0.34213, 0.46116, 0.66484, 1.0384" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.044327, 0.061689, 0.10386, 0.20692, 0.45208", \
            "0.054713, 0.082726, 0.13635, 0.24042, 0.48435", \
            "0.052737, 0.095451, 0.17542, 0.32118, 0.58079", \
            "0.015103, 0.077297, 0.193, 0.39979, 0.75473", \
            "-0.042646, 0.034074, 0.17695, 0.4313, 0.86245" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.032463, 0.052158, 0.10754, 0.24686, 0.58116", \
            "0.060225, 0.083133, 0.12959, 0.25124, 0.58116", \
            "0.1162, 0.14925, 0.2103, 0.33246, 0.61058", \
            "0.21397, 0.26581, 0.35586, 0.5115, 0.80308", \
            "0.30584, 0.37337, 0.48976, 0.68307, 1.0124" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.065607, 0.085454, 0.13353, 0.25124, 0.53148", \
            "0.112, 0.1358, 0.18508, 0.30049, 0.57942", \
            "0.20224, 0.23599, 0.30514, 0.44387, 0.71885", \
            "0.36528, 0.41395, 0.51118, 0.696, 1.0392", \
            "0.52597, 0.58621, 0.70616, 0.93045, 1.3313" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.050948, 0.077899, 0.14463, 0.31123, 0.71091", \
            "0.077276, 0.099566, 0.15514, 0.31139, 0.71091", \
            "0.13092, 0.16186, 0.22681, 0.3639, 0.72092", \
            "0.22385, 0.26927, 0.35544, 0.52285, 0.85616", \
            "0.30945, 0.36799, 0.47613, 0.67098, 1.0432" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.049417, 0.067155, 0.10947, 0.21252, 0.45766", \
            "0.051272, 0.076292, 0.12614, 0.23082, 0.4753", \
            "0.032674, 0.069905, 0.14142, 0.27461, 0.5311", \
            "-0.038904, 0.014236, 0.11653, 0.30258, 0.62686", \
            "-0.13453, -0.069486, 0.056349, 0.28473, 0.6753" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.031437, 0.052155, 0.10754, 0.24686, 0.58116", \
            "0.060143, 0.078448, 0.12418, 0.25087, 0.58116", \
            "0.12424, 0.14777, 0.19793, 0.31311, 0.60422", \
            "0.23123, 0.26777, 0.33963, 0.47552, 0.75438", \
            "0.32977, 0.37722, 0.46958, 0.63602, 0.93758" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.024329, 0.026396, 0.029785, 0.032995, 0.03489", \
            "0.037197, 0.035416, 0.033734, 0.033525, 0.034548", \
            "0.085193, 0.079929, 0.071321, 0.060245, 0.050231", \
            "0.20015, 0.1921, 0.17674, 0.15202, 0.12065", \
            "0.32983, 0.3203, 0.30127, 0.26757, 0.21971" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.030619, 0.031957, 0.0338, 0.035326, 0.036174", \
            "0.043803, 0.041852, 0.039772, 0.038368, 0.037638", \
            "0.0919, 0.086548, 0.07761, 0.066168, 0.055442", \
            "0.20687, 0.19877, 0.18324, 0.15781, 0.12593", \
            "0.3366, 0.32699, 0.3078, 0.27358, 0.2244" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.02692, 0.027622, 0.028726, 0.029766, 0.030398", \
            "0.039369, 0.037454, 0.034909, 0.032785, 0.031651", \
            "0.089356, 0.084539, 0.075697, 0.0631, 0.050517", \
            "0.21102, 0.20391, 0.18923, 0.16308, 0.12774", \
            "0.34886, 0.34051, 0.32275, 0.28867, 0.23582" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.054618, 0.056271, 0.058289, 0.059829, 0.060647", \
            "0.065006, 0.063757, 0.062606, 0.062001, 0.061724", \
            "0.11449, 0.10925, 0.10074, 0.090108, 0.080102", \
            "0.23662, 0.22831, 0.21234, 0.18649, 0.15456", \
            "0.37481, 0.36489, 0.34494, 0.30948, 0.25911" \
          );
        }
      }
    }
  }
  cell (hvbuf_2) {
    area : 19.9584;
    cell_leakage_power : 2.263;
    leakage_power () {
      value : 2.7756;
      when : "!A";
    }
    leakage_power () {
      value : 1.7503;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
      related_bias_pin : "VNW";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
      related_bias_pin : "VPW";
    }
    pg_pin (VNW) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : VNW;
    }
    pg_pin (VPW) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : VPW;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0062441;
      rise_capacitance : 0.0063024;
      rise_capacitance_range (0.0057044, 0.0065047);
      fall_capacitance : 0.0061858;
      fall_capacitance_range (0.0054528, 0.0065032);
      max_transition : 2.5;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.1;
      max_transition : 2.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.11664, 0.13011, 0.15798, 0.21931, 0.36064", \
            "0.15459, 0.16821, 0.1959, 0.25654, 0.39753", \
            "0.20663, 0.22201, 0.25227, 0.3141, 0.45438", \
            "0.2552, 0.27341, 0.30811, 0.37531, 0.51745", \
            "0.27403, 0.29438, 0.33279, 0.40528, 0.55141" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.031991, 0.044549, 0.074783, 0.15425, 0.35252", \
            "0.035031, 0.047313, 0.076669, 0.1548, 0.35257", \
            "0.046016, 0.05849, 0.087248, 0.16087, 0.35459", \
            "0.063887, 0.077157, 0.1066, 0.17732, 0.36374", \
            "0.079097, 0.093373, 0.12361, 0.19426, 0.37747" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.12351, 0.13749, 0.16576, 0.22478, 0.35662", \
            "0.17314, 0.18698, 0.21484, 0.27336, 0.40496", \
            "0.26364, 0.27913, 0.30954, 0.36993, 0.50161", \
            "0.40302, 0.42114, 0.45591, 0.52236, 0.65653", \
            "0.52304, 0.54314, 0.58153, 0.65366, 0.79346" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.030782, 0.042528, 0.068901, 0.13571, 0.30475", \
            "0.03343, 0.044855, 0.070527, 0.1364, 0.30487", \
            "0.044606, 0.056632, 0.082195, 0.14418, 0.30786", \
            "0.063326, 0.076779, 0.10376, 0.16358, 0.31842", \
            "0.079237, 0.094046, 0.12282, 0.18361, 0.33557" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.1271, 0.12624, 0.12691, 0.12936, 0.13179", \
            "0.14044, 0.1383, 0.13683, 0.13713, 0.1389", \
            "0.19613, 0.19082, 0.18545, 0.18113, 0.17927", \
            "0.32666, 0.31749, 0.30605, 0.29537, 0.28684", \
            "0.46971, 0.45852, 0.44199, 0.42603, 0.41185" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.11151, 0.11029, 0.11052, 0.11228, 0.11403", \
            "0.12398, 0.12161, 0.11992, 0.11998, 0.12128", \
            "0.17837, 0.17339, 0.16763, 0.16308, 0.16104", \
            "0.30672, 0.29892, 0.28768, 0.27625, 0.26742", \
            "0.44815, 0.43878, 0.42373, 0.40667, 0.39177" \
          );
        }
      }
    }
  }
  cell (hvdetffk_1) {
    area : 57.6576;
    cell_leakage_power : 4.0213;
    leakage_power () {
      value : 0.47889;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 3.9625;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 5.4939;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 3.4602;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 3.8455;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 4.8042;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 5.9348;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 4.1904;
      when : "CLK&D&Q";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
      related_bias_pin : "VNW";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
      related_bias_pin : "VPW";
    }
    pg_pin (VNW) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : VNW;
    }
    pg_pin (VPW) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : VPW;
    }
    statetable ("CLK D", "IQ") {
      table : "R L : - : L, R H : - : H, F L : - : L, F H : - : H, L - : - : N, H - : - : N";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.014359;
      rise_capacitance : 0.014436;
      rise_capacitance_range (0.012301, 0.01539);
      fall_capacitance : 0.014283;
      fall_capacitance_range (0.011515, 0.016425);
      max_transition : 2.5;
      min_pulse_width_high : 0.27734;
      min_pulse_width_low : 0.22266;
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.068784, 0.072408, 0.09755, 0.16406, 0.24118");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.028573, 0.032487, 0.058453, 0.12514, 0.20225");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.055031, 0.058863, 0.08417, 0.15091, 0.22816");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.041921, 0.046116, 0.071854, 0.13842, 0.21547");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.010344;
      rise_capacitance : 0.0054922;
      rise_capacitance_range (0.0024232, 0.0072359);
      fall_capacitance : 0.015196;
      fall_capacitance_range (0.0051771, 0.024965);
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "0.17188, 0.53125", \
            "0.32813, 0.57031" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "0.078125, 0.79688", \
            "1.0938, 2.6094" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "0.16406, 0.039062", \
            "1.2578, 1.7813" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "0, -0.039062", \
            "0.085938, -0.41406" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "0.21875, 1.2109", \
            "0.21094, 1.0391" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "0.17188, -0.023438", \
            "0.65625, 1.6641" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "-0.16406, -0.98437", \
            "-0.085938, -0.67188" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "-0.14844, 0.35938", \
            "-0.60156, -1.3984" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.040554, 0.047169, 0.070965, 0.13012, 0.19742");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.039511, 0.045909, 0.070682, 0.13505, 0.20967");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.055983, 0.061163, 0.083304, 0.14082, 0.20726");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.039852, 0.046474, 0.072075, 0.13794, 0.21335");
        }
      }
    }
    pin (Q) {
      direction : output;
      state_function : "IQ";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.1;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.16809, 0.19723, 0.26059, 0.40126, 0.72183", \
            "0.20582, 0.23408, 0.29597, 0.4357, 0.75632", \
            "0.25533, 0.28411, 0.34695, 0.4883, 0.80944", \
            "0.28837, 0.32052, 0.38731, 0.53174, 0.85785", \
            "0.28181, 0.31756, 0.38994, 0.54073, 0.87248" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.071196, 0.099072, 0.1663, 0.33495, 0.7483", \
            "0.07253, 0.099725, 0.16637, 0.33486, 0.74835", \
            "0.080701, 0.10779, 0.17409, 0.34085, 0.75013", \
            "0.097955, 0.12371, 0.18652, 0.34882, 0.75838", \
            "0.11112, 0.13711, 0.19883, 0.35717, 0.76256" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.22493, 0.26829, 0.36557, 0.58453, 1.0622", \
            "0.26614, 0.30912, 0.40581, 0.62436, 1.102", \
            "0.47996, 0.52034, 0.60807, 0.81295, 1.2784", \
            "0.84998, 0.9362, 1.0579, 1.2685, 1.6871", \
            "0.082903, 0.20136, 0.57355, 1.4513, 2.115" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.11356, 0.15554, 0.25275, 0.47021, 0.92683", \
            "0.11384, 0.15586, 0.25301, 0.47035, 0.92689", \
            "0.15058, 0.18596, 0.27058, 0.47675, 0.9292", \
            "0.80898, 0.85695, 0.50393, 0.63374, 0.97899", \
            "0.23523, 0.36119, 0.70263, 1.4277, 1.4172" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.27925, 0.30827, 0.37157, 0.5129, 0.83411", \
            "0.3241, 0.35309, 0.41632, 0.55762, 0.87883", \
            "0.40652, 0.43536, 0.49822, 0.63943, 0.96088", \
            "0.53977, 0.56859, 0.63158, 0.77243, 1.0936", \
            "0.65519, 0.68395, 0.74693, 0.88789, 1.2059" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.073189, 0.10088, 0.1681, 0.33668, 0.74919", \
            "0.073282, 0.10096, 0.16812, 0.33667, 0.74921", \
            "0.073424, 0.10117, 0.16805, 0.33685, 0.74945", \
            "0.074808, 0.10273, 0.16952, 0.33724, 0.74903", \
            "0.076051, 0.10398, 0.17098, 0.33739, 0.74567" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.30664, 0.34915, 0.44525, 0.66297, 1.1396", \
            "0.35669, 0.39903, 0.49478, 0.71237, 1.1892", \
            "0.47272, 0.51656, 0.61348, 0.83076, 1.3072", \
            "0.6529, 0.69695, 0.79507, 1.0163, 1.5017", \
            "0.81485, 0.86135, 0.96423, 1.1919, 1.6787" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.11181, 0.15335, 0.25025, 0.46822, 0.92579", \
            "0.11235, 0.15379, 0.25054, 0.46834, 0.92583", \
            "0.1212, 0.16256, 0.25744, 0.47119, 0.92667", \
            "0.12976, 0.17106, 0.26656, 0.4832, 0.94064", \
            "0.14415, 0.18723, 0.28461, 0.49924, 0.94989" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.23406, 0.23872, 0.25036, 0.27641, 0.33259", \
            "0.25108, 0.25524, 0.26612, 0.2917, 0.34801", \
            "0.31617, 0.31963, 0.32926, 0.35346, 0.4093", \
            "0.45746, 0.46051, 0.46919, 0.49153, 0.5456", \
            "0.60587, 0.60892, 0.61744, 0.63912, 0.69176" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.20802, 0.20907, 0.21169, 0.21726, 0.22717", \
            "0.21466, 0.21548, 0.21771, 0.22298, 0.23291", \
            "0.2782, 0.27718, 0.27555, 0.27523, 0.28004", \
            "0.4525, 0.45444, 0.45196, 0.44371, 0.4322", \
            "0.47449, 0.48611, 0.5217, 0.60743, 0.62009" \
          );
        }
      }
    }
  }
  cell (hvdetffs_1) {
    area : 68.7456;
    cell_leakage_power : 1.1783e+07;
    leakage_power () {
      value : 3.4461e+07;
      when : "!CLK&!D&Q_N";
    }
    leakage_power () {
      value : 5.2561e+07;
      when : "!CLK&!D&!Q_N";
    }
    leakage_power () {
      value : 5.9435;
      when : "!CLK&D&Q_N";
    }
    leakage_power () {
      value : 2.2588e+06;
      when : "!CLK&D&!Q_N";
    }
    leakage_power () {
      value : 18.039;
      when : "CLK&!D&Q_N";
    }
    leakage_power () {
      value : 7.1115;
      when : "CLK&!D&!Q_N";
    }
    leakage_power () {
      value : 2.4923e+06;
      when : "CLK&D&Q_N";
    }
    leakage_power () {
      value : 2.4939e+06;
      when : "CLK&D&!Q_N";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
      related_bias_pin : "VNW";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
      related_bias_pin : "VPW";
    }
    pg_pin (VNW) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : VNW;
    }
    pg_pin (VPW) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : VPW;
    }
    statetable ("CLK D", "IQ") {
      table : "R L : - : L, R H : - : H, F L : - : L, F H : - : H, L - : - : N, H - : - : N";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.010628;
      rise_capacitance : 0.010706;
      rise_capacitance_range (0.0091561, 0.012089);
      fall_capacitance : 0.01055;
      fall_capacitance_range (0.0086523, 0.012397);
      max_transition : 2.5;
      min_pulse_width_high : 0.47266;
      min_pulse_width_low : 1.3008;
      internal_power () {
        when : "!D&Q_N";
        rise_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.0024655, 0.0025698, 0.0011407, 0.00026487, -0.00023601");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("-0.0015133, -0.002145, -0.0014646, -0.0011554, -0.0012576");
        }
      }
      internal_power () {
        when : "D&!Q_N";
        rise_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.025833, 0.02688, 0.028465, 0.029698, 0.030674");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("-0.022152, -0.02375, -0.025177, -0.026346, -0.027077");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.013803;
      rise_capacitance : 0.014064;
      rise_capacitance_range (0.0074978, 0.017025);
      fall_capacitance : 0.013541;
      fall_capacitance_range (0.0087838, 0.017177);
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "0.28906, 0.85938", \
            "1.0703, 2.0469" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "1.5859, 2.9688", \
            "1.6484, 3.0938" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "-0.17188, 0.30469", \
            "-0.55469, 1.4141" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "-0.19531, -0.42969", \
            "0.42188, 1.0938" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "0.48438, 2.0469", \
            "0.84375, 3.0078" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "0.17969, 0", \
            "0.75781, 1.3125" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "-0.14844, -0.32813", \
            "0.17188, -0.26562" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "-0.125, 0.53906", \
            "-0.25, 1.6953" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.086628, 0.093923, 0.12647, 0.19419, 0.26734");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.14656, 0.1606, 0.19106, 0.25704, 0.32989");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.18086, 0.18544, 0.22136, 0.32047, 0.43376");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.047437, 0.05261, 0.077011, 0.14612, 0.22855");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      state_function : "!IQ";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.1;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.23428, 0.26066, 0.3143, 0.43547, 0.72128", \
            "0.32056, 0.34704, 0.40074, 0.52182, 0.80755", \
            "0.55748, 0.58406, 0.63759, 0.75799, 1.0433", \
            "0.35784, 0.38527, 0.44011, 0.56162, 0.84605", \
            "-0.039548, -0.015279, 0.034972, 0.15263, 0.43286" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.054424, 0.078982, 0.13886, 0.3004, 0.70209", \
            "0.05505, 0.079593, 0.13935, 0.30059, 0.70216", \
            "0.057396, 0.081858, 0.14102, 0.30116, 0.70231", \
            "0.058845, 0.083355, 0.14238, 0.3013, 0.6995", \
            "0.049078, 0.072393, 0.13195, 0.29353, 0.69206" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.22971, 0.25282, 0.30085, 0.41112, 0.67181", \
            "0.26015, 0.2833, 0.33134, 0.44161, 0.70228", \
            "0.28017, 0.30344, 0.3515, 0.46164, 0.72227", \
            "0.25648, 0.28, 0.32826, 0.4385, 0.69905", \
            "0.19038, 0.21433, 0.26292, 0.37319, 0.63371" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.040109, 0.061106, 0.1136, 0.25321, 0.59785", \
            "0.040421, 0.061423, 0.11381, 0.25328, 0.59787", \
            "0.04105, 0.061903, 0.11407, 0.25322, 0.59791", \
            "0.042785, 0.063613, 0.1152, 0.25376, 0.59789", \
            "0.044989, 0.065691, 0.11666, 0.25429, 0.59811" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.28308, 0.30596, 0.35533, 0.47305, 0.75326", \
            "0.33131, 0.35419, 0.40357, 0.5213, 0.8015", \
            "0.45156, 0.47458, 0.5239, 0.64161, 0.92183", \
            "0.66772, 0.69106, 0.74052, 0.858, 1.1381", \
            "0.87031, 0.89423, 0.94407, 1.0615, 1.3415" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.043217, 0.066714, 0.1285, 0.29239, 0.69161", \
            "0.043251, 0.066768, 0.12855, 0.29241, 0.69161", \
            "0.044096, 0.067414, 0.12884, 0.29253, 0.69165", \
            "0.045909, 0.069052, 0.12972, 0.29265, 0.69152", \
            "0.048121, 0.071361, 0.13114, 0.29307, 0.69172" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.81304, 0.85754, 0.94214, 1.1036, 1.4263", \
            "0.88366, 0.92816, 1.0128, 1.1742, 1.4969", \
            "1.1281, 1.1726, 1.2572, 1.4187, 1.7414", \
            "0.54497, 0.5716, 0.6244, 0.73895, 1.0054", \
            "0.20335, 0.22688, 0.27519, 0.38555, 0.64622" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.12587, 0.16043, 0.22707, 0.37173, 0.72859", \
            "0.12588, 0.16044, 0.22708, 0.37174, 0.7286", \
            "0.12586, 0.16042, 0.22709, 0.37174, 0.72859", \
            "0.053533, 0.075565, 0.12661, 0.26301, 0.60893", \
            "0.042832, 0.063622, 0.11528, 0.25394, 0.59818" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.22081, 0.21938, 0.21828, 0.21751, 0.21783", \
            "0.2264, 0.22491, 0.22369, 0.22279, 0.22307", \
            "0.24925, 0.24737, 0.24553, 0.24396, 0.24389", \
            "0.24804, 0.24641, 0.24529, 0.24537, 0.24673", \
            "0.2532, 0.25182, 0.25076, 0.25045, 0.25061" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.27206, 0.26908, 0.2643, 0.25843, 0.25503", \
            "0.27479, 0.27176, 0.26694, 0.26104, 0.25765", \
            "0.29465, 0.29156, 0.28668, 0.28081, 0.27759", \
            "0.34922, 0.34782, 0.34705, 0.34754, 0.34945", \
            "0.42647, 0.42526, 0.42451, 0.42435, 0.42434" \
          );
        }
      }
    }
  }
}
