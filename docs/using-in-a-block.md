# Using jolt-warden in a block

jolt-warden is a 3.3 V thick-oxide library on its own sites: a block built from it uses only
jolt-warden cells (its rows are `jw_hv_site`, not the kit's `CoreSite`). `make block`
(`flow/flow.mk`, scripts in `flow/`) is a complete worked example; this page says how to do
the same in an OpenROAD-flow-scripts (ORFS) design on the `ihp-sg13g2` platform.

The ORFS path is tested: `make orfs-block` (`flow/flow.mk`) runs
`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/orfs/config.mk finish` on a 2-word key bank
(`flow/key_bank.v` with `WORDS 2`, 64 key bits) with WORK_HOME `build/orfs`, then the kit's KLayout DRC
on ORFS's `6_final.gds`, and writes `reports/orfs_block.md` (zero detailed-route and kit DRC
violations, slack at the typ / slow / fast corners). `flow/orfs/` is the design directory to
copy: `config.mk`, `constraint.sdc` and the hooks below. The power grid is the platform's own
`pdn.tcl`, unchanged (see "Power grid").

## Files

| view | path |
|---|---|
| LEF (sites + cells) | `views/lef/jolt_warden.lef` |
| Liberty | `views/lib/jolt_warden_typ_3p30V_25C.lib`, and the slow / fast corners beside it |
| GDS | `build/jolt_warden.gds` (from `make library`; not committed) |
| CDL (LVS) | `cells/<cell>.cdl` |
| routing tracks | `tech/tracks.tcl` |
| constraints (SDC) of the test block | `flow/key_bank.sdc` (`make block`), `flow/orfs/constraint.sdc` (ORFS) |

Every view that lists a cell's ports lists them in one order, specification section 6
(`port_order`): the outputs, then the inputs, then VDD and VSS (in the Verilog, VDD and VSS come
last under USE_POWER_PINS). A netlist that instantiates a cell by position may rely on it: the
library's LVS step fails a schematic whose .SUBCKT line is out of this order.

## Constraints

Both SDC files of the test block are written by `make sdc` (`flow/write_sdc.py`) from
`docs/specification.md` section 8 (clock port and period, uncertainty, clock transition, input
and output delay as a fraction of the period, the asynchronous reset `rst_n` included, input
transition, output load, and the early and late derates on every cell and net delay) and
committed so that they can be read; they are not edited by hand,
and `make test-spec` fails when one differs from a regeneration or from the specification.
The ORFS file starts with `set clk_period`, the line ORFS reads for abc's clock period. For
your own design, copy `flow/orfs/constraint.sdc` and change what your design needs.

## ORFS `config.mk`

The tested file is `flow/orfs/config.mk`. Its jolt-warden settings are below, with `JW` set
by hand (the file itself derives `JW` from its own path, and reads the views from a snapshot
folder `JW_VIEWS` when `make orfs-block` gives one); the design part (`DESIGN_NAME`,
`VERILOG_FILES`, `SDC_FILE`) is in the file.  `make docs-check` compares every setting below
with the file's (its own variables expanded).

