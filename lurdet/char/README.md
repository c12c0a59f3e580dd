# lurdet.char: characterization, Liberty and Verilog views

    make lib verilog                        # both corners + the library Verilog (about 20 s)
    python -m lurdet.char typ OUT.lib [slow OUT2.lib] [--jobs N] [--pex-dir D] [--gds-dir D]
                                            # --jobs: JOBS, else make's -jN, else nproc (at most 8)
    python -m lurdet.char.verilog [--lib TYP.lib] [--out OUT.v]
    python -m lurdet.char.verilog --check OUT.v TYP.lib
    python -m lurdet.char.compare COMMITTED.lib REGENERATED.lib   # exit 0 pass, 1 misses, 2 unreadable

Inputs: `build/pex/<cell>.spice` (Magic's capacitance-only extraction, lurdet/verify/pex.py, ports
matched by name; the notes below on rail resistors date from the RC extraction before it, which
counted coupling capacitance twice), `build/gds/<cell>.gds`
(area from the prBoundary 189/0, checked to be whole sites), `cells/<cell>/cell.yaml` (kind, pins,
function), `tech/row.yaml` (corners), `tech/spec.yaml` (grid, thresholds, limits).  Every input is
checked before ngspice starts; bad input is a clear `error:` and exit 2, and an existing output is
left as it was (outputs are written to a temporary file and renamed).

## Method

One deck per cell and corner, run one instance a deck (below: "One instance a deck").  Each grid
point (5 slews x 5 loads) of each arc is its own instance of the extracted cell with its own input
source, load capacitor and VDD source; one more instance per input state measures leakage.  The related input ramps up at
0.1 ns and down one window later (linear ramp 0-100 % lasting slew / 0.6, so 20-80 % is the grid
slew); side inputs sit at the first state that sensitizes the arc.  Per edge:

- delay: input 50 % to output 50 %; transition: output 20-80 % (slew_derate 1);
- input capacitance: charge the input source delivers during its ramp / VDD, for rising and
  falling inputs; `rise_capacitance` / `fall_capacitance` are the means over the grid, the
  `*_range` the extremes (the Miller charge that arrives after a fast ramp ends is not counted);
- internal energy, split between the edges as the kit's `sg13g2_stdcell` splits it:
  (E_VDD + E_VSS) / 2 - C_load x VDD^2 / 2, where E_VDD = VDD x the charge out of the instance's
  VDD source over the window and E_VSS = VDD x the charge from its VSS pin into its own 0 V
  source over the window, each less that rail's static power (of the state after the edge, from
  the leakage instances) x window; side inputs sit on the instance's own rails.  An STA tool adds
  C VDD^2 / 2 per transition of its own, so a full cycle adds up to what the supply gave, and one
  power analysis over lurdet_hv and the kit's cells counts both the same way: the input's gate
  charge (C_in VDD^2 / 2, 35 fJ at typ on hvinv_1) falls half on each edge, where counting the VDD
  source alone put it all on the output's rise and made fast falling entries negative;
- leakage: VDD x the supply current of the static instance at its operating point (t = 0), one
  `when` per input state;
  `cell_leakage_power` is their mean;
- a cell of drive d (`drive:` in its cell.yaml, a power of two: hvinv_2, hvinv_4, hvbuf_2) has
  the grid's loads and then 2x, 4x ... the largest, up to d x it (`Grid.for_cell`), as the kit
  scales its load index with the drive; each load grid has its own `delay_template_5xM` and
  `power_template_5xM`;
