# CI time (`bash .ci/run` on a clean clone)

Written by `.ci/run` (signoff/ci_time.py) from the recipe timing log of `make test`.
Stages run side by side (make -j8); 'start' and 'end' count from the start of the run. check-cell, check-lef and check-tamper are the entry points `make faults` runs: their time is inside the faults row too.

| stage | recipe lines | start (s) | end (s) | busy wall (s) | CPU (s) |
|---|---|---|---|---|---|
| jwf-liberty | 1 | 1 | 1 | 0 | 0 |
| test-rules | 3 | 1 | 1 | 0 | 0 |
| check-cell-cdl | 1 | 1 | 2 | 1 | 1 |
| test-canon | 1 | 1 | 15 | 14 | 13 |
| test-gen | 1 | 30 | 33 | 3 | 5 |
| check-cdl | 1 | 1 | 48 | 47 | 38 |
| library (jwgen) | 4 | 1 | 59 | 58 | 240 |
| test-unmet | 1 | 59 | 61 | 2 | 1 |
| test-spec | 1 | 59 | 79 | 21 | 18 |
| Magic extraction | 93 | 389 | 415 | 76 | 34 |
| storage-bench | 2 | 410 | 464 | 54 | 17 |
| datasheets | 3 | 446 | 484 | 38 | 8 |
| originality | 1 | 484 | 490 | 6 | 1 |
| function after extraction | 1 | 490 | 977 | 487 | 109 |
| views-test (OpenSTA, yosys, Verilog truth tables) | 1 | 445 | 1463 | 1018 | 230 |
| kit LVS per cell | 46 | 296 | 1762 | 710 | 322 |
| tamper proofs | 5 | 411 | 1928 | 3163 | 3823 |
| kit DRC per cell | 35 | 59 | 2119 | 2441 | 1687 |
| block (OpenROAD, kit DRC/LVS, STA) | 49 | 1 | 2122 | 1102 | 689 |
| abutment row DRC | 1 | 384 | 2434 | 2050 | 1730 |
| reports | 2 | 2434 | 2436 | 2 | 1 |
| check-lib, slow corner (every Liberty entry re-simulated) | 1 | 1078 | 3432 | 2354 | 2650 |
| check-lib, typ corner (every Liberty entry re-simulated) | 1 | 1329 | 3536 | 2207 | 2824 |
| check-lib, fast corner (every Liberty entry re-simulated) | 1 | 977 | 3680 | 2703 | 3395 |
| check-lef | 12 | 3709 | 4220 | 13 | 8 |
| check-lib self-test (damaged Liberty copies) | 23 | 3680 | 4257 | 166 | 159 |
| check-tamper | 16 | 3743 | 4396 | 466 | 491 |
| check-cell | 52 | 3537 | 4469 | 2073 | 1250 |
| faults | 1 | 3536 | 4469 | 933 | 1899 |
| views-check (extraction and characterization from nothing, byte compare) | 3 | 30 | 5798 | 5768 | 25085 |
| test | 1 | 5798 | 5799 | 1 | 1 |

Whole `make test`: **5799 s wall (96.6 min), 749 CPU-min**.
