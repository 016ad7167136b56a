# CI time (`bash .ci/run` on a clean clone)

Written by `.ci/run` (signoff/ci_time.py) from the recipe timing log of `make test`.
Stages run side by side (make -j8); 'start' and 'end' count from the start of the run. check-cell, check-lef and check-tamper are the entry points `make faults` runs: their time is inside the faults row too.

| stage | recipe lines | start (s) | end (s) | busy wall (s) | CPU (s) |
|---|---|---|---|---|---|
| jwf-liberty | 1 | 0 | 1 | 0 | 0 |
| test-rules | 3 | 0 | 1 | 0 | 0 |
| check-cell-cdl | 1 | 0 | 1 | 1 | 1 |
| test-canon | 1 | 0 | 7 | 6 | 6 |
| test-gen | 1 | 16 | 18 | 2 | 3 |
| check-cdl | 1 | 0 | 20 | 19 | 18 |
| library (jwgen) | 4 | 0 | 32 | 31 | 131 |
| test-unmet | 1 | 32 | 33 | 1 | 1 |
| test-spec | 1 | 32 | 42 | 10 | 10 |
| Magic extraction | 93 | 207 | 224 | 43 | 16 |
| storage-bench | 2 | 222 | 242 | 20 | 7 |
| lvs-selftest | 2 | 206 | 383 | 177 | 122 |
| originality | 1 | 383 | 385 | 2 | 1 |
| function after extraction | 1 | 385 | 613 | 227 | 63 |
| views-test (OpenSTA, yosys, Verilog truth tables) | 1 | 242 | 742 | 500 | 110 |
| kit LVS per cell | 46 | 156 | 1230 | 332 | 164 |
| datasheets | 3 | 1239 | 1249 | 10 | 4 |
| abutment row DRC | 1 | 206 | 1403 | 1196 | 857 |
| reports | 2 | 1403 | 1404 | 1 | 0 |
| kit DRC per cell | 35 | 32 | 1411 | 1307 | 837 |
| block (OpenROAD, kit DRC/LVS, STA) | 49 | 1 | 1413 | 527 | 407 |
| check-lib, slow corner (every Liberty entry re-simulated) | 1 | 742 | 1860 | 1118 | 1101 |
| check-lib, typ corner (every Liberty entry re-simulated) | 1 | 752 | 1862 | 1110 | 1143 |
| tamper proofs | 8 | 222 | 1876 | 3463 | 3643 |
| check-lib, fast corner (every Liberty entry re-simulated) | 1 | 613 | 1942 | 1329 | 1423 |
| check-lef | 12 | 1934 | 2174 | 5 | 3 |
| check-lib self-test (damaged Liberty copies) | 23 | 1937 | 2190 | 81 | 74 |
| check-tamper | 16 | 1949 | 2238 | 176 | 183 |
| check-cell | 52 | 1862 | 2269 | 924 | 524 |
| faults | 1 | 1862 | 2269 | 408 | 777 |
| views-check (extraction and characterization from nothing, byte compare) | 3 | 16 | 2737 | 2720 | 10306 |
| test | 3 | 2737 | 2748 | 11 | 25 |

Whole `make test`: **2748 s wall (45.8 min), 354 CPU-min**.
