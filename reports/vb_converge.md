# VB of the threshold bench against slow ramps (`make vb-converge`)

Every corner x temperature of the threshold spread on the extracted jw_pnornand_1 (A=1, B=0):
the bench's VB (four DC sweeps agreeing within vb_resolution = 5 mV, specification section 7) and VB from
VDD ramps 3.3 -> 1.65 V and back, each over 200 ms (no DC solution), with ngspice's default options
and with the bench's (gmin 1e-15 S).  Ramp columns: difference to the bench [mV].

| corner | T [C] | bench VB [V] | down, default options | down, bench options | up, default options | up, bench options | pass |
|---|---|---|---|---|---|---|---|
| mos_tt | -40 | 2.4472 | -1.8 | -1.8 | -2.1 | -2.1 | yes |
| mos_tt | 25 | 2.3675 | -1.2 | -1.2 | -1.5 | -1.5 | yes |
| mos_tt | 125 | 2.1779 | +1.9 | +1.9 | +1.7 | +1.7 | yes |
| mos_ss | -40 | 2.5275 | -0.3 | -0.3 | -0.7 | -0.7 | yes |
| mos_ss | 25 | 2.4426 | +2.0 | +2.0 | +1.7 | +1.7 | yes |
| mos_ss | 125 | 2.2324 | -1.5 | -1.5 | -1.8 | -1.8 | yes |
| mos_ff | -40 | 2.3480 | +1.8 | +1.8 | +2.0 | +2.0 | yes |
| mos_ff | 25 | 2.2775 | +0.6 | +0.6 | +0.9 | +0.9 | yes |
| mos_ff | 125 | 2.1574 | -1.3 | -1.3 | -1.0 | -1.0 | yes |
| mos_sf | -40 | 2.5225 | +1.3 | +1.3 | +1.2 | +1.2 | yes |
| mos_sf | 25 | 2.4475 | -0.4 | -0.4 | -0.4 | -0.4 | yes |
| mos_sf | 125 | 2.2525 | -0.1 | -0.1 | -0.4 | -0.4 | yes |
| mos_fs | -40 | 2.3625 | -0.6 | -0.6 | -0.7 | -0.7 | yes |
| mos_fs | 25 | 2.2824 | -1.9 | -1.9 | -1.6 | -1.6 | yes |
| mos_fs | 125 | 2.1074 | -1.7 | -1.7 | -1.4 | -1.4 | yes |

Known answers of the case folders:

| case | cell | corner | T [C] | known [V] | within [mV] | bench VB [V] | ramps [V] | pass |
|---|---|---|---|---|---|---|---|---|
| tests/fixtures/c-vb-converge | jw_pnornand_1 | mos_ss | -40 | 2.527 | 10 | 2.5275 | 2.5272 2.5272 2.5268 2.5268 | yes |
| tests/fixtures/c-vb-converge | gating 0.52 um x 2 | mos_ss | 25 | 2.027 | 10 | 2.0275 | 2.0256 2.0256 2.0268 2.0268 | yes |

Damaged benches (tests/cases/vb_bench_damage.txt): each must give its verdict.

| id | check: damage | corner | T [C] | measured | bench says | must |
|---|---|---|---|---|---|---|
| vb-control | vb: none | mos_ss | -40 | VB 2.5275 V, settled | pass | pass |
| gmin-default | vb: spec tamper_gmin 1e-12 | mos_ss | -40 | VB 2.6274 V, upward and downward sweeps 20.0 mV apart; the bench's options and bare gmin 1e-13 S 99.9 mV apart (vb_resolution 5 mV, specification section 7) | fail | fail |
| gmin-1e-13 | vb: spec tamper_gmin 1e-13 | mos_ss | -40 | VB 2.5475 V, upward and downward sweeps 20.0 mV apart; the bench's options and bare gmin 1e-14 S 19.9 mV apart (vb_resolution 5 mV, specification section 7) | fail | fail |
| gmin-1e-14 | vb: spec tamper_gmin 1e-14 | mos_ss | -40 | VB 2.5276 V, settled | pass | pass |
| rshunt | vb: patch tests/cases/vb_rshunt.patch | mos_ss | -40 | VB 2.6274 V, the bench's options and bare gmin 1e-16 S 99.9 mV apart (vb_resolution 5 mV, specification section 7) | fail | fail |
| rshunt-125 | vb: patch tests/cases/vb_rshunt.patch | mos_ss | 125 | VB 2.2325 V, settled | pass | pass |
| op-control | op: none | mos_fs | 25 | operating points from the two guesses 1.575 mV apart (xf_1_1.a_1384_872.t0) | pass | pass |
| op-shunt-kept | op: patch tests/cases/op_shunt_kept.patch | mos_ss | -40 | operating points from the two guesses 32.675 mV apart (xf_1_1.a_2067_1188.t8) | fail | fail |
| op-no-guess | op: patch tests/cases/op_no_guess.patch | mos_fs | 25 | ngspice failed (opcase_op-no-guess_mos_fs_25_opfrom1e+12, its operating point only by ngspice's pseudo-transient (no DC solution)) | fail | fail |

**all pass**
