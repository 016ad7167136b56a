# CI time (`bash .ci/run` on a clean clone)

Written by `.ci/run` (signoff/ci_time.py) from the recipe timing log of `make test`.
Stages run side by side (make -j8); 'start' and 'end' count from the start of the run. check-cell, check-lef and check-tamper are the entry points `make faults` runs: their time is inside the faults row too.

| stage | recipe lines | start (s) | end (s) | busy wall (s) | CPU (s) |
|---|---|---|---|---|---|
| jwf-liberty | 1 | 0 | 0 | 0 | 0 |
| verilog-timing | 1 | 0 | 1 | 0 | 0 |
| test-rules | 3 | 0 | 1 | 0 | 0 |
| check-cell-cdl | 1 | 0 | 1 | 1 | 1 |
| test-canon | 1 | 0 | 6 | 5 | 5 |
| verilog-timing-selftest | 1 | 0 | 6 | 6 | 5 |
| test-gen | 1 | 13 | 14 | 1 | 2 |
| check-cdl | 1 | 0 | 18 | 18 | 16 |
| library (jwgen) | 4 | 0 | 25 | 25 | 108 |
| test-unmet | 1 | 25 | 26 | 1 | 1 |
| test-spec | 1 | 25 | 34 | 9 | 8 |
| Magic extraction | 93 | 191 | 208 | 44 | 18 |
| storage-bench | 2 | 206 | 228 | 22 | 7 |
| lvs-selftest | 1 | 188 | 381 | 193 | 134 |
| originality | 1 | 381 | 383 | 2 | 1 |
| function after extraction | 1 | 383 | 594 | 211 | 58 |
| views-test (OpenSTA, yosys, Verilog truth tables) | 1 | 228 | 734 | 507 | 110 |
| kit LVS per cell | 46 | 132 | 1180 | 372 | 185 |
| datasheets | 3 | 1189 | 1198 | 9 | 4 |
| kit DRC per cell | 35 | 25 | 1375 | 1189 | 756 |
| abutment row DRC | 1 | 188 | 1375 | 1187 | 853 |
| reports | 2 | 1375 | 1376 | 1 | 0 |
| block (OpenROAD, kit DRC/LVS, STA) | 49 | 0 | 1376 | 512 | 398 |
| check-lib, slow corner (every Liberty entry re-simulated) | 1 | 720 | 1825 | 1105 | 1111 |
| check-lib, typ corner (every Liberty entry re-simulated) | 1 | 725 | 1841 | 1116 | 1164 |
| tamper proofs | 8 | 206 | 1894 | 3441 | 3567 |
| check-lib, fast corner (every Liberty entry re-simulated) | 1 | 594 | 1915 | 1321 | 1446 |
| check-lef | 12 | 1933 | 2184 | 7 | 4 |
| check-lib self-test (damaged Liberty copies) | 23 | 1915 | 2212 | 81 | 83 |
| check-tamper | 16 | 1945 | 2278 | 206 | 223 |
| check-cell | 52 | 1841 | 2319 | 1093 | 630 |
| faults | 1 | 1841 | 2319 | 478 | 933 |
| views-check (extraction and characterization from nothing, byte compare) | 3 | 13 | 2851 | 2838 | 11182 |
| test | 3 | 2851 | 2863 | 12 | 26 |

Whole `make test`: **2863 s wall (47.7 min), 369 CPU-min**.
