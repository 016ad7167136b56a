# CI time (`bash .ci/run` on a clean clone)

Written by `.ci/run` (signoff/ci_time.py) from the recipe timing log of `make test`.
Stages run side by side (make -j8); 'start' and 'end' count from the start of the run. check-cell, check-lef and check-tamper are the entry points `make faults` runs: their time is inside the faults row too.

| stage | recipe lines | start (s) | end (s) | busy wall (s) | CPU (s) |
|---|---|---|---|---|---|
| jwf-liberty | 1 | 0 | 0 | 0 | 0 |
| test-rules | 3 | 0 | 1 | 0 | 0 |
| check-cell-cdl | 1 | 0 | 1 | 1 | 1 |
| test-canon | 1 | 0 | 11 | 10 | 10 |
| test-gen | 1 | 22 | 25 | 2 | 4 |
| check-cdl | 1 | 0 | 28 | 28 | 26 |
| library (jwgen) | 4 | 0 | 48 | 47 | 216 |
| test-unmet | 1 | 48 | 50 | 2 | 1 |
| test-spec | 1 | 48 | 58 | 10 | 10 |
| Magic extraction | 93 | 344 | 369 | 60 | 28 |
| storage-bench | 2 | 369 | 414 | 45 | 13 |
| datasheets | 3 | 398 | 436 | 37 | 8 |
| originality | 1 | 1167 | 1175 | 8 | 2 |
| function after extraction | 1 | 1175 | 1664 | 489 | 140 |
| views-test (OpenSTA, yosys, Verilog truth tables) | 1 | 396 | 1743 | 1347 | 277 |
| kit LVS per cell | 46 | 259 | 1989 | 732 | 338 |
| tamper proofs | 5 | 369 | 2116 | 3734 | 4051 |
| kit DRC per cell | 35 | 48 | 2488 | 2355 | 1765 |
| block (OpenROAD, kit DRC/LVS, STA) | 31 | 0 | 2491 | 1363 | 930 |
| check-lef | 12 | 1334 | 2615 | 31 | 11 |
| check-lib (Liberty re-simulation) | 23 | 367 | 2713 | 768 | 414 |
| abutment row DRC | 1 | 343 | 2878 | 2534 | 2400 |
| reports | 2 | 2878 | 2879 | 1 | 1 |
| check-tamper | 16 | 1488 | 2897 | 803 | 599 |
| check-cell | 52 | 439 | 2987 | 6176 | 1960 |
| faults | 1 | 436 | 2987 | 2552 | 2927 |
| views-check (extraction and characterization from nothing, byte compare) | 3 | 22 | 4250 | 4228 | 18563 |
| test | 1 | 4250 | 4250 | 0 | 0 |

Whole `make test`: **4250 s wall (70.8 min), 531 CPU-min**.
