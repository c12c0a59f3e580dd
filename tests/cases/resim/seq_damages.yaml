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