<!-- quotes: flow/orfs/config.mk -->
```make
export PLATFORM = ihp-sg13g2
JW       := /path/to/jolt-warden
JW_ORFS  := $(JW)/flow/orfs          # or your design directory with copies of these files
export JW JW_ORFS                    # the hooks read them

export ADDITIONAL_LEFS      = $(JW)/views/lef/jolt_warden.lef
export ADDITIONAL_TYP_LIBS  = $(JW)/views/lib/jolt_warden_typ_3p30V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(wildcard $(JW)/views/lib/jolt_warden_slow_*.lib)
export ADDITIONAL_FAST_LIBS = $(wildcard $(JW)/views/lib/jolt_warden_fast_*.lib)
export ADDITIONAL_GDS       = $(JW)/build/jolt_warden.gds
export CORNERS              = typ slow fast

# The platform's config.mk is read after this file and sets these with '=':
# without 'override' they silently become CoreSite / sg13g2_tiehi / sg13g2_buf_1 / sg13g2_buf_4.
override export PLACE_SITE             = jw_hv_site
override export TIEHI_CELL_AND_PORT    = jw_tiehi L_HI
override export TIELO_CELL_AND_PORT    = jw_tielo L_LO
override export MIN_BUF_CELL_AND_PORTS = jw_buf_2 A X
override export ABC_DRIVER_CELL        = jw_buf_4

# rows: single-height site, plus the double-height site for jw_dfrbp_1 / jw_pdff_1
export ADDITIONAL_SITES = jw_hv_site_2h
export MAKE_TRACKS      = $(JW)/tech/tracks.tcl

# only jolt-warden cells: keep the kit's 1.2 V cells out
export DONT_USE_CELLS = sg13g2_*
export FILL_CELLS     = jw_fill_4 jw_fill_2 jw_fill_1
export TAPCELL_TCL    = $(JW)/flow/tapcell.tcl  # see "Tap policy"
export PWR_NETS_VOLTAGES = VDD 3.3              # IR-drop report (platform default: 1.2)
export GND_NETS_VOLTAGES = VSS 0.0

# floorplan on the 0.48 x 0.42 um grid, inside the platform's core ring (see "Rules for the
# floorplan")
export CORE_AREA = 24.00 22.68 324.48 325.08
export DIE_AREA  = 0 0 348.48 347.76

# clock tree on the root clock only (see "Polymorphic cells")
export CTS_ARGS = -sink_clustering_enable -root_buf jw_buf_4 -buf_list {jw_buf_2 jw_buf_4} -clk_nets clk

export PRE_FLOORPLAN_TCL     = $(JW_ORFS)/floorplan_pre.tcl  # dont_touch the tamper clock nets
export POST_DETAIL_PLACE_TCL = $(JW_ORFS)/check_cells.tcl    # jw_* only, double-height rails,
export POST_CTS_TCL          = $(JW_ORFS)/check_cells.tcl    #   key flops clocked directly
export PRE_FINAL_REPORT_TCL  = $(JW_ORFS)/check_cells.tcl
export POST_FINAL_REPORT_TCL = $(JW_ORFS)/final_post.tcl     # slack per corner
```

On the IHP platform, macro and extra libraries are read from the per-corner variables
(`ADDITIONAL_TYP_LIBS`, `..._SLOW_LIBS`, `..._FAST_LIBS`), not from `ADDITIONAL_LIBS`.
No `PDN_TCL`: the platform's `pdn.tcl` builds the grid (Metal1 followpins 0.44 um wide over
the cells' 0.30 um rails, TopMetal1/TopMetal2 straps and core ring, via stacks from TopMetal1
down to Metal1).

### Every variable a user still sets, and why

| variable | value | why it cannot stay at the platform default |
|---|---|---|
| `ADDITIONAL_LEFS`, `ADDITIONAL_TYP/SLOW/FAST_LIBS`, `ADDITIONAL_GDS`, `CORNERS` | the jolt-warden views | the platform knows only the kit's 1.2 V cells; the IHP platform reads extra Liberty per corner |
| `PLACE_SITE` (override) | `jw_hv_site` | rows of `row_height` (3.78 um) on a `site_width` (0.96 um) site, not the kit's `CoreSite` |
| `ADDITIONAL_SITES` | `jw_hv_site_2h` | rows for the double-height `jw_dfrbp_1` / `jw_pdff_1` |
| `MAKE_TRACKS` | `tech/tracks.tcl` | tracks on the cells' grid (Metal1 at y = `metal1_track_offset` (0.21 um) + `metal1_track_pitch` (0.42 um) x j, Metal2 at x = `metal2_track_pitch` (0.48 um) x k); the platform's `make_tracks.tcl` puts Metal1 on a 0.48 um y pitch from 0, which misses the pin access points |
| `TIEHI/TIELO_CELL_AND_PORT`, `MIN_BUF_CELL_AND_PORTS`, `ABC_DRIVER_CELL` (override) | `jw_tiehi`, `jw_tielo`, `jw_buf_2`, `jw_buf_4` | the platform names `sg13g2_*` cells |
| `DONT_USE_CELLS` | `sg13g2_*` | keeps the 1.2 V cells out of a 3.3 V block |
| `FILL_CELLS` | `jw_fill_4 jw_fill_2 jw_fill_1` | fill on jolt-warden rows |
| `TAPCELL_TCL` | `flow/tapcell.tcl` | the platform's tap script places `sg13g2` taps |
| `CORE_AREA`, `DIE_AREA` | explicit, origin on the 0.48 x 0.42 um grid | `CORE_UTILIZATION` puts the origin off the track grid |
| `PWR_NETS_VOLTAGES`, `GND_NETS_VOLTAGES` | `VDD 3.3`, `VSS 0.0` | the IR-drop report otherwise assumes 1.2 V |
| `CTS_ARGS` | `-clk_nets clk ...` | no ordinary buffer between a `jw_pclkbuf_1` and its key flops |
| `PRE_FLOORPLAN_TCL` and the check hooks | `flow/orfs/*.tcl` | dont_touch on the tamper clock nets; checks that they stay so |

