/* Test input for tests/test_resim_seq.py, written by the test (not a characterized library):
   a double-edge flop's CLK->Q tables, constraints and pulse widths filled from the independent
   bench's own ngspice simulation (indep/seq.py) of the cell's netlist, so that the damage tests
   do not depend on the characterizer.  The CLK->Q grid is the corners and one interior point of
   tech/spec.yaml's grid; each constraint table holds the one point the bench checks.  A flop
   with a reset (the reset contract) gets its statetable's reset column and row, the reset pin
   (recovery and removal per edge, min_pulse_width) and the output's clear arc, from the same
   simulation; a flop without one gets none of them.  The leakage of every state (a `when` over
   CLK, D, the reset and the output) and cell_leakage_power, their mean, from the same
   simulation (indep/seqleak.py).  A clock-gated flop (cell.yaml clock_gated:) gets its CLK pin's
   internal_power when D = Q and when D != Q over the CLK->Q grid's slews, from the same
   simulation (indep/seqpower.py); another flop gets no power group.
   Placeholders (dollar names) are filled with string.Template. */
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
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("$d_slews");
    index_2 ("$clk_slews");
  }
$power_template  cell ($cell) {
    cell_leakage_power : $cell_leakage;
$leakage_groups    statetable ($statetable) {
      table : "$statetable_rows";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      min_pulse_width_high : $mpw_high;
      min_pulse_width_low : $mpw_low;
$clock_power    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ($setup_rising_rise_constraint);
        }
        fall_constraint (constraint_template) {
          values ($setup_rising_fall_constraint);
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ($hold_rising_rise_constraint);
        }
        fall_constraint (constraint_template) {
          values ($hold_rising_fall_constraint);
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ($setup_falling_rise_constraint);
        }
        fall_constraint (constraint_template) {
          values ($setup_falling_fall_constraint);
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ($hold_falling_rise_constraint);
        }
        fall_constraint (constraint_template) {
          values ($hold_falling_fall_constraint);
        }
      }
    }
$reset_pin    pin ($out) {
      direction : output;
      state_function : "$sf";
$clear_arc      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ($rising_edge_cell_rise);
        }
        rise_transition (delay_template) {
          values ($rising_edge_rise_transition);
        }
        cell_fall (delay_template) {
          values ($rising_edge_cell_fall);
        }
        fall_transition (delay_template) {
          values ($rising_edge_fall_transition);
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_template) {
          values ($falling_edge_cell_rise);
        }
        rise_transition (delay_template) {
          values ($falling_edge_rise_transition);
        }
        cell_fall (delay_template) {
          values ($falling_edge_cell_fall);
        }
        fall_transition (delay_template) {
          values ($falling_edge_fall_transition);
        }
      }
$out_power    }
  }
}
