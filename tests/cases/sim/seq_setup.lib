/* A small Liberty written for tests/test_sim_seq.py: the setup groups of a double-edge flop's
   D pin as the project's Liberty writes them (setup_rising / setup_falling, rise_ and
   fall_constraint, index_1 D transition, index_2 CLK transition), with
   numbers chosen so that the bench's transition (0.2 ns, between the grid points 0.05 and 0.6)
   needs interpolation.  Not a characterization. */
library (seq_setup_test) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.6");
    index_2 ("0.05, 0.6");
  }
  cell (hvdetffs_1) {
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.6");
          index_2 ("0.05, 0.6");
          values ("0.10, 0.21", "0.32, 0.43");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.6");
          index_2 ("0.05, 0.6");
          values ("1.0, 1.1", "1.2, 1.3");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.6");
          index_2 ("0.05, 0.6");
          values ("9, 9", "9, 9");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.6");
          index_2 ("0.05, 0.6");
          values ("9, 9", "9, 9");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.6");
          index_2 ("0.05, 0.6");
          values ("0.40, 0.40", "0.40, 0.40");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.6");
          index_2 ("0.05, 0.6");
          values ("-0.05, 0.06", "0.06, 0.17");
        }
      }
    }
  }
}