- an input the output is not unate in (hvmux2_1's S) has one arc per sensitizing side state,
  each unate with its `when` and `sdf_cond` (`"!A0&A1"` positive, `"A0&!A1"` negative), and a
  default `non_unate` arc without `when`, not simulated: at each point the largest of the
  conditional arcs' values (`default_tables`), as the kit writes its mux; internal power only
  on the conditional arcs;
- a tie cell (`kind: tie`): one instance, output open, its leakage at the operating point; it
  has no DC path, and the operating point reads it within 1e-5 pW of zero, so a value within
  `LEAK_RESOLUTION_PW` (1e-3 pW) of zero is written 0 and one below -1e-3 pW is an error;
- the window of each edge, per instance (`window_for`, issue 16): the instance's own ramp plus
  1.5 ns plus 60 ns/pF x its load / the cell's drive, doubled (at most 3 times) for an instance
  whose output has not crossed its thresholds or does not end within 0.1 % of VDD of its rail;
  every instance is a deck of its own, with the transient as long as its own two windows.  Before
  issue 16 every instance had the slowest ramp + 8 ns (12.2 ns), 2.4 times this rule's mean: the
  delays and transitions are the same (the input's second edge comes after the first edge's
  output settled), the energies differ by what flows after the output is within 0.1 % of its
  rail (`tests/test_char_window.py`: hvmux2_1's S, hvnor2_1's A and hvinv_4's A at the grid's
  corners within the Liberty gate's 1 % / 0.5 ps of the long window; a window that ends while
  the output still moves fails the settle criterion).  The leakage instances read the operating
  point and run 10 ps.

`max_capacitance`: the largest load whose worst output transition at the largest slew stays within
`limits.max_transition_ns`, linear between grid loads (the largest grid load when all stay within;
so far 0.1 pF at both corners: the worst transition is 1.05 ns typ, 1.38 ns slow).

Library names are `lurdet_hv_typ_3p30V_25C` and `lurdet_hv_slow_3p00V_125C` (the kit's pattern):
with one name for both, OpenSTA warns "library lurdet_hv already exists" when it reads the second,
also under `define_corners` / `read_liberty -corner`.

ngspice 45 starts 2 OpenMP threads by default whatever OMP_NUM_THREADS says; `lurdet.verify.sim`,
which the characterizer runs ngspice through, appends `set num_threads=1` to its copy of the kit
`.spiceinit`.

## Accuracy of the time step

The largest time step is 2 ps (issue 16; 1 ps before).  Against 1 ps at the same windows, on
hvinv_1's A, hvnor2_1's B, hvnand2_1's A and hvmux2_1's S at six grid points each (typ), delays and
transitions move by at most 0.09 of the Liberty gate's tolerance (1 % or 0.5 ps) and the rail
charges by 0.26 %; over whole grids (hvinv_1's A, hvnor2_1's B, hvmux2_1's A0) the largest share of
the tolerance is 0.24 at 3 ps, 0.66 at 5 ps, 1.42 at 8 ps and 2.1-2.6 at 10 ps, the transitions at
the fastest slew and smallest load each time (`tests/test_char_window.py` holds 2 ps and the
windows to 1 ps and the old 12.2 ns window, and 8 ps just past).  Before, against a run at 0.25 ps
(hvinv_1, typ), 1 ps gave 0.075 % on transitions (0.045 ps), 0.061 % on delays, 0.03 % on energies
and 0.02 % on input capacitance; trtol / reltol tightening with a large step did worse.  Leakage is read at the operating point (t = 0): the
run's average agreed with an `.op` to 0.2 % only while the leakage instances shared a deck with
the arcs' instances; one instance a deck, the average read hvinv_1's A = 0 state as -0.084 pW
(Newton noise of the rail resistors), the operating point 0.292 pW (`.op` 0.29237).

## Cross-checks by hand (separate hand-written ngspice decks)

- typ, slew 0.2 ns, load 0.015 pF: cell_fall 0.13903 / cell_rise 0.15870 / fall_transition
  0.12091 / rise_transition 0.13325 ns; hand deck 0.13903 / 0.15870 / 0.12091 / 0.13325.
- slow, same point: cell_fall 0.18534 / cell_rise 0.20695; hand deck 0.18534 / 0.20694.
- typ energy at that point (hand deck: own VDD and VSS sources, 0.5 ps step, 20 ns windows):
  output rise E_VDD 224.460 fJ, E_VSS -8.916 fJ, so (E_VDD + E_VSS) / 2 - C VDD^2 / 2
  (81.675 fJ) = 26.097 fJ, rise_power 0.026101 pJ; output fall E_VDD -9.685 fJ, E_VSS
  223.706 fJ, 25.336 fJ, fall_power 0.025334 pJ.  (Counting VDD alone gave 61.110 and -9.685 fJ.)
- the kit's split, on its own `sg13g2_inv_1` (schematic netlist of `libs.ref/.../spice`, mos_tt
  lv models, 1.2 V, 25 C; hand deck as above, 10 ns windows) against
  `sg13g2_stdcell_typ_1p20V_25C.lib`: at slew 0.0966 ns, load 0.0234 pF the split gives rise
  1.798 / fall 1.696 fJ, the Liberty 1.711 / 1.753 fJ, where VDD alone gives 4.497 / -1.002 fJ;
  at 0.0186 ns, 0.001 pF 1.578 / 1.454 fJ (Liberty 1.518 / 1.549; VDD alone 4.276 / -1.242); at
  0.3294 ns, 0.0648 pF 1.880 / 1.765 fJ (Liberty 1.689 / 1.721; VDD alone 4.579 / -0.934).  The
  split agrees within 12 % (our deck has the schematic netlist, without the layout's
  parasitics); counting VDD alone does not come near.
- typ leakage from `.op`: 0.29237 pW (A=0), 1.2655 pW (A=1); Liberty 0.29269 and 1.2666 (with the
  VSS sources of the split in the deck; 0.29242 and 1.267 before).
- FO4 at typ: from the tables (load 4 x 0.0060582 pF, self-consistent slew 0.176 ns) rise 0.194,
  fall 0.173, mean 0.184 ns.  A chain of extracted inverters each driving four: 0.212 / 0.185,
  mean 0.199 ns (real waveforms have slower tails than the table's linear ramps).  Driven by an
  ideal 0.2 ns ramp, 4 real inverter loads give 0.196 / 0.168 ns, the 0.0242 pF capacitor 0.202 /
  0.181 ns: the input capacitance errs on the heavy side.

## Sequential cells (kind: seq, lurdet/char/seq.py)

The double-edge flops (cell.yaml `clock`, one data pin, one output whose function is `IQ` or
`!IQ`, `edges: both`) follow the project's Liberty contract for double-edge flops: a `statetable ("CLK D", "IQ")`
with R and F rows (no `ff` group: tools take an ff cell as a single-edge flop), the output's
`state_function`, CLK `clock : true` with `min_pulse_width_high` / `_low`, D's `setup_rising`,
`hold_rising`, `setup_falling`, `hold_falling` (rise_constraint / fall_constraint over D
transition x CLK transition), the output's `rising_edge` and `falling_edge` arcs (CLK transition x
load, the char grid), internal power on CLK (D steady), on D (CLK held) and on the output
(related CLK), leakage per (CLK, D, output) state.  Per cell and corner, independent decks, each
run one instance a deck (below), at most `--jobs` ngspice processes at once over all cells and
corners:

- **arcs, one run per CLK slew (5)**: per load an instance that sees a first falling edge
  (D = 0) and five more, D moving half a period before each (R: 0->1, F: 1->0, R: steady,
  F: 0->1, R: 1->0: the contract's program, `tech/spec.yaml` `seq_contract.clkq_edges`, which
  the independent bench reads too), so both edges switch the output both ways with D settled
  long before (the half period is the ramp + 4 ns window + D's ramp + the long setup,
  `seq_contract.long_setup_ns` = 5 ns); one instance (smallest load) whose
  edges leave the state (D steady, both levels) for CLK's energy; two instances with CLK held low
  / high while D rises and falls at this slew (D's energy and capacitance).  Delay CLK 50 % to
  output 50 %, transition 20-80 %; the window is doubled (at most 3 times) until the output is
  within 1 % of VDD of its rail at its end.  Largest time step 10 ps (below).
- **energies**: (E_VDD + E_VSS) / 2 - C_load VDD^2 / 2 (the load term only when the output
  switches) over the edge's window, each rail less the static current of the state before the
  edge (the 0.5 ns before it) up to CLK's (D's) 50 % and of the state after it (the window's
  last 0.5 ns) from then on: with each state's `leakage_power` the Liberty then adds up to
  the energy the supplies gave.  The port's ratioed output stage and degraded Schmitt inputs
  draw a static current of tens of uA that an edge changes, so some of its CLK entries with D
  steady are negative: energy its states' leakage already counts (GAPS.md G8).  The output's
  `internal_power` (related CLK) is the mean of the rising- and falling-edge events of that
  output direction; CLK's, with `when` D and the output steady (D = state), from the steady
  instance; D's, with `when` CLK / !CLK, from the held instances.
- **capacitance**: charge the CLK (D) source gives over its ramp / VDD, means and extremes over
  every edge of every instance (D: both CLK levels).  A ratioed node (the keeper flop's D through
  its pass device against a keeper) makes the D figures asymmetric.
- **leakage, one run**: one instance per (CLK, D, state), set by a CLK edge at 0.1 ns and D
  moving 2 ns later, then simulated to 100 us (largest step 20 ns), the power that VDD, CLK and D
  deliver together (an input held at VDD can feed the cell through a pass device, which returns
  part of it to VDD), averaged over 95-100 us (`seq_contract.leak_window_us`; its edges at
  `leak_edge_slew_ns`, 0.2 ns, every node `leak_shunt_ohm`, 1e15 ohm, to ground: the
  contract's, which the independent bench reads too).  Why so late: the state-setting edge boosts
  pass-device nodes past VDD and they discharge into VDD for tens of microseconds (the keeper
  flop read -18 pW over 5-10 us and -2 pW over 45-50 us, every state positive over 95-100 us);
  the keeperless flop's floating nodes drift all the while (its figure is the 95-100 us mean).
- **constraints, one bisection chain per D slew of the constraint grid, the first one also
  holding the pulse widths** (tech/spec.yaml `char_seq`: grid [0.2, 2.5] ns, Q load 0.015 pF, push-out 10 %,
  ranges [-4, 4] ns for setup and hold, [0, 4] ns for the pulse widths, 10 steps: 7.8 ps and
  3.9 ps, below the runs' largest time step of 20 ps).  Every instance first gets a state-setting CLK edge (0.083 ns ramp) with D = the old
  value, and its output must sit within 5 % of VDD of the old rail 2.5 ns later (the port's
  falling-edge CLK->Q is about 1 ns); D then moves at its slew.  A setup instance moves D to the new value `x` before CLK's
  50 %; a hold instance moves D to the new value long before (5 ns settled) and back `x` after
  CLK's 50 %; a pulse-width instance moves D long before the pulse whose first edge shows the
  new value and whose second edge must show the value its own half sampled (the same new value;
  had the pulse been too short to sample it, the old value comes back): the pulse is `x` wide
  at 50 %, a triangle narrower than its ramps.  An instance passes when the output crosses 50 %
  towards the new value after the edge, never crosses back (watched to 5 ns after the run's
  last event, `seq_contract.watch_ns`: at its pulse-width limit the port's output can flip again 5 ns after the pulse,
  its Schmitt stage resolving slowly; 2 ns missed that and gave 1.60 ns against the independent
  bench's 1.69 ns at slow), ends within 5 % of VDD of the new rail, and its CLK->Q (CLK 50 % to output 50 %) is at most 10 % above the reference's (10 % of
the reference's magnitude, and at least 20 ps, `pushout_floor_ns`: a slow CLK ramp opens the
port's nMOS pass device well before its 50 %, its CLK->Q is then near zero or negative (-45 ps at
typ), and a slow D arriving 4 ns early already costs it 10 ps; the output may never cross
before the capturing ramp starts; `char_seq.pushout`, `pushout_floor_ns`, the criterion the
independent bench and the sequential gate read too): D
  settled 5 ns or more before the edge (`seq_contract.long_setup_ns`) and never returning (setup, hold: the port's CLK->Q still
  shrinks with D settled 2 ns, its pass devices pull nodes 1 and 3 on sub-threshold), the widest
  pulse (pulse width).  A pulse-width instance has no push-out test: it passes when both edges
  of the pulse capture (Q correct after each), as the contract says; a pulse that captures at
  no width (the port's nMOS pass device follows a falling D within a triangle to VDD/2) gives 0.  The figure is a point of the bisection grid lo + k (hi - lo) / 2^10 that passes
  while the grid point below it fails: the plain bisection's figure (the passing end after 10
  halvings).  The search (`GridSearch`, issue 16) starts where the committed Liberty
  (`lib/`, the `--seed-dir`) puts the figure: its first run holds the reference and the seed's
  grid point and the one below; when the first passes and the second fails that is the figure
  (three ngspice runs where the plain bisection took thirteen), else it gallops away from the
  known side in 2, 4, 8 ... grid points, an end reached judged as the plain bisection judges
  it (the passing end must pass, the failing end fail, else a clear error names the range), and
  halves the bracket it found.  Where outcomes are monotone in x the figure is the plain
  bisection's whatever the seed (only the cost depends on it: a halved or garbled committed
  figure costs a gallop, never a wrong table); where a point passes below one that fails the
  search falls back to the plain bisection, reusing what it ran (`tests/test_char_search.py`
  holds both to the plain bisection, every boundary of the grid, seeds on and off it, the
  ends, a pulse that captures at no width, outcomes that are not monotone; and one probe per
  flop and corner seeded and plain on ngspice).  A cell or table the committed Liberty lacks
  (a new cell) gets plain bisections.  Every instance is a deck of its own with its own
  timeline: the capturing edge is as early as its own D allows, so an instance's outcome at x
  depends on x alone (before issue 16 a run's instances shared one timeline, and the
  reference of a hold search at the slow D slew sat as late as the range's far end needed).
  instance's D allows.  Setup and hold are per D direction (rise_constraint: D rises, before the
  edge for setup, after it, returning, for hold); the Liberty's min_pulse_width is the larger of
  the two data directions.  Largest time step 20 ps; every node gets 1000 Tohm to ground
  (`.option rshunt=1e15`), which lets the initial operating point converge.  (1 Tohm, tried
  first, moved the port's floating nodes 1 and 3 enough to shift its setup by 60 ps.)
- **history of a constraint instance**: D starts at the new value (the operating point), comes
  to the old one at 0.1 ns, and two CLK edges (`seq_contract.history_edges`, of alternate
  kinds, 2 ns and 4.6 ns later, each a ramp + 2.5 ns after the one before) store it before D
  moves; the independent bench and the sequential gate store the old value by the same count of
  edges (their own timing).  The clear instances of the arcs runs store it by the runs' first two
  edges: a flop with a reset needs `history_edges` 2 here (another count is a clear error).  The port's timing depends on where the other phase's pass device left its
  nodes: with the old value stored by one edge only, nq sat at |Vtp| (through MP2) instead of
  near 0 V (through MN2 a phase earlier, as a held state has it) and its 'D falls before CLK
  rises' setup read 1.42 ns instead of 1.58-1.62 ns, CLK->Q 0.398 ns instead of 0.418 ns.

Cost: `reports/ci-cost.md` (runs and CPU per cell, corner and table kind, from the run it
names).  Before one instance a deck (2 flops x 2 corners, `--jobs 2` on 2 cores): per cell and
corner 5 arcs runs + 1 leakage run + 2 chains x 11 runs = 28 ngspice runs, 112 in all, about 12
minutes with the logic cells.  Before the seeded search (issue 16) each constraint search was a
chain of thirteen runs (its reference and ends, then its 10 steps).

### The flop with a reset (cell.yaml `reset:`, hvdetffr_1)

`reset: {pin: RESET_B, active: low, state: 0}` adds what `lurdet/char/RESET-CONTRACT.md` (the
contract shared with indep/ and lurdet/simgate) asks, as more instances of the same runs: the
number of ngspice runs per cell and corner stays 28.  A cell without `reset:` gets byte-identical
decks (checked against the characterizer before the change: every arcs deck at both windows, the
leakage deck, every chain's run 0 and a mid-point run, both flops, both corners) and the same
Liberty text: the library without hvdetffr_1 regenerated with this code passes
`lurdet.char.compare` against lib/*.lib at both corners (1999 figures each); the slow file is
byte-identical, the typ one differs only in the fifth digit of some leakage values.  In every instance that is not a reset instance RESET_B sits on the instance's own
VDD (released).

- **statetable** `("CLK D RESET_B", "IQ")`, the reset row `- - L : - : L` first, the others with
  RESET_B `H`; the `when`s of CLK's and D's internal power gain `RESET_B`, the leakage `when`s
  `RESET_B` / `!RESET_B` (12 states: with RESET_B low only IQ = 0).
- **clear arc** (Q `timing_type : clear`, `positive_unate`, related RESET_B; `cell_fall` /
  `fall_transition` over RESET_B transition x Q load, the CLK->Q template): in each arcs run
  (RESET_B slew = the run's CLK slew) D sits at 1 and RESET_B's edges take the run's own CLK edge
  times (no new time points).  At the smallest load one instance per CLK level (`p0`, `p1`): two
  CLK edges store 1 and leave CLK at its level, RESET_B falls (the clear), rises, falls with
  Q = 0 and rises again, each with a CLK edge's window; at the other loads one instance covers
  both levels (`m1`..`m4`): CLK rises and falls (stored by two edges, CLK low), RESET_B falls (the
  CLK-low clear) and rises when its window ends, CLK rises, falls and rises again (1 stored
  again, CLK high), and RESET_B falls as late as its window allows before the run's end (at
  least 0.5 ns after that CLK ramp; 1.06 ns at the slowest slew).  Delay RESET_B 50 % to Q 50 %,
  transition 20-80 %; the table holds the larger of the two CLK levels, Q's `internal_power`
  related RESET_B (`fall_power`) their mean.  RESET_B's capacitance: the charge of its source
  over each ramp / VDD, every reset edge of every instance; its `internal_power` (`when` CLK /
  !CLK, rise and fall, one-index tables): the release (the mean of p's two releases) and the
  assertion with Q already 0, at the smallest load.  The same windows are doubled with the
  others when an output has not settled.
- **leakage**: the 4 more states in the leakage run, RESET_B falling 1 ns after D moved; the
  power RESET_B's source delivers counts with VDD's, CLK's and D's.
- **recovery / removal** (RESET_B `recovery_rising`, `recovery_falling`, `removal_rising`,
  `removal_falling`, related CLK, `rise_constraint` over RESET_B transition x CLK transition):
  in each constraint chain (RESET_B slew = the chain's D slew) one probe per CLK edge and CLK
  slew of each kind, after the flop's own probes.  D sits at 1; RESET_B is low from the start
  (the two history edges of the chain see the reset hold Q at 0), CLK has the setup instances'
  waveform.  recovery: RESET_B's 50 % rise `x` before CLK's 50 %; passes as a setup does (Q
  rises after the edge, never crosses back, ends at VDD, CLK->Q at most the push-out above the
  reference, whose release ends the long setup, 5 ns, before the edge); removal: the rise `x` after the edge;
  passes when Q never crosses VDD/2 after the history and ends at 0 (watched to 5 ns after the
  last event, the contract's watch); no reference.  Ranges `recovery_range_ns`, `removal_range_ns` ([-4, 4] ns, both
  ends simulated in run 0).
- **RESET_B pulse width** (`min_pulse_width_low`): in the first chain one probe per CLK level:
  two CLK edges store 1 (D = 1, RESET_B high) and leave CLK there; RESET_B's low pulse (transition
  `reset_pulse_slew_ns`, 0.2 ns) starts at the run's capture time, `x` wide at 50 % (narrower than
  its ramps: a triangle); passes when Q falls, never crosses back and ends at 0 (the D = 1 the
  transparent latch takes back after the release does not reach Q); range
  `reset_pulse_range_ns` [0, 4] ns; the Liberty takes the larger of the two levels.

In the Liberty the RESET_B pin comes after D: `capacitance`, `rise_`/`fall_capacitance` and their
ranges, `max_transition`, `min_pulse_width_low`, the four timing groups, internal power; the
library comment states the definitions.

**Cost of the reset flop** (28 devices; measured on the stand-in extraction of its hand CDL, no
parasitics, while its layout is drawn: the extraction will cost more): per corner the same 28
ngspice runs, 1644 s on one core at typ (2 chains 534 + 469 s, 5 arcs runs 107-146 s, 610 s in
all, leakage 31 s) and 1482 s at slow (889 + 565 + 28 s); both corners 3125 s, 26.4 min wall on
2 jobs.  Of that the reset's instances take about 40 %: an arcs run at CLK slew 0.2 ns takes 51 s
without the six clear instances and 110 s with them (ten, one per load and level, took 120 s;
the two-level instances save little because their unaligned reset edges add time points), and
the chains carry 30 (24) instances per step instead of 20 (16).  The rest is the flop itself:
hvdetffk_1 (15 devices, with RC) takes 26 s for the same arcs run.  With hvdetffr_1 `make lib`
grows from about 18 to about 44 minutes on 2 cores.

Figures of hvdetffr_1 on the stand-in (CLK and RESET_B transition 0.2 ns, Q load 0.015 pF;
constraints at RESET_B / D and CLK transition 0.2 ns; ns), typ / slow:

| figure | typ | slow |
|---|---|---|
| CLK->Q rising edge, Q rise / fall | 0.2138 / 0.2903 | 0.3175 / 0.4278 |
| CLK->Q falling edge, Q rise / fall | 0.2927 / 0.2786 | 0.4182 / 0.3923 |
| clear RESET_B->Q fall | 0.3844 | 0.5584 |
| setup rising edge, D rise / fall | 0.1953 / 0.1328 | 0.2422 / 0.1797 |
| setup falling edge, D rise / fall | 0.0938 / 0.1875 | 0.1406 / 0.2578 |
| hold rising edge, D rise / fall | -0.0625 / -0.0156 | -0.0938 / -0.0156 |
| hold falling edge, D rise / fall | -0.0078 / -0.1328 | -0.0156 / -0.1562 |
| recovery rising / falling edge | 0.1328 / 0.0078 | 0.1719 / 0.0391 |
| removal rising / falling edge | -0.0547 / 0.0469 | -0.0859 / 0.0391 |
| RESET_B min_pulse_width_low | 0.3047 | 0.3906 |
| CLK min_pulse_width high / low | 0.1641 / 0.1914 | 0.2227 / 0.2422 |
| leakage, mean of 12 states (pW) | 8.56 | 477.7 |
| Q internal energy on a CLK edge, Q rise / fall (fJ) | 216.7 / 202.4 | 163.8 / 153.5 |
| Q internal energy of the clear (fJ) | 276.2 | 212.4 |

### The clock-gated flop (cell.yaml `clock_gated:`, hvdetffcg_1)

`clock_gated: {gated: "D = Q", enabled: "D != Q"}` (any other value is an error) replaces the CLK
pin's two per-state groups (`when` D&Q, !D&!Q from the steady instance) by two groups, every
other table and every deck as for any flop (no new run, no new instance): with the reset
released, `when "(D&RESET_B&Q)|(!D&RESET_B&!Q)"` and `when "(D&RESET_B&!Q)|(!D&RESET_B&Q)"`, each
a rise_power and a fall_power table over the CLK transition (`tech/spec.yaml` seq_contract
`clock_power_load_pf`, the output load both are made at, a grid load, and `clock_steady_edges`,
the steady instance's program: the independent bench reads both):

- **D = Q** (the gated edge): per edge kind the mean of the steady instance's two edges that
  keep the state, state 0 before its capture and state 1 after it.  The internal clock C moves
  only at a capture, so the two are at C's two levels: a power tool, which cannot see C, gets
  their mean.  On the stand-in the two differ by a factor of 2 to 3 at 0.05 ns (C's level, and
  the falling edge right after a capture costs more than after a kept edge: the program is the
  contract's for that reason).
- **D != Q** (the edge that captures): as for every flop the capture's whole energy (less the
  load's C VDD^2 / 2) is in the output's `internal_power` related to CLK, the mean of both
  edges' captures of each output direction; the kit writes 0 on the clock pin for the edge that
  captures (its `sg13g2_dfrbp_1`).  With two capturing edges the output's arc cannot tell them
  apart, so the D != Q group holds, per edge kind, that kind's mean capture (both directions, at
  `clock_power_load_pf`) less the mean of every capture (the mean of the output's rise and fall
  at that load): a power tool adds the two for a capture and gets that edge's energy, and the
  sum over a cycle is unchanged.  The figure is small (about +-1 fJ of 320 fJ on the stand-in,
  rise = -fall by construction) and the arcs runs' 10 ps step moves it by up to 0.12 fJ at typ
  (5 ps and 2 ps agree within 0.004 fJ); the independent bench checks it through that sum.

The library comment gains the definition when a clock-gated flop is in it.  Cells without
`clock_gated:` get the same decks (the 30 arcs decks of the three flops, both corners, hashed
against the characterizer before the change: identical) and the same cell groups.

### Accuracy of the time steps

A 1 ps step on the flops costs about 10 us per transistor per step (PSP through OSDI): a full
grid at 1 ps took over 10 minutes for one cell.  On the keeper flop (schematic netlist), against
1 ps: 5 ps moved CLK->Q and transitions by at most 0.5 ps, 20 ps by up to 6 ps (a slow-CLK arc
whose output crosses 50 % slowly), LTE control alone (100 ps) by up to 185 ps on that arc.
Hence 5 ps for the tables at first; 20 ps for the bisection, whose figures rest on a 10 % push-out of a
CLK->Q of 200-600 ps (50 ps against it moved CLK->Q by up to 11 ps on a 590 ps arc).

The tables now use 10 ps (CI's 2-core budget, GAPS G6).  On hvdetffr_1's extraction against 1 ps,
instances c0 (1 fF), c4 (0.1 pF) and p0 (the clear), CLK slew 0.05 and 2.5 ns, typ and slow: 5 ps
moves delays and transitions by at most 0.28 ps (0.63 %), 10 ps by at most 0.97 ps (1.71 %, the
falling transition at 1 fF and 2.5 ns, typ; every other point under 0.85 ps), within the
independent bench's 2 ps; the edge energies by at most 0.74 % at both (the clear instance's raw
rail integrals, which the Liberty nets against the static current, 3.3 % at 5 ps and 7.5 % at
10 ps at 0.05 ns and slow).  10 ps costs half of 5 ps.

## Verilog

`build/verilog/lurdet_hv.v`: the functional models with `specify (A => Y) = (rise, fall);` taken
from cell_rise / cell_fall of the typ Liberty at input transition 0.2 ns (the spec's clock input
transition) and load 0.015 pF; the header states the point and `--check` reads it back.  Icarus
applies specify delays only with `-gspecify`.

A flop's model (cells/<c>/<c>.v: `always @(posedge CLK or negedge CLK) IQ <= D;`) gets
`(posedge CLK => (Q +: D)) = (rise, fall);` from its rising_edge arc, `(negedge CLK => ...)` from
its falling_edge arc (`-:` for Q_N), at the same point, and `$setup(posedge D, posedge CLK, t)`,
`$hold(posedge CLK, negedge D, t)` ... for both clock edges and both D edges from the setup_* /
hold_* tables at D and CLK transition 0.2 ns (a grid point of the constraint grid).  Verilog's
`$setup` / `$hold` take no negative limit: a negative constraint is written as 0 (`--check`
expects that).  Icarus ignores the timing checks ("Timing checks are not supported", the only
stderr the tests accept).

The reset flop's model (`always @(posedge CLK or negedge CLK or negedge RESET_B)`) also gets
`(negedge RESET_B => (Q +: 1'b0)) = (t, t);` with t its clear delay (cell_fall of the clear arc)
at RESET_B transition 0.2 ns and 0.015 pF (the kit's form for its `sg13g2_dfrbp_1`, with the `+:`
yosys reads; Icarus with -gspecify delays Q's fall by it), `$recovery(posedge RESET_B, posedge
CLK, t)`, the same on `negedge CLK`, `$removal(...)` likewise (RESET_B's release first, as
IEEE 1364 puts the control signal; negative limits written as 0) from the recovery_* / removal_*
tables at RESET_B and CLK transition 0.2 ns, and `$width(negedge RESET_B, w)` from its
`min_pulse_width_low`.  yosys reads the file with `read_verilog` and `read_verilog -lib`; with
`-specify` it refuses `$width` ("syntax error": it knows only the two-event checks; the kit's
own `sg13g2_stdcell.v` does not read with `-specify` either, it stops at its first `ifnone`).

## One instance a deck

Every deck the characterizer writes holds independent instances (each with its own sources and
load); `lurdet.verify.sim.split_instances` cuts it into one deck per instance (an instance
`x<key>` owns the elements and nodes named `<prefix>_<key>` and every `.meas` that reads them;
title, models, shared sources, options and analysis go in each) and `sim_split` runs them, at
most `--jobs` ngspice processes at once over all threads (`lurdet.verify.sim.limit`), and merges
their measures.  With the instances of a deck in one run every instance takes every time step any
of them needs, and ngspice's work grows faster than the instance count:

| deck (hvdetffr_1, typ) | one run | one instance a deck |
|---|---|---|
| a bisection step, 30 instances (each its own D offset) | 62 s | about 1.4 s an instance, 41 s |
| a first bisection run, 86 instances | 234 s | 40 of them: 104 s in one deck, 66 s one a deck |
| arcs at CLK slew 0.2 ns, 14 instances (5 ps steps) | 204 s | 145 s |
| hvnand2_1's logic deck, 54 instances (1 ps steps) | 230 s | 140 s |

(single-core times on a loaded machine; ratios repeat.)  Where the largest time step sets the
time points (the arcs' 5 ps, the logic decks' 1 ps) the figures are the same as the combined
run's: delays and transitions to 0.01 ps, energies to 0.1 % (`tests/test_sim.py`); the
constraint runs (20 ps largest step) take their own time points, which can move a bisection by
one step.  The leakage instances alone read what the combined deck reads only at tolerances far
under ngspice's defaults: with eight instances in one deck the keeper flop's leakage read
550-620 pW per state, the mean of Newton noise through the extraction's 17-ohm rail resistors;
alone, 0.4-4.7 pW, the combined deck's figure at reltol 1e-6, vntol 1e-12, abstol 1e-15
(hvdetffr_1 alone: the same at either tolerance to 0.01 pW).
