# CI time (`bash .ci/run` on a clean clone)

Written by `.ci/run` (signoff/ci_time.py) from the recipe timing log of `make test`.
Stages run side by side (make -j8); 'start' and 'end' count from the start of the run. check-cell, check-lef and check-tamper are the entry points `make faults` runs: their time is inside the faults row too.

| stage | recipe lines | start (s) | end (s) | busy wall (s) | CPU (s) |
|---|---|---|---|---|---|
| jwf-liberty | 1 | 0 | 0 | 0 | 0 |
| verilog-timing | 1 | 0 | 1 | 0 | 0 |
| test-rules | 3 | 0 | 1 | 0 | 0 |
| check-cell-cdl | 1 | 0 | 1 | 1 | 1 |
| tamper-gates | 1 | 0 | 2 | 1 | 2 |
| test-canon | 1 | 0 | 5 | 5 | 5 |
| verilog-timing-selftest | 1 | 0 | 6 | 5 | 5 |
| test-gen | 1 | 12 | 13 | 1 | 2 |
| check-cdl | 1 | 0 | 18 | 17 | 15 |
| library (jwgen) | 4 | 0 | 23 | 23 | 99 |
| test-unmet | 1 | 23 | 24 | 1 | 1 |
| test-spec | 1 | 23 | 31 | 8 | 7 |
| Magic extraction | 93 | 165 | 185 | 45 | 16 |
| storage-bench | 2 | 184 | 202 | 17 | 6 |
| check-lef-selftest | 1 | 163 | 202 | 38 | 12 |
| lvs-selftest | 1 | 157 | 295 | 138 | 105 |
| originality | 1 | 455 | 458 | 3 | 1 |
| function after extraction | 1 | 458 | 663 | 205 | 56 |
| views-test (OpenSTA, yosys, Verilog truth tables) | 1 | 229 | 681 | 452 | 96 |
| kit LVS per cell | 46 | 116 | 1063 | 291 | 142 |
| datasheets | 3 | 1071 | 1079 | 9 | 4 |
| abutment row DRC | 2 | 158 | 1213 | 1351 | 946 |
| kit DRC per cell | 35 | 23 | 1213 | 1014 | 681 |
| reports | 2 | 1213 | 1214 | 1 | 0 |
| block (OpenROAD, kit DRC/LVS, STA) | 49 | 1 | 1215 | 468 | 375 |
| check-lib, slow corner (every Liberty entry re-simulated) | 1 | 666 | 1674 | 1008 | 1022 |
| check-lib, typ corner (every Liberty entry re-simulated) | 1 | 681 | 1689 | 1007 | 1062 |
| tamper proofs | 8 | 185 | 1695 | 3000 | 3163 |
| check-lib, fast corner (every Liberty entry re-simulated) | 1 | 663 | 1778 | 1115 | 1309 |
| just-past-cases | 1 | 1778 | 1783 | 5 | 4 |
| check-lef | 12 | 1753 | 1965 | 4 | 3 |
| check-lib self-test (damaged Liberty copies) | 23 | 1757 | 1979 | 70 | 70 |
| check-tamper | 16 | 1767 | 2030 | 173 | 173 |
| check-cell | 52 | 1689 | 2058 | 825 | 461 |
| faults | 1 | 1689 | 2058 | 369 | 701 |
| views-check (extraction and characterization from nothing, byte compare) | 4 | 1 | 2518 | 2507 | 9593 |
| test | 3 | 2519 | 2528 | 9 | 24 |

Whole `make test`: **2528 s wall (42.1 min), 325 CPU-min**.
