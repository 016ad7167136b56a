# jolt-warden

A 3.3 V thick-oxide standard-cell library for the IHP SG13G2 open PDK, with
supply-tamper-responsive storage: key registers whose bits destroy themselves (latch goes to
Q = Q_N = 1, clock held at 0) when the supply is lowered or dipped.

Cells are generated, not drawn: `gen/` (Rust, `jwgen`) reads one symbolic cell per file
(`cells/<cell>.cell`, format in `docs/cell-format.md`), places transistor columns to share
diffusion, routes Metal1/Metal2 on the block's track grid and writes GDS (gds21) and LEF
(lef21). Rule values come from `tech/sg13g2_hv.rules`, generated from the kit's DRC values.
Template: `docs/template.md`.

**What the library promises: `docs/specification.md`.** Process, template, supplies, corners,
Liberty conventions, verification limits, tamper figures, test-block sign-off, budgets, the cell
catalogue and the fault catalogue, each value stated once in a table that `signoff/spec.py`
reads. Benches and checks read their limits from it; `make test-spec` compares the SDC files
(derates included), the Liberty files, the LEF, the benches' operating points and the test
block's extraction corners with it, and runs the block's extraction and timing scripts against
recording stand-ins of the tool commands to see which rules, SPEF and derates they use;
`reports/unmet.md` is drawn from it.

## Set-up

Needs the IHP SG13G2 kit at `$PDK_ROOT` (default `/opt/pdk`), klayout, magic, ngspice,
openroad, cargo, and `/opt/eda/bin/python` for the kit's `run_drc.py` / `run_lvs.py`.

```
make          # build the library (GDS, LEF), its sign-off (kit DRC, kit LVS, abutment), the
              # Liberty/Verilog views from the extracted cells, datasheets and reports
make test     # generator tests, rules-file check, the specification against the views, SDC and
              # benches (test-spec), the unmet list's catalogue (test-unmet),
              # .cell against hand CDL (check-cell-cdl),
              # sign-off, the LVS step's damaged schematics (two ports of a .SUBCKT line
              # exchanged, one W or L 1 nm past the tolerance, on several cells) and one cell's
              # ports out of order in the CDL, LEF or Verilog, with ../shared/cases/c-lvs-ports
              # (lvs-selftest), the abutment row and short rows damaged just past a DRC rule
              # (abut-selftest), the LEF damaged 1 or 5 nm or below min_access_points
              # (check-lef-selftest), function after extraction (tt, ss; one sample 1 mV past
              # a level: function-selftest),
              # every Liberty entry type against an independent simulation (check-lib-all, with
              # its damaged copies and ../shared/cases/c-lib-entries), the case folders of
              # damages just past a limit (tests/fixtures/c-just-past and
              # ../shared/cases/c-just-past: just-past-cases), CDL truth tables, tamper
              # proofs (VB against slow ramps, damaged benches and ../shared/cases/c-vb-converge:
              # make vb-converge; every section 7 limit just past and just inside on made-up
              # values: tamper-gates), view checks, every specify delay and timing check of the
              # Verilog against its typical Liberty entry (verilog-timing; its damaged copies
              # and ../shared/cases/c-verilog-delays: verilog-timing-selftest), block,
              # fault catalogue (make faults), originality against the kit cells, canonical
              # extraction (test-canon), views-check (and its comparison on copies of views/ one
              # byte off: views-check-selftest), and last the figures of the documents
              # and of the reports drawn from other files against their sources (docs-check;
              # its damaged copies and ../shared/cases/c-doc-figures: test-docs)
make views-check   # LEF, Liberty (3 corners), Verilog rebuilt from nothing under build/views-check
                   # (as long as a cold make char), equal to views/ byte for byte or names the line
make docs          # write the figures blocks of the documents from their sources (the LEF, the
                   # reports, the hand CDL, the sizing bench); `make docs-check` compares them
make check-cell CELL=<name> GDS=<file>       # DRC, LVS (netlists, port order), pin names (netgen),
                                             # extraction, function
make check-lef LEF=<file>                    # SIZE, pins, OBS against build/gds; pin access
make check-tamper CELL=<jw_pdlat_1|jw_pdff_1|jw_pclkbuf_1> NETLIST=<spice>   # brown-out + function
```

`.ci/run` checks the tools above, installs what a machine lacks, checks the committed documents
and generated reports against the committed sources (`make docs-check`), runs `make test`,
writes `reports/ci_time.md` (wall and CPU per stage: every recipe line is timed by
`signoff/timed_shell.sh`, and lines of 30 s or more print their time as they finish), then
draws `reports/unmet.md` again, so that the list quotes this run's times (or says the run
failed), checks the documents and reports against this run's sources and prints the list: the
one list of what the specification promises and the library does not have yet, each row naming
its section (`make release` refuses while it holds a row).

