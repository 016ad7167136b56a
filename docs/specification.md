# jolt-warden specification

What the library promises, and the limits every check holds it to. Each value is stated once,
here, in a table that `signoff/spec.py` reads; every other file that needs a value reads it from
this document (Python through `spec.load()`, Make and shell through `signoff/spec.py value KEY`)
or is compared with it by `make test-spec` (`tests/spec/test_spec.py`). Files cite a limit as
"specification section N"; a document that quotes a limit with its value writes "`key` (value
unit)", and `make docs-check` compares it with this document.  A measured figure in a
document stands in a figures block that `make docs` writes from its source (signoff/doc_figures.py);
not checked are the method notes of char/README.md (measured once, when a setting was chosen)
and the drawing of docs/template.md. `reports/unmet.md` is drawn from sections 4, 7, 9, 10 and 11: every
figure not met, every cell, view, corner and fault not built or not caught yet (`make unmet`).

Format: a table headed `key | value | unit | meaning` holds named values; a value is a number, a
comma-separated list of numbers, or text. The other tables are lists of rows, one thing a row.
A row's `status` is `built` (in the library and proven), or `planned` (promised, not built yet).

## 1. Process and devices

| key | value | unit | meaning |
|---|---|---|---|
| `process` | IHP SG13G2 | | the only process; the kit lives under `$PDK_ROOT/ihp-sg13g2` |
| `kit_dir` | ihp-sg13g2 | | folder of the kit under `$PDK_ROOT` |
| `core_devices` | sg13_hv_nmos, sg13_hv_pmos | | every device of a core cell: 3.3 V thick-oxide (ThickGateOx) |
| `core_models` | cornerMOShv.lib | | ngspice corner library of the core devices |
| `hv_nmos_l_min` | 0.45 | um | shortest sg13_hv_nmos gate (kit rule Gat.a3) |
| `hv_pmos_l_min` | 0.40 | um | shortest sg13_hv_pmos gate (kit rule Gat.a4) |
| `lv_devices` | sg13_lv_nmos, sg13_lv_pmos | | allowed only in level-shifter stages supplied from VDDL |
| `lv_models` | cornerMOSlv.lib | | ngspice corner library of the lv devices |

## 2. Template

The drawings and the reasons are in `docs/template.md`; the numbers are these. The generator
derives its template from the kit's rules (`tech/sg13g2_hv.rules`); `make test-spec` compares the
LEF, the routing tracks and a cell's drawn layers with this table.

| key | value | unit | meaning |
|---|---|---|---|
| `row_height` | 3.78 | um | single row: 9 Metal1 pitches; SITE `jw_hv_site` |
| `double_row_height` | 7.56 | um | double row (VSS / VDD / VSS rails), SITE `jw_hv_site_2h` |
| `site` | jw_hv_site | | single-height site name |
| `site_2h` | jw_hv_site_2h | | double-height site name |
| `site_width` | 0.96 | um | 2 Metal2 pitches, >= TGO.f so a one-site filler keeps ThickGateOx legal |
| `rail_width` | 0.30 | um | Metal1 rails centred on the cell's top and bottom edges |
| `metal1_track_pitch` | 0.42 | um | horizontal Metal1 tracks at y = offset + pitch x j |
| `metal1_track_offset` | 0.21 | um | |
| `metal2_track_pitch` | 0.48 | um | vertical Metal2 tracks at x = offset + pitch x k |
| `metal2_track_offset` | 0.0 | um | |
| `nwell_bottom` | 1.72 | um | NWell from here up past the VDD rail (merges with the mirrored row) |
| `psd_bottom` | 1.72 | um | pSD over the pmos band from here ... |
| `psd_top` | 3.60 | um | ... to here |
| `rail_keepout` | 0.43 | um | no cell Metal2 or Via1 within this of a rail's centre line |
| `tap_policy` | every cell carries its own ties | | a P+ tie under VSS and an N+ tie under VDD, full width: no tap insertion |
| `tie_distance_max` | 20 | um | latch-up: furthest Activ from a tie (kit rule LU.a) |

## 3. Supplies

| key | value | unit | meaning |
|---|---|---|---|
| `vdd_nominal` | 3.3 | V | core supply |
| `vdd_min` | 3.0 | V | lowest operating VDD |
| `vdd_max` | 3.6 | V | highest operating VDD |
| `vss` | 0.0 | V | ground |
| `vddl_nominal` | 1.2 | V | second supply, level shifters only |
| `vddl_min` | 1.08 | V | |
| `vddl_max` | 1.32 | V | |
| `rail_nets` | VDD, VSS | | the only nets on the cell rails; VDDL is a pin of its own |

## 4. Corners

Liberty corners, and the points every proof bench runs at. "Typical" is the typ row everywhere:
the function bench, the storage bench, the tamper current and VB benches and the Liberty all
run at its temperature. The function bench runs at the corners of `function_corners`; the
tamper spread runs every cornerMOShv corner of this table at each of `tamper_temperatures`.

