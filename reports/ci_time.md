# CI time (`bash .ci/run` on a clean clone)

Written by `.ci/run` (signoff/ci_time.py) from the recipe timing log of `make test`.
Stages run side by side (make -j8); 'start' and 'end' count from the start of the run. check-cell, check-lef and check-tamper are the entry points `make faults` runs: their time is inside the faults row too.

| stage | recipe lines | start (s) | end (s) | busy wall (s) | CPU (s) |
|---|---|---|---|---|---|
| jwf-liberty | 1 | 1 | 1 | 0 | 0 |
| test-rules | 3 | 1 | 1 | 0 | 0 |
| check-cell-cdl | 1 | 1 | 1 | 1 | 1 |
| test-canon | 1 | 1 | 6 | 6 | 6 |
| test-gen | 1 | 14 | 15 | 1 | 3 |
| check-cdl | 1 | 1 | 20 | 20 | 18 |
| library (jwgen) | 4 | 1 | 28 | 28 | 123 |
| test-unmet | 1 | 28 | 29 | 1 | 1 |
| test-spec | 1 | 28 | 39 | 11 | 10 |
| Magic extraction | 93 | 213 | 229 | 43 | 20 |
| storage-bench | 2 | 227 | 248 | 21 | 8 |
| originality | 1 | 259 | 261 | 2 | 1 |
| function after extraction | 1 | 261 | 478 | 217 | 59 |
| views-test (OpenSTA, yosys, Verilog truth tables) | 1 | 245 | 761 | 516 | 112 |
| kit LVS per cell | 46 | 160 | 1254 | 362 | 177 |
| datasheets | 3 | 1265 | 1277 | 13 | 5 |
| kit DRC per cell | 35 | 28 | 1475 | 1402 | 889 |
| block (OpenROAD, kit DRC/LVS, STA) | 49 | 1 | 1477 | 529 | 405 |
| abutment row DRC | 1 | 213 | 1481 | 1269 | 903 |
| reports | 2 | 1481 | 1482 | 1 | 0 |
| check-lib, slow corner (every Liberty entry re-simulated) | 1 | 737 | 1923 | 1186 | 1184 |
| tamper proofs | 8 | 228 | 1930 | 3541 | 3719 |
| check-lib, typ corner (every Liberty entry re-simulated) | 1 | 751 | 1936 | 1185 | 1230 |
| check-lib, fast corner (every Liberty entry re-simulated) | 1 | 478 | 1984 | 1505 | 1499 |
| check-lef | 12 | 2009 | 2266 | 6 | 4 |
| check-lib self-test (damaged Liberty copies) | 23 | 1984 | 2283 | 80 | 84 |
| check-tamper | 16 | 2026 | 2338 | 188 | 205 |
| check-cell | 52 | 1937 | 2378 | 1011 | 586 |
| faults | 1 | 1936 | 2378 | 442 | 873 |
| views-check (extraction and characterization from nothing, byte compare) | 3 | 14 | 2920 | 2906 | 11384 |
| test | 3 | 2920 | 2929 | 9 | 22 |

Whole `make test`: **2929 s wall (48.8 min), 378 CPU-min**.
