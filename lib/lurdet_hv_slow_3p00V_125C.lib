library (lurdet_hv_slow_3p00V_125C) {
  comment : "lurdet_hv: 3.3 V thick-oxide cells on IHP SG13G2; corner slow_3p00V_125C (mos_ss, 3.00 V, 125 C); NLDM from ngspice on Magic RC extraction (lurdet.char); internal_power per output edge = (E_VDD + E_VSS) / 2 - C_load * VDD^2 / 2 (the split of the kit's sg13g2_stdcell), E_VDD and E_VSS = VDD x the charge through each rail pin less leakage";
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
      value : 30.894;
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
}
