# CI time (`bash .ci/run` on a clean clone)

Written by `.ci/run` (signoff/ci_time.py) from the recipe timing log of `make test`.
Stages run side by side (make -j8); 'start' and 'end' count from the start of the run. check-cell, check-lef and check-tamper are the entry points `make faults` runs: their time is inside the faults row too.

| stage | recipe lines | start (s) | end (s) | busy wall (s) | CPU (s) |
|---|---|---|---|---|---|
| jwf-liberty | 1 | 0 | 1 | 0 | 0 |
| test-rules | 3 | 0 | 1 | 0 | 0 |
| check-cell-cdl | 1 | 0 | 2 | 1 | 1 |
| test-canon | 1 | 0 | 14 | 14 | 13 |
| test-gen | 1 | 30 | 33 | 3 | 5 |
| check-cdl | 1 | 0 | 44 | 44 | 37 |
| library (jwgen) | 4 | 0 | 60 | 60 | 269 |
| test-unmet | 1 | 60 | 62 | 2 | 2 |
| test-spec | 1 | 60 | 75 | 15 | 13 |
| Magic extraction | 93 | 529 | 561 | 84 | 36 |
| storage-bench | 2 | 560 | 624 | 64 | 19 |
| datasheets | 3 | 600 | 660 | 60 | 12 |
| originality | 1 | 1381 | 1388 | 8 | 2 |
| function after extraction | 1 | 1388 | 1799 | 411 | 134 |
| views-test (OpenSTA, yosys, Verilog truth tables) | 1 | 600 | 1903 | 1303 | 281 |
| kit LVS per cell | 46 | 388 | 2097 | 992 | 465 |
| tamper proofs | 5 | 560 | 2207 | 3654 | 4140 |
| kit DRC per cell | 35 | 60 | 2496 | 3163 | 2139 |
| block (OpenROAD, kit DRC/LVS, STA) | 31 | 1 | 2498 | 1299 | 905 |
| check-lef | 12 | 1538 | 2560 | 28 | 8 |
| check-lib (Liberty re-simulation) | 23 | 558 | 2619 | 635 | 336 |
| check-tamper | 16 | 1677 | 2730 | 609 | 441 |
| abutment row DRC | 1 | 528 | 2731 | 2203 | 2236 |
| reports | 2 | 2731 | 2732 | 1 | 0 |
| check-cell | 52 | 663 | 2803 | 5266 | 1639 |
| faults | 1 | 660 | 2803 | 2143 | 2358 |
| views-check (extraction and characterization from nothing, byte compare) | 3 | 30 | 3760 | 3730 | 15565 |
| test | 1 | 3760 | 3760 | 0 | 0 |

Whole `make test`: **3760 s wall (62.7 min), 480 CPU-min**.
