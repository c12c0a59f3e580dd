# indep: the independent re-simulation bench

Re-simulates Liberty timing tables, internal power, leakage and input capacitance with ngspice
on the extracted netlist and compares them. It shares no code with `lurdet/` (checked by
`tests/test_resim.py`): its own Liberty reading (the liberty-parser package), its own deck text
and ngspice invocation (`subprocess` under one of the run's tool slots, the standalone
`toolslots.py` at the top of the repository, which holds no measuring code; the kit `.spiceinit`
copied into its run folder with `set num_threads=1`), its own statement of the corners (`gate.yaml`, whose models, supply and
temperature the Liberty's `nom_voltage` and `nom_temperature` must match). Of `tech/` it reads
the list of cell names (`tech/cells.txt`, gate.yaml's `cells_file`) and, as data (its own YAML
reading, `bench.spec`), `tech/spec.yaml`'s `seq_contract` and `char_seq`: the double-edge flops'
Liberty contract and the conditions its figures are made in, the one statement that the
characterizer and the sequential gate read too, so that the three cannot drift apart.  A missing
entry there is an error; gate.yaml refuses a copy of one (`REMOVED_SEQ_KEYS`).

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

Per point a deck of its own drives the related pin with a linear PWL ramp whose time between the
Liberty's slew thresholds (20 % - 80 %) equals the table's slew index, loads the output with the
table's capacitance, ties the other inputs so that the output follows (from the pin's
`function`), and measures with `.meas` the 50 % delay and 20 - 80 % output transition after the
rising and after the falling input edge, and the settled output levels.  The levels give the
simulated sense (negative_unate: output 1, 0, 1), which must be the Liberty's `timing_sense`.
A table value passes when |sim - table| <= max(5 % of table, 2 ps).

