/* A two-input NAND (tests/cases/resim/nand2_case.spice) for tests/test_resim.py: a 2 x 2 grid,
   leakage states named the way the kit's sg13g2_stdcell names them (with the output), a power
   group with a `when`.  The test fills the dollar names (string.Template): zeros for the run
   that takes the bench's own figures, then those figures. */
library (nand2_case_$corner) {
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
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.002, 0.01");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.002, 0.01");
  }
  cell (nand2_case) {
    cell_leakage_power : $cell_leakage_power;
    leakage_power () {
      value : $leak_00;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : $leak_01;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : $leak_10;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : $leak_11;
      when : "A&B&!Y";
    }
    pin (A) {
      direction : input;
      capacitance : $A_capacitance;
      rise_capacitance : $A_rise_capacitance;
      rise_capacitance_range ($A_rise_capacitance_range);
      fall_capacitance : $A_fall_capacitance;
      fall_capacitance_range ($A_fall_capacitance_range);
    }
    pin (B) {
      direction : input;
      capacitance : $B_capacitance;
      rise_capacitance : $B_rise_capacitance;
      rise_capacitance_range ($B_rise_capacitance_range);
      fall_capacitance : $B_fall_capacitance;
      fall_capacitance_range ($B_fall_capacitance_range);
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0, 0", "0, 0");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0, 0", "0, 0");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (power_2x2) {
          values ($A_rise_power);
        }
        fall_power (power_2x2) {
          values ($A_fall_power);
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_2x2) {
          values ($B_rise_power);
        }
        fall_power (power_2x2) {
          values ($B_fall_power);
        }
      }
    }
  }
}
