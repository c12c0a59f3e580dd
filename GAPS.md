# Figures not yet met

CI prints this list at the start and the end of every run. No release is cut while it holds a row.

| id | what | target | now | since |
|---|---|---|---|---|
| G1 | cells of the mission not yet built: hvinv_2/4, hvnor2_1, hvmux2_1, tie | built and signed off like the cells in | not built (in: hvinv_1, hvnand2_1, hvbuf_2, hvtap, hvfill_1, and the three DETFFs: hvdetffs_1 and hvdetffk_1 since the DETFF issue, hvdetffr_1, the production flop with reset, since the radiation issue) | spine |
| G3 | hvdetffs_1 static supply current: the pass devices leave node 1 at the pMOS threshold and node 3 at VDD - Vtn (the Schmitt stages then conduct through their feedback devices) and nq at a degraded level (MN9/MP9 ratioed); its clock-pin internal power with D steady has negative entries (energy the states' leakage counts) | at most 1 nA in every state, as every other cell (hvdetffk_1: under 6 pW of leakage per state at typ) | 25.2 uA at typ (CLK=0 D=0 IQ=1), 9.7 uA at slow, in 5 and 6 of its 8 (CLK, D, IQ) states; energy per cycle at 50 MHz with D steady 1.55 pJ against the rival's 0.11 pJ (reports/detff.md); the seq gate holds it to its own 50 uA bound (tech/spec.yaml seq) | simseq |
| G6 | CI's wall time on a 2-core machine (`.ci/run`) | within 60 minutes | about 95 minutes (estimate from this issue's stage times: the characterization of the three flops at 2 jobs takes about 57 min, of which hvdetffr_1 about 35 min: its 30 searches per constraint deck and 14 instances per arcs deck of a 28-device cell; the tests about 32 min); on the 8-core CI machine the characterization runs one job per core (lurdet.char --jobs) | radiation |
| G7 | leakage of the double-edge flops in the Liberty (lurdet.char.seq run_leak: all sources' power averaged 95-100 us after the state is set) | a figure that does not depend on the order of the netlist's elements, checked by the independent bench | below the solver's resolution: putting the extraction's capacitors in a canonical order (the same circuit) moved hvdetffk_1's mean from 4.0 to 630 pW at typ and from 414 to 917 pW at slow (hvdetffr_1's, 8.5 pW, and the logic cells' within 3 %); the figures now repeat from run to run, but the leakage currents lie under ngspice's default abstol (1 pA). indep now checks every seq leakage state and cell_leakage_power (indep/seqleak.py: one instance a deck at tight tolerances, max(20 %, 1.5 pW)): the committed Liberty (eight instances a deck) fails at every hvdetffk_1 figure; one-instance figures (lead's branch g6) pass it on all three flops at both corners. Still short: one instance at ngspice's default tolerances reads up to 13.5 pW from the tight figure at typ with the step size alone (the characterizer's figures agree with the bench's by its step sequence); the figure is not a steady state (hvdetffk_1 loses a stored 0 0.5 - 1 ms after the edge at slow, 20 - 50 ms at typ); the port's figures hold only for a flop held indefinitely at the other clock level (161 uW against 18 pW at typ in CLK&!D&Q_N when the state is set by clocking) | radiation |
