library (lurdet_hv_slow_3p00V_125C) {
  comment : "lurdet_hv: 3.3 V thick-oxide cells on IHP SG13G2; corner slow_3p00V_125C (mos_ss, 3.00 V, 125 C); NLDM from ngspice on Magic RC extraction (lurdet.char); internal_power per output edge = (E_VDD + E_VSS) / 2 - C_load * VDD^2 / 2 (the split of the kit's sg13g2_stdcell), E_VDD and E_VSS = VDD x the charge through each rail pin less leakage; double-edge flops (statetable, both edges): CLK->Q with D settled half a period before the edge; setup / hold = the least time from D's 50 % to CLK's 50 % (hold: CLK's 50 % to D's 50 %, D returning to the old value) at which Q takes (keeps) the new value with CLK->Q at most 10 % (at least 0.02 ns) above its long-setup value, and min_pulse_width = the narrowest CLK pulse (50 % to 50 %, CLK transition 0.2 ns) after whose edges Q is correct, each by bisection in 10 steps over a stated range, both ends simulated first (Q load 0.015 pF); CLK internal_power with D steady, D internal_power with CLK steady, the output's internal_power the mean of the rising- and falling-edge events; leakage: the power VDD, CLK and D deliver, averaged 95-100 us after the state is set";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 3;
  voltage_map (VDD, 3);
  voltage_map (VSS, 0);
  voltage_map (VNW, 3);
  voltage_map (VPW, 0);
  operating_conditions (slow_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  default_operating_conditions : slow_3p00V_125C;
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
    cell_leakage_power : 56.433;
    leakage_power () {
      value : 20.4;
      when : "!A";
    }
    leakage_power () {
      value : 92.467;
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
      capacitance : 0.0058016;
      rise_capacitance : 0.0058679;
      rise_capacitance_range (0.0053117, 0.0062018);
      fall_capacitance : 0.0057353;
      fall_capacitance_range (0.0051107, 0.0061994);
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
            "0.053839, 0.08504, 0.15991, 0.34279, 0.77878", \
            "0.084489, 0.12827, 0.20702, 0.38912, 0.82517", \
            "0.13122, 0.19676, 0.31359, 0.52247, 0.95473", \
            "0.19946, 0.29553, 0.46274, 0.75549, 1.2593", \
            "0.25678, 0.37625, 0.58351, 0.94058, 1.5497" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.03787, 0.078974, 0.18391, 0.44629, 1.076", \
            "0.067799, 0.10484, 0.19158, 0.44629, 1.076", \
            "0.11924, 0.171, 0.27141, 0.48501, 1.0761", \
            "0.20859, 0.28449, 0.41604, 0.66579, 1.1799", \
            "0.29099, 0.38793, 0.55064, 0.83806, 1.3776" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.049827, 0.076634, 0.14063, 0.29666, 0.66849", \
            "0.074287, 0.11481, 0.18541, 0.34064, 0.71236", \
            "0.099979, 0.1632, 0.2742, 0.46686, 0.83559", \
            "0.12031, 0.21359, 0.3758, 0.65536, 1.1221", \
            "0.1246, 0.24066, 0.44236, 0.78787, 1.362" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.028919, 0.061489, 0.14549, 0.35555, 0.85972", \
            "0.059006, 0.08983, 0.1557, 0.35555, 0.85972", \
            "0.11375, 0.16149, 0.24514, 0.40758, 0.86286", \
            "0.2067, 0.28101, 0.40262, 0.6124, 1.0019", \
            "0.2927, 0.38932, 0.54491, 0.80073, 1.2403" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.01428, 0.015662, 0.017164, 0.018145, 0.018617", \
            "0.01903, 0.018078, 0.017651, 0.017953, 0.018412", \
            "0.038331, 0.034783, 0.030101, 0.025463, 0.022279", \
            "0.085637, 0.07962, 0.069799, 0.056709, 0.043258", \
            "0.13944, 0.132, 0.11891, 0.099305, 0.076133" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.013658, 0.015143, 0.0167, 0.017707, 0.018191", \
            "0.017944, 0.017298, 0.017207, 0.017655, 0.018094", \
            "0.037381, 0.034254, 0.029931, 0.025649, 0.022553", \
            "0.085024, 0.079837, 0.070882, 0.058259, 0.045063", \
            "0.13907, 0.13275, 0.12111, 0.10256, 0.079715" \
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
    cell_leakage_power : 61.993;
    leakage_power () {
      value : 8.2539;
      when : "!A&!B";
    }
    leakage_power () {
      value : 30.895;
      when : "!A&B";
    }
    leakage_power () {
      value : 25.222;
      when : "A&!B";
    }
    leakage_power () {
      value : 183.6;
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
      capacitance : 0.0070284;
      rise_capacitance : 0.0069783;
      rise_capacitance_range (0.0059417, 0.007701);
      fall_capacitance : 0.0070785;
      fall_capacitance_range (0.0062849, 0.0077035);
      max_transition : 2.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0069338;
      rise_capacitance : 0.0070767;
      rise_capacitance_range (0.0066246, 0.007356);
      fall_capacitance : 0.0067908;
      fall_capacitance_range (0.0061874, 0.0073041);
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
            "0.071412, 0.1039, 0.18067, 0.36512, 0.80194", \
            "0.11037, 0.14953, 0.2256, 0.40964, 0.84739", \
            "0.17554, 0.23238, 0.34096, 0.54318, 0.97641", \
            "0.2804, 0.36333, 0.51661, 0.79454, 1.2859", \
            "0.37468, 0.47809, 0.66802, 1.0051, 1.593" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.052145, 0.094089, 0.19901, 0.46138, 1.0911", \
            "0.079872, 0.11254, 0.20332, 0.46138, 1.0911", \
            "0.13398, 0.18094, 0.2783, 0.49417, 1.0911", \
            "0.22993, 0.29683, 0.42091, 0.66642, 1.1855", \
            "0.31706, 0.40236, 0.55498, 0.83411, 1.3718" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.062946, 0.090142, 0.15508, 0.31319, 0.68957", \
            "0.086937, 0.1238, 0.1934, 0.35068, 0.72698", \
            "0.10865, 0.16454, 0.26952, 0.46099, 0.8345", \
            "0.11447, 0.19608, 0.34748, 0.61825, 1.0848", \
            "0.099367, 0.20059, 0.38801, 0.72066, 1.2861" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.046229, 0.081021, 0.16781, 0.38459, 0.90478", \
            "0.075666, 0.10685, 0.17717, 0.38459, 0.90478", \
            "0.13438, 0.17734, 0.26158, 0.43633, 0.90899", \
            "0.23867, 0.30298, 0.41761, 0.62912, 1.0485", \
            "0.33474, 0.41794, 0.56293, 0.81346, 1.2731" \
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
            "0.09243, 0.12359, 0.19841, 0.38143, 0.8176", \
            "0.13916, 0.17222, 0.24553, 0.42784, 0.86391", \
            "0.22682, 0.27388, 0.3717, 0.56441, 0.99536", \
            "0.37547, 0.4412, 0.57388, 0.83255, 1.3093", \
            "0.51496, 0.5956, 0.75693, 1.0641, 1.6285" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.078176, 0.12038, 0.22554, 0.48812, 1.1181", \
            "0.099277, 0.13375, 0.22851, 0.48812, 1.1181", \
            "0.15964, 0.20395, 0.29755, 0.51777, 1.1181", \
            "0.2616, 0.32162, 0.4408, 0.68372, 1.208", \
            "0.35529, 0.43058, 0.57346, 0.84874, 1.3872" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.072767, 0.099937, 0.16464, 0.32249, 0.69872", \
            "0.086465, 0.11996, 0.18896, 0.34693, 0.72355", \
            "0.090043, 0.13941, 0.23387, 0.41609, 0.79278", \
            "0.062632, 0.13342, 0.26765, 0.51154, 0.95215", \
            "0.012091, 0.0994, 0.26495, 0.56267, 1.078" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.046474, 0.081053, 0.16781, 0.38459, 0.90478", \
            "0.07122, 0.10031, 0.17522, 0.38463, 0.90478", \
            "0.1378, 0.16998, 0.24409, 0.42496, 0.91066", \
            "0.25249, 0.29885, 0.39216, 0.58414, 1.0174", \
            "0.35559, 0.41515, 0.53169, 0.75138, 1.1956" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.020403, 0.022663, 0.025416, 0.027426, 0.028437", \
            "0.023868, 0.023665, 0.02431, 0.025979, 0.027585", \
            "0.04422, 0.041348, 0.037289, 0.033321, 0.031014", \
            "0.096221, 0.090964, 0.081742, 0.06867, 0.054749", \
            "0.15579, 0.14924, 0.13689, 0.11726, 0.09283" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.024867, 0.026353, 0.02798, 0.029103, 0.029666", \
            "0.02865, 0.028292, 0.028407, 0.028993, 0.029531", \
            "0.04936, 0.046475, 0.042281, 0.037921, 0.034616", \
            "0.10166, 0.096612, 0.087527, 0.074311, 0.060109", \
            "0.1614, 0.15518, 0.14326, 0.12372, 0.099128" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.023174, 0.023891, 0.024723, 0.025347, 0.025675", \
            "0.025996, 0.025479, 0.025127, 0.025185, 0.02541", \
            "0.046571, 0.043888, 0.039539, 0.034463, 0.030463", \
            "0.10088, 0.096205, 0.08715, 0.072978, 0.05694", \
            "0.16362, 0.15787, 0.14613, 0.12556, 0.098271" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.043957, 0.045424, 0.046897, 0.04785, 0.048312", \
            "0.045452, 0.045624, 0.046301, 0.047265, 0.047977", \
            "0.06514, 0.062643, 0.059178, 0.055675, 0.052938", \
            "0.11992, 0.11483, 0.10578, 0.092967, 0.079395", \
            "0.18309, 0.17671, 0.1645, 0.14473, 0.12031" \
          );
        }
      }
    }
  }
  cell (hvbuf_2) {
    area : 19.9584;
    cell_leakage_power : 169.25;
    leakage_power () {
      value : 205.31;
      when : "!A";
    }
    leakage_power () {
      value : 133.19;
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
      capacitance : 0.0059579;
      rise_capacitance : 0.0060137;
      rise_capacitance_range (0.0054101, 0.0062763);
      fall_capacitance : 0.0059021;
      fall_capacitance_range (0.0051941, 0.0062737);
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
            "0.16258, 0.18354, 0.22695, 0.32241, 0.54226", \
            "0.20782, 0.22841, 0.2712, 0.3662, 0.58612", \
            "0.28936, 0.31217, 0.35764, 0.45343, 0.67279", \
            "0.38542, 0.41162, 0.4627, 0.56352, 0.78326", \
            "0.44893, 0.47784, 0.5335, 0.64073, 0.86419" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.048386, 0.068147, 0.11629, 0.24232, 0.55505", \
            "0.049049, 0.068846, 0.11685, 0.2425, 0.55507", \
            "0.062069, 0.081905, 0.12766, 0.24776, 0.55626", \
            "0.082219, 0.10282, 0.14916, 0.26274, 0.56235", \
            "0.099659, 0.12119, 0.16868, 0.28068, 0.57374" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.18192, 0.20276, 0.24449, 0.3304, 0.51951", \
            "0.22965, 0.25017, 0.29145, 0.37713, 0.56632", \
            "0.32851, 0.3506, 0.39402, 0.4813, 0.67074", \
            "0.4701, 0.49525, 0.54351, 0.63555, 0.82596", \
            "0.58536, 0.61309, 0.66588, 0.76459, 0.95967" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.047073, 0.064506, 0.10364, 0.20151, 0.44743", \
            "0.047422, 0.064985, 0.10415, 0.20177, 0.44748", \
            "0.05936, 0.076939, 0.11496, 0.20878, 0.44977", \
            "0.079219, 0.098021, 0.13644, 0.22472, 0.45749", \
            "0.096814, 0.11712, 0.15741, 0.24493, 0.47064" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.10133, 0.10135, 0.10266, 0.10494, 0.10671", \
            "0.10404, 0.10353, 0.1039, 0.10555, 0.10745", \
            "0.12764, 0.12524, 0.12314, 0.12223, 0.1228", \
            "0.187, 0.18198, 0.17658, 0.17194, 0.16927", \
            "0.25367, 0.24682, 0.23853, 0.23089, 0.22519" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.088897, 0.088337, 0.08901, 0.090786, 0.092341", \
            "0.090958, 0.08998, 0.089955, 0.091339, 0.093049", \
            "0.11368, 0.11106, 0.10857, 0.10748, 0.10791", \
            "0.171, 0.16642, 0.1607, 0.15577, 0.15299", \
            "0.23617, 0.23031, 0.22208, 0.21394, 0.20802" \
          );
        }
      }
    }
  }
  cell (hvdetffk_1) {
    area : 57.6576;
    cell_leakage_power : 413.56;
    leakage_power () {
      value : 285.91;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 238.61;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 677.49;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 202.38;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 686.19;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 288.36;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 677.51;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 252.05;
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
      capacitance : 0.013955;
      rise_capacitance : 0.014046;
      rise_capacitance_range (0.011868, 0.015156);
      fall_capacitance : 0.013864;
      fall_capacitance_range (0.011152, 0.016026);
      max_transition : 2.5;
      min_pulse_width_high : 0.36328;
      min_pulse_width_low : 0.30078;
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.05716, 0.05653, 0.065867, 0.095143, 0.13003");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.02442, 0.023394, 0.033272, 0.06224, 0.096891");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.045787, 0.045198, 0.05483, 0.084129, 0.11914");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.035424, 0.03469, 0.044422, 0.07328, 0.10789");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0090006;
      rise_capacitance : 0.0060788;
      rise_capacitance_range (0.0049038, 0.0068549);
      fall_capacitance : 0.011922;
      fall_capacitance_range (0.0038888, 0.018295);
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "0.32813, 0.57031", \
            "0.49219, 0.64844" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "0.085938, -0.0078125", \
            "0.98437, 0.85938" \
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
            "0.1875, 0.11719", \
            "1.1953, 0.63281" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "0.015625, 0.070313", \
            "0.03125, -0.45312" \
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
            "0.34375, 1.5547", \
            "0.42188, 1.4609" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "0.19531, 0.15625", \
            "0.73438, 1.7969" \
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
            "-0.24219, -1.4297", \
            "-0.26562, -1.2656" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "-0.16406, 0.32813", \
            "-0.64062, -1.4922" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.037391, 0.039435, 0.049259, 0.072686, 0.099771");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.031454, 0.033373, 0.042548, 0.066574, 0.094736");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.049633, 0.050999, 0.059416, 0.081986, 0.10865");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.032394, 0.034414, 0.043743, 0.068337, 0.097116");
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
            "0.2435, 0.28891, 0.38675, 0.60361, 1.0982", \
            "0.28737, 0.33191, 0.42882, 0.64541, 1.1405", \
            "0.37377, 0.41848, 0.51648, 0.73252, 1.2272", \
            "0.47031, 0.51826, 0.61945, 0.84104, 1.3428", \
            "0.52422, 0.57671, 0.68457, 0.91287, 1.421" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.10719, 0.15102, 0.25657, 0.52185, 1.1702", \
            "0.10714, 0.15113, 0.25651, 0.52168, 1.1702", \
            "0.11711, 0.16066, 0.26497, 0.52452, 1.1702", \
            "0.13868, 0.17982, 0.28008, 0.53779, 1.1788", \
            "0.15712, 0.19826, 0.29623, 0.54786, 1.1867" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.39388, 0.47278, 0.64843, 1.0353, 1.8553", \
            "0.43239, 0.51145, 0.6871, 1.074, 1.894", \
            "0.63444, 0.7088, 0.87736, 1.2579, 2.075", \
            "1.1841, 1.2594, 1.4155, 1.7658, 2.546", \
            "1.7416, 1.8343, 2.0138, 2.3521, 3.0773" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.217, 0.29246, 0.46093, 0.82181, 1.5543", \
            "0.21723, 0.29255, 0.46096, 0.82181, 1.5543", \
            "0.21855, 0.29469, 0.46335, 0.8235, 1.5552", \
            "0.30674, 0.36834, 0.51027, 0.84198, 1.5629", \
            "0.43986, 0.5084, 0.6443, 0.93318, 1.5889" \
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
            "0.42024, 0.46552, 0.56353, 0.78117, 1.2771", \
            "0.46322, 0.50848, 0.60647, 0.82408, 1.32", \
            "0.5541, 0.5996, 0.69802, 0.91577, 1.4119", \
            "0.69135, 0.73635, 0.83407, 1.051, 1.5469", \
            "0.80648, 0.85143, 0.94928, 1.1667, 1.6627" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.11084, 0.1545, 0.25937, 0.52401, 1.1716", \
            "0.11083, 0.15449, 0.25932, 0.52396, 1.1716", \
            "0.11165, 0.15581, 0.26049, 0.52428, 1.1717", \
            "0.11231, 0.15609, 0.26055, 0.52351, 1.1715", \
            "0.11383, 0.15769, 0.26244, 0.52502, 1.1711" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.53306, 0.61053, 0.78419, 1.1691, 1.9873", \
            "0.57793, 0.65521, 0.82854, 1.2134, 2.0319", \
            "0.70717, 0.78365, 0.95559, 1.3395, 2.158", \
            "0.89582, 0.97501, 1.1533, 1.5477, 2.3692", \
            "1.0639, 1.1437, 1.3211, 1.7148, 2.5538" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.21483, 0.28937, 0.4572, 0.8188, 1.5526", \
            "0.21516, 0.28965, 0.45739, 0.81889, 1.5527", \
            "0.21854, 0.2924, 0.45913, 0.8197, 1.553", \
            "0.23211, 0.30831, 0.47985, 0.83963, 1.5604", \
            "0.24259, 0.31751, 0.48482, 0.84799, 1.5842" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.19182, 0.19594, 0.20559, 0.22622, 0.24889", \
            "0.19567, 0.19954, 0.20892, 0.22954, 0.25504", \
            "0.22434, 0.22762, 0.23617, 0.25615, 0.2878", \
            "0.29116, 0.29397, 0.30157, 0.32032, 0.3596", \
            "0.36386, 0.36653, 0.3738, 0.39189, 0.43353" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.17576, 0.17761, 0.18156, 0.18919, 0.15805", \
            "0.17498, 0.17681, 0.18068, 0.18826, 0.16558", \
            "0.19596, 0.19693, 0.19935, 0.20545, 0.1953", \
            "0.26869, 0.2688, 0.26891, 0.26992, 0.26729", \
            "0.36525, 0.36513, 0.36388, 0.36085, 0.35518" \
          );
        }
      }
    }
  }
  cell (hvdetffs_1) {
    area : 68.7456;
    cell_leakage_power : 1.2063e+07;
    leakage_power () {
      value : 1.2418e+07;
      when : "!CLK&!D&Q_N";
    }
    leakage_power () {
      value : 1.5389e+07;
      when : "!CLK&!D&!Q_N";
    }
    leakage_power () {
      value : 337.46;
      when : "!CLK&D&Q_N";
    }
    leakage_power () {
      value : 1.02e+06;
      when : "!CLK&D&!Q_N";
    }
    leakage_power () {
      value : 2.1365e+07;
      when : "CLK&!D&Q_N";
    }
    leakage_power () {
      value : 519.39;
      when : "CLK&!D&!Q_N";
    }
    leakage_power () {
      value : 4.5236e+07;
      when : "CLK&D&Q_N";
    }
    leakage_power () {
      value : 1.0784e+06;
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
      capacitance : 0.010429;
      rise_capacitance : 0.010504;
      rise_capacitance_range (0.0094055, 0.011714);
      fall_capacitance : 0.010354;
      fall_capacitance_range (0.0088273, 0.012045);
      max_transition : 2.5;
      min_pulse_width_high : 0.85156;
      min_pulse_width_low : 1.707;
      internal_power () {
        when : "!D&Q_N";
        rise_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.0028973, 0.0033636, 0.0027624, 0.0020194, 0.0012709");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.0053661, 0.0052147, 0.006548, 0.0096619, 0.012716");
        }
      }
      internal_power () {
        when : "D&!Q_N";
        rise_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.021467, 0.021802, 0.023302, 0.024765, 0.025965");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("-0.017559, -0.018402, -0.019817, -0.02077, -0.021418");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.012515;
      rise_capacitance : 0.012501;
      rise_capacitance_range (0.0070057, 0.015966);
      fall_capacitance : 0.012529;
      fall_capacitance_range (0.00813, 0.016423);
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "0.375, 0.84375", \
            "1.3203, 2.0391" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "2.3047, 3.4688", \
            "2.2031, 3.3281" \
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
            "-0.1875, 0.22656", \
            "-0.67969, 1.5391" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "-0.19531, -0.57031", \
            "0.53906, 0.76562" \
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
            "1.1094, 2.5469", \
            "1.4297, 2.8594" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "0.24219, 0.17969", \
            "0.88281, 1.4844" \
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
            "-0.20312, -1.1094", \
            "0.10156, -1.0781" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.2, 2.5");
          index_2 ("0.2, 2.5");
          values ( \
            "-0.14063, 0.375", \
            "-0.27344, 1.7188" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.071828, 0.077662, 0.098697, 0.14036, 0.18196");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.056411, 0.069497, 0.095644, 0.14071, 0.18509");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.17503, 0.17722, 0.19083, 0.23485, 0.28673");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          values ("0.038193, 0.040113, 0.049833, 0.075235, 0.10711");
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
            "0.38952, 0.43393, 0.52266, 0.71631, 1.1674", \
            "0.47751, 0.52208, 0.61095, 0.80459, 1.2557", \
            "0.7329, 0.77759, 0.8665, 1.06, 1.5109", \
            "0.98952, 1.0513, 1.1646, 1.3766, 1.8433", \
            "0.58, 0.62387, 0.71092, 0.90132, 1.3439" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.092306, 0.1326, 0.22766, 0.48039, 1.1141", \
            "0.09309, 0.13337, 0.2283, 0.48067, 1.1142", \
            "0.094144, 0.1345, 0.2292, 0.48106, 1.1143", \
            "0.15465, 0.19844, 0.2874, 0.50883, 1.1191", \
            "0.091955, 0.13125, 0.22457, 0.47414, 1.0999" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.3463, 0.38046, 0.45066, 0.60926, 0.98171", \
            "0.38696, 0.42112, 0.49132, 0.64992, 1.0224", \
            "0.44305, 0.4773, 0.54749, 0.70631, 1.0788", \
            "0.48111, 0.51558, 0.58598, 0.7446, 1.1167", \
            "0.47485, 0.50971, 0.58042, 0.73923, 1.1115" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.060467, 0.091638, 0.16882, 0.37192, 0.87391", \
            "0.060676, 0.091814, 0.16894, 0.37197, 0.87393", \
            "0.061361, 0.092362, 0.16936, 0.37239, 0.87408", \
            "0.062874, 0.093868, 0.17026, 0.37227, 0.87361", \
            "0.064982, 0.095894, 0.17161, 0.37297, 0.87392" \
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
            "0.42906, 0.46497, 0.54221, 0.72558, 1.1618", \
            "0.47172, 0.50765, 0.58489, 0.76825, 1.2044", \
            "0.59786, 0.6339, 0.71117, 0.89455, 1.3308", \
            "0.81544, 0.85173, 0.92903, 1.1122, 1.5483", \
            "1.0174, 1.0543, 1.1319, 1.3151, 1.7512" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.067062, 0.10445, 0.20216, 0.46047, 1.0895", \
            "0.067134, 0.10446, 0.20219, 0.46049, 1.0895", \
            "0.067888, 0.10516, 0.20251, 0.46056, 1.0895", \
            "0.069262, 0.10632, 0.20309, 0.46049, 1.0895", \
            "0.071513, 0.10845, 0.20428, 0.4609, 1.0894" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "1.2368, 1.3042, 1.4311, 1.6694, 2.1362", \
            "1.3, 1.3674, 1.4943, 1.7325, 2.1994", \
            "1.5311, 1.5984, 1.7253, 1.9636, 2.4305", \
            "2.0946, 2.1619, 2.2888, 2.5271, 2.9941", \
            "0.87187, 0.91312, 0.99317, 1.1617, 1.5478" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.18351, 0.23484, 0.33363, 0.54538, 1.0648", \
            "0.1835, 0.23482, 0.33363, 0.5454, 1.0649", \
            "0.18356, 0.23489, 0.33368, 0.54541, 1.0649", \
            "0.18357, 0.23491, 0.33371, 0.54546, 1.0649", \
            "0.085508, 0.11895, 0.19431, 0.39317, 0.90036" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.14769, 0.14657, 0.14574, 0.14546, 0.12851", \
            "0.15062, 0.14947, 0.14857, 0.14821, 0.13271", \
            "0.16002, 0.15875, 0.15768, 0.15715, 0.14445", \
            "0.19378, 0.1913, 0.18838, 0.18539, 0.17796", \
            "0.16674, 0.16569, 0.16508, 0.16535, 0.16531" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.05, 0.2, 0.6, 1.5, 2.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ( \
            "0.21793, 0.21593, 0.21298, 0.21014, 0.17789", \
            "0.21845, 0.21643, 0.21346, 0.21059, 0.18289", \
            "0.22331, 0.22124, 0.21824, 0.21541, 0.19347", \
            "0.24497, 0.24281, 0.2397, 0.23687, 0.22271", \
            "0.27401, 0.27298, 0.27249, 0.27302, 0.27469" \
          );
        }
      }
    }
  }
}
