# CI time (`bash .ci/run` on a clean clone)

Written by `.ci/run` (signoff/ci_time.py) from the recipe timing log of `make test`.
Stages run side by side (make -j8); 'start' and 'end' count from the start of the run. check-cell, check-lef and check-tamper are the entry points `make faults` runs: their time is inside the faults row too.

| stage | recipe lines | start (s) | end (s) | busy wall (s) | CPU (s) |
|---|---|---|---|---|---|
| jwf-liberty | 1 | 0 | 1 | 0 | 0 |
| test-rules | 3 | 0 | 1 | 0 | 0 |
| check-cell-cdl | 1 | 0 | 1 | 1 | 1 |
| test-canon | 1 | 0 | 12 | 12 | 12 |
| test-gen | 1 | 23 | 26 | 3 | 4 |
| check-cdl | 1 | 0 | 40 | 39 | 33 |
| library (jwgen) | 4 | 0 | 46 | 46 | 204 |
| test-unmet | 1 | 46 | 49 | 3 | 2 |
| test-spec | 1 | 46 | 59 | 13 | 12 |
| Magic extraction | 93 | 360 | 387 | 75 | 35 |
| storage-bench | 2 | 385 | 441 | 56 | 17 |
| datasheets | 3 | 427 | 462 | 35 | 9 |
| originality | 1 | 1074 | 1078 | 4 | 1 |
| function after extraction | 1 | 1078 | 1433 | 354 | 117 |
| views-test (OpenSTA, yosys, Verilog truth tables) | 1 | 426 | 1488 | 1062 | 240 |
| kit LVS per cell | 46 | 256 | 1762 | 798 | 368 |
| tamper proofs | 5 | 386 | 1894 | 3232 | 3874 |
| check-lef | 12 | 1013 | 2111 | 25 | 8 |
| kit DRC per cell | 35 | 46 | 2149 | 2292 | 1720 |
| block (OpenROAD, kit DRC/LVS, STA) | 49 | 1 | 2151 | 1134 | 767 |
| check-lib (Liberty re-simulation) | 23 | 384 | 2201 | 640 | 346 |
| check-tamper | 16 | 1131 | 2352 | 807 | 537 |
| abutment row DRC | 1 | 359 | 2365 | 2007 | 1894 |
| reports | 2 | 2365 | 2367 | 1 | 1 |
| check-cell | 52 | 465 | 2433 | 4465 | 1440 |
| faults | 1 | 462 | 2433 | 1970 | 2277 |
| views-check (extraction and characterization from nothing, byte compare) | 3 | 23 | 3555 | 3532 | 15997 |
| test | 1 | 3555 | 3556 | 1 | 1 |

Whole `make test`: **3556 s wall (59.3 min), 462 CPU-min**.
