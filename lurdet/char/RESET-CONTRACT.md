# The reset contract of hvdetffr_1 (shared by lurdet/char, indep/ and lurdet/simgate)
cells/hvdetffr_1/cell.yaml: `reset: {pin: RESET_B, active: low, state: 0}`; pins CLK, D, RESET_B (inputs), Q (output);
function Q = IQ; edges: both. A seq cell without `reset:` is unchanged in every view.

Liberty (per corner), beside what every flop already gets (CLK->Q rising_edge/falling_edge arcs, setup/hold
rising/falling on D, min_pulse_width_high/low on CLK, internal power, leakage per state):
- statetable ("CLK D RESET_B", "IQ") { table : "- - L : - : L, R L H : - : L, R H H : - : H, F L H : - : L,
  F H H : - : H, L - H : - : N, H - H : - : N"; }   (reset row first; rows L/H for "no edge", as now)
- pin (Q): timing () { related_pin : "RESET_B"; timing_sense : positive_unate; timing_type : clear;
  cell_fall (...) fall_transition (...) }  tables over RESET_B transition x Q load (the CLK->Q template);
  measured RESET_B 50 % falling -> Q 50 % falling, Q at 1 before (state 1 stored by two edges, seq_contract
  history_edges), CLK steady; the table
  holds the larger of the CLK-low and CLK-high values (both simulated).
- pin (RESET_B): direction input; capacitance / rise_ / fall_capacitance (as D's); min_pulse_width_low : X;
  timing () { related_pin : "CLK"; timing_type : recovery_rising;  rise_constraint (constraint template) }
  timing () { related_pin : "CLK"; timing_type : recovery_falling; rise_constraint (...) }
  timing () { related_pin : "CLK"; timing_type : removal_rising;   rise_constraint (...) }
  timing () { related_pin : "CLK"; timing_type : removal_falling;  rise_constraint (...) }
  (index_1 RESET_B transition, index_2 CLK transition, as the D setup/hold tables; the kit's sg13g2_dfrbp_1 writes its
  RESET_B pin this way for the rising edge); internal_power with CLK steady.
- leakage_power per state gains RESET_B in `when` (states with RESET_B low: IQ = 0 only).
Definitions (the same push-out criterion and bisection as setup/hold: tech/spec.yaml char_seq pushout,
pushout_floor_ns, bisection_steps; D = 1 opposite the reset state; state 0 held by reset before; the numbers of
the flops' contract are tech/spec.yaml seq_contract's, which the characterizer, indep/ and lurdet/simgate each
read: long_setup_ns, history_edges, watch_ns):
- recovery_{rising,falling}: least time from RESET_B's 50 % rise (release) to CLK's 50 % edge such that the edge
  takes D = 1 (Q rises) with CLK->Q at most the push-out criterion above its long-recovery reference (release the
  long setup, seq_contract.long_setup_ns = 5 ns, before the edge).
- removal_{rising,falling}: least time from CLK's 50 % edge to RESET_B's 50 % rise such that the edge is ignored
  (Q stays 0 until the next edge; watched as the seq contract watches, seq_contract.watch_ns = 5 ns after the last
  event; the simulation gate watches its removal cases 1 ns longer, 6 ns after the release, its own margin).
- min_pulse_width_low (RESET_B): narrowest low pulse of RESET_B (50 % to 50 %) that leaves Q = 0 (from Q = 1), with CLK
  steady; the larger of the CLK-low and CLK-high values.
Verilog (build/verilog/lurdet_hv.v, lurdet/char/verilog.py): the model of cells/hvdetffr_1/hvdetffr_1.v plus specify:
(posedge CLK => (Q +: D)), (negedge CLK => (Q +: D)) as the other flops, (negedge RESET_B => (Q +: 1'b0)) style clear
path with the Liberty's clear delay (a form yosys and Icarus -gspecify read; check), $recovery / $removal on both CLK
edges and $width(negedge RESET_B) from the Liberty (Icarus ignores timing checks; they are for other simulators).
