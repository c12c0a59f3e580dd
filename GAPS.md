# Figures not yet met

CI prints this list at the start and the end of every run. No release is cut while it holds a row.

| id | what | target | now | since |
|---|---|---|---|---|
| G1 | cells of the mission not yet built: hvinv_2/4, hvnor2_1, hvmux2_1, tie | built and signed off like the cells in | not built (in: hvinv_1, hvnand2_1, hvbuf_2, hvtap, hvfill_1, and the three DETFFs: hvdetffs_1 and hvdetffk_1 since the DETFF issue, hvdetffr_1, the production flop with reset, since the radiation issue) | spine |
| G3 | hvdetffs_1 static supply current: the pass devices leave node 1 at the pMOS threshold and node 3 at VDD - Vtn (the Schmitt stages then conduct through their feedback devices) and nq at a degraded level (MN9/MP9 ratioed); its clock-pin internal power with D steady has negative entries (energy the states' leakage counts) | at most 1 nA in every state, as every other cell (hvdetffk_1: under 6 pW of leakage per state at typ) | 25.2 uA at typ (CLK=0 D=0 IQ=1), 9.7 uA at slow, in 5 and 6 of its 8 (CLK, D, IQ) states; energy per cycle at 50 MHz with D steady 1.55 pJ against the rival's 0.11 pJ (reports/detff.md); the seq gate holds it to its own 50 uA bound (tech/spec.yaml seq) | simseq |