A measured figure in README.md, char/README.md or docs/ stands in a figures block
(`<!-- figures: KIND ... -->`) that `make docs` writes from the source it names; a limit quoted
with its value is written "`key` (value unit)"; settings quoted from a file follow
`<!-- quotes: FILE -->`.  `make docs-check` (signoff/doc_figures.py) fails on any of them that
differs from its source now, and on reports/unmet.md, area.md, datasheets.md or compare_kit.md
differing from what their commands draw now.  Figures kept for the design record only are
marked as history ("History" in docs/brownout.md).  Not checked: the method notes of
char/README.md (run times and accuracies measured once, when the settings were chosen; they
name no command that gives them again) and the coordinates of the drawing in docs/template.md
(specification section 2's values are checked against the LEF and a drawn cell by `make
test-spec`, the drawing is not).

### Packages the project installs, and from where
| package | from | used by |
|---|---|---|
| gds21 0.2.0, lef21 0.2.0 (and their dependencies, pinned in `gen/Cargo.lock`) | crates.io, by `cargo build --locked` | the generator |
| numpy | PyPI (`pip install`, only where python3 lacks it) | benches, characterization |
| matplotlib | PyPI (`pip install`, only where python3 lacks it) | brown-out plots |
| bash, make, dash, mawk, sed, grep, findutils, diffutils, util-linux (`setarch`), coreutils, tcl8.6 (`tclsh`), libtcl8.6, libtk8.6 | Debian (`apt-get install` by `.ci/run`, after one `apt-get update`, only where missing) | recipes and scripts; Magic and Netgen load Tcl/Tk |

Everything else (klayout, magic, netgen, ngspice, openroad, sta, yosys, iverilog, the kit and the
ORFS platform files) is used where the machine has it; `.ci/run` names each one that is missing.
`.ci/run` runs with any HOME: RUSTUP_HOME defaults to /root/.rustup and cargo's downloads stay in
`build/cargo-home`. No named package was unavailable; none was replaced by another.

## Layout of the repository

| path | what |
|---|---|
| `docs/` | `specification.md` (the library's numbers, one table per section), template, cell format, brown-out design, sizing, using the library in a block |
| `cells/` | symbolic cells (`.cell`) and hand CDL (`.cdl`) |
| `gen/` | the generator |
| `tech/` | rules file (generated from the kit), `tracks.tcl` for blocks |
| `signoff/` | kit DRC/LVS wrappers, abutment row, Magic extraction, netgen pin-name comparison, the entry points `check-cell` / `check-lef` / `check-tamper` (`signoff/check.mk`), originality against the kit cells |
| `char/` | SPICE benches, characterization (`make char`), Liberty/Verilog writers, datasheets (`make datasheets`, pages in `build/datasheets/`) |
| `views/` | LEF, Liberty (typ / slow / fast), Verilog with specify blocks (delays and timing checks: the typical Liberty's, specification section 6 `verilog_timing_rule`) |
| `flow/` | OpenROAD block flow (`make block`: place and route, the kit's OpenRCX extraction per corner, OpenSTA with section 8's derates, kit DRC and LVS), placement test |
| `tests/function/` | post-layout proofs (`make function`, `make check-cdl`): every cell's extraction against its Verilog model at mos_tt and mos_ss, and its levels shown failing 1 mV past `function_low` / `function_high` (`tests/cases/function_levels.txt`); the hand-CDL truth tables |
| `tests/libcheck/` | the library's independent check of every Liberty entry (`make check-lib LIB=<file>`, `make check-lib-all`): every arc's delays, transitions, sense and energy, every constraint and pulse width, pin capacitance, leakage and max_capacitance re-simulated on the extraction by its own benches, within the limits of specification sections 5 and 6; damaged copies (`tests/cases/libcheck_damage.txt`) must be caught, and the damages written as sentences in `tests/fixtures/c-lib-entries` and `../shared/cases/c-lib-entries` (`make check-lib-cases`) must give their verdicts |
| `tests/docs/` | `make test-docs`: damaged copies of the documents and reports (`tests/cases/doc_figures_damage.txt`) must fail `signoff/doc_figures.py`, and the items of `tests/fixtures/c-doc-figures` and `../shared/cases/c-doc-figures` give their verdicts |
| `tests/tamper/` | `make vb-converge`: the threshold bench's VB (four DC sweeps that must agree, specification section 7 `vb_resolution`) against slow VDD ramps at every corner and temperature, the known answers of `tests/fixtures/c-vb-converge` and `../shared/cases/c-vb-converge`, damaged benches (`tests/cases/vb_bench_damage.txt`) and the verdicts on made-up values; `make tamper-gates`: every limit of specification section 7 just past and just inside on made-up values (`tests/cases/tamper_gates.txt`) |
| `tests/abut/` | `make abut-selftest`: short rows built like the abutment row, damaged 5 nm past a rule or left at it (`tests/cases/abut_damage.txt`), through the kit DRC |
| `tests/lef/` | `make check-lef-selftest`: damaged copies of the LEF (`tests/cases/lef_damage.txt`) just past and just inside check-lef's limits |
| `tests/justpast/` | `make just-past-cases`: the case folders `tests/fixtures/c-just-past` and `../shared/cases/c-just-past`, each row's verdict |
| `tests/faults/` | `make faults`: damaged copies of GDS, LEF, Liberty and cell files (KLayout damage scripts) through the entry points, report `reports/faults.md`; `make originality` |
| `tests/cases/` | test inputs the project writes: fault catalogue, the damaged copies and planted cases of every self-check, originality self-check, yosys mapping design, place-test netlist |
| `tests/spec/` | `make test-spec`: SDC, Liberty, LEF, tracks, rules, CDL devices, bench operating points and the block flow's extraction and derates against `docs/specification.md`, and the damaged copies of `tests/cases/spec_damage.txt`; `make sdc` writes the two SDC files and `flow/extraction.tcl` from its section 8 |
| `tests/views/` | view checks (`make views-test`): OpenSTA reads, yosys mapping, Verilog truth tables, ngspice spot check; the proof of `make verilog-timing` (`make verilog-timing-selftest`); views-check's comparison on damaged copies (`make views-check-selftest`) |
| `reports/` | DRC/LVS status, pin access, area, tamper proofs, datasheet index, kit comparison, block, CI time (regenerated by make and `.ci/run`) |
