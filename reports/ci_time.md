# CI time (`bash .ci/run` on a clean clone)

Written by `.ci/run` (signoff/ci_time.py) from the recipe timing log of `make test`.
Stages run side by side (make -j8); 'start' and 'end' count from the start of the run. check-cell, check-lef and check-tamper are the entry points `make faults` runs: their time is inside the faults row too.

| stage | recipe lines | start (s) | end (s) | busy wall (s) | CPU (s) |
|---|---|---|---|---|---|
| jwf-liberty | 1 | 0 | 1 | 0 | 0 |
| verilog-timing | 1 | 0 | 1 | 0 | 0 |
| test-rules | 3 | 0 | 1 | 0 | 0 |
| check-cell-cdl | 1 | 0 | 1 | 1 | 1 |
| tamper-gates | 1 | 0 | 2 | 1 | 2 |
| test-canon | 1 | 0 | 5 | 5 | 5 |
| verilog-timing-selftest | 1 | 1 | 6 | 6 | 5 |
| test-gen | 1 | 13 | 14 | 1 | 2 |
| check-cdl | 1 | 0 | 17 | 17 | 15 |
| library (jwgen) | 4 | 0 | 24 | 24 | 101 |
| test-unmet | 1 | 24 | 25 | 1 | 1 |
| test-spec | 1 | 24 | 32 | 8 | 8 |
| Magic extraction | 93 | 170 | 190 | 46 | 15 |
| storage-bench | 2 | 188 | 203 | 15 | 6 |
| check-lef-selftest | 1 | 169 | 206 | 36 | 12 |
| lvs-selftest | 1 | 161 | 288 | 127 | 98 |
| originality | 1 | 444 | 447 | 3 | 1 |
| function after extraction | 1 | 447 | 654 | 207 | 55 |
| views-test (OpenSTA, yosys, Verilog truth tables) | 1 | 229 | 663 | 433 | 95 |
| kit LVS per cell | 46 | 120 | 1088 | 297 | 142 |
| datasheets | 3 | 1096 | 1103 | 7 | 4 |
| abutment row DRC | 2 | 161 | 1226 | 1346 | 939 |
| reports | 2 | 1226 | 1227 | 1 | 0 |
| kit DRC per cell | 35 | 24 | 1232 | 1042 | 686 |
| block (OpenROAD, kit DRC/LVS, STA) | 49 | 1 | 1234 | 484 | 382 |
| check-lib, slow corner (every Liberty entry re-simulated) | 1 | 662 | 1709 | 1047 | 1054 |
| check-lib, typ corner (every Liberty entry re-simulated) | 1 | 663 | 1714 | 1051 | 1105 |
| tamper proofs | 8 | 189 | 1734 | 3046 | 3204 |
| check-lib, fast corner (every Liberty entry re-simulated) | 1 | 654 | 1814 | 1160 | 1344 |
| just-past-cases | 1 | 1814 | 1819 | 5 | 4 |
| check-lef | 12 | 1787 | 2022 | 5 | 3 |
| check-lib self-test (damaged Liberty copies) | 23 | 1789 | 2037 | 74 | 75 |
| check-tamper | 16 | 1799 | 2101 | 196 | 203 |
| check-cell | 52 | 1715 | 2134 | 941 | 529 |
| faults | 1 | 1714 | 2134 | 421 | 805 |
| views-check (extraction and characterization from nothing, byte compare) | 4 | 1 | 2627 | 2614 | 10175 |
| test | 3 | 2627 | 2636 | 10 | 24 |

Whole `make test`: **2636 s wall (43.9 min), 339 CPU-min**.
