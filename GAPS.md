# Figures not yet met

CI prints this list at the start and the end of every run. No release is cut while it holds a row.
It lists every figure not yet met and every cell, row and fault of the mission not yet built, each
with its reason.

| id | what | target | now | since |
|---|---|---|---|---|
| G6 | CI's wall time on a 2-core machine (met at 8 cells: 3324 s; open again: the 14 cells of issue 14 doubled the characterization) | `.ci/run` within 60 minutes on 2 cores, every gate kept (CONTRIBUTING.md) | 4880 s (81 min) on 2 cores, green (1475 passed): `.ci/run` pinned by `taskset -c 2,3` on a fresh clone of d491638 with an empty HOME while other runs used the other six cores; lib 1599 s (2087 CPU s), tests 2968 s (4965 CPU s), block 62, reports 110, radiation 91 (`reports/ci-cost.md`, that run). Side by side on `taskset -c 0,1`, the code before issue 16 (aa22145): lib 5905 s (4848 CPU s), block 55, reports 116 (its tests were not run to the end: the session's time). Before: 6913 s on 2 cores (ca92dfd, issue 14). After d491638 came the smaller abutment layouts (512d065: their DRC 643 against 816 CPU s side by side) and the independent bench's cuts (8aa5fe0: test_resim 140 against 488 CPU s, test_resim_seq 1049 against 1231 side by side), not yet timed on 2 cores | issue 14 |
| G8 | hvdetffs_1 static supply current (was G3 until issue 13: an id names one item for good): the pass devices leave node 1 at the pMOS threshold and node 3 at VDD - Vtn (the Schmitt stages then conduct through their feedback devices) and nq at a degraded level (MN9/MP9 ratioed); its clock-pin internal power with D steady has negative entries (energy the states' leakage counts) | at most 1 nA in every state, as every other cell (hvdetffk_1: under 6 pW of leakage per state at typ) | 25.2 uA at typ (CLK=0 D=0 IQ=1), 9.7 uA at slow, in 5 and 6 of its 8 (CLK, D, IQ) states; energy per cycle at 50 MHz with D steady 1.55 pJ against the rival's 0.11 pJ (reports/detff.md); the seq gate holds it to its own 50 uA bound (tech/spec.yaml seq) | simseq |
| G9 | phase 2, the clock-gated double-edge flop hvdetffcg_1 (the clock-gated DETFF shift-register paper, Sec. II.A, II.C, III.A, Fig. 4): schematic, cell.yaml, Verilog and its gate cases built, no layout | built on the row and signed off like hvdetffr_1 (its Liberty with the clock pin's power split by `when` D = Q / D != Q, the asynchronous-sampling and gated-then-changed cases, radiation, the block) | no layout, so it is not in tech/cells.txt and no gate runs on it (test_sim_seq, test_sim_seqcases and test_resim_seq name it as this listed miss). Built: the hand schematic (cells/hvdetffcg_1/hvdetffcg_1.cdl, 70 devices: hvdetffr_1's latches on an internal clock C, the comparator EN = LAB xor LBB, a phase latch PH = CLK xor C held while enabled, a clock latch CL = CLK xor PH held while gated), the gate's data cases (asynchronous sampling on a grid, gated then changed, reset near an edge and with the clock gated: they run on the three laid-out flops today), the gated-edge energy check and the comparator stuck enabling / disabling copies (lurdet/simgate/seqcases.py, tests/cases/sim/comparator.py), the characterizer's and the independent bench's `when` split of the clock pin's power, the report's energy at five activities. The layout: in hvdetffr_1's style (one diffusion row pair, seven Metal1 slots, vertical Metal2) the latch region needs more than seven slots (peak net density 7 over long stretches, split gate columns asking for clashing slot orders); the recipe in progress (cells/hvdetffcg_1/hvdetffcg_1.py, not built by `make`) gives clashing pairs an n-only and a p-only gate column and runs YE and D on one horizontal Metal2 track above the p contact row: 78 sites (173.0 um2, hvdetffr_1 70.96), kit LVS clean and kit DRC clean between two taps, but the abutment layouts' generator needs two of the widest cells and a tap within the tap distance (no cell over 39 sites), and ngspice on its extraction took D wrongly at 6 of 30 edges at typ and 12 at slow (not yet traced to the bench or the circuit). On its schematic with the wells on the rails (no wiring; the report's energy bench, typ, 50 MHz, 10 fF, from VDD): 52.8 fJ a cycle with D steady and the internal clock C low, 146.6 with C high (the operating point picks the level), against hvdetffr_1's 142.4 on its extraction and 78.5 on its schematic; 940 to 1045 fJ with D toggling against 423 on hvdetffr_1's schematic: the phase latch (PHB and the three-high inverter that writes PH while C is high) and the comparator's pulse on EN / ENB at every captured edge cost more than issue 15's aims allow (D steady at most half of hvdetffr_1's energy, D toggling at most 1.25 times); its CLK pin, 7.0 to 11.1 fF by state on the schematic against hvdetffr_1's 16.5 fF, is what it saves the clock tree | issue 13 |
| G10 | phase 2, the shift-register block of the clock-gated flop (the same paper, Sec. III.A): not built | a shift register of hvdetffcg_1 placed, routed and signed off as the block of `make block` is, its gate-level simulation with D held for stretches so that gated edges are exercised | not built: needs hvdetffcg_1 (G9); the routed block of today shifts through hvdetffs_1, hvdetffk_1 and hvdetffr_1 | issue 13 |
| G11 | radiation method: the strike's pulse shape searched at one strike time per node, and the clock-gated flop | every net that holds state in some phase (from the extraction: no conducting path to a rail, or held only by feedback) struck; strike time swept over the phase, edge included, tf 20, 50 and 100 ps, the weakest the least over all; the spacing table over every pair of state-holding or clock nets | built for hvdetffr_1, hvdetffk_1, hvdetffs_1 and the kit's reference flop (lurdet/radiation/holding.py: the state-holding nets by a switch-level rule confirmed by one ngspice run; strike times 0.02 to 2.583 ns after the edge; every pair of state-holding or clock nets in the spacing table): hvdetffr_1's weakest net is LB, 28.85 fC at typ and 23.44 fC at slow (`python -m lurdet.radiation.qcrit`). Short of it: tf 20 and 100 ps are struck only at each node's weakest time at tf 50 ps, which can miss a lower figure at another time (a full time x tf sweep costs about 1400 CPU s for hvdetffr_1 alone); instances sharing a deck share its time steps, and near the edge a figure moves by a few % with the grouping (LB at 0.02 ns, tf 20 ps: upset at 27.4 fC in one grouping, not at 28.3 fC in another); rows that never upset (> 200 fC) show the first search's location; hvdetffcg_1 (no layout, G9) is not struck: the rule and the bench take the phase from CLK, where its storage levels are of the internal clock C (storage_clock), and the stage refuses such a flop rather than strike it in the wrong phase | issue 13 (the review's finds, built with issue 15) |
| G12 | hvdetffs_1 extraction: largest R x C the capacitance-only extraction leaves out, past tech/spec.yaml pex.max_rc_ps | at most 0.5 ps on every net (the Liberty comparison's time floor: below what the tables resolve) | VSS 0.65 ps: 39.8 ohm from its pin to its farthest point x 16.45 fF of wiring and devices (`python3 -m lurdet rc-bound hvdetffs_1`); every other cell within it (hvdetffr_1's VDD 0.38 ps at most). The bound is loose (the farthest point's resistance times all of the net's capacitance), but until a tighter one or the rail's resistors show the effect below the limit, the port's Liberty may miss up to that much | issue 13 |
| G13 | issue 16's cost benchmarks (the sign-off cost issue): CI CPU halved, 30 minutes on 2 cores, 12 on 8 | `.ci/run` total CPU at most half of the same library's before issue 16; wall at most 30 minutes pinned to 2 cores and at most 12 minutes on 8; the test stage on 8 cores at most a third of its time on 2 | met for the characterizer alone: 1891 ngspice runs against 4298, 2076 ngspice CPU s against 4829 side by side on 2 cores (43 %; its flops' arcs runs, unchanged, read 821 s in both), 1599 s wall against 5905. Not met as a whole (`reports/ci-cost.md`): 2 cores 4880 s (81 min, 7429 CPU s, d491638); 8 cores 1811 s (30 min, 7469 CPU s, 1ad3055, two cores shared for 20 minutes) against 1716 s and 8690 CPU s before (aa22145, 8 cores shared with other runs); the test stage 994 s on 8 cores against 2968 s on 2 (two commits apart). CPU seconds here move by up to 1.7x with the load (the same deck), so only side-by-side runs compare: test_drc 627 against 1266 CPU s, test_resim 140 against 488, test_resim_seq 1049 against 1231. What is left: test_resim_seq's 1109 bisection decks (64 % of it, each bound by its 20 ps step), the flops' arcs runs (821 CPU s, 10 ps steps over the contract's 5 ns leads), test_report's FO4 chains (27 extracted copies, 2 ps, 14 ns), the simulation gate's edge programs (636 ns at 10 ps), and the new tests that hold each cut to its reference (test_char_window 138 CPU s, test_char_search 46) | issue 16 |
| G14 | the double-edge flop contract: what the three benches (characterizer, independent bench, simulation gate) still measure from different points | one definition of each contract quantity, measured alike by all three (tech/spec.yaml seq_contract) | the quantities live once in seq_contract and every bench reads them, but the characterizer counts the long setup from the end of D's ramp and the watch from the run's last event, the independent bench and the gate from D's (the release's) 50 %; 'output correct' is within 5 % of VDD of the rail in the characterizer (1 % in its arcs runs) and at the 10 % / 90 % levels in the other two; the characterizer's clear instances need exactly two storing edges (the others follow the spec). Unifying them moves the decks, so it was left for its own change | issue 16 |