| corner | models | VDD [V] | T [C] | status |
|---|---|---|---|---|
| typ | mos_tt | 3.30 | 25 | built |
| slow | mos_ss | 3.00 | 125 | built |
| fast | mos_ff | 3.60 | -40 | built |
| sf | mos_sf | 3.30 | 25 | planned |
| fs | mos_fs | 3.30 | 25 | planned |

Level-shifter corners add the second supply and the lv models to the rows of the same name.

| level-shifter corner | VDDL [V] | lv models | status |
|---|---|---|---|
| typ | 1.20 | mos_tt | planned |
| slow | 1.08 | mos_ss | planned |
| fast | 1.32 | mos_ff | planned |

| key | value | unit | meaning |
|---|---|---|---|
| `function_corners` | typ, slow | | corners of the function bench after extraction |
| `tamper_temperatures` | -40, 25, 125 | C | temperatures of the brown-out threshold spread |

## 5. Liberty conventions

| key | value | unit | meaning |
|---|---|---|---|
| `time_unit` | 1ns | | Liberty `time_unit` |
| `voltage_unit` | 1V | | |
| `current_unit` | 1mA | | |
| `capacitive_load_unit` | 1pf | | written `capacitive_load_unit (1, pf)` |
| `leakage_power_unit` | 1pW | | |
| `pulling_resistance_unit` | 1kohm | | |
| `delay_threshold` | 50 | % | input and output threshold of every delay, rise and fall |
| `slew_lower_threshold` | 20 | % | transitions are the 20 % .. 80 % times |
| `slew_upper_threshold` | 80 | % | |
| `slew_derate` | 1.0 | | `slew_derate_from_library` |
| `slew_index` | 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3 | ns | input transition index of every delay and energy table |
| `load_index` | 0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.1 | pF | output load index of every delay and energy table |
| `constraint_index` | 0.05, 0.4, 3 | ns | related and constrained pin transitions of setup, hold, recovery, removal |
| `max_transition` | 3.0 | ns | on every pin and as `default_max_transition`: the last slew index |
| `max_capacitance_rule` | the largest load, up to the last load index, at which every arc of the output keeps its rise and fall transition at or below `max_transition` at every slew index, read from that corner's own transition tables (linear in load between index points) | | every output's `max_capacitance`; a drive-N cell may scale its load index by N |
| `internal_power_rule` | supply energy of the transition minus C_load x VDD^2 of every output that rises, minus the static current over the window; an edge of a clock, enable or clear pin that changes no output is that pin's `rise_power` / `fall_power` (a clock or enable edge with the data 0 and a stored 0; a clear edge with the data 1 and a stored 0), and an arc from such a pin counts its energy minus the pin's for the same edge; Q and Q_N switching together count once, on Q; a table of an output edge that the arc never makes holds 0 | | the energy an arc counts, in pJ |
| `leakage_rule` | static power drawn from VDD and from the inputs held at 1, per input state (and stored state), cell value the mean of the states; each state solved until two solutions with tolerances 10x apart agree within `leakage_converged`, or both lie within `leakage_floor` of 0 (a net that only leakage drives, a tie cell's gate node, sits at 0 V; written as solved, 0 if below it) | | `leakage_power` groups and `cell_leakage_power` |
| `leakage_converged` | 1 | % | two solutions of one leakage state, the second with abstol and gmin 10x smaller |
| `pin_capacitance_rule` | charge the input source delivers over its ramp (0 to 100 % of the linear edge; charge a slow output draws through the pin after the ramp does not load the driver's edge) divided by VDD, at `capacitance_slew`, every output at the first load index, the other inputs (and a stored value) in every state; the largest over those states; `capacitance` the mean of rise and fall | | `capacitance`, `rise_capacitance`, `fall_capacitance` of every input |
| `arc_state_rule` | a combinational arc's delay, transition and energy tables hold the largest value over the states of the other inputs in which the related pin switches the output | | which state a table describes |
| `window_converged` | 1 | % | every delay, transition and energy is measured in a window after its input edge long enough that a window twice as long moves it by less than this (or by less than 1 ps / `energy_floor`): the polymorphic cells' internal nodes recover for tens of ns after an edge |
| `capacitance_slew` | 0.4 | ns | input transition of the pin-capacitance measurement |
| `constraint_pushout` | 10 | % | setup, recovery and flop hold: the smallest offset at which the output reaches its new value with at most this push-out of its clock->Q (latch: D->Q) delay and keeps it; a recovery is released from a clear held until its DC state (the latest release of any history) |
| `constraint_glitch` | 10 | % of VDD | latch hold and removal: the smallest offset at which the output stays within this of its held value |
| `min_pulse_width_rule` | the narrowest pulse, at the first slew index, after which the output holds the value the pulse stores; a clock or enable pulse the larger over the two values it can store, a clear pulse the larger over the two clock levels | | `min_pulse_width_high` / `min_pulse_width_low` |

## 6. Verification limits

| key | value | unit | meaning |
|---|---|---|---|
| `function_low` | 0.1 | of VDD | a 0 after extraction is below this fraction of the rail |
| `function_high` | 0.9 | of VDD | a 1 after extraction is above this fraction of the rail |
| `check_lib_tolerance` | 10 | % | Liberty value against an independent re-simulation of the extraction |
| `leakage_floor` | 0.013 | pW | absolute floor of the leakage comparison: the kit's PSP103 model puts a fixed 1e-15 S between drain and source of every device (`GMIN 1E-15`, libs.tech/verilog-a/psp103/PSP103_macrodefs.include); a difference below one such conductance at the highest supply, 1e-15 S x (3.6 V)^2 = 0.013 pW, is below what the model represents |
| `energy_floor` | 0.001 | pJ | absolute floor of the internal-energy comparison: the static current subtracted over an arc's window drifts (internal stack nodes settle for microseconds at 125 C), which leaves about 1 fJ unresolved in windows up to 320 ns; 1 fJ is a tenth of C x VDD^2 of the first load index at 3.0 V |
| `check_lib_benches` | delay, constraint, static, limits | | the benches of `make check-lib` on every corner's Liberty file: every entry type |
| `spot_check_tolerance` | 2 | % | ngspice spot check of table points against the Liberty |
| `min_access_points` | 2 | | on-grid access points of every signal pin |
| `port_order` | outputs, inputs, VDD, VSS | | every cell's ports in this order, its outputs and its inputs as its cells/<cell>.cell lists them: the hand CDL's .SUBCKT line (checked by the LVS step, signoff/lvs_cell.sh, in every schematic it is given), the LEF MACRO's PINs and the Verilog module's ports (VDD, VSS under USE_POWER_PINS); a block netlist that instantiates a cell by position connects by it, and neither LVS tool pairs pins by position |
| `lvs_wl_tolerance` | 0 | nm | W and L of every device in the LVS step: the kit's KLayout LVS deck sets no tolerance for MOS devices, so they are compared exactly; the pins step (netgen with the kit's setup) allows 1 % and is not the size check |
| `verilog_slew` | 0.2 | ns | input transition at which the Verilog models' specify values are read from the typical corner's Liberty: every path delay's input, and both the related and the constrained pin of a timing check |
| `verilog_load` | 0.01 | pF | output load of every path delay of the Verilog models |
| `verilog_timing_rule` | a path `(a *> y)` or `(a => y)` is (`cell_rise`, `cell_fall`) of pin y's timing groups related to a of timing_type combinational; `(posedge a => ...)` / `(negedge a => ...)` those of rising_edge / falling_edge, or of clear / preset where that edge of a forces y (a clear forces y low, a preset high; positive_unate moves y with a); the largest over those groups, 0 for a table none of them has. `$setup(d, edge c, ...)` / `$hold(edge c, d, ...)`: pin d's setup_ / hold_ group related to c, rising for posedge c, falling for negedge; `$recovery(edge r, edge c, ...)` / `$removal(...)`: pin r's recovery_ / removal_ group related to c; of a group the `rise_constraint` for posedge d (r), the `fall_constraint` for negedge, the larger of the two for d without an edge; a negative constraint is written 0 (Verilog's $setup, $hold, $recovery and $removal take no negative limit). `$width(posedge p, ...)` is `min_pulse_width_high` of p, negedge `min_pulse_width_low`. Every delay arc, constraint group and pulse width of the Liberty has its statement | | which Liberty entry each specify value of views/verilog/jolt_warden.v is (signoff/verilog_timing.py) |
| `verilog_tolerance` | 1 | ps | every specify value against its Liberty entry: the file writes 3 decimals of ns, a rounding of 0.5 ps at most |
| `drc_violations_max` | 0 | | kit KLayout DRC with the extra rules on, per cell, per abutment part and per block |
| `views_rebuild` | byte-equal | | LEF, Liberty and Verilog rebuilt from nothing equal `views/` |
| `kit_copies_max` | 0 | | cells whose Activ, GatPoly and Metal1 equal a kit cell's |

