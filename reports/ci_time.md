# CI time (`bash .ci/run` on a clean clone)

Written by `.ci/run` (signoff/ci_time.py) from the recipe timing log of `make test`.
Stages run side by side (make -j8); 'start' and 'end' count from the start of the run. check-cell, check-lef and check-tamper are the entry points `make faults` runs: their time is inside the faults row too.

| stage | recipe lines | start (s) | end (s) | busy wall (s) | CPU (s) |
|---|---|---|---|---|---|
| jwf-liberty | 1 | 1 | 1 | 0 | 0 |
| test-rules | 3 | 1 | 1 | 0 | 0 |
| check-cell-cdl | 1 | 1 | 2 | 1 | 1 |
| test-canon | 1 | 1 | 8 | 8 | 7 |
| test-gen | 1 | 17 | 19 | 2 | 3 |
| check-cdl | 1 | 1 | 30 | 30 | 25 |
| library (jwgen) | 4 | 1 | 36 | 35 | 152 |
| test-unmet | 1 | 37 | 38 | 1 | 1 |
| test-spec | 1 | 37 | 51 | 15 | 12 |
| Magic extraction | 93 | 259 | 274 | 42 | 20 |
| storage-bench | 2 | 273 | 295 | 22 | 8 |
| datasheets | 3 | 295 | 307 | 12 | 5 |
| originality | 1 | 311 | 313 | 2 | 1 |
| function after extraction | 1 | 313 | 565 | 252 | 66 |
| views-test (OpenSTA, yosys, Verilog truth tables) | 1 | 293 | 916 | 622 | 136 |
| kit LVS per cell | 46 | 196 | 1573 | 431 | 219 |
| abutment row DRC | 1 | 258 | 1810 | 1551 | 1068 |
| reports | 2 | 1810 | 1811 | 1 | 0 |
| kit DRC per cell | 35 | 37 | 1832 | 1700 | 1067 |
| block (OpenROAD, kit DRC/LVS, STA) | 49 | 1 | 1834 | 641 | 457 |
| check-lib, slow corner (every Liberty entry re-simulated) | 1 | 916 | 2363 | 1447 | 1478 |
| check-lib, typ corner (every Liberty entry re-simulated) | 1 | 916 | 2373 | 1457 | 1547 |
| tamper proofs | 8 | 273 | 2408 | 4469 | 4713 |
| check-lib, fast corner (every Liberty entry re-simulated) | 1 | 565 | 2415 | 1850 | 1856 |
| check-lef | 12 | 2458 | 2724 | 7 | 4 |
| check-lib self-test (damaged Liberty copies) | 23 | 2415 | 2748 | 76 | 82 |
| check-tamper | 16 | 2469 | 2810 | 202 | 218 |
| check-cell | 52 | 2374 | 2843 | 1080 | 627 |
| faults | 1 | 2373 | 2843 | 470 | 928 |
| views-check (extraction and characterization from nothing, byte compare) | 3 | 17 | 3382 | 3365 | 12481 |
| test | 1 | 3382 | 3383 | 1 | 1 |

Whole `make test`: **3383 s wall (56.4 min), 438 CPU-min**.
