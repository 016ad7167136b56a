# CI time (`bash .ci/run` on a clean clone)

Written by `.ci/run` (signoff/ci_time.py) from the recipe timing log of `make test`.
Stages run side by side (make -j8); 'start' and 'end' count from the start of the run. check-cell, check-lef and check-tamper are the entry points `make faults` runs: their time is inside the faults row too.

| stage | recipe lines | start (s) | end (s) | busy wall (s) | CPU (s) |
|---|---|---|---|---|---|
| jwf-liberty | 1 | 1 | 1 | 0 | 0 |
| test-rules | 3 | 1 | 1 | 0 | 0 |
| check-cell-cdl | 1 | 1 | 1 | 1 | 1 |
| test-canon | 1 | 1 | 8 | 8 | 7 |
| test-gen | 1 | 18 | 20 | 2 | 3 |
| check-cdl | 1 | 1 | 28 | 28 | 24 |
| library (jwgen) | 4 | 1 | 33 | 32 | 138 |
| test-unmet | 1 | 33 | 34 | 1 | 1 |
| test-spec | 1 | 33 | 43 | 10 | 10 |
| Magic extraction | 93 | 186 | 203 | 43 | 19 |
| storage-bench | 2 | 202 | 224 | 23 | 8 |
| originality | 1 | 237 | 239 | 2 | 1 |
| function after extraction | 1 | 239 | 476 | 237 | 63 |
| views-test (OpenSTA, yosys, Verilog truth tables) | 1 | 221 | 745 | 524 | 115 |
| kit LVS per cell | 46 | 138 | 1259 | 340 | 173 |
| datasheets | 3 | 1267 | 1276 | 9 | 4 |
| kit DRC per cell | 35 | 33 | 1432 | 1204 | 821 |
| block (OpenROAD, kit DRC/LVS, STA) | 49 | 1 | 1435 | 574 | 420 |
| abutment row DRC | 1 | 186 | 1476 | 1289 | 917 |
| reports | 2 | 1476 | 1477 | 1 | 0 |
| check-lib, slow corner (every Liberty entry re-simulated) | 1 | 744 | 1925 | 1181 | 1185 |
| check-lib, typ corner (every Liberty entry re-simulated) | 1 | 745 | 1936 | 1191 | 1246 |
| tamper proofs | 8 | 202 | 1966 | 3626 | 3758 |
| check-lib, fast corner (every Liberty entry re-simulated) | 1 | 476 | 1989 | 1514 | 1548 |
| check-lef | 12 | 2025 | 2286 | 6 | 4 |
| check-lib self-test (damaged Liberty copies) | 23 | 1989 | 2305 | 85 | 84 |
| check-tamper | 16 | 2039 | 2365 | 196 | 214 |
| check-cell | 52 | 1937 | 2400 | 1059 | 604 |
| faults | 1 | 1936 | 2400 | 463 | 899 |
| views-check (extraction and characterization from nothing, byte compare) | 3 | 18 | 2953 | 2935 | 11369 |
| test | 3 | 2953 | 2964 | 12 | 26 |

Whole `make test`: **2964 s wall (49.4 min), 380 CPU-min**.