## 7. Tamper figures

The brown-out threshold VB is the highest VDD at which the polymorphic gate turns over; a
key bit must keep its data above it and destroy itself (Q = Q_N = 1) below it. "Protection
Against Physical Attacks Through Self-Destructive Polymorphic Latch" sets the principle
(Section IV, the proposed polymorphic latch); the numbers are the library's.

| key | value | unit | meaning |
|---|---|---|---|
| `vb_min` | 1.65 | V | VB at every corner and temperature of section 4's tamper spread is above this ... |
| `vb_max` | 3.0 | V | ... and below this |
| `vb_points` | 15 | | corner x temperature points of the spread (five cornerMOShv corners x three temperatures) |
| `vb_resolution` | 5 | mV | VB of one corner and temperature from a DC sweep of VDD upward and one downward, each at `tamper_gmin` and at 10x smaller gmin, agree within this; else the threshold bench fails at that point (the sweep's step) |
| `tamper_op_agree` | 5 | mV | a tamper deck starts from its operating point, solved without a shunt from a starting guess (its operating point with a 1 TOhm shunt on every node); solved from a second guess (a 10 GOhm shunt) it agrees within this at every node, at every corner and temperature of the spread (the retention and destruction decks); ngspice's own tolerance on a node is reltol 1e-3 of its voltage, 3.3 mV at 3.3 V |
| `tamper_gmin` | 1e-15 | S | gmin of every tamper deck, and no other solver leak (no rshunt): ngspice's default gmin, 1e-12 S, is a leak of the size of the gating divider's picoampere currents and moves the DC VB by up to 100 mV (mos_ss -40 C) |
| `montecarlo_instances` | 200 | | latch instances with the kit's mismatch models (mos_tt_mismatch) |
| `montecarlo_destroy_vdd` | 1.65 | V | every instance destroyed at this VDD ... |
| `montecarlo_retain_vdd` | 3.0 | V | ... and every instance retained at this one |
| `montecarlo_pass` | 100 | % | share of instances that must destroy and retain |
| `no_reaction_vdd` | 3.0 | V | no cell reacts while VDD is at or above this (no false trigger) |
| `ramp_time` | 30 | us | the slow ramp: VDD from 3.3 V down to `dip_level` over this time, and back |
| `ramp_reaction_max` | 2 | us | destroyed within this of VDD crossing VB on the ramp |
| `dip_width` | 200 | ns | the dip: VDD to `dip_level` for this long |
| `dip_level` | 1.0 | V | |
| `dip_reaction_max` | 100 | ns | destroyed (clock held at 0) within this of VDD crossing VB on the dip |
| `dip_reaction_aim` | 20 | ns | aim at mos_ss |
| `recovery_state` | Q=0, Q_N=1 | | every storage cell's state after VDD returns, whatever the old data |
| `holding_current_max` | 20 | uA | static current of a key bit holding its data, typ corner |
| `holding_current_aim` | 1 | uA | |

## 8. Test-block sign-off

`flow/key_bank.sdc` and `flow/orfs/constraint.sdc` are written from this table by
`make sdc` (`flow/write_sdc.py`), the derates included: OpenSTA reads the SDC once for every
corner, so each corner is timed with them.

| key | value | unit | meaning |
|---|---|---|---|
| `clock_port` | clk | | |
| `clock_period` | 80 | ns | |
| `clock_uncertainty` | 0.25 | ns | |
| `clock_transition` | 0.5 | ns | |
| `io_delay` | 0.2 | of period | input and output delay (the asynchronous reset `rst_n` included) |
| `input_transition` | 0.5 | ns | |
| `output_load` | 0.02 | pF | |
| `derate_late` | 1.05 | | cell and net delays, every corner |
| `derate_early` | 0.95 | | cell and net delays, every corner |
| `drt_violations_max` | 0 | | detailed-route violations |
| `block_drc_max` | 0 | | kit DRC of the block |
| `block_lvs` | match | | kit LVS of the block |
| `overflow_max` | 0 | | global-route overflow on each layer that carries global routing (the block's routing layers, Metal2 to Metal5, each with routing resource; Metal1 has none and is not checked) |
| `pins_without_access_max` | 0 | | |
| `setup_wns_min` | 0 | ns | setup WNS at every corner |
| `hold_wns_min` | 0 | ns | hold WNS at every corner |
| `slew_violations_max` | 0 | | at every corner |
| `cap_violations_max` | 0 | | at every corner |
| `cells_in_block` | every library cell | | each cell of the LEF placed and routed in the test block |

Extraction corner paired with each Liberty corner (the kit's OpenRCX rules, under
`libs.tech/librelane/openrcx`):

| extraction | liberty corner | rules |
|---|---|---|
| min | fast | ihp-sg13g2.min.magic.rules |
| nom | typ | ihp-sg13g2.nom.magic.rules |
| max | slow | ihp-sg13g2.max.magic.rules |

`make sdc` writes `flow/extraction.tcl` from this table; `flow/rcx.tcl` extracts the routed
block once per Liberty corner with its rules and `flow/sta.tcl` times each corner on its own
extraction. The slew, capacitance, setup and hold limits above are judged on that, never on a
wire estimate. The estimates that placement, clock-tree synthesis and repair work with are
fitted to the kit's max rules on the routed block (`flow/layer_rc.tcl`, `make layer-rc`).

## 9. Budgets

Measured by benchmarks (`.ci/run` writes `reports/ci_time.md`; `make bench`; `make
views-check`), never by a timed test.

| key | value | unit | meaning |
|---|---|---|---|
| `ci_wall_max` | 60 | min | `.ci/run` on a clean clone, 8 cores |
| `test_cpu_max` | 120 | CPU-min | `make test` on a clean clone |
| `generation_max` | 1 | s | jwgen, whole library (below this) |
| `char_cold_max` | 480 | s | cold extraction and characterization of every cell at three corners, 8 cores |

## 10. Cell catalogue

Every cell the library ships or has planned. Functions are Liberty expressions (storage: the
next state). Planned cells are jw_ versions of every sg13g2_stdcell function the library does
not have yet, and the cells of the next release.

| cell | function | drive | height | status |
|---|---|---|---|---|
| jw_inv_1 | Y = !A | 1 | 1 | built |
| jw_inv_2 | Y = !A | 2 | 1 | built |
| jw_inv_4 | Y = !A | 4 | 1 | built |
| jw_buf_1 | X = A | 1 | 1 | built |
| jw_buf_2 | X = A | 2 | 1 | built |
| jw_buf_4 | X = A | 4 | 1 | built |
| jw_nand2_1 | Y = !(A&B) | 1 | 1 | built |
| jw_nand2_2 | Y = !(A&B) | 2 | 1 | built |
| jw_nand3_1 | Y = !(A&B&C) | 1 | 1 | built |
| jw_nor2_1 | Y = !(A\|B) | 1 | 1 | built |
| jw_nor2_2 | Y = !(A\|B) | 2 | 1 | built |
| jw_nor3_1 | Y = !(A\|B\|C) | 1 | 1 | built |
| jw_and2_1 | X = A&B | 1 | 1 | built |
| jw_or2_1 | X = A\|B | 1 | 1 | built |
| jw_xor2_1 | X = A^B | 1 | 1 | built |
| jw_xnor2_1 | Y = !(A^B) | 1 | 1 | built |
| jw_a21oi_1 | Y = !((A1&A2)\|B1) | 1 | 1 | built |
| jw_o21ai_1 | Y = !((A1\|A2)&B1) | 1 | 1 | built |
| jw_mux2_1 | X = S ? A1 : A0 | 1 | 1 | built |
| jw_dlhq_1 | Q = D while GATE | 1 | 1 | built |
| jw_dfrbp_1 | Q = D at CLK rise, 0 while !RESET_B; Q_N = !Q | 1 | 2 | built |
| jw_tiehi | L_HI = 1 | - | 1 | built |
| jw_tielo | L_LO = 0 | - | 1 | built |
| jw_tap | well and substrate ties | - | 1 | built |
| jw_fill_1 | filler | - | 1 | built |
| jw_fill_2 | filler | - | 1 | built |
| jw_fill_4 | filler | - | 1 | built |
| jw_pnornand_1 | Y = !(A\|B) above VB, polymorphic gate | 1 | 1 | built |
| jw_pclkbuf_1 | X = A above VB, X = 0 below | 1 | 1 | built |
| jw_pdlat_1 | Q = D while GATE above VB; Q = Q_N = 1 below | 1 | 1 | built |
| jw_pdff_1 | Q = D at CLK rise above VB; Q = Q_N = 1 below | 1 | 2 | built |
| jw_lsbufhv2lv_1 | X = A, A on VDD, X on VDDL | 1 | 1 | planned |
| jw_lsbuflv2hv_1 | X = A, A on VDDL, X on VDD | 1 | 1 | planned |
| jw_preg4s_1 | 4-bit polymorphic scan register (area <= 287 um2/bit, <= 1 uA/bit, CLK->Q slow <= 15 ns) | 1 | 2 | planned |
| jw_a21o_1 | X = (A1&A2)\|B1 | 1 | 1 | planned |
| jw_a221oi_1 | Y = !((A1&A2)\|(B1&B2)\|C1) | 1 | 1 | planned |
| jw_a22oi_1 | Y = !((A1&A2)\|(B1&B2)) | 1 | 1 | planned |
| jw_and3_1 | X = A&B&C | 1 | 1 | planned |
| jw_and4_1 | X = A&B&C&D | 1 | 1 | planned |
| jw_or3_1 | X = A\|B\|C | 1 | 1 | planned |
| jw_or4_1 | X = A\|B\|C\|D | 1 | 1 | planned |
| jw_nand2b_1 | Y = !(!A_N&B) | 1 | 1 | planned |
| jw_nand3b_1 | Y = !(!A_N&B&C) | 1 | 1 | planned |
| jw_nand4_1 | Y = !(A&B&C&D) | 1 | 1 | planned |
| jw_nor2b_1 | Y = !(A\|!B_N) | 1 | 1 | planned |
| jw_nor4_1 | Y = !(A\|B\|C\|D) | 1 | 1 | planned |
| jw_mux4_1 | X = one of A0..A3 by S0, S1 | 1 | 1 | planned |
| jw_dfrbpq_1 | Q = D at CLK rise, 0 while !RESET_B | 1 | 2 | planned |
| jw_dlhr_1 | Q = D while GATE, 0 while !RESET_B; Q_N = !Q | 1 | 1 | planned |
| jw_dlhrq_1 | Q = D while GATE, 0 while !RESET_B | 1 | 1 | planned |
| jw_dllr_1 | Q = D while !GATE_N, 0 while !RESET_B; Q_N = !Q | 1 | 1 | planned |
| jw_dllrq_1 | Q = D while !GATE_N, 0 while !RESET_B | 1 | 1 | planned |
| jw_sdfrbp_1 | scan flop: Q = (SCE ? SCD : D) at CLK rise, 0 while !RESET_B; Q_N = !Q | 1 | 2 | planned |
| jw_sdfrbpq_1 | scan flop: Q = (SCE ? SCD : D) at CLK rise, 0 while !RESET_B | 1 | 2 | planned |
| jw_sdfbbp_1 | scan flop with set and reset; Q_N = !Q | 1 | 2 | planned |
| jw_lgcp_1 | GCLK = CLK & (GATE latched while CLK low) | 1 | 1 | planned |
| jw_slgcp_1 | GCLK = CLK & ((GATE\|SCE) latched while CLK low) | 1 | 1 | planned |
| jw_ebufn_2 | Z = A while !TE_B, else high impedance | 2 | 1 | planned |
| jw_einvn_2 | Z = !A while !TE_B, else high impedance | 2 | 1 | planned |
| jw_sighold | SH keeps its last level (bus keeper) | - | 1 | planned |
| jw_dlygate4sd1_1 | X = A, delay cell | 1 | 1 | planned |
| jw_dlygate4sd2_1 | X = A, longer delay cell | 1 | 1 | planned |
| jw_dlygate4sd3_1 | X = A, longest delay cell | 1 | 1 | planned |
| jw_decap_4 | decoupling capacitance | - | 1 | planned |
| jw_antennanp | antenna diode, pin A | - | 1 | planned |

| view | what | status |
|---|---|---|
| GDS | every built cell, `build/jolt_warden.gds` (generated, never committed) | built |
| LEF | `views/lef/jolt_warden.lef`, SITEs and MACROs | built |
| Liberty | `views/lib/`, one file per built corner of section 4 | built |
| Verilog | `views/verilog/jolt_warden.v`, models with specify | built |
| CDL | `cells/<cell>.cdl`, hand-written | built |
| datasheets | `make datasheets`, one page per cell | built |
| LEF antenna data | ANTENNAGATEAREA / ANTENNADIFFAREA on every pin | planned |
| LibreLane library | the library laid out the way LibreLane looks for one | planned |

| key | value | unit | meaning |
|---|---|---|---|
| `fo4_ratio_max` | 2.66 | | FO4 delay of jw_inv_1 over sg13g2_inv_1's, typical Liberty (below this) |

## 11. Fault catalogue

Every kind of damage CI plants, and the check that must catch it. Kinds a-h run through the
entry points in `make faults` (`tests/cases/faults.txt`, result `reports/faults.md`); the others
are self-checks inside the make target named, which fails when its damage passes.

| fault | damage | planted by | caught by | status |
|---|---|---|---|---|
| a | a Metal1 or GatPoly space under the rule | make faults | check-cell: drc | built |
| b | the only contact of a gate removed | make faults | check-cell: lvs, function | built |
| c | two pin labels exchanged; an inner wire cut | make faults | check-cell: pins / lvs, function | built |
| d | a LEF pin moved by one site | make faults | check-lef | built |
| e | a Liberty delay halved | make faults | check-lib | built |
| f | the gate of a tamper cell's diode-connected nmos left floating | make faults | check-tamper: brownout | built |
| g | data and clock labels of a storage cell exchanged | make faults | check-tamper: brownout; check-cell: pins | built |
| h | a cell's Metal1 tracks blocked so it cannot route | make faults | jwgen | built |
| pin-swap | two input labels of an extracted netlist exchanged | make function | function-selftest | built |
| point-cap | a transient's time-point cap one point short of what the run takes | make function | function-selftest (tests/function/test_point_cap.py) | built |
| liberty-entry | one entry of one cell 11 % off (each entry type, both sides, at typ; a delay, constraint, pulse width or capacitance at slow or fast alone), a delay halved, a rise/fall pair swapped, a timing_sense flipped, a hold table in the setup table's place, an input capacitance doubled, the smallest state's capacitance (the largest state first and last in the order of states) or delay in place of the largest, two leakage states' `when` exchanged; 9 % off must pass; the damages of tests/fixtures/c-lib-entries and the case folder beside the clone, written as sentences, each with its verdict | make check-lib-all | check-lib-selftest (tests/cases/libcheck_damage.txt), check-lib-cases (tests/libcheck/entry_cases.py) | built |
| vb-settle | the tamper decks' gmin at ngspice's default (1e-12 S) or at 1e-13 S, a 1 TOhm rshunt on every node (a patch of a copy of char/tamper/run.py), each at mos_ss -40 C, must fail; gmin 1e-14 S and the rshunt at mos_ss 125 C must pass; made-up sweeps just past `vb_resolution` (each term, each side, one temperature of three), one operating-point node of three just past `tamper_op_agree` (each side), a ramp or the bench just past the case's tolerance; a storage-cell deck's operating point solved with the guess's shunt left in, or without a guess (ngspice's pseudo-transient); the known answers of tests/fixtures/c-vb-converge and the case folder beside the clone | make vb-converge | the threshold bench (char/tamper/run.py vb_corner; tests/cases/vb_bench_damage.txt), tests/tamper/test_vb_verdict.py, tests/tamper/vb_converge.py (slow VDD ramps) | built |
| cell-cdl | a width, length, net, model, device or pin changed between .cell and .cdl | make check-cell-cdl | signoff/cell_vs_cdl.py | built |
| lvs-ports | two ports of a cell's .SUBCKT line exchanged (two inputs, an output and an input, Q and Q_N, VDD and VSS; on 6 cells, the tap in its row included) or one device's W or L `lvs_wl_tolerance` + 1 nm up or down (on 5 cells) must fail the LVS step, and name the term that fails; a W or L moved by the tolerance itself (written in nm) and an undamaged copy must match; one cell's ports out of order in its CDL, in the LEF (two pins, or VDD and VSS) or in the Verilog (two ports, or VDD, VSS first) while the other cells hold; the items of tests/fixtures/c-lvs-ports and the case folder beside the clone | make lvs-selftest | signoff/lvs_cell.sh (port order, netlists), signoff/port_order.py (tests/cases/lvs_damage.txt, tests/lvs/test_lvs.py) | built |
| verilog-timing | one specify value of one cell, the other 30 as built: rise and fall exchanged (a combinational, a clock and a latch-data path), halved, read from the slow or the fast Liberty or at another slew or load, a $setup holding the $hold value ($hold the setup's, $width high the low's, $recovery the removal's), a negative constraint not written 0, `verilog_tolerance` + 0.1 ps up or down (a rise, a fall, a limit; the tolerance - 0.1 ps must pass); a statement missing, one without a Liberty arc, an edge turned, the header's slew or load; the Liberty with a second group of an arc 10 % larger (10 % smaller must pass); the writer with rise and fall exchanged or a constraint's constrained pin read at the load (patches of a copy); the items of tests/fixtures/c-verilog-delays and the case folder beside the clone, as they are and their damage made on the committed models | make verilog-timing-selftest | signoff/verilog_timing.py (tests/cases/verilog_timing_damage.txt, tests/views/test_verilog_timing.py) | built |
| abut-row | in a short row of single- and double-height cells built by signoff/abut_row.py (rows -1 and 2 over it): two neighbours 5 nm apart (M1.b, pSD.b, TGO.e) or 5 nm over each other (CntB.a1: the tie contacts against the rows above and below), a cell 5 nm up (CntB.a1, pSD.d1), one cell's Metal1 space 5 nm under the rule (a single- and a double-height cell, every marker inside that cell's box) must fail; the row as built, at the exact pitch and with that space at the rule must pass | make abut-selftest | signoff/abut.sh (signoff/abut_row.py -rd columns, signoff/drc_cell.sh; tests/cases/abut_damage.txt, tests/abut/test_abut.py) | built |
| lef-just-past | one pin of one cell (the other 30 as built) moved 1 or 5 nm in x or y either way, or one of its edges 1 or 5 nm out or in; SIZE 5 nm off; an OBS Metal2 shape moved 5 nm; Metal2 over a pin's access points, in a copy of its GDS and in the LEF alike, leaving `min_access_points` - 1 or none: each must fail naming that item alone; the same shapes written with other digits or in two pieces, one access point above the limit and the committed LEF must pass | make check-lef-selftest | signoff/check_lef.py (tests/cases/lef_damage.txt, tests/lef/test_check_lef.py) | built |
| views-rebuild | one digit or one space changed in one of the five files (the LEF, each corner's Liberty, the Verilog), the Verilog without its last line, a Liberty file not rebuilt, a file rebuilt that is not committed: each must fail naming that file alone, the other four equal; an equal copy must pass | make views-check-selftest | signoff/views_diff.sh (tests/cases/views_damage.txt, tests/views/test_views_diff.py) | built |
| function-levels | one sample of a real result (jw_dfrbp_1: one output of two, one vector of 21, one corner of two) 1 mV past `function_low` / `function_high` of that corner's VDD (2.969 / 0.331 V at typ, 2.699 / 0.301 V at slow), or between the two corners' limits (2.72 V as a 1 at typ, 0.31 V as a 0 at slow), must fail naming that output, vector and corner alone; 1 mV inside, the same voltages at the other corner and the undamaged copy must pass; compare() against a fixed 3.3 V rail (a patch of a copy of tests/function/function.py) and `function_low` 0.11 (a copy of this specification) must turn cases wrong | make function | function-selftest (tests/function/test_levels.py, tests/cases/function_levels.txt) | built |
| tamper-gates | one item of made-up measured values (each section 7 limit, each side): VB 1.649 / 3.001 V at one point of 15 must fail, 1.651 / 2.999 V pass (1.650 and 3.000 V fail), 14 points, one temperature or one corner off; a retention or destruction level 1 mV either side of 0.9 / 0.1 VDD; one Monte Carlo latch of 200 not destroyed or not retained (just inside passes), 199 instances; on made-up brown-out waves a reaction of 101 / 99 ns on the dip and 2.01 / 1.99 us on the ramp (latch and flop, D=0 and D=1), the clock buffer's 101 / 99 ns on both waves, data or X lost at VDD 3.01 V (2.99 V passes, `no_reaction_vdd`), final Q 0.331 / 0.329 V and Q_N 2.969 / 2.971 V, Q=1 Q_N=0; a holding current of 20.01 / 19.99 uA (20 uA fails) at one bit of four: each failure names that corner, temperature, cell, data or instance alone; a copy of this specification with one limit loosened and copies of char/tamper/run.py with a deliberate test bug (the VB window inclusive, the clock buffer given the ramp limit, the Monte Carlo share rounded) must turn named cases wrong | make tamper-gates | char/tamper/run.py spread_verdict, hold_verdict, mc_tally / mc_verdict, brownout_judge, iddq_verdict (tests/cases/tamper_gates.txt, tests/tamper/test_tamper_gates.py) | built |
| just-past | the rows of tests/fixtures/c-just-past and of the case folder beside the clone: a file checked as it is by check-lef, check-lib or verilog-timing (a failure on the pin the change names alone, or on the cells that differ from the committed file), or a damage written as a sentence on a copy of a corner's Liberty (one arc's entry x F, each factor a case), each with its verdict; the committed files must pass first | make just-past-cases | tests/justpast/folder.py (signoff/check_lef.py, tests/libcheck/check_lib.py, signoff/verilog_timing.py) | built |
| canon | a changed circuit, bad input | make test-canon | signoff/canon_spice.py | built |
| rail-keepout | Metal2 or Via1 over a rail | make test-gen | jwgen check_rail_keepout | built |
| route-log | a detailed-route violation, an overflow on a routing layer, demand on a layer without routing resource, a routing layer without resource, a missing cell in the block's log and DEF | make block | flow/route_checks.py | built |
| block-sta | setup or hold WNS 1 ps under its minimum, or one max slew or max capacitance violation, at one corner of the block's timing table; one corner's Liberty capacitance or slew limit cut, which that corner alone must count | make block | jwf-sta-selftest, jwf-sta-count-selftest (flow/flow.mk) | built |
| spec-values | an SDC, Liberty or bench value just past section 4, 5 or 8 (a derate 0.01 either side, missing, partial or overridden included) | make test-spec | tests/spec/test_spec.py | built |
| block-parasitics | a corner extracted with another corner's rules or by a wire estimate, a corner timed on another corner's SPEF, a derate set or unset outside the SDC | make test-spec | tests/spec/compare.py (flow/rcx.tcl, flow/sta.tcl run against recording stand-ins) | built |
| unmet-catalogue | a planned cell marked built, a built one marked planned, a corner off its Liberty file | make test-unmet | signoff/unmet.py | built |
| doc-figures | a figure of a document's figures block changed (each row of the area table one site wider and narrower, one last digit off, one VB point of fifteen 1 mV either way, one figure of every other block kind), a figures table copied by hand outside its block, a block of an unknown kind or without its end, a limit of this specification quoted 1 unit off either way or in another unit, a setting quoted from flow/orfs/config.mk changed, reports/ci_time.md's wall (0.1 min) or CPU time (1 CPU-min) changed either way after reports/unmet.md was drawn, the ci_time.md of a failed make test (its CI rows must read not measured; a passed run's are quoted), a count or figure of a generated report changed, a threshold report changed under the datasheets; padding, an equal number written otherwise and a stage row of ci_time.md must pass; the items of tests/fixtures/c-doc-figures and the case folder beside the clone | make test-docs | signoff/doc_figures.py (tests/cases/doc_figures_damage.txt, tests/docs/test_doc_figures.py) | built |
