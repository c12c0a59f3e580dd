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
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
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
