# CI time (`bash .ci/run` on a clean clone)

Written by `.ci/run` (signoff/ci_time.py) from the recipe timing log of `make test`.
Stages run side by side (make -j8); 'start' and 'end' count from the start of the run. check-cell, check-lef and check-tamper are the entry points `make faults` runs: their time is inside the faults row too.

| stage | recipe lines | start (s) | end (s) | busy wall (s) | CPU (s) |
|---|---|---|---|---|---|
| jwf-liberty | 1 | 0 | 0 | 0 | 0 |
| test-rules | 3 | 0 | 1 | 0 | 0 |
| check-cell-cdl | 1 | 0 | 1 | 1 | 1 |
| test-canon | 1 | 0 | 11 | 10 | 10 |
| test-gen | 1 | 24 | 26 | 2 | 4 |
| check-cdl | 1 | 0 | 32 | 32 | 29 |
| library (jwgen) | 4 | 0 | 48 | 48 | 207 |
| test-unmet | 1 | 49 | 51 | 2 | 1 |
| test-spec | 1 | 48 | 59 | 10 | 11 |
| Magic extraction | 93 | 352 | 371 | 56 | 26 |
| storage-bench | 2 | 370 | 410 | 40 | 12 |
| datasheets | 3 | 399 | 427 | 28 | 8 |
| originality | 1 | 891 | 897 | 5 | 1 |
| function after extraction | 1 | 897 | 1186 | 290 | 93 |
| views-test (OpenSTA, yosys, Verilog truth tables) | 1 | 397 | 1214 | 817 | 180 |
| kit LVS per cell | 46 | 256 | 1339 | 619 | 304 |
| tamper proofs | 5 | 371 | 1432 | 2345 | 2848 |
| kit DRC per cell | 35 | 50 | 1641 | 2080 | 1370 |
| block (OpenROAD, kit DRC/LVS, STA) | 31 | 1 | 1643 | 819 | 623 |
| check-lef | 12 | 914 | 1659 | 17 | 6 |
| check-lib (Liberty re-simulation) | 23 | 369 | 1720 | 480 | 256 |
| check-tamper | 16 | 1003 | 1855 | 567 | 411 |
| abutment row DRC | 1 | 350 | 1904 | 1554 | 1549 |
| reports | 2 | 1904 | 1905 | 1 | 0 |
| check-cell | 52 | 429 | 1924 | 3450 | 1133 |
| faults | 1 | 427 | 1924 | 1498 | 1790 |
| views-check (extraction and characterization from nothing, byte compare) | 3 | 24 | 2884 | 2860 | 13539 |
| test | 1 | 2884 | 2885 | 0 | 0 |

Whole `make test`: **2885 s wall (48.1 min), 378 CPU-min**.
