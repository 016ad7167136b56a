# CI time (`bash .ci/run` on a clean clone)

Written by `.ci/run` (signoff/ci_time.py) from the recipe timing log of `make test`.
Stages run side by side (make -j8); 'start' and 'end' count from the start of the run. check-cell, check-lef and check-tamper are the entry points `make faults` runs: their time is inside the faults row too.

| stage | recipe lines | start (s) | end (s) | busy wall (s) | CPU (s) |
|---|---|---|---|---|---|
| jwf-liberty | 1 | 0 | 1 | 0 | 0 |
| test-rules | 3 | 0 | 1 | 0 | 0 |
| check-cell-cdl | 1 | 0 | 1 | 1 | 1 |
| test-canon | 1 | 0 | 6 | 6 | 6 |
| test-gen | 1 | 13 | 14 | 1 | 2 |
| check-cdl | 1 | 0 | 22 | 22 | 17 |
| library (jwgen) | 4 | 0 | 25 | 25 | 110 |
| test-unmet | 1 | 25 | 27 | 1 | 1 |
| test-spec | 1 | 25 | 34 | 8 | 8 |
| Magic extraction | 93 | 188 | 204 | 42 | 17 |
| storage-bench | 2 | 202 | 222 | 19 | 7 |
| lvs-selftest | 2 | 186 | 352 | 166 | 112 |
| originality | 1 | 352 | 354 | 2 | 1 |
| function after extraction | 1 | 355 | 592 | 238 | 59 |
| views-test (OpenSTA, yosys, Verilog truth tables) | 1 | 222 | 764 | 543 | 116 |
| kit LVS per cell | 46 | 141 | 1366 | 331 | 164 |
| datasheets | 3 | 1379 | 1389 | 11 | 5 |
| kit DRC per cell | 35 | 25 | 1586 | 1335 | 919 |
| block (OpenROAD, kit DRC/LVS, STA) | 49 | 1 | 1589 | 580 | 447 |
| abutment row DRC | 1 | 187 | 1590 | 1404 | 931 |
| reports | 2 | 1591 | 1592 | 2 | 0 |
| check-lib, slow corner (every Liberty entry re-simulated) | 1 | 755 | 2145 | 1391 | 1395 |
| check-lib, typ corner (every Liberty entry re-simulated) | 1 | 765 | 2157 | 1392 | 1449 |
| tamper proofs | 8 | 203 | 2165 | 3979 | 4036 |
| check-lib, fast corner (every Liberty entry re-simulated) | 1 | 592 | 2231 | 1639 | 1779 |
| check-lef | 12 | 2241 | 2515 | 8 | 4 |
| check-lib self-test (damaged Liberty copies) | 23 | 2231 | 2535 | 93 | 92 |
| check-tamper | 16 | 2261 | 2614 | 236 | 253 |
| check-cell | 52 | 2158 | 2656 | 1102 | 638 |
| faults | 1 | 2157 | 2656 | 500 | 982 |
| views-check (extraction and characterization from nothing, byte compare) | 3 | 13 | 3282 | 3268 | 12641 |
| test | 3 | 3282 | 3296 | 15 | 29 |

Whole `make test`: **3296 s wall (54.9 min), 421 CPU-min**.
