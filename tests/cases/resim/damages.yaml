# Damaged copies of a Liberty file, written by tests/test_resim.py (with liberty-parser) from a
# good one.  The independent bench (python -m indep) must FAIL each of them.
halved:
  recipe: every value of cell_rise, cell_fall, rise_transition and fall_transition times 0.5
  scale: 0.5
swap_rise_fall:
  recipe: the cell_rise and cell_fall groups exchange their names (rise and fall swapped)
  swap: [cell_rise, cell_fall]
positive_unate:
  recipe: timing_sense of the inverter's arc set to positive_unate (the bench must see the
    output fall when the input rises in its own simulation)
  timing_sense: positive_unate
min_for_max:
  recipe: the values of all four tables reversed along both indices (rows and columns), so the
    smallest slew and load hold the largest value; the indices are unchanged
  reverse: true
# Energy and charge damages (bench: energy, indep/energy.py).  `missed` lists entries (as the
# bench names them) that must miss on the self-referenced Liberty; no entry of another kind may.
power_halved:
  recipe: every rise_power and fall_power value times 0.5
  bench: energy
  power_scale: 0.5
  missed: ["rise_power [0][0]", "rise_power [4][4]", "fall_power [0][0]", "fall_power [4][4]"]
power_swap_rise_fall:
  recipe: the rise_power and fall_power groups exchange their names (rise and fall swapped)
  bench: energy
  power_swap: [rise_power, fall_power]
  missed: ["rise_power [0][0]", "fall_power [0][0]"]
power_min_for_max:
  recipe: rise_power and fall_power values reversed along both indices (the smallest slew and
    load hold the largest point's value, and the other way round); the indices are unchanged
  bench: energy
  power_reverse: true
  missed: ["rise_power [0][0]", "rise_power [4][4]", "fall_power [0][0]", "fall_power [4][4]"]
leakage_halved:
  recipe: every leakage_power value and cell_leakage_power times 0.5
  bench: energy
  leakage_scale: 0.5
  missed: ["when !A", "when A", "cell_leakage_power"]
leakage_states_swapped:
  recipe: the leakage_power values move one group on (with two states, A=0 and A=1 exchange
    their values); cell_leakage_power, their mean, is unchanged
  bench: energy
  leakage_rotate: 1
  missed: ["when !A", "when A"]
leakage_min_for_max:
  recipe: cell_leakage_power (the mean over the input states) replaced by the smallest state's
    value
  bench: energy
  cell_leakage: min
  missed: ["cell_leakage_power"]
cap_halved:
  recipe: capacitance, rise_capacitance, fall_capacitance and both ranges of every input pin
    times 0.5
  bench: energy
  cap_scale: 0.5
  missed: ["A capacitance", "A rise_capacitance", "A fall_capacitance",
           "rise_capacitance_range min", "rise_capacitance_range max",
           "fall_capacitance_range min", "fall_capacitance_range max"]
cap_min_for_max:
  recipe: rise_capacitance_range and fall_capacitance_range written (max, min)
  bench: energy
  cap_range_swap: true
  missed: ["rise_capacitance_range min", "rise_capacitance_range max",
           "fall_capacitance_range min", "fall_capacitance_range max"]
