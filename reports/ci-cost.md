# CI cost profiles

Two runs of `.ci/run` on fresh clones with an empty HOME, each rendered by `python3 -m lurdet.cicost` from its own build/reports/ci-cost.json (`make ci-cost` renders the last run of a checkout).  CPU seconds on this machine move by up to 1.7x with the load on the other cores (the same deck); only runs side by side compare (GAPS.md G6, G13).

## 8 cores: commit 1ad3055, every change of issue 16 (the 2-core run below shared two of its cores for its first 20 minutes)

Run of `make test` (`python3 -m lurdet.ci`) at commit 1ad3055fd9f5, 8 cores, 2026-12-18 13:30 UTC; rendered by `python3 -m lurdet.cicost`.
CPU is user + system time of each process and every descendant it waited for (os.wait4).  Tool processes: those started through `lurdet.verify.common.run` (count and CPU); others (openroad, iverilog, the independent bench's ngspice) are in their stage's or module's CPU only.

Total: wall 1811 s, CPU 7468 s.

### Build stages

| stage | wall s | CPU s | exit | tool processes (CPU s) |
|---|---|---|---|---|
| build gds | 4 | 16 | 0 | magic 12 (8 s) |
| build pex | 4 | 15 | 0 | magic 14 (8 s) |
| build cdl | 0 | 0 | 0 |  |
| build lef | 1 | 1 | 0 |  |
| build lib | 495 | 2436 | 0 | ngspice 1891 (2418 s) |
| build verilog | 1 | 1 | 0 |  |
| build block | 68 | 68 | 0 | python3 2 (48 s) |
| build reports | 130 | 130 | 0 | ngspice 24 (124 s) |
| build radiation | 114 | 223 | 0 | ngspice 80 (222 s) |
| tests | 994 | 4578 | 0 |  |

### Test modules (most CPU first)

| module | wall s | CPU s | exit | tool processes (CPU s) |
|---|---|---|---|---|
| tests/test_resim_seq.py | 994 | 1177 | 0 |  |
| tests/test_drc.py | 719 | 750 | 0 | python3 5 (701 s) |
| tests/test_report.py | 749 | 682 | 0 | ngspice 49 (663 s) |
| tests/test_sim_seq.py | 904 | 547 | 0 | ngspice 92 (541 s) |
| tests/test_lvs.py | 242 | 331 | 0 | python3 39 (328 s) |
| tests/test_detff_report.py | 622 | 286 | 0 | ngspice 22 (279 s) |
| tests/test_block.py | 372 | 186 | 0 | python3 15 (183 s) |
| tests/test_resim.py | 463 | 168 | 0 |  |
| tests/test_char_window.py | 149 | 138 | 0 | ngspice 124 (137 s) |
| tests/test_jobs.py | 110 | 76 | 0 |  |
| tests/test_sim.py | 206 | 65 | 0 | ngspice 39 (60 s), magic 6 (3 s) |
| tests/test_char_search.py | 87 | 46 | 0 | ngspice 60 (44 s) |
| tests/test_liberty.py | 54 | 30 | 0 |  |
| tests/test_pex.py | 467 | 28 | 0 | magic 33 (17 s), ngspice 26 (9 s) |
| tests/test_qcrit.py | 44 | 20 | 0 | ngspice 10 (4 s) |
| tests/test_verilog.py | 28 | 8 | 0 |  |
| tests/test_sim_edges.py | 68 | 7 | 0 | ngspice 20 (6 s) |
| tests/test_contract.py | 7 | 5 | 0 |  |
| tests/test_lef.py | 13 | 4 | 0 |  |
| tests/test_pex_indep.py | 10 | 4 | 0 | magic 2 (1 s) |
| tests/test_kit.py | 6 | 4 | 0 |  |
| tests/test_extremes.py | 14 | 3 | 0 |  |
| tests/test_edges.py | 5 | 3 | 0 |  |
| tests/test_spacing.py | 6 | 2 | 0 |  |
| tests/test_sta_edges.py | 11 | 1 | 0 |  |
| tests/test_simcache.py | 12 | 1 | 0 | ngspice 8 (0 s) |
| tests/test_schmitt.py | 2 | 1 | 0 |  |
| tests/test_xor.py | 2 | 1 | 0 |  |
| tests/test_docs.py | 1 | 1 | 0 |  |
| tests/test_spec.py | 1 | 1 | 0 |  |
| tests/test_sta.py | 3 | 1 | 0 |  |
| tests/test_cicost.py | 1 | 0 | 0 |  |
| tests/test_gaps.py | 1 | 0 | 0 |  |

### The characterizer's ngspice runs (stage build lib)

| cell | corner | table kind | runs | CPU s |
|---|---|---|---|---|
| hvbuf_2 | slow | delay/power and leakage (logic) | 32 | 32 |
| hvbuf_2 | typ | delay/power and leakage (logic) | 32 | 29 |
| hvdetffk_1 | slow | delay/power (flop arcs) | 40 | 76 |
| hvdetffk_1 | slow | leakage | 8 | 11 |
| hvdetffk_1 | slow | pulse width | 28 | 13 |
| hvdetffk_1 | slow | setup/hold | 96 | 48 |
| hvdetffk_1 | typ | delay/power (flop arcs) | 40 | 84 |
| hvdetffk_1 | typ | leakage | 8 | 12 |
| hvdetffk_1 | typ | pulse width | 28 | 13 |
| hvdetffk_1 | typ | setup/hold | 96 | 48 |
| hvdetffr_1 | slow | delay/power (flop arcs) | 70 | 261 |
| hvdetffr_1 | slow | leakage | 12 | 34 |
| hvdetffr_1 | slow | pulse width | 30 | 24 |
| hvdetffr_1 | slow | recovery/removal | 40 | 32 |
| hvdetffr_1 | slow | setup/hold | 96 | 85 |
| hvdetffr_1 | typ | delay/power (flop arcs) | 70 | 276 |
| hvdetffr_1 | typ | leakage | 12 | 38 |
| hvdetffr_1 | typ | pulse width | 28 | 22 |
| hvdetffr_1 | typ | recovery/removal | 40 | 32 |
| hvdetffr_1 | typ | setup/hold | 96 | 77 |
| hvdetffs_1 | slow | delay/power (flop arcs) | 40 | 115 |
| hvdetffs_1 | slow | leakage | 8 | 19 |
| hvdetffs_1 | slow | pulse width | 41 | 26 |
| hvdetffs_1 | slow | setup/hold | 96 | 66 |
| hvdetffs_1 | typ | delay/power (flop arcs) | 40 | 113 |
| hvdetffs_1 | typ | leakage | 8 | 20 |
| hvdetffs_1 | typ | pulse width | 32 | 20 |
| hvdetffs_1 | typ | setup/hold | 96 | 62 |
| hvinv_1 | slow | delay/power and leakage (logic) | 27 | 11 |
| hvinv_1 | typ | delay/power and leakage (logic) | 27 | 11 |
| hvinv_2 | slow | delay/power and leakage (logic) | 32 | 23 |
| hvinv_2 | typ | delay/power and leakage (logic) | 32 | 23 |
| hvinv_4 | slow | delay/power and leakage (logic) | 37 | 44 |
| hvinv_4 | typ | delay/power and leakage (logic) | 37 | 44 |
| hvmux2_1 | slow | delay/power and leakage (logic) | 108 | 209 |
| hvmux2_1 | typ | delay/power and leakage (logic) | 108 | 208 |
| hvnand2_1 | slow | delay/power and leakage (logic) | 54 | 38 |
| hvnand2_1 | typ | delay/power and leakage (logic) | 54 | 38 |
| hvnor2_1 | slow | delay/power and leakage (logic) | 54 | 39 |
| hvnor2_1 | typ | delay/power and leakage (logic) | 54 | 38 |
| hvtiehi | slow | leakage (tie) | 1 | 0 |
| hvtiehi | typ | leakage (tie) | 1 | 0 |
| hvtielo | slow | leakage (tie) | 1 | 0 |
| hvtielo | typ | leakage (tie) | 1 | 0 |

Per cell, both corners:

| cell | runs | CPU s |
|---|---|---|
| hvdetffr_1 | 494 | 882 |
| hvdetffs_1 | 361 | 442 |
| hvmux2_1 | 216 | 417 |
| hvdetffk_1 | 344 | 306 |
| hvinv_4 | 74 | 88 |
| hvnand2_1 | 108 | 77 |
| hvnor2_1 | 108 | 77 |
| hvbuf_2 | 64 | 61 |
| hvinv_2 | 64 | 46 |
| hvinv_1 | 54 | 22 |
| hvtiehi | 2 | 0 |
| hvtielo | 2 | 0 |
| all | 1891 | 2418 |

## 2 cores, pinned (taskset -c 2,3): before the smaller abutment layouts and the bench cuts

Run of `make test` (`python3 -m lurdet.ci`) at commit d49163831793, 2 cores, 2026-12-18 13:23 UTC; rendered by `python3 -m lurdet.cicost`.
CPU is user + system time of each process and every descendant it waited for (os.wait4).  Tool processes: those started through `lurdet.verify.common.run` (count and CPU); others (openroad, iverilog, the independent bench's ngspice) are in their stage's or module's CPU only.

Total: wall 4880 s, CPU 7429 s.

### Build stages

| stage | wall s | CPU s | exit | tool processes (CPU s) |
|---|---|---|---|---|
| build gds | 23 | 12 | 0 | magic 12 (7 s) |
| build pex | 22 | 10 | 0 | magic 14 (6 s) |
| build cdl | 2 | 0 | 0 |  |
| build lef | 3 | 1 | 0 |  |
| build lib | 1599 | 2087 | 0 | ngspice 1891 (2076 s) |
| build verilog | 1 | 1 | 0 |  |
| build block | 62 | 62 | 0 | python3 2 (47 s) |
| build reports | 110 | 110 | 0 | ngspice 24 (103 s) |
| build radiation | 91 | 180 | 0 | ngspice 80 (179 s) |
| tests | 2968 | 4965 | 0 |  |

### Test modules (most CPU first)

| module | wall s | CPU s | exit | tool processes (CPU s) |
|---|---|---|---|---|
| tests/test_resim_seq.py | 1572 | 1311 | 0 |  |
| tests/test_drc.py | 544 | 860 | 0 | python3 5 (785 s) |
| tests/test_report.py | 711 | 636 | 0 | ngspice 49 (621 s) |
| tests/test_sim_seq.py | 646 | 517 | 0 | ngspice 92 (512 s) |
| tests/test_resim.py | 770 | 508 | 0 |  |
| tests/test_lvs.py | 167 | 235 | 0 | python3 39 (232 s) |
| tests/test_detff_report.py | 223 | 214 | 0 | ngspice 22 (208 s) |
| tests/test_block.py | 302 | 183 | 0 | python3 15 (181 s) |
| tests/test_char_window.py | 227 | 148 | 0 | ngspice 124 (147 s) |
| tests/test_jobs.py | 130 | 89 | 0 |  |
| tests/test_sim.py | 125 | 76 | 0 | ngspice 39 (71 s), magic 6 (3 s) |
| tests/test_char_search.py | 98 | 61 | 0 | ngspice 60 (58 s) |
| tests/test_liberty.py | 63 | 38 | 0 |  |
| tests/test_pex.py | 97 | 22 | 0 | magic 33 (14 s), ngspice 26 (6 s) |
| tests/test_qcrit.py | 38 | 22 | 0 | ngspice 10 (6 s) |
| tests/test_verilog.py | 14 | 9 | 0 |  |
| tests/test_sim_edges.py | 14 | 7 | 0 | ngspice 20 (5 s) |
| tests/test_edges.py | 4 | 4 | 0 |  |
| tests/test_contract.py | 4 | 4 | 0 |  |
| tests/test_extremes.py | 6 | 3 | 0 |  |
| tests/test_lef.py | 14 | 3 | 0 |  |
| tests/test_pex_indep.py | 6 | 3 | 0 | magic 2 (1 s) |
| tests/test_spacing.py | 8 | 3 | 0 |  |
| tests/test_kit.py | 4 | 2 | 0 |  |
| tests/test_sta_edges.py | 1 | 1 | 0 |  |
| tests/test_simcache.py | 2 | 1 | 0 | ngspice 8 (0 s) |
| tests/test_spec.py | 1 | 1 | 0 |  |
| tests/test_docs.py | 1 | 1 | 0 |  |
| tests/test_sta.py | 1 | 1 | 0 |  |
| tests/test_xor.py | 1 | 1 | 0 |  |
| tests/test_cicost.py | 1 | 1 | 0 |  |
| tests/test_schmitt.py | 1 | 1 | 0 |  |
| tests/test_gaps.py | 0 | 0 | 0 |  |

### The characterizer's ngspice runs (stage build lib)

| cell | corner | table kind | runs | CPU s |
|---|---|---|---|---|
| hvbuf_2 | slow | delay/power and leakage (logic) | 32 | 25 |
| hvbuf_2 | typ | delay/power and leakage (logic) | 32 | 26 |
| hvdetffk_1 | slow | delay/power (flop arcs) | 40 | 77 |
| hvdetffk_1 | slow | leakage | 8 | 11 |
| hvdetffk_1 | slow | pulse width | 28 | 11 |
| hvdetffk_1 | slow | setup/hold | 96 | 41 |
| hvdetffk_1 | typ | delay/power (flop arcs) | 40 | 70 |
| hvdetffk_1 | typ | leakage | 8 | 10 |
| hvdetffk_1 | typ | pulse width | 28 | 10 |
| hvdetffk_1 | typ | setup/hold | 96 | 41 |
| hvdetffr_1 | slow | delay/power (flop arcs) | 70 | 236 |
| hvdetffr_1 | slow | leakage | 12 | 28 |
| hvdetffr_1 | slow | pulse width | 30 | 20 |
| hvdetffr_1 | slow | recovery/removal | 40 | 30 |
| hvdetffr_1 | slow | setup/hold | 96 | 74 |
| hvdetffr_1 | typ | delay/power (flop arcs) | 70 | 236 |
| hvdetffr_1 | typ | leakage | 12 | 31 |
| hvdetffr_1 | typ | pulse width | 28 | 19 |
| hvdetffr_1 | typ | recovery/removal | 40 | 30 |
| hvdetffr_1 | typ | setup/hold | 96 | 73 |
| hvdetffs_1 | slow | delay/power (flop arcs) | 40 | 101 |
| hvdetffs_1 | slow | leakage | 8 | 13 |
| hvdetffs_1 | slow | pulse width | 41 | 22 |
| hvdetffs_1 | slow | setup/hold | 96 | 59 |
| hvdetffs_1 | typ | delay/power (flop arcs) | 40 | 102 |
| hvdetffs_1 | typ | leakage | 8 | 13 |
| hvdetffs_1 | typ | pulse width | 32 | 16 |
| hvdetffs_1 | typ | setup/hold | 96 | 57 |
| hvinv_1 | slow | delay/power and leakage (logic) | 27 | 9 |
| hvinv_1 | typ | delay/power and leakage (logic) | 27 | 10 |
| hvinv_2 | slow | delay/power and leakage (logic) | 32 | 20 |
| hvinv_2 | typ | delay/power and leakage (logic) | 32 | 17 |
| hvinv_4 | slow | delay/power and leakage (logic) | 37 | 38 |
| hvinv_4 | typ | delay/power and leakage (logic) | 37 | 34 |
| hvmux2_1 | slow | delay/power and leakage (logic) | 108 | 162 |
| hvmux2_1 | typ | delay/power and leakage (logic) | 108 | 157 |
| hvnand2_1 | slow | delay/power and leakage (logic) | 54 | 47 |
| hvnand2_1 | typ | delay/power and leakage (logic) | 54 | 28 |
| hvnor2_1 | slow | delay/power and leakage (logic) | 54 | 32 |
| hvnor2_1 | typ | delay/power and leakage (logic) | 54 | 38 |
| hvtiehi | slow | leakage (tie) | 1 | 0 |
| hvtiehi | typ | leakage (tie) | 1 | 0 |
| hvtielo | slow | leakage (tie) | 1 | 0 |
| hvtielo | typ | leakage (tie) | 1 | 0 |

Per cell, both corners:

| cell | runs | CPU s |
|---|---|---|
| hvdetffr_1 | 494 | 777 |
| hvdetffs_1 | 361 | 384 |
| hvmux2_1 | 216 | 319 |
| hvdetffk_1 | 344 | 271 |
| hvnand2_1 | 108 | 75 |
| hvinv_4 | 74 | 73 |
| hvnor2_1 | 108 | 71 |
| hvbuf_2 | 64 | 51 |
| hvinv_2 | 64 | 37 |
| hvinv_1 | 54 | 18 |
| hvtiehi | 2 | 0 |
| hvtielo | 2 | 0 |
| all | 1891 | 2076 |