## Ids

An id names one item for good: a row that is met leaves the table, and its id is never given to
another item.  Used so far (tests/test_gaps.py holds the table to this list):

| id | item |
|---|---|
| G1 | cells of the mission not yet built (met: issue 14 built hvinv_2, hvinv_4, hvnor2_1, hvmux2_1, hvtiehi, hvtielo) |
| G2 | DETFF tests, then DETFF radiation figures (met; the one id that was given to two items before this list) |
| G3 | deep LVS of the routed block (met), then the port's static supply current (now G8) |
| G4 | hvdetffs_1 min_pulse_width_low at slow, against the independent bench (met) |
| G5 | hvdetffr_1 energy per bit against the rival (met) |
| G6 | CI's wall time on a 2-core machine (met at 8 cells; open again since issue 14) |
| G7 | leakage of the double-edge flops in the Liberty (met) |
| G8 | hvdetffs_1 static supply current |
| G9 | phase 2: hvdetffcg_1 not built |
| G10 | phase 2: the clock-gated shift-register block not built |
| G11 | radiation method: unnamed state-holding nets, strike time and pulse shape |
| G12 | hvdetffs_1 extraction: largest R x C past pex.max_rc_ps |
| G13 | issue 16's cost benchmarks: CI CPU halved, 30 min on 2 cores, 12 on 8 |
| G14 | the double-edge flop contract: what the three benches still measure from different points |
