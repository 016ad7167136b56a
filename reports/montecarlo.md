# Monte Carlo (`make montecarlo`)

Kit mismatch models (`mos_tt_mismatch` of cornerMOShv.lib: per-device delvto/factuo/dw/dl by
agauss) at the typ corner (specification section 4): 25 C, extracted (Magic R+C) jw_pdlat_1; 10 independent latch
instances per deck (each instance draws its own mismatch), 20 decks (seeds 1000..) per supply level;
D = 0/1 alternating, written at 3.3 V, GATE = 0, VDD ramped to the level in 0.5 us and held 1 us
(max step 20n).  The same seeds are used at both levels, so both rows are the same 200 latch samples.
Pass (specification section 7): at least 200 instances, 100 % destroyed at 1.65 V and 100 % retained at 3 V.

| VDD | points | destroyed (Q=Q_N=1) / retained | flipped | other |
|---|---|---|---|---|
| 1.65 V | 200 | 200 destroyed (100.0 %) | 0 | 0 |
| 3.00 V | 200 | 200 retained (100.0 %) | 0 | 0 |

Protection Against Physical Attacks Through Self-Destructive Polymorphic Latch, Section V.D (Table IV): 91 % destruction at VDD/2 (45 nm, 200 points).

Mismatch is really drawn per device and per instance: VB of 50 extracted jw_pnornand_1 copies
(2 decks x 25, seeds 2000/2001, A=1 B=0, DC sweep, mos_tt_mismatch 25 C): mean 2.376 V, sigma 50.3 mV,
min 2.238 V, max 2.502 V; distinct values per deck 21/23 of 25; copies equal across the two seeds: 0.
Worst-case margins at 3 sigma (mos_tt 25 C only): 576 mV above 1.65 V, 473 mV below 3 V.
