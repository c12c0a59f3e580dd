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
    python3 -m indep seq LIB CELL --corner typ [--netlist N]    # a double-edge flop

## What the gate covers

Every cell of `tech/cells.txt`, at every corner, in `build/lib` and `lib`. A cell whose extracted
netlist has signal ports is a logic cell: the Liberty must hold it, and the bench checks every
timing arc the functions ask for (each input an output's function depends on, any number of
inputs), and the cell's energy and charge figures below. A cell that the Liberty makes sequential
(a pin with `clock : true`, or a statetable / ff / latch group) gets the flop bench below
instead. A cell with rails only (tap, fill) must have no signal pin in the Liberty. A cell of the
list that the Liberty lacks fails the gate.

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

## Double-edge flops (seq.py)

For a seq cell (the Liberty contract of issue 6: clock pin `clock : true`, data pin, one output with
`state_function` IQ or !IQ, a statetable), at both corners, on the extracted netlist:

- **structure**: one statetable over (CLK, D) -> one state that takes D on R and on F and holds
  on N, no ff / latch group, `min_pulse_width_high` and `_low` on the clock pin, one
  rising_edge and one falling_edge group on the output, the four constraint groups on D;
- **CLK->Q** of the rising_edge and falling_edge groups (cell_rise, cell_fall, rise_transition,
  fall_transition) at gate.yaml's `points` (CLK slew index, load index: [0][0], [-1][-1], [2][1]),
  within max(5 %, 2 ps) as the logic arcs.  One deck per point: six CLK edges one phase apart
  (D at the slew `clkq_d_slew_ns`, changed a window after an edge and T_LONG = 5 ns before the
  next: the 'long setup'), taking D = 0, 1, 0, 0, 1, 0; edges 1 (falling), 2 (rising), 4
  (rising) and 5 (falling) give each edge with each output direction.  The output's levels
  before and after each measured edge must be the old and the new value (an edge that does not
  capture fails the check, whatever the table says);