## Tap policy

Every jolt-warden cell carries its own substrate and well ties under its rails (latch-up
clean alone, docs/template.md), so a block needs no tap cells. `jw_tap` is a spare tie for
users who want more substrate and well contact beside sensitive cells (e.g. the tamper
cells); `flow/tapcell.tcl` places one at each row start and every 200 um, so that it is
placed, routed and signed off in the test blocks like every other cell.

The ORFS platform still reads the kit's cell LEF and Liberty; `DONT_USE_CELLS = sg13g2_*`
keeps synthesis, repair and CTS from using them (`check_cells.tcl` fails the run if any
non-`jw_*` instance appears). No platform file needs changing.

### What differs from the untested config this page used to give, and why

| variable / file | was | now | why |
|---|---|---|---|
| `PLACE_SITE`, `TIEHI_CELL_AND_PORT`, `TIELO_CELL_AND_PORT`, `MIN_BUF_CELL_AND_PORTS` | plain `export` | `override export` | the platform `config.mk` (included after the design config) assigns them with `=`; a plain assignment is silently replaced by the kit's `CoreSite` and `sg13g2_*` cells |
| `ABC_DRIVER_CELL` | not set | `override export ... = jw_buf_4` | same: the platform sets `sg13g2_buf_4` |
| `CTS_BUF_LIST` | `jw_buf_2 jw_buf_4` | `CTS_ARGS` with `-clk_nets clk -root_buf jw_buf_4` | CTS must build the tree on `clk` only, not through the `jw_pclkbuf_1` |
| tamper clock | "mark those nets dont_touch" | `floorplan_pre.tcl` (PRE_FLOORPLAN hook) sets dont_touch on the `jw_pclkbuf_1` output nets, not on the instances | ORFS repairs timing already in the floorplan stage; a dont_touch *instance* makes CTS fail (ODB-0370: it must connect the tree to the `jw_pclkbuf_1` input) |
| `CORE_AREA` / `DIE_AREA` | "or `CORE_UTILIZATION`" | explicit | with `CORE_UTILIZATION` the platform's `CORE_MARGIN` (17.5 um) puts the core origin off the 0.48 x 0.42 um grid |
| `PDN_TCL` | copy of `flow/block.tcl` | `pdn.tcl` without `pdngen`, check in `POST_PDN_TCL` | ORFS calls `pdngen` itself after `PDN_TCL` |
| `CORNERS`, `PWR_NETS_VOLTAGES` | not set | `typ slow fast`, `VDD 3.3` | timing at all three Liberty corners; the final IR-drop report assumed 1.2 V |
| RTL | generate block `bit` | `kbit` | ORFS reads Verilog with `-sv`, where `bit` is a keyword |
| clock period | 20 ns | `clock_period` of specification section 8, in both SDC files (`make sdc`) | 20 ns was set against a stand-in Liberty; with the characterized one the `jw_pdff_1` key-hold loop (Q -> mux -> D) at the slow corner needs far more. The period the test block closes at, per corner, is in `reports/block.md` ("What a user asks next"); `jw_pdff_1`'s clk->Q and setup tables per corner are in `views/lib/` |

## Rules for the floorplan

- **Core origin on a 0.48 x 0.42 um grid** (x a multiple of 0.48, y of 0.42); then every
  pin access point of every cell lies on the tracks of `tech/tracks.tcl` in any
  orientation. Give `CORE_AREA` explicitly (e.g. origin 24.00, 22.68): with
  `CORE_UTILIZATION` ORFS places the origin at `CORE_MARGIN`, off the grid.
- **Room for the platform's core ring**: its `pdn.tcl` puts two 5 um TopMetal1/TopMetal2
  rings 2 um apart at 4.5 um outside the core, 16.5 um in all; keep the core origin at
  least that far inside the die (24.00 x 22.68 um in the test blocks).
