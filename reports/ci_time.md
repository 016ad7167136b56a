# CI time (`bash .ci/run` on a clean clone)

Written by `.ci/run` (signoff/ci_time.py) from the recipe timing log of `make test`.
Stages run side by side (make -j8); 'start' and 'end' count from the start of the run. check-cell, check-lef and check-tamper are the entry points `make faults` runs: their time is inside the faults row too.

| stage | recipe lines | start (s) | end (s) | busy wall (s) | CPU (s) |
|---|---|---|---|---|---|
| jwf-liberty | 1 | 0 | 1 | 0 | 0 |
| test-rules | 3 | 0 | 1 | 0 | 0 |
| check-cell-cdl | 1 | 0 | 2 | 1 | 1 |
| test-canon | 1 | 0 | 13 | 12 | 12 |
| test-gen | 1 | 24 | 27 | 3 | 4 |
| check-cdl | 1 | 0 | 45 | 45 | 36 |
| library (jwgen) | 4 | 0 | 53 | 52 | 231 |
| test-unmet | 1 | 54 | 55 | 2 | 2 |
| test-spec | 1 | 54 | 69 | 15 | 15 |
| Magic extraction | 93 | 406 | 433 | 73 | 33 |
| storage-bench | 2 | 430 | 481 | 51 | 16 |
| datasheets | 3 | 463 | 504 | 40 | 9 |
| originality | 1 | 1097 | 1102 | 4 | 1 |
| function after extraction | 1 | 1102 | 1384 | 282 | 91 |
| views-test (OpenSTA, yosys, Verilog truth tables) | 1 | 462 | 1410 | 947 | 210 |
| kit LVS per cell | 46 | 302 | 1560 | 712 | 352 |
| tamper proofs | 5 | 431 | 1683 | 2856 | 3537 |
| check-lef | 12 | 1024 | 1783 | 23 | 7 |
| kit DRC per cell | 35 | 54 | 1825 | 2351 | 1529 |
| block (OpenROAD, kit DRC/LVS, STA) | 48 | 1 | 1826 | 982 | 623 |
| check-lib (Liberty re-simulation) | 23 | 429 | 1834 | 472 | 248 |
| check-tamper | 16 | 1127 | 1944 | 566 | 390 |
| abutment row DRC | 1 | 403 | 1980 | 1577 | 1465 |
| reports | 2 | 1980 | 1981 | 1 | 0 |
| check-cell | 52 | 506 | 1999 | 3430 | 1009 |
| faults | 1 | 504 | 2000 | 1496 | 1619 |
| views-check (extraction and characterization from nothing, byte compare) | 3 | 24 | 2876 | 2852 | 12726 |
| test | 1 | 2876 | 2877 | 1 | 1 |

Whole `make test`: **2877 s wall (47.9 min), 377 CPU-min**.
