# CI time (`bash .ci/run` on a clean clone)

Written by `.ci/run` (signoff/ci_time.py) from the recipe timing log of `make test`.
Stages run side by side (make -j8); 'start' and 'end' count from the start of the run. check-cell, check-lef and check-tamper are the entry points `make faults` runs: their time is inside the faults row too.

| stage | recipe lines | start (s) | end (s) | busy wall (s) | CPU (s) |
|---|---|---|---|---|---|
| jwf-liberty | 1 | 0 | 1 | 0 | 0 |
| test-rules | 3 | 0 | 1 | 0 | 0 |
| check-cell-cdl | 1 | 0 | 1 | 1 | 1 |
| test-canon | 1 | 0 | 9 | 8 | 8 |
| test-gen | 1 | 17 | 18 | 2 | 3 |
| check-cdl | 1 | 0 | 28 | 28 | 24 |
| library (jwgen) | 4 | 0 | 34 | 33 | 148 |
| test-unmet | 1 | 34 | 36 | 2 | 1 |
| test-spec | 1 | 34 | 46 | 12 | 11 |
| Magic extraction | 93 | 224 | 237 | 40 | 18 |
| datasheets | 3 | 237 | 251 | 14 | 4 |
| originality | 1 | 252 | 253 | 2 | 1 |
| storage-bench | 2 | 235 | 256 | 21 | 7 |
| function after extraction | 1 | 253 | 498 | 244 | 62 |
| views-test (OpenSTA, yosys, Verilog truth tables) | 1 | 1036 | 1491 | 455 | 112 |
| abutment row DRC | 1 | 222 | 1648 | 1426 | 937 |
| reports | 2 | 1715 | 1716 | 1 | 0 |
| kit LVS per cell | 46 | 174 | 1726 | 323 | 161 |
| kit DRC per cell | 35 | 34 | 1843 | 1424 | 899 |
| block (OpenROAD, kit DRC/LVS, STA) | 49 | 1 | 1845 | 549 | 417 |
| check-lib, slow corner (every Liberty entry re-simulated) | 1 | 265 | 1869 | 1604 | 1223 |
| check-lib, typ corner (every Liberty entry re-simulated) | 1 | 498 | 1956 | 1458 | 1266 |
| check-lib, fast corner (every Liberty entry re-simulated) | 1 | 257 | 2008 | 1750 | 1547 |
| tamper proofs | 8 | 235 | 2062 | 3608 | 4082 |
| check-lef | 12 | 2042 | 2280 | 5 | 3 |
| check-lib self-test (damaged Liberty copies) | 23 | 2008 | 2300 | 76 | 78 |
| check-tamper | 16 | 2054 | 2372 | 195 | 221 |
| check-cell | 52 | 1957 | 2412 | 1044 | 579 |
| faults | 1 | 1956 | 2412 | 456 | 878 |
| views-check (extraction and characterization from nothing, byte compare) | 3 | 17 | 2979 | 2962 | 11108 |
| test | 1 | 2979 | 2979 | 1 | 1 |

Whole `make test`: **2979 s wall (49.7 min), 383 CPU-min**.
