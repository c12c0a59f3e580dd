# Damaged copies of a double-edge flop's Liberty, written by tests/test_resim_seq.py (with
# liberty-parser) from a good one.  The independent bench (python -m indep seq) must FAIL each
# wherever the damage moves a checked figure past its tolerance; `caught` says which entries must
# then miss.  Where a damage leaves a figure within the tolerance (the two edges, or setup and
# hold, agree that closely), the test prints it and the entry must pass.
clkq_halved:
  recipe: every value of cell_rise and cell_fall of the rising_edge and falling_edge groups
    times 0.5
  scale_edges: 0.5
  caught: every cell_rise and cell_fall entry
edges_swapped:
  recipe: the output's rising_edge and falling_edge timing groups exchange their timing_type
    (the falling edge's CLK->Q figures stated for the rising edge, and back)
  swap_edges: true
  caught: every CLK->Q entry where the two edges differ by more than the tolerance
setup_halved:
  recipe: every value of rise_constraint and fall_constraint of setup_rising and setup_falling
    times 0.5 (optimistic, the flop is said to need half the setup it needs)
  scale_setup: 0.5
  caught: every setup entry whose half is further than the tolerance from its value
hold_for_setup:
  recipe: the setup_rising and setup_falling tables take the values of hold_rising and
    hold_falling (min for max, the early constraint written where the late one belongs)
  hold_for_setup: true
  caught: every setup entry where setup and hold differ by more than the tolerance
# The reset contract (a flop with `reset:`, hvdetffr_1): applied to the flops with a reset only.
clear_halved:
  reset: true
  recipe: every value of cell_fall of the output's clear arc (related_pin RESET_B) times 0.5
  scale_clear: 0.5
  caught: every clear cell_fall entry
recovery_removal_swapped:
  reset: true
  recipe: the reset pin's recovery_rising and removal_rising groups exchange their timing_type,
    and so do recovery_falling and removal_falling (each edge's removal stated as its recovery)
  swap_recovery_removal: true
  caught: every recovery and removal entry where the two differ by more than the tolerance
reset_row_dropped:
  reset: true
  recipe: >-
    the statetable's reset row "- - L : - : L" removed (the reset no longer sets the state;
    the clock rows still name RESET_B released)
  drop_row: "- - L : - : L"
  caught_message: statetable has no reset row
  caught: the structure check (a statetable without its reset row), every figure as before
# Leakage (indep/seqleak.py): every flop.
leakage_halved:
  recipe: every leakage_power value and cell_leakage_power times 0.5
  scale_leakage: 0.5
  caught: every state and cell_leakage_power whose half is further than the tolerance from the
    simulation (a state under 3 pW is within the 1.5 pW floor)
leakage_doubled:
  recipe: every leakage_power value and cell_leakage_power times 2
  scale_leakage: 2.0
  caught: every state and cell_leakage_power whose double is further than the tolerance
leakage_swapped:
  recipe: the smallest and the largest leakage_power values exchanged (the two states that
    differ most; a state's figure stated for another)
  swap_leakage_extremes: true
  caught: both states, where they differ by more than the tolerance
cell_leakage_scaled:
  recipe: cell_leakage_power alone times 1.5 (the states as they are; not their mean)
  scale_cell_leakage: 1.5
  caught: cell_leakage_power
