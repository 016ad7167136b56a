# CI time (`bash .ci/run` on a clean clone)

Written by `.ci/run` (signoff/ci_time.py) from the recipe timing log of `make test`.
Stages run side by side (make -j8); 'start' and 'end' count from the start of the run. check-cell, check-lef and check-tamper are the entry points `make faults` runs: their time is inside the faults row too.

| stage | recipe lines | start (s) | end (s) | busy wall (s) | CPU (s) |
|---|---|---|---|---|---|
| jwf-liberty | 1 | 0 | 1 | 0 | 0 |
| test-rules | 3 | 0 | 1 | 0 | 0 |
| check-cell-cdl | 1 | 0 | 1 | 1 | 1 |
| test-canon | 1 | 0 | 7 | 7 | 6 |
| test-gen | 1 | 15 | 18 | 2 | 3 |
| check-cdl | 1 | 0 | 23 | 22 | 19 |
| library (jwgen) | 4 | 0 | 30 | 29 | 121 |
| test-unmet | 1 | 30 | 31 | 2 | 1 |
| test-spec | 1 | 30 | 40 | 11 | 9 |
| Magic extraction | 93 | 204 | 222 | 41 | 19 |
| storage-bench | 2 | 219 | 243 | 24 | 8 |
| datasheets | 3 | 243 | 257 | 14 | 5 |
| originality | 1 | 257 | 260 | 3 | 1 |
| function after extraction | 1 | 260 | 514 | 255 | 61 |
| views-test (OpenSTA, yosys, Verilog truth tables) | 1 | 238 | 819 | 581 | 119 |
| kit LVS per cell | 46 | 157 | 1373 | 344 | 179 |
| kit DRC per cell | 35 | 30 | 1466 | 1388 | 897 |
| block (OpenROAD, kit DRC/LVS, STA) | 49 | 1 | 1468 | 584 | 418 |
| abutment row DRC | 1 | 204 | 1588 | 1385 | 955 |
| reports | 2 | 1588 | 1590 | 1 | 0 |
| check-lib, slow corner (every Liberty entry re-simulated) | 1 | 800 | 2102 | 1302 | 1360 |
| check-lib, typ corner (every Liberty entry re-simulated) | 1 | 806 | 2110 | 1305 | 1421 |
| tamper proofs | 8 | 219 | 2169 | 3882 | 4110 |
| check-lib, fast corner (every Liberty entry re-simulated) | 1 | 515 | 2181 | 1667 | 1729 |
| check-lef | 12 | 2199 | 2469 | 6 | 4 |
| check-lib self-test (damaged Liberty copies) | 23 | 2181 | 2493 | 80 | 83 |
| check-tamper | 16 | 2212 | 2561 | 205 | 226 |
| check-cell | 52 | 2111 | 2597 | 1128 | 651 |
| faults | 1 | 2110 | 2597 | 487 | 958 |
| views-check (extraction and characterization from nothing, byte compare) | 3 | 15 | 3167 | 3152 | 12165 |
| test | 1 | 3167 | 3168 | 1 | 1 |

Whole `make test`: **3168 s wall (52.8 min), 410 CPU-min**.
