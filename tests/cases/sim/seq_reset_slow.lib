/* A small reference Liberty for tests/test_sim_seq.py until the characterized one holds
   hvdetffr_1 (the flop with reset): its D setups and RESET_B recovery / removal at slow_3p00V_125C, as
   the project's Liberty writes them (the reset contract: recovery_rising / _falling and
   removal_rising / _falling on RESET_B, related_pin CLK, rise_constraint for the release), at the
   bench's one transition point (0.2 ns for D, RESET_B and CLK).  The figures are the simulation
   gate's own (lurdet.simgate.seq.edges at margin 0, bisected to 2.9 ps, the least passing value
   of each case) on the stand-in netlist of hvdetffr_1 (its hand schematic in the extraction's
   form, no wiring parasitics).  Not a characterization. */
library (seq_reset_slow) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.00;
  nom_temperature : 125;
  lu_table_template (constraint_1x1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.2");
    index_2 ("0.2");
  }
  cell (hvdetffr_1) {
    statetable ("CLK D RESET_B", "IQ") {
      table : "- - L : - : L, R L H : - : L, R H H : - : H, F L H : - : L, F H H : - : H, L - H : - : N, H - H : - : N";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.2");
          index_2 ("0.2");
          values ("0.2412");
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.2");
          index_2 ("0.2");
          values ("0.1797");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.2");
          index_2 ("0.2");
          values ("0.1357");
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.2");
          index_2 ("0.2");
          values ("0.2559");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.2");
          index_2 ("0.2");
          values ("0.1680");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.2");
          index_2 ("0.2");
          values ("0.0273");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.2");
          index_2 ("0.2");
          values ("-0.0811");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.2");
          index_2 ("0.2");
          values ("0.0449");
        }
      }
    }
    pin (Q) {
      direction : output;
      state_function : "IQ";
    }
  }
}
