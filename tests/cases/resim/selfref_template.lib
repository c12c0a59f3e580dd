/* Reference Liberty for tests/test_resim.py, written by the test: hvinv_1's tables, leakage and
   input capacitances are filled from the independent bench's own ngspice simulation of
   build/pex/hvinv_1.spice on the characterization grid of tech/spec.yaml.  Placeholders (dollar
   names) are filled with string.Template. */
library ($libname) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_voltage : $vdd;
  nom_temperature : $temp;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("$slews");
    index_2 ("$loads");
  }
  power_lut_template (power_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("$slews");
    index_2 ("$loads");
  }
  cell (hvinv_1) {
    cell_leakage_power : $cell_leakage_power;
    leakage_power () {
      value : $leakage_a0;
      when : "!A";
    }
    leakage_power () {
      value : $leakage_a1;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : $capacitance;
      rise_capacitance : $rise_capacitance;
      rise_capacitance_range ($rise_capacitance_range);
      fall_capacitance : $fall_capacitance;
      fall_capacitance_range ($fall_capacitance_range);
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : $sense;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("$slews");
          index_2 ("$loads");
          values ($cell_rise);
        }
        rise_transition (delay_template) {
          index_1 ("$slews");
          index_2 ("$loads");
          values ($rise_transition);
        }
        cell_fall (delay_template) {
          index_1 ("$slews");
          index_2 ("$loads");
          values ($cell_fall);
        }
        fall_transition (delay_template) {
          index_1 ("$slews");
          index_2 ("$loads");
          values ($fall_transition);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template) {
          index_1 ("$slews");
          index_2 ("$loads");
          values ($rise_power);
        }
        fall_power (power_template) {
          index_1 ("$slews");
          index_2 ("$loads");
          values ($fall_power);
        }
      }
    }
  }
}