- **Double-height cells** (`jw_dfrbp_1`, `jw_pdff_1`) have VSS on both outer rails and VDD in
  the middle. With `-additional_sites jw_hv_site_2h` OpenROAD builds 2-row sites starting on
  the R0 rows (VSS at the bottom), so the legalizer puts them on VSS-VDD-VSS. `make
  place-test` checks exactly this (`jw_check_double_height` in `flow/common.tcl`), and
  catches a cell shifted by one row.

## Power grid

The platform's own `pdn.tcl`, unchanged: `make block` sources
`$FLOW_HOME/platforms/ihp-sg13g2/pdn.tcl` and calls `pdngen`; ORFS does the same by default.
Its via stacks from TopMetal1 land on the Metal1 rails at any x. That is safe because no
jolt-warden cell has Metal2 or Via1 within `rail_keepout` (0.43 um) of a rail's centre (half
the 0.44 um followpin plus M2.b), not even the double-height cells, whose nets cross the middle VDD rail
on poly bridges under it (docs/template.md, "Rule: nothing over a rail but Metal1"); the
generator refuses a cell that breaks this. Nothing else is needed: no channels, no placement
blockages, no strap checks.

## Numbers a user asks for

Measured by `make block` (the 4 x 32-bit `jw_key_bank`, `reports/block.md`, section "What a
user asks next", regenerated on every run):

- **jw_pdff_1 per jw_pclkbuf_1**: the X pin's `max_capacitance` over one flop's CLK pin plus
  the routed wire per flop on the worst of the block's clock nets, on the kit's OpenRCX
  extraction at every corner (the block uses 2, so that the net stays short).
- **Clock period the block closes at**, per corner: the period of specification section 8
  less the flops' setup WNS (the seal latch borrows time and shows slack 0 at any period).
- **Area of a 128-bit key store**, cell area with its clock buffers: from `jw_pdff_1`, and from
  `jw_pdlat_1` pairs (master latch on the inverted clock, one `jw_inv_1` per clock buffer).

## Polymorphic (tamper) cells

`jw_pdff_1`, `jw_pdlat_1`, `jw_pclkbuf_1`, `jw_pnornand_1` are `dont_use` in the Liberty:
synthesis never picks them. Instantiate them in the RTL. Keep an ordinary buffer from ever
sitting between a `jw_pclkbuf_1` and the key flops it clocks: mark those nets `dont_touch`
and leave them out of CTS (`clock_tree_synthesis -clk_nets` on the root clock only), as
`flow/block.tcl` does; one `jw_pclkbuf_1` per 2 flops keeps the net short and its load
inside the Liberty table on the kit's OpenRCX extraction (with 4 per buffer, an earlier run of
`make block` had nets of wide flops placed apart extract above the X pin's `max_capacitance`;
the block's figures per corner are in `reports/block.md`). In ORFS:
`CTS_ARGS` with `-clk_nets clk`, and `flow/orfs/floorplan_pre.tcl` as `PRE_FLOORPLAN_TCL`
(dont_touch on the nets only; `check_cells.tcl` checks after placement, CTS and at the end
that every `jw_pdff_1` is still clocked straight from a `jw_pclkbuf_1`).

## Sign-off

- DRC: the kit's `run_drc.py` on the merged GDS (ORFS: `6_final.gds`), extra rules on;
  `--no_density` only for a block too small for the density windows (then say so).
  `make orfs-block` runs `signoff/drc_cell.sh` on ORFS's `6_final.gds` with `--no_density`
  (the test block is 0.1 mm2).
- Timing: extract the routed block with the kit's OpenRCX rules
  (`libs.tech/librelane/openrcx`), min with the fast Liberty, nom with typ, max with slow
  (`flow/rcx.tcl`), and time each corner on its own SPEF with the SDC's derates
  (`flow/sta.tcl`), as specification section 8 says. The tech LEF's layer capacitance is about
  a third of what those rules extract, so estimates made with it (placement, repair, a
  global-route SPEF) pass slew and capacitance limits that the extraction breaks;
  `flow/layer_rc.tcl` holds layer capacitances fitted to the max rules on the test block.
- LVS: the kit's `run_lvs.py` against a CDL made from `write_verilog -include_pwr_gnd`
  with the cells' `cells/<cell>.cdl` included (`flow/v2cdl.py`). `run_lvs.py` exits 0 on
  a mismatch: read "Netlists match" in its log (`signoff/lvs_cell.sh` does).
