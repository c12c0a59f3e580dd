# Figures not yet met

CI prints this list at the start and the end of every run. No release is cut while it holds a row.

| id | what | target | now | since |
|---|---|---|---|---|
| G1 | cells of the mission not yet built (hvinv_2/4, hvnor2_1, hvmux2_1, tie, both flops, DETFF with reset, keeper DETFF rival) | built and signed off like hvinv_1 and hvnand2_1 | not built (hvnand2_1 is in since row v2, hvbuf_2 since the DETFF issue) | spine |
| G2 | DETFF tests: four D-before-edge cases, arcs on both clock edges, critical charge per storage node, sensitive-node spacing, node-4-cut damage | measured in CI | no DETFF yet | spine |
| G3 | hvdetffs_1 static supply current: the port's degraded nq makes MN9/MP9 conduct in four of its eight (CLK, D, IQ) states | at most 1 nA in every state, as every other cell (hvdetffk_1: 0.12 nA at slow) | 25.2 uA at typ (CLK=0 D=0 IQ=1), 9.7 uA at slow, on its first extraction; the seq gate holds it to its own 50 uA bound (tech/spec.yaml seq) | simseq |