- **setup_rising, hold_rising, setup_falling, hold_falling** (rise_constraint and
  fall_constraint) at `constraint_points` (D slew index, CLK slew index: [0][0]), and
  **min_pulse_width_high / _low**, by bisection: every search of a cell and corner stepped
  together, each instance of a step in a deck of its own (in one deck every instance takes every
  time step any of them needs: a step of 30 searches took 62 s in one deck, about 1.4 s an
  instance alone), both ends of each range first (the low end must fail and the high end pass, else the
  check fails naming the range), then `steps` halvings (11: 2.4 ps over the constraint range of
  5 ns, 1.5 ps over the pulse range of 3 ns).  Criteria as the contract: setup passes when the
  output shows the new value a window after the edge and CLK->Q is at most 10 % above the
  long-setup reference (D changed T_LONG before CLK and held, same step; gate.yaml
  `pushout_floor_ns` would allow max(10 % of the reference's magnitude, the floor): 0, as the
  contract); hold the same with D
  set T_LONG before and returned to the old value x after CLK's 50 %.  rise/fall_constraint is
  the direction of the D transition that is timed (before the edge for setup, after it for
  hold).  A pulse passes when the output shows the old value before the pulse, crosses its
  threshold once after the pulse starts and shows the new value a window after (D set T_LONG
  before, both data values searched, the wider counts); a pulse narrower than a full swing at
  `pulse_clk_slew_ns` is a triangle with the same slopes.  The figure is the least passing
  value (the upper end of the last bracket).  Tolerance: max(5 %, 2 ps + the bench's resolution
  + the characterizer's stated resolution `resolution_s`): both figures are upper ends of
  brackets around the same boundary.

The conditions the contract leaves open (the load of the constraint and pulse runs, D's slew in
the CLK->Q runs, CLK's slew in the pulse runs) are set in gate.yaml `seq` to the
characterizer's, so that a figure is compared under the conditions it was made in.

### A flop with a reset (hvdetffr_1, the reset contract)

The bench finds the reset from the Liberty alone: of the two inputs besides the clock, the one
with recovery / removal groups or the output's clear arc names; its active level and state from
the statetable's reset row (clock and D '-', the reset at a level, a fixed next state).  Every
other instance holds the reset released.  Beside the figures above:

- **structure**: the statetable over (CLK, D, RESET_B) with the reset row and every clock row
  with the reset released (H), one `clear` arc on the output related to the reset, the four
  timing types recovery_rising / _falling and removal_rising / _falling on the reset related to
  CLK, and its min_pulse_width_low;
- **clear** (cell_fall and fall_transition of the clear arc) at `points`, within max(5 %, 2 ps):
  two more instances in each CLK->Q deck (no deck of their own), CLK ending low / high after two
  edges that store D = 1, then RESET_B falls at the point's slew into the point's load; the
  table must hold the larger of the two (the contract), and both must clear Q;
- **recovery_rising / _falling, removal_rising / _falling** (the release's rise_constraint) at
  `constraint_points` and **min_pulse_width_low** of RESET_B, by bisection in the same decks as
  the other searches (six instances more per deck, two more long-recovery references in the
  first): D = 1 stored by two edges, RESET_B falls 1 ns after the second edge's ramp and rises
  `x` before (recovery: the edge must take D within the push-out of the reference released
  T_LONG before) or after (removal: the output stays 0 T_WATCH = 5 ns after the release, with no
  threshold crossing after the edge) the measured edge; the pulse: CLK steady low and high, a
  low pulse `x` wide (50 % to 50 %) that must bring Q to 0 with one crossing.  Tolerances as the
  constraints and pulse widths above.

Damaged copies (tests/cases/resim/seq_damages.yaml, the flops with a reset only): the clear
delay halved (every cell_fall entry of the clear arc misses), recovery and removal swapped on
each edge (every recovery and removal entry misses: they differ by 130 to 250 ps), the reset
row dropped from the statetable (the structure fails, every figure as before).  Tolerance edges
at 0.9 / 1.1 of the tolerance for the clear arc, the constraints with recovery and removal, and
the pulse widths with the reset's.  Structural damages: no min_pulse_width_low on RESET_B, a
removal group missing, clock rows with RESET_B '-', a preset arc for the clear.

On the stand-in of hvdetffr_1 (its hand schematic in the extraction's form, no wiring
parasitics; the reference Liberty's figures, ps; clear at RESET_B 0.05 / 0.6 ns and 1 fF,
constraints at RESET_B = CLK = 0.2 ns and 15 fF):

| corner | clear cell_fall (0.05 ns / 0.6 ns) | recovery R / F | removal R / F | RESET_B mpw low | setup R rise/fall | setup F rise/fall |
|---|---|---|---|---|---|---|
| typ | 231 / 424 | 126 / 2 | -59 / 46 | 305 | 190 / 129 | 95 / 183 |
| slow | 363 / 551 | 166 / 29 | -84 / 43 | 390 | 241 / 180 | 136 / 256 |

The simulation gate (lurdet.simgate.seq), by its own criteria and bisection, finds on the same
netlist recovery 127 / 1 ps and removal -58 / 48 ps at typ, 168 / 27 and -81 / 45 ps at slow.

Decks start without an operating point (`uic`; the supply and every source ramp up from 0 V in
0.1 ns): with many bistable instances ngspice's gmin and source stepping fail on some decks.  The
largest step is 5 ps in the CLK->Q decks (delays within 0.3 ps and transitions within 1.1 ps of
2 ps runs) and 20 ps in the bisection decks, which compare delays against a reference of the same
deck (delays within 0.5 ps of 2 ps runs).  A run that stops on 'timestep too small' (seen at a
CLK edge with D on a pass device's drain, at one step size and not the next) is run again at the
next step size of a fixed list (5, 4, 3 ps; 20, 15, 10 ps).  Each deck text runs once per
process: the built Liberty, its copy and the tests' damaged copies share the decks.

Cost per seq cell and corner: one CLK->Q deck per point (3) and the bisection decks (both ends,
then 11 steps: 12) = 15 ngspice runs (a run stopped on 'timestep too small' adds one); on one
core 45 s (hvdetffk_1, typ) to 87 s (hvdetffs_1, slow) on the schematic: about 4 min on one core
for both flops at both corners.  build/lib and lib share the runs.  tests/test_resim_seq.py takes
about 5 min on one core (304 s on the extraction: four reference runs, the damaged copies reuse
their decks).

Not covered for seq cells: internal power, leakage and pin capacitance (the energy bench runs on
logic cells only).  Leakage was tried (one instance per (CLK, D, state), the state set by two CLK
edges, currents averaged over 5-10 us): on the stand-in, hvdetffk_1's weakly held nodes are still
draining then (two of its eight states come out negative, -2.5 and -25.6 pW at typ, and a 1-2 us
window gives up to 5x other values), so a per-state figure depends on the window and the history
as much as on the cell; a 1.5 % check against another bench would compare those, not the cell.
hvdetffs_1 draws a static current in six of its eight states (5.6 to 177 uW at typ: the ratioed
output stage its cell.yaml describes).

Tests (tests/test_resim_seq.py): a reference Liberty per flop and corner filled from the bench's
own simulation (tests/cases/resim/seq_template.lib: CLK->Q 2 x 2, one constraint point, both
pulse widths) passes, and every figure of one kind moved by 0.9 of its tolerance either way
passes while 1.1 fails.  Damaged copies (tests/cases/resim/seq_damages.yaml): CLK->Q tables
halved, rising_edge and falling_edge swapped, setup halved, hold values where setup belongs; each
misses exactly at the entries the damage moves past their tolerance (predicted from the good
copy's table and simulated values), and the entries it leaves within it are printed as NOT
CAUGHT.  Structural damages (an ff group, a single-edge statetable, no min_pulse_width_low, no
falling_edge group) and bad input fail with clear messages.

On the extraction (the reference Liberty's own figures; CLK->Q at CLK 0.05 ns / 5 fF, constraints
at D = CLK = 0.2 ns and 15 fF, ps):

| cell, corner | CLK->Q rise/fall, rising edge | falling edge | setup R rise/fall | hold R rise/fall | setup F rise/fall | hold F rise/fall | mpw high/low |
|---|---|---|---|---|---|---|---|
| hvdetffk_1 typ | 197 / 268 | 308 / 349 | 173 / 75 | 163 / -5 | 217 / 166 | -169 / -149 | 277 / 223 |
| hvdetffk_1 slow | 289 / 473 | 466 / 611 | 322 / 83 | 183 / 12 | 344 / 192 | -247 / -169 | 362 / 302 |
| hvdetffs_1 typ | 260 / 253 | 306 / 809 | 285 / 1577 | -171 / -196 | 434 / 180 | -152 / -127 | 472 / 1295 |
| hvdetffs_1 slow | 432 / 380 | 465 / 1205 | 371 / 2290 | -188 / -198 | 971 / 239 | -206 / -147 | 845 / 1690 |

(hvdetffs_1 has Q_N: its rise is D = 0 captured.)  The edges swap is caught at every CLK->Q entry
of hvdetffs_1; on hvdetffk_1 at 20 of 32 entries (typ) and 16 of 32 (slow): its output
transitions (one output stage makes both edges' transitions), and at typ cell_fall at slew
0.6 ns, agree across the edges within the tolerance and are printed as NOT CAUGHT.

## Critical charge (qcrit.py)

    python3 -m indep.qcrit [--json build/reports/qcrit.json] [--cells C1,C2] [--corners typ,slow]

Checks `lurdet.radiation.qcrit`'s figures (build/reports/qcrit.json): for each flop and corner, the
weakest storage node with a figure must not upset at 0.9 x Qcrit and must upset at 1.1 x Qcrit.
Its own deck (one per flop and corner: two struck instances and one that stores the other
value), its own strike (an independent EXP current source, out of or into the node as the file's
`pull` says; the levels it reads before the strike must agree with that direction) and its own
forced time points around the strike; it states the conditions of the figures itself (COND: the
strike's time constants, the upset check 10 ns after it, the two storing edges) and fails a file
made under others.  Our flops' pins from their cell.yaml, the kit's sg13g2_dfrbp_1 from its own
table (KIT).  About 1.5 s a flop and corner on one core (9 s for three flops at both corners).

## Exit status and reports

Exit status: 0 pass, 1 a check failed, 2 bad input (missing or unreadable Liberty or netlist,
missing ngspice or kit).  Reports: `build/reports/resim.txt`; decks and logs in
`build/run/resim/`.  `make resim` takes about 25 s on 2 cores (the two energy decks, about
20 s each, run side by side).
