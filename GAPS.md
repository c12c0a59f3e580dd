# Figures not yet met

CI prints this list at the start and the end of every run. No release is cut while it holds a row.

| id | what | target | now | since |
|---|---|---|---|---|
| G1 | cells of the mission not yet built (hvinv_2/4, hvnor2_1, hvmux2_1, tie, both flops, DETFF with reset, keeper DETFF rival) | built and signed off like hvinv_1 and hvnand2_1 | not built (hvnand2_1 is in since row v2, hvbuf_2 since the DETFF issue) | spine |
| G2 | DETFF tests: four D-before-edge cases, arcs on both clock edges, critical charge per storage node, sensitive-node spacing, node-4-cut damage | measured in CI | no DETFF yet | spine |
