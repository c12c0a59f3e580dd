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
    cell_leakage_power : 0.88155;
    leakage_power () {
      value : 0.10801;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.5011;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.37633;
      when : "A&!B";
    }
    leakage_power () {
      value : 2.5407;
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
}
