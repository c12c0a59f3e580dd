# indep: the independent re-simulation bench

Re-simulates Liberty timing tables, internal power, leakage and input capacitance with ngspice
on the extracted netlist and compares them. It shares no code with `lurdet/` (checked by
`tests/test_resim.py`): its own Liberty reading (the liberty-parser package), its own deck text
and ngspice invocation (`subprocess`, the kit `.spiceinit` copied into its run folder with
`set num_threads=1`), its own statement of the corners (`gate.yaml`, whose models, supply and
temperature the Liberty's `nom_voltage` and `nom_temperature` must match). Of `tech/` it reads
only the list of cell names (`tech/cells.txt`, gate.yaml's `cells_file`).

    python3 -m indep gate                      # gate.yaml: every cell, corner, Liberty directory
    python3 -m indep check LIB CELL PIN RELATED --corner typ [--point=0,0 --point=-1,-1 ...]
    python3 -m indep energy LIB CELL --corner typ

## What the gate covers

Every cell of `tech/cells.txt`, at every corner, in `build/lib` and `lib`. A cell whose extracted
netlist has signal ports is a logic cell: the Liberty must hold it, and the bench checks every
timing arc the functions ask for (each input an output's function depends on, any number of
inputs), and the cell's energy and charge figures below. A cell with rails only (tap, fill) must
have no signal pin in the Liberty. A cell of the list that the Liberty lacks fails the gate.

## Timing (bench.py)

Per point the deck drives the related pin with a linear PWL ramp whose time between the
Liberty's slew thresholds (20 % - 80 %) equals the table's slew index, loads the output with the
table's capacitance, ties the other inputs so that the output follows (from the pin's
`function`), and measures with `.meas` the 50 % delay and 20 - 80 % output transition after the
rising and after the falling input edge, and the settled output levels.  The levels give the
simulated sense (negative_unate: output 1, 0, 1), which must be the Liberty's `timing_sense`.
A table value passes when |sim - table| <= max(5 % of table, 2 ps).

## Energy and charge (energy.py)

One deck per cell and corner, built from the Liberty's indices, thresholds, functions and
`when`s (not its values), so the built Liberty, its committed copy and the tests' damaged copies
share one run (kept per process). The deck holds:

- a switching instance per timing arc and per point of that arc's timing table grid (the
  internal_power points are among them): the related input ramps up, and down one window later
  (3 ns + the slowest ramp + 30 ns per pF of the largest load; doubled, at most twice more, until
  every output ends within 0.1 % of VDD of its rail); side inputs at the first state that makes
  the output follow (the function and the power group's `when`), tied to the instance's own
  rails; the output loaded; its own VDD source and its own 0 V source on its VSS pin;
- a static instance per input state (all 2^N), every input on its own source.

Figures:

- **internal power** (rise_power / fall_power of each internal_power group, per related pin and
  `when`), at the gate.yaml `power_points` [0][0] and [-1][-1] of each table, with the kit's
  (`sg13g2_stdcell`) split: energy of an output edge = (E_VDD + E_VSS) / 2 - C_load VDD^2 / 2,
  E_VDD = VDD x the charge out of the VDD source over the window after the input edge, E_VSS =
  VDD x the charge into the VSS source, each less that rail's static power (of the state after
  the edge) x window.  rise_power is the edge where the group's pin rises.
- **leakage_power** of each `when` (which may name outputs, as the kit's `A&!Y`; each `when` must
  hold in exactly one input state, and each state must be named by exactly one group): the
  static power the cell takes from all its sources, VDD x I(VDD) + VDD x the current of each input
  held high (the gate current of the thick-oxide devices is negligible, so this equals VDD x
  I(VDD) to 0.01 % on hvinv_1).  **cell_leakage_power**: the mean over all input states.
- **capacitance** of each input pin: the charge the input source gives over its ramp (0 % to
  100 %) / VDD, at every grid point of every timing arc related to the pin:
  `rise_capacitance` / `fall_capacitance` the means over rising / falling ramps, `capacitance`
  their mean, `rise_capacitance_range` / `fall_capacitance_range` (min, max) the extremes.

A figure passes when |sim - table| <= max(rel x |table|, floor): rel 1.5 % for all three kinds;
floors 0.1 fJ, 0.1 fW, 0.01 fF (gate.yaml states why).  On hvinv_1 the bench agrees with the
characterizer to 0.026 % (energy), 0.061 % (leakage), 0.068 % (capacitance) at every grid point
of both corners.

### What the energy gate catches, and what "min for max" means for each kind

Damaged copies in `tests/cases/resim/damages.yaml` (bench: energy), each caught on the
self-referenced and the built Liberty at both corners:

| kind | factor of 2 | swap | min for max |
|---|---|---|---|
| internal_power | every value x 0.5 | rise_power and fall_power exchanged (they differ by 5.5 % typ, 4.5 % slow at [0][0] on hvinv_1) | the table's values reversed along both indices: [0][0] holds the largest point's value and [-1][-1] the smallest's |
| leakage_power | every state and cell_leakage_power x 0.5 | the states' values moved one group on (A=0 and A=1 exchanged on hvinv_1; they differ by 4.3x) | cell_leakage_power (the mean over the states) replaced by the smallest state's value: leakage has no min/max pair, the aggregate taken wrongly is its nearest meaning |
| capacitance | capacitance, rise/fall_capacitance and both ranges x 0.5 | - | rise_capacitance_range and fall_capacitance_range written (max, min) |

Tolerance edges (`tests/cases/resim/energy_tolerance.yaml`): every figure of one kind at +-1.4 %
passes and at +-1.6 % fails, on the comparison function and through the whole bench; a figure
below the floor's reach off by 0.9 floors passes and by 1.1 floors fails.  A two-input NAND
(`tests/cases/resim/nand2_case.spice`, schematic) with kit-style `when`s (`A&B&!Y`) and a power
group with a `when` checks the N-input handling: four states, two arcs.

The swap of rise_capacitance and fall_capacitance (2.1 % apart on hvinv_1 at typ, 2.3 % at slow)
is above 1.5 % too, but with little margin: it is not a test case.

## Exit status and reports

Exit status: 0 pass, 1 a check failed, 2 bad input (missing or unreadable Liberty or netlist,
missing ngspice or kit).  Reports: `build/reports/resim.txt`; decks and logs in
`build/run/resim/`.  `make resim` takes about 25 s on 2 cores (the two energy decks, about
20 s each, run side by side).
