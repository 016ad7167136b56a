# CI time (`bash .ci/run` on a clean clone)

Written by `.ci/run` (signoff/ci_time.py) from the recipe timing log of `make test`.
Stages run side by side (make -j8); 'start' and 'end' count from the start of the run. check-cell, check-lef and check-tamper are the entry points `make faults` runs: their time is inside the faults row too.

| stage | recipe lines | start (s) | end (s) | busy wall (s) | CPU (s) |
|---|---|---|---|---|---|
| verilog-timing | 1 | 0 | 1 | 0 | 0 |
| jwf-liberty | 1 | 0 | 1 | 0 | 0 |
| test-rules | 3 | 0 | 1 | 0 | 0 |
| check-cell-cdl | 1 | 0 | 1 | 1 | 1 |
| test-canon | 1 | 0 | 5 | 5 | 5 |
| verilog-timing-selftest | 1 | 0 | 7 | 6 | 6 |
| test-gen | 1 | 13 | 14 | 1 | 2 |
| check-cdl | 1 | 0 | 19 | 19 | 16 |
| library (jwgen) | 4 | 0 | 25 | 24 | 105 |
| test-unmet | 1 | 25 | 26 | 1 | 1 |
| test-spec | 1 | 25 | 34 | 9 | 8 |
| Magic extraction | 93 | 192 | 211 | 47 | 18 |
| storage-bench | 2 | 210 | 230 | 20 | 7 |
| lvs-selftest | 1 | 190 | 364 | 173 | 121 |
| originality | 1 | 364 | 366 | 2 | 1 |
| function after extraction | 1 | 366 | 593 | 227 | 61 |
| views-test (OpenSTA, yosys, Verilog truth tables) | 1 | 230 | 722 | 492 | 109 |
| kit LVS per cell | 46 | 141 | 1197 | 352 | 174 |
| datasheets | 3 | 1206 | 1217 | 11 | 4 |
| abutment row DRC | 1 | 191 | 1389 | 1198 | 866 |
| reports | 2 | 1389 | 1390 | 1 | 0 |
| kit DRC per cell | 35 | 25 | 1400 | 1245 | 797 |
| block (OpenROAD, kit DRC/LVS, STA) | 49 | 1 | 1402 | 509 | 398 |
| check-lib, slow corner (every Liberty entry re-simulated) | 1 | 717 | 1850 | 1133 | 1150 |
| check-lib, typ corner (every Liberty entry re-simulated) | 1 | 721 | 1869 | 1148 | 1196 |
| tamper proofs | 8 | 210 | 1926 | 3498 | 3603 |
| check-lib, fast corner (every Liberty entry re-simulated) | 1 | 593 | 1962 | 1369 | 1478 |
| check-lef | 12 | 1956 | 2229 | 7 | 4 |
| check-lib self-test (damaged Liberty copies) | 23 | 1958 | 2250 | 94 | 85 |
| check-tamper | 16 | 1974 | 2314 | 197 | 220 |
| check-cell | 52 | 1870 | 2348 | 1097 | 618 |
| faults | 1 | 1869 | 2348 | 479 | 919 |
| views-check (extraction and characterization from nothing, byte compare) | 3 | 13 | 2832 | 2819 | 10836 |
| test | 3 | 2832 | 2842 | 10 | 25 |

Whole `make test`: **2842 s wall (47.4 min), 366 CPU-min**.