The window after each input ramp (3 ns + the ramp + 30 ns per pF of the load; the largest step
2 ps) is the point's own: in one deck of the three points every point took the slowest point's
window and every time step any point needed (hvmux2_1: 10 s a deck of three, 5 s for the three
decks of one).  tests/test_resim.py holds the per-point decks to that form: hvinv_1 at both
corners and hvmux2_1 A0 at slow, each against one deck of its three points, every compared figure
within 0.1 of its tolerance (at most 0.026: hvmux2_1 cell_fall [0][0] at slow, 0.36 ps; of
hvmux2_1's A0 and S and hvinv_1 at both corners measured, the largest); a 5 ps step moves
hvinv_1's rise_transition [0][0] by 0.14 of its tolerance, past it.  The reference Liberty of
those tests (bench.simulate_grid, the 25 points of the grid) comes from the same per-point decks.
The deck depends on the Liberty's indices, thresholds and functions, not its values: each deck
text runs once per process (bench.run_once), so the built Liberty, its committed copy and the
tests' damaged copies share the runs (a default arc's side states share the conditional arcs'
decks too).  tests/test_resim.py took 140 s of CPU (user + sys; ngspice 109 s) against 488 s
before the per-point decks and the shared runs (ngspice 459 s, of it 350 s in hvmux2_1's 36
decks of three points, 24 of them the damaged copies' repeats), measured side by side on the
same two cores.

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
  within max(5 %, 2 ps) as the logic arcs.  One instance per point: the contract's program
  (`seq_contract.clkq_edges`, the characterizer's order), six CLK edges one phase apart (D at
  `char_seq.data_slew_ns`, changed a window after an edge and the long setup,
  `seq_contract.long_setup_ns` = 5 ns, before the next), taking D = 0, 1, 0, 0, 1, 0; the edges
  whose D differs from the one before, 1 (rising), 2 (falling), 4 (falling) and 5 (rising), give
  each edge with each output direction.  The output's levels
  before and after each measured edge must be the old and the new value (an edge that does not
  capture fails the check, whatever the table says);
- **setup_rising, hold_rising, setup_falling, hold_falling** (rise_constraint and
  fall_constraint) at `constraint_points` (D slew index, CLK slew index: [0][0]), and
  **min_pulse_width_high / _low**, by bisection: every search of a cell and corner stepped
  together, each instance of a step in a deck of its own (in one deck every instance takes every
  time step any of them needs: a step of 30 searches took 62 s in one deck, about 1.4 s an
  instance alone), both ends of each range first (the low end must fail and the high end pass, else the
  check fails naming the range), then `steps` halvings (11: 2.4 ps over the constraint range of
  5 ns, 1.5 ps over the pulse range of 3 ns).  Every instance first stores the old value by the
  contract's storing edges (`seq_contract.history_edges`: two, of alternate kinds, a phase
  apart).  Criteria as the contract: setup passes when the output shows the new value a window
  after the edge and CLK->Q is within the push-out above the long-setup reference (D changed
  the long setup before CLK and held, same step): at most max(10 % of the reference's
  magnitude, 20 ps), `char_seq.pushout` and `pushout_floor_ns`, the characterizer's and the
  sequential gate's criterion (until issue 16 gate.yaml held a floor of 0 of its own; every
  reference at `constraint_points` is 275 ps or more, where 10 % is above 20 ps, so the
  verdicts did not change); hold the same with D set the long setup before and returned to the
  old value x after CLK's 50 %.  rise/fall_constraint is
  the direction of the D transition that is timed (before the edge for setup, after it for
  hold).  A pulse passes when the output shows the old value before the pulse, crosses its
  threshold once after the pulse starts and shows the new value a window after (D set the long
  setup before at `char_seq.data_slew_ns`, both data values searched, the wider counts); a
  pulse narrower than a full swing at `char_seq.mpw_clock_slew_ns` is a triangle with the same
  slopes.  The figure is the least passing
  value (the upper end of the last bracket).  Tolerance: max(5 %, 2 ps + the bench's resolution
  + the characterizer's stated resolution `resolution_s`): both figures are upper ends of
  brackets around the same boundary.

The conditions the contract leaves open (the load of the constraint and pulse runs,
`constraint_load_pf`; D's slew in the CLK->Q and pulse runs, `data_slew_ns`; CLK's slew in the
pulse runs, `mpw_clock_slew_ns`; the reset pulse's, `reset_pulse_slew_ns`) are read from
`tech/spec.yaml` `char_seq`, the characterizer's, so that a figure is compared under the
conditions it was made in.  gate.yaml `seq` keeps the bench's own search: its points, ranges and
steps.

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
  two more instances per CLK->Q point, CLK ending low / high after the storing edges (D = 1),
  then RESET_B falls at the point's slew into the point's load; the table must hold the larger
  of the two (the contract), and both must clear Q;
- **recovery_rising / _falling, removal_rising / _falling** (the release's rise_constraint) at
  `constraint_points` and **min_pulse_width_low** of RESET_B, by bisection in the same steps as
  the other searches (six instances more per step, two more long-recovery references in the
  first): D = 1 stored by the storing edges, RESET_B falls 1 ns after the last one's ramp and
  rises `x` before (recovery: the edge must take D within the push-out of the reference released
  the long setup before) or after (removal: the output stays 0 the contract's watch,
  `seq_contract.watch_ns` = 5 ns, after the release, with no threshold crossing after the edge)
  the measured edge; the pulse: CLK steady low and high, a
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
deck (delays within 0.5 ps of 2 ps runs).  Neither is coarser than it needs: at a 20 ps step
hvdetffk_1's CLK->Q figures at [0][0], typ, move by up to 0.93 of their tolerance; at 50 ps half
the bisection figures of the three flops at both corners move by one step (2.4 or 1.5 ps: 0.2 of
the tolerance) and one by two (hvdetffs_1 hold_rising fall_constraint at typ, 4.9 ps: 0.39).  A
run that stops on 'timestep too small' (seen at a CLK edge with D on a pass device's drain, at
one step size and not the next) is run again at the next step size of a fixed list (5, 4, 3 ps;
20, 15, 10 ps).  Each deck text runs once per
process: the built Liberty, its copy and the tests' damaged copies share the decks.

Every instance runs in a deck of its own (in one deck every instance takes every time step any of
them needs, and runs to the end of the longest), which ends T_TAIL = 0.1 ns after the
instance's last measure; the end is a breakpoint, which moves only the last steps before it:

- the CLK->Q instance after its sixth edge's window (not a phase later);
- each clear instance after its reset edge's window, a phase after its storing edges (three
  phases into the CLK->Q instance's six with the spec's two storing edges; hvdetffr_1 at [0][0], typ: 13.9 s for the three instances in one deck, 7.9 s for their
  three decks, every figure within 0.001 ps);
- a setup, hold or recovery instance, and a long-setup or long-recovery reference, after its
  check time (a window after the measured edge; the searches' common end is up to 3.3 ns later,
  4.5 ns on a flop with a removal search): the judge reads only the output before the edge, at
  the check, and its first threshold crossing after the edge, which comes before the check when
  the levels pass.  A pulse-width or removal instance keeps the searches' common end: its judge
  counts the output's threshold crossings over the whole run.

tests/test_resim_seq.py holds both to the former forms: hvdetffr_1's CLK->Q and clear instances
at [0][0], typ, against one deck of the three that runs to the end of the six edges, and
hvdetffr_1's setup_rising, hold_falling and recovery_rising probes at both ends of their last
bracket and the long-setup and long-recovery references against the searches' common end: every
figure within 0.1 of its tolerance (CLK->Q at a 20 ps step moves one past it; a deck that ends
before its check loses the check).

Cost per seq cell and corner: a CLK->Q instance per point (with a reset, two clear instances
more) and the bisection instances (both ends of every search and the references, then 11 steps:
160 for hvdetffk_1 and hvdetffs_1, 240 for hvdetffr_1; about 0.15 s of each is ngspice reading
the kit's models and the netlist), besides the leakage decks below; build/lib, lib and the
tests' copies share the runs.  tests/test_resim_seq.py took 1049 s of CPU (user + sys; ngspice
998 s: the bisection 675 s in 1109 runs, CLK->Q and clear 202 s in 50, leakage 46 s in 62, the
deck by hand 32 s, the tests holding the decks' forms 43 s) against 1231 s with the former
decks (the clear instances in the CLK->Q deck, every deck to its common end, the leakage at a
20 ns step: bisection 704 s, CLK->Q 306 s in 30, leakage 137 s), the two measured side by side
on the same two cores of a shared machine (one deck's CPU time varies by up to 60 % with the
machine's load).

Not covered for seq cells: internal power and pin capacitance (the energy bench runs on logic
cells only), but the clock pin's two groups of a clock-gated flop (below).

### The clock pin's power of a clock-gated flop (seqpower.py)

For a cell whose `cells/<cell>/cell.yaml` has `clock_gated:` (read as data: the cell's statement
that its CLK power is split), in the same check: the CLK pin must hold exactly one
internal_power group whose `when` names the reset-released states with D equal to the output
and one with D different (the bench's own Boolean reader); a missing, doubled or other group
fails.  At gate.yaml `power_points`' slew indices, with the output loaded with
`seq_contract.clock_power_load_pf`, two instances in decks of their own (own VDD and VSS sources,
the reset on the instance's VDD, 5 ps step, the window bench.WINDOW_MIN + the slowest ramp +
30 ns per pF, doubled up to twice until the output ends within 0.1 % of its rail): the contract's
steady program (`clock_steady_edges`) and its CLK->Q program (`clkq_edges`).  Energy of an edge:
(E_VDD + E_VSS) / 2 less each rail's static current (its mean over the window's last 0.5 ns) x
the window, less C VDD^2 / 2 when the output switches.  D = Q: per edge kind the mean of the two
kept edges, against the table; D != Q: the table plus the mean of the output's internal_power
related to CLK (rise and fall) at that slew and load, against the edge kind's mean capture (what
a power tool adds for a capture).  Tolerance: gate.yaml energy_tolerance.internal_power (1.5 %,
0.1 fJ).  The D != Q entry alone (the difference of the two edge kinds' captures, about 1 fJ) is
not resolved: halved it moves the sum by about 0.5 fJ of an allowance of about 5 fJ, and the
characterizer's 10 ps step moves it by up to 0.12 fJ.

On the stand-in of hvdetffcg_1 (its schematic, no wiring: a development netlist, not the cell's
figures) the bench's figures at 0.05 ns, typ, agree with the characterizer's within 0.08 % (D =
Q) and 0.14 % (the capture sums).  tests/test_resim_seq.py (test_clock_power_planted_cases, per
clock-gated flop and corner, on a reference Liberty filled from the bench's own figures): the
reference passes; every entry moved by 0.9 of its allowance either way passes and by 1.1 fails;
the two `when`s' values swapped are caught at all 8 entries; the D = Q group halved at its 4;
the D != Q group halved is predicted and printed (not resolved, above); a copy without either
group fails naming it.  Cost: 4 ngspice runs per cell and corner (two slews x two programs), about
10 s each on the stand-in; the damaged copies share them.


### Leakage of the flops (seqleak.py)

Every `leakage_power` group and `cell_leakage_power` of a seq cell, at both corners, in the same
check (`python -m indep seq`, the gate's seq jobs, tests/test_resim_seq.py).

- **States**: (CLK, D, IQ) with the reset released, and with the reset asserted (CLK, D) with
  IQ at the reset's state (from the statetable's reset row): 8 states, 12 with a reset.  Each
  `when` is read with the bench's own Boolean reader over CLK, D, the reset, the output pin (its
  value from its `state_function`, so the port's `Q_N` reads !IQ) and the state; it must hold in
  exactly one state, and each state must be named by exactly one group.
- **One instance per deck.**  The extraction puts about 17 ohm in series with every device's rail
  contact; at ngspice's default tolerances a deck's solution keeps microvolts of Newton error,
  tens of nA through those resistors, whose mean over the window does not vanish.  Eight flops
  in one deck read 550 - 620 pW per state on hvdetffk_1 (the committed Liberty's figures until
  now), one alone 0.4 - 6 pW.  Alone, at the default tolerances, one instance still reads up to
  13.5 pW away from its tight figure at typ, moving with the largest step (hvdetffr_1,
  CLK&D&RESET_B&Q: 3.6 pW at a 50 ns step, 9.3 pW at 20 ns, 9.4 pW tight): the bench runs at
  reltol 1e-6, vntol 1e-12, abstol 1e-15, where the figure moves by at most 0.1 pW with the
  largest step (10, 20, 50 ns) or a 1 fF load.
- **Stimulus** (the figure's definition, the characterizer's, `tech/spec.yaml` `seq_contract`): the
  transient starts from the operating point with CLK at the level opposite the state's, D at IQ
  and the reset released (the flop held there indefinitely); one CLK edge to the state's level,
  5 ns later the reset asserted (where the `when` says so), 5 ns later D to the state's value
  (the characterizer moves D before it asserts the reset); every edge at `leak_edge_slew_ns`
  (0.2 ns); every node 1e15 ohm to ground (`leak_shunt_ohm`, ngspice rshunt).  The three
  entries are the contract's, read from `seq_contract` as the characterizer reads them.  The output must
  show the state at the window's end.
- **Figure**: the power all sources deliver (VDD x the current out of VDD, plus VDD x the
  current out of each input held high), averaged over `leak_window_us` (95 - 100 us) after the
  last event.  `cell_leakage_power`: the mean over the states.
- **Tolerance** (gate.yaml `seq_leakage`): max(20 % of the table, 1.5 pW); 20 pW for a state
  whose operating point fails at tight tolerances and is simulated at the default ones (the
  port at typ with CLK high before the edge).  The comparison and its failure line are the
  energy check's (`energy.within`, `allowance`, `miss`), the output's level in a state the flop
  timing check's (`libread.outval`): one function each, no copy in seqleak.py.
- **Step**: the largest step is 100 ns at the tight tolerances (every such state of the three
  flops at both corners within 0.006 of its tolerance of a 10 ns run; the worst hvdetffk_1's
  !CLK&D&!Q at slow, 696.1 against 695.2 pW) and 20 ns at the default ones, where the figure
  moves with the step (hvdetffs_1 at slow, !CLK&!D&!Q_N: 15.48, 15.44, 14.72 uW at 10, 20,
  50 ns).  tests/test_resim_seq.py holds the 100 ns step to 20 ns on every state of hvdetffk_1
  at slow (within 0.006 of the tolerance, AGREE 0.1; a 5 us step moves one by 0.23).

Why these conditions: the figure is not a steady state.  The setting edge boosts held nodes
past the rails and they discharge for milliseconds (hvdetffr_1 at typ, !CLK&!D&!RESET_B&!Q:
7.5 pW at 100 us, 4.2 pW at 10 ms); hvdetffk_1 keeps its lows as charge and loses a stored 0
(Q goes to 1) 0.5 - 1 ms after the edge at slow and 20 - 50 ms at typ, its current growing
towards it (CLK&!D&!Q at slow: 390 pW at 50 us, 11.5 nW at 200 us; 595 pW at 100 us with a
0.2 ns edge, 1231 pW with a 0.1 ns one).  So the window, the edge and the history are part of
the figure, and the bench takes the characterizer's.  The port's figures depend on them by
orders of magnitude: its nodes n1 and n3 float behind its pass devices and set how far its
Schmitt stages conduct.  hvdetffs_1 at typ, CLK&!D&Q_N: 18.0 pW in the Liberty (the bench:
18.2 pW); 2.2 uW from the same operating point without the shunts; 161 uW when the state is
set by clocking (5 ns phases from power-up: n1 at 1.33 V after passing a 0, against 0.18 V
from the operating point with the shunts).  The Liberty's port figures hold for a flop held
indefinitely at the other clock level, not for one that was clocked (GAPS G3).  With the
shunts the bench reproduces them to 1.2 %; the shunts' own current is in every figure (0.6 pW
at typ on hvdetffk_1, 0.2 % at slow).

Measured on the extraction against the characterizer's one-instance figures (lurdet.char.seq
run_leak, default tolerances, one instance a deck):

| flop, corner | mean: characterizer / bench (pW) | worst state: characterizer / bench (pW) | its share of the tolerance |
|---|---|---|---|
| hvdetffk_1 typ | 4.07 / 4.02 (-1.4 %) | !CLK&!D&!Q: 0.59 / 0.37 (-37 %) | 0.15 |
| hvdetffk_1 slow | 413.2 / 398.9 (-3.5 %) | CLK&!D&!Q: 683.1 / 594.8 (-12.9 %) | 0.65 |
| hvdetffr_1 typ | 8.20 / 8.42 (+2.7 %) | !CLK&!D&RESET_B&!Q: 6.15 / 7.22 (+17.5 %) | 0.72 |
| hvdetffr_1 slow | 477.7 / 477.2 (-0.1 %) | !CLK&D&RESET_B&Q: 400.2 / 393.8 (-1.6 %) | 0.08 |
| hvdetffs_1 typ | 11.75 uW / 11.79 uW (+0.3 %) | CLK&!D&!Q_N: 7.09 / 7.17 (+1.2 %) | 0.06 |
| hvdetffs_1 slow | 12.06 uW / 12.06 uW (+0.0 %) | CLK&!D&!Q_N: 519.4 / 522.7 (+0.6 %) | 0.03 |

Every other state lies within 3.9 %, or 0.25 pW at typ, of the characterizer's, but
hvdetffr_1's !CLK&!D&!RESET_B&!Q at typ (+1.0 pW: the bench's operating point at tight
tolerances; from one at the default tolerances it reads the characterizer's figure to 0.2 %).
hvdetffk_1's CLK&!D&!Q at slow is the growing current above: the bench's deck reads 868 pW at
the default tolerances and 595 at the tight ones, the characterizer 683.  So rel 20 % leaves
7 % over the worst state and catches a figure doubled (off by 100 % of the simulation, allowed
40 %) or halved (off by 50 %, allowed 10 %); the floor 1.5 pW covers the 1.1 pW at typ, and
under twice it a halving is not resolved: hvdetffk_1's !CLK&!D&!Q at typ (0.59 pW) is the only
such state.  The port's !CLK&D&Q_N at typ (5.5 pW) needs the default tolerances (its operating
point fails at tight ones: gmin and source stepping fail, and ngspice's transient fallback finds
another point, 690 pW) and is held to their 20 pW resolution only; its three sibling states
draw 2.3 to 52 uW.  The committed Liberty of this issue (leakage from eight instances a deck)
fails at every hvdetffk_1 figure (555 - 701 pW at typ against 0.37 - 6.1 pW simulated).

Cost: 8 or 12 decks of one instance per cell and corner, about 0.4 - 1.8 s each on one core
(about 70 s for the three flops at both corners; 140 s at the former 20 ns step of the
tight-tolerance decks); build/lib, lib and the tests' copies share them.
tests/test_resim_seq.py with them took 1588 s on one core (three flops, both corners; two
ngspice runs at a time on the one core).

Tests (tests/test_resim_seq.py): a reference Liberty per flop and corner filled from the bench's
own simulation (tests/cases/resim/seq_template.lib: CLK->Q 2 x 2, one constraint point, both
pulse widths, the leakage of every state with a `when` written by the test from cell.yaml, and
their mean) passes, and every figure of one kind moved by 0.9 of its tolerance either way passes
while 1.1 fails (for leakage, whose 20 % is of the table value, the moved value is the one at
0.9 or 1.1 of its own tolerance from the simulation; on all three flops).  Damaged copies
(tests/cases/resim/seq_damages.yaml): CLK->Q tables halved, rising_edge and falling_edge
swapped, setup halved, hold values where setup belongs, leakage halved and doubled (every state
and cell_leakage_power), the smallest and the largest state exchanged, cell_leakage_power alone
x 1.5; each misses exactly at the entries the damage moves past their tolerance (predicted from
the good copy's table and simulated values), and the entries it leaves within it are printed as
NOT CAUGHT; the leakage damages must besides miss at cell_leakage_power, at every state above
4 pW (halved, doubled) and at both exchanged states.  The same damages on the built Liberty of
every listed flop.  Structural damages (an ff group, a single-edge statetable, no
min_pulse_width_low, no falling_edge group, a `when` that holds in two states or names an
unknown pin, a state no group names, no cell_leakage_power) and bad input (no
leakage_power_unit among them) fail with clear messages.  The decks' forms are held to longer and
finer references (within 0.1 of the tolerance, and a coarser step or shorter run shown to miss):
the CLK->Q and clear instances in decks of their own and the bisection decks that end after
their check (above), and the leakage decks' 100 ns step against 20 ns on every state of
hvdetffk_1 at slow (a 5 us step moves one past it).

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

## Parasitic capacitance (pexcheck.py)

    python3 -m indep.pexcheck CELL... [--gds-dir D] [--netlist-dir D]

A second opinion on the cells' extracted capacitance (Magic, capacitance only): each net's total
from its own extractor, beside the total of build/pex/<cell>.spice (every capacitor on the net, a
coupler on both its nets).  Nets come from KLayout's LayoutToNetlist on the flattened
build/gds/<cell>.gds with the kit's connectivity (Activ less GatPoly as source/drain, GatPoly,
Cont, Metal1, Via1, Metal2; labels on the Metal1 and Metal2 text layers; layer numbers read from
the kit's KLayout LVS layer definitions).  Capacitance uses the coefficients of the kit's Magic
rules, read from the extract style's `variants ()` section (defaultareacap, defaultperimeter,
defaultsidewall, defaultoverlap, defaultsideoverlap, sidehalo):

- **area** of field poly (GatPoly outside Activ: the gate is the device model's), Metal1 and
  Metal2, over the nearest conductor below (Metal1, poly - the gate too -, source/drain) with the
  pair's overlap coefficient, else over NWell (VDD) or the substrate (VSS);
- **fringe** of each edge (poly's outside Activ): the perimeter coefficient spread outwards as
  (2/pi) atan(k d) up to the nearest shape of the same layer within the side halo (blocked
  beyond), k = 0.02 x the pair's overlap coefficient (the spread law of Magic's fringe halo as its
  source states it; gate.yaml `fringe_k`); the parts over conductors below go to them with the
  side-overlap coefficient and leave the substrate, the parts under conductors above go to them,
  the rest to NWell or the substrate;
- **sidewall** between facing edges of one layer on different nets within the side halo,
  coefficient x length / (spacing + offset).

Ports are matched by name; unlabelled nets by the devices they touch (type, terminal, the named
nets at the device's other terminals), refined until every net is matched; a net on one side only
is an error.  The table gives, per net, Magic's total, this one, the difference and `gate fF`, the
term below.  Pass when |mine - Magic| <= 5 % of Magic (gate.yaml `pex.tolerance`).

What it gives (hvinv_1, hvnand2_1; every net compared: A, Y, VDD, VSS and A, B, Y, VDD, VSS,
a_202_68#), `python3 -m indep.pexcheck hvinv_1 hvnand2_1`, on the extraction as it stands (the
channel areas taken off, lurdet/verify/pex.py):

| cell | net | Magic fF | this fF | diff | gate term fF |
|---|---|---|---|---|---|
| hvinv_1 | A | 0.7700 | 0.7774 | +0.96 % | 0.0816 |
| hvinv_1 | VDD | 0.5172 | 0.5227 | +1.08 % | 0.0525 |
| hvinv_1 | VSS | 0.8558 | 0.8627 | +0.80 % | 0.0291 |
| hvinv_1 | Y | 0.5622 | 0.5695 | +1.31 % | 0 |
| hvnand2_1 | A | 0.7842 | 0.8026 | +2.36 % | 0.0997 |
| hvnand2_1 | B | 0.7496 | 0.7633 | +1.83 % | 0.0997 |
| hvnand2_1 | VDD | 0.8957 | 0.9062 | +1.18 % | 0.1049 |
| hvnand2_1 | VSS | 1.0159 | 1.0257 | +0.97 % | 0.0944 |
| hvnand2_1 | Y | 0.9810 | 1.0066 | +2.62 % | 0 |
| hvnand2_1 | a_202_68# | 0.2818 | 0.2895 | +2.74 % | 0 |

When it was written, the extraction still held Magic's gate term (below) and the gate nets and
rails failed by 7.6 - 10.1 % (hvinv_1 A 0.8516 fF against 0.7774); the extraction now takes the
term off, and every net passes.

- Magic 8.3.629 applies the sidewall offsets truncated to 0.01 um (Metal1 -0.05 for the rule's
  -0.057): its couplings read 2.8 % (0.3 um spacing) to 5.4 % (0.18 um) below the rule's, and this
  model, which takes the rule, reads the nets' totals 0.8 - 2.7 % above Magic.  That is what the
  tolerance covers.
- The kit's rules give the poly area coefficient to `allpoly`, which holds the fet types (its own
  comment says the poly rules ignore them): Magic adds every gate's area x 87.433 aF/um^2 from the
  gate's net to its body well, on top of the device model's gate capacitance.  This model leaves
  it out (the gate is the device model's); so does the extraction now (`drop_gate_area`).
  With this term added and Magic's truncated offsets, the model reads every net of both cells
  within 0.011 % of Magic: the rest of the extraction (area, fringe, shielding, coupling) agrees.
- On the other cells (not in the test), with the gate term added and Magic's truncated offsets,
  every net of hvbuf_2 agrees within 0.002 % and every net of the three flops (which use Metal2)
  within 1.3 %, but two internal nets of hvdetffr_1 of 0.03 fF (+3.2 %, +6.1 %) and hvtap's rails
  (+0.5 %); not analysed further.  hvfill_1 stops with an error: its netlist keeps the well
  nodes `sub` and `w_0_420#` untied (no device ties them), nets this check does not have.

Tests (tests/test_pex_indep.py, cases in tests/cases/pex2nd/damages.yaml): every net of both
cells within the tolerance (the six nets above fail on the gate term); the old RC extraction
(coupling counted twice, upstream magic issue #550; through lurdet's net_caps and through this
reading) fails on every signal net (this model 41 - 50 % below it); a netlist copy with one net's
capacitors halved, and one doubled, fails on that net, for every net; Magic's figure at rel -
0.2 points passes and at rel + 0.2 points fails, on each side, on the comparison function and
through the whole check; a net on one side only (a net's capacitors dropped, a net renamed, a
GDS label removed), a garbled netlist (bad value, short line, no `.ends`, truncated file, another
cell, an unknown line, a continuation line, an empty file), a missing GDS or netlist, a missing or
garbled kit rule or layer fail with a clear error (CLI exit 2); an isolated Metal1 bar and two
parallel ones against the rules by hand.  About 4 s on one core (one Magic run per cell for the
RC text).

## Exit status and reports

Exit status: 0 pass, 1 a check failed, 2 bad input (missing or unreadable Liberty or netlist,
missing ngspice or kit).  Reports: `build/reports/resim.txt`; decks and logs in
`build/run/resim/`.  `make resim` takes about 25 s on 2 cores (the two energy decks, about
20 s each, run side by side).
