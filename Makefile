# jolt-warden: 3.3 V thick-oxide cell library for IHP SG13G2.
#   make        build every cell (GDS, LEF), run the kit DRC/LVS sign-off, write reports,
#               characterize the extracted cells (Liberty, Verilog) and build the datasheets
#   make test   generator tests plus the sign-off checks (what CI runs)
SHELL := bash
.SHELLFLAGS := -eo pipefail -c
# Under .ci/run every recipe line is timed (signoff/timed_shell.sh -> reports/ci_time.md).
ifdef JW_TIMING_LOG
SHELL := $(CURDIR)/signoff/timed_shell.sh
.SHELLFLAGS = $@ -eo pipefail -c
endif
.DELETE_ON_ERROR:
MAKEFLAGS += --no-builtin-rules
NPROC := $(shell nproc)
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(NPROC)
endif

export PDK_ROOT ?= /opt/pdk
PDK_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech
PYTHON ?= python3

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.cell))))
DEVICELESS := $(sort $(basename $(notdir $(shell grep -L '^mos' cells/*.cell))))
DEVICE_CELLS := $(filter-out $(DEVICELESS),$(CELLS))
JWGEN := gen/target/release/jwgen
RULES := tech/sg13g2_hv.rules
# (not LEF: `make check-lef LEF=<file>` names the file to check on the command line)
LIBRARY_LEF := views/lef/jolt_warden.lef
SIGNOFF := build/signoff

.PHONY: all library rules drc lvs abut extract reports views bench test test-gen test-rules test-canon clean FORCE

all: library drc lvs abut reports views

# Liberty and Verilog from the extracted cells (cached per cell), then the datasheets.
views: char
	$(MAKE) --no-print-directory datasheets

# ---- generator and library views -------------------------------------------
$(JWGEN): gen/Cargo.toml $(wildcard gen/src/*.rs)
	cd gen && cargo build --release --locked -q

rules: $(RULES)
$(RULES): tech/gen_rules.py tech/rule_names.txt
	$(PYTHON) tech/gen_rules.py $@

library: build/library.stamp
build/library.stamp: $(JWGEN) $(RULES) $(wildcard cells/*.cell)
	@mkdir -p build/gds
	$(JWGEN) --rules $(RULES) --gds-dir build/gds --gds-lib build/jolt_warden.gds \
	    --lef $(LIBRARY_LEF) --pin-access reports/pin_access.csv cells/*.cell
	@touch $@

# ---- sign-off (kit decks), cached by the hash of each cell's GDS ------------
drc: $(CELLS:%=$(SIGNOFF)/%/drc.ok)
$(SIGNOFF)/%/drc.ok: build/library.stamp FORCE
	@signoff/cached.sh $@ build/gds/$*.gds -- signoff/drc_cell.sh build/gds/$*.gds $* $(SIGNOFF)/$*

# The LVS step (netlists and port order, signoff/lvs_cell.sh) is rerun when the layout, the
# schematic, the cell's port order (its .cell) or the step itself changed.
LVS_STEP := signoff/lvs_cell.sh signoff/port_order.py signoff/cell_vs_cdl.py
lvs: $(DEVICE_CELLS:%=$(SIGNOFF)/%/lvs.ok) $(DEVICELESS:%=$(SIGNOFF)/%/lvs_context.ok)
$(SIGNOFF)/%/lvs.ok: build/library.stamp FORCE
	@signoff/cached.sh $@ build/gds/$*.gds cells/$*.cdl cells/$*.cell $(LVS_STEP) -- \
	    signoff/lvs_cell.sh build/gds/$*.gds cells/$*.cdl $* $(SIGNOFF)/$*
# A device-less cell is compared in a row between two inverters (signoff/lvs_context.py).
$(SIGNOFF)/%/lvs_context.ok: build/library.stamp FORCE
	@mkdir -p $(SIGNOFF)/$*/ctx
	@klayout -b -r signoff/lvs_context.py -rd gds_dir=build/gds -rd cell=$* -rd out=$(SIGNOFF)/$*/ctx
	@signoff/cached.sh $@ $(SIGNOFF)/$*/ctx/ctx_$*.gds $(SIGNOFF)/$*/ctx/ctx_$*.cdl cells/$*.cell $(LVS_STEP) -- \
	    signoff/lvs_cell.sh $(SIGNOFF)/$*/ctx/ctx_$*.gds $(SIGNOFF)/$*/ctx/ctx_$*.cdl ctx_$* $(SIGNOFF)/$*
	@cp $(SIGNOFF)/$*/ctx_$*.lvs.status $(SIGNOFF)/$*/$*.lvs.status

# The LVS step's proof (tests/lvs/test_lvs.py): schematics with two ports of the .SUBCKT line
# exchanged, or one device 1 nm past `lvs_wl_tolerance` either way (several cells, a device-less
# one in its row included), must fail, a size moved by the tolerance itself must match; one
# cell's ports out of order in the CDL, the LEF or the Verilog must fail signoff/port_order.py;
# and the case folder gives its verdicts (the committed copy tests/fixtures/c-lvs-ports, and
# LVS_CASES beside the clone when it differs; a missing folder is an error, not a skip).
LVS_CASES ?= ../shared/cases/c-lvs-ports
.PHONY: lvs-selftest
lvs-selftest: build/library.stamp
	cases=$$(signoff/case_folders.sh $@ tests/fixtures/c-lvs-ports $(LVS_CASES)); \
	$(PYTHON) tests/lvs/test_lvs.py $$cases

# The row is one 49 mm strip: its kit decks (rule tables) run 4 at a time (--mp 4), 410 s
# against 1077 s one at a time.
ABUT_DRC_MP ?= 4
abut: $(SIGNOFF)/abut_row/abut.ok
$(SIGNOFF)/abut_row/abut.ok: build/library.stamp FORCE
	@DRC_MP=$(ABUT_DRC_MP) signoff/cached.sh $@ $(CELLS:%=build/gds/%.gds) signoff/abut_row.py -- signoff/abut.sh build/gds $(SIGNOFF)/abut_row
# The gate's proof (tests/abut/test_abut.py, tests/cases/abut_damage.txt): a short row of
# single- and double-height cells built by signoff/abut_row.py, with rows -1 and 2 over it, goes
# through signoff/drc_cell.sh as the real row does; copies with two neighbours 5 nm apart or 5 nm
# over each other, a cell 5 nm up, or one cell's Metal1 space 5 nm under the rule must fail (the
# space's markers inside that cell alone), the row as built, at the exact pitch and with that
# space at the rule must pass.  One kit DRC per case, 4 at a time, in build/abut-selftest/<id>/.
.PHONY: abut-selftest
abut-selftest: build/library.stamp
	$(PYTHON) tests/abut/test_abut.py --jobs 4

reports: drc lvs abut
	$(PYTHON) signoff/report.py $(SIGNOFF) reports
	$(PYTHON) signoff/area.py $(LIBRARY_LEF) $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef > reports/area.md

# Generator speed (median of 5 runs per cell) -> reports/gen_bench.md. Not in `make test`:
# it is a timing, meaningful only on an otherwise idle machine, and CI's is shared.
bench: $(JWGEN) $(RULES)
	$(JWGEN) --rules $(RULES) --bench 5 cells/*.cell > build/gen_bench.txt
	@{ echo "# Generator speed (\`make bench\`)"; echo; \
	   echo "jwgen, one cell at a time, median of 5 runs each (parse, place, route, GDS and LEF in memory)."; \
	   echo "Machine load when measured: $$(cut -d' ' -f1-3 /proc/loadavg) on $$(nproc) cores."; echo; \
	   echo '```'; cat build/gen_bench.txt; echo '```'; echo; \
	   awk '$$1 == "library" { printf "whole library: %.2f s\n", $$2 / 1000 }' build/gen_bench.txt; \
	 } > reports/gen_bench.md
	@tail -1 reports/gen_bench.md

# ---- tests ------------------------------------------------------------------
test-gen: $(JWGEN)
	cd gen && cargo test --release --locked -q

# The committed rules file must equal a fresh generation from the kit.
test-rules:
	@mkdir -p build
	@$(PYTHON) tech/gen_rules.py build/rules.check
	diff -u $(RULES) build/rules.check && echo "rules file matches the kit"

# Every cell's two hand-written files, cells/<cell>.cell (layout) and cells/<cell>.cdl (LVS
# reference), describe the same devices and pins; damaged copies must be caught.
.PHONY: check-cell-cdl
check-cell-cdl:
	$(PYTHON) signoff/test_cell_vs_cdl.py

# Renumbered, reordered copies of one extracted netlist give the same canonical bytes
# (signoff/canon_spice.py), different circuits different ones, bad input a named error.
test-canon:
	$(PYTHON) tests/extract/test_canon_spice.py

# The committed views must equal a regeneration from nothing, byte for byte: LEF (generator),
# Liberty (Magic extraction, characterization of every corner without a cache) and Verilog
# are rebuilt under build/views-check and compared with views/ (signoff/views_diff.sh names
# each file that differs and its first differing line).  Takes as long as a cold `make char`.
VIEWS_CHECK := build/views-check
.PHONY: views-check views-check-build
# reports/views_check.md keeps the rebuild time (the cold characterization figure of
# reports/unmet.md) and the comparison.
views-check: $(JWGEN) $(RULES)
	@rm -rf $(VIEWS_CHECK)
	@start=$$(date +%s); $(MAKE) --no-print-directory views-check-build; \
	echo $$(( $$(date +%s) - start )) > $(VIEWS_CHECK)/rebuild.secs; \
	echo "views-check: views rebuilt from nothing in $$(cat $(VIEWS_CHECK)/rebuild.secs) s"
	@rc=0; signoff/views_diff.sh views $(VIEWS_CHECK) | tee $(VIEWS_CHECK)/diff.txt || rc=$$?; \
	{ echo "# Views rebuilt from nothing (\`make views-check\`)"; echo; \
	  echo "Generated by \`make views-check\`: GDS and LEF (jwgen), Magic extraction of every cell, \
	characterization of every corner without a cache, Liberty and Verilog, all under $(VIEWS_CHECK), \
	then compared byte for byte with views/."; echo; \
	  echo "Rebuilt from nothing in **$$(cat $(VIEWS_CHECK)/rebuild.secs) s** wall, $(CHAR_JOBS) ngspice \
	sessions on $(NPROC) cores (alone or beside the rest of \`make test\`: see reports/ci_time.md)."; echo; \
	  echo '```'; cat $(VIEWS_CHECK)/diff.txt; echo '```'; } > reports/views_check.md; \
	exit $$rc

views-check-build: $(VIEWS_CHECK)/verilog/jolt_warden.v

# The comparison of views-check on copies of views/ (tests/cases/views_damage.txt,
# tests/views/test_views_diff.py): one digit or space off in any one of the five files, a file
# cut short, missing or added must fail naming that file alone; an equal copy must pass.
.PHONY: views-check-selftest
views-check-selftest:
	$(PYTHON) tests/views/test_views_diff.py

$(VIEWS_CHECK)/library.stamp:
	@mkdir -p $(VIEWS_CHECK)/gds
	$(JWGEN) --rules $(RULES) --gds-dir $(VIEWS_CHECK)/gds --lef $(VIEWS_CHECK)/lef/jolt_warden.lef cells/*.cell
	@touch $@
$(DEVICE_CELLS:%=$(VIEWS_CHECK)/netlists/%.spice): $(VIEWS_CHECK)/netlists/%.spice: $(VIEWS_CHECK)/library.stamp
	@signoff/extract_cell.sh $(VIEWS_CHECK)/gds/$*.gds $* $(VIEWS_CHECK)/extract
	@mkdir -p $(@D); cp $(VIEWS_CHECK)/extract/$*.spice $@
$(DEVICELESS:%=$(VIEWS_CHECK)/netlists/%.spice): $(VIEWS_CHECK)/netlists/%.spice: cells/%.cdl
	@mkdir -p $(@D); cp $< $@
$(VIEWS_CHECK)/lib.stamp: $(CELLS:%=$(VIEWS_CHECK)/netlists/%.spice)
	$(CHAR_PYTHON) char/characterize.py --netlist-dir $(VIEWS_CHECK)/netlists --ext .spice \
	    --build $(VIEWS_CHECK)/char --jobs $(CHAR_JOBS) --corners $(subst $(space),$(comma),$(CHAR_CORNERS))
	$(CHAR_PYTHON) char/liberty.py --build $(VIEWS_CHECK)/char --out $(VIEWS_CHECK)/lib \
	    --lef $(VIEWS_CHECK)/lef/jolt_warden.lef $(CHAR_CORNERS)
	@touch $@
$(VIEWS_CHECK)/verilog/jolt_warden.v: $(VIEWS_CHECK)/lib.stamp
	$(CHAR_PYTHON) char/verilog.py --out $@ --lib $(VIEWS_CHECK)/lib/jolt_warden_typ_3p30V_25C.lib

test: test-gen test-rules test-canon test-spec test-unmet check-cell-cdl drc lvs lvs-selftest abut abut-selftest check-lef-selftest reports check-cdl function check-lib-all just-past-cases storage-bench place-test threshold-spread montecarlo vb-sweep vb-converge tamper-gates tamper-iddq brownout views-test verilog-timing verilog-timing-selftest datasheets views-check views-check-selftest block faults originality
	$(MAKE) --no-print-directory unmet
	$(MAKE) --no-print-directory docs-check
	$(MAKE) --no-print-directory test-docs

# The datasheets quote the tamper reports: in `make test`, which writes those reports again,
# they are drawn after them (outside it, from the committed reports).
ifneq ($(filter test,$(MAKECMDGOALS)),)
datasheets: threshold-spread brownout
endif

# ---- figures in the documents -------------------------------------------------------------
# A measured figure in README.md, char/README.md or docs/ stands in a figures block written
# from its source (the LEF, a report, the hand CDL, the sizing bench); limits quoted with their
# value and settings quoted from a file are compared with the specification and the file.
# docs-check also draws reports/unmet.md, area.md, datasheets.md and compare_kit.md again from
# their sources and compares (signoff/doc_figures.py).  test-docs: damaged copies
# (tests/cases/doc_figures_damage.txt) must fail, and the case folders of c-doc-figures give
# their verdicts (tests/docs/).
.PHONY: docs docs-check test-docs
DOC_CASES ?= $(abspath ../shared/cases/c-doc-figures)
docs:
	$(PYTHON) signoff/doc_figures.py --write
docs-check:
	$(PYTHON) signoff/doc_figures.py
test-docs:
	@[ -f $(DOC_CASES)/README.md ] || { \
	    echo "test-docs: $(DOC_CASES)/README.md: no such file (DOC_CASES=<folder>)" >&2; exit 2; }
	$(PYTHON) tests/docs/test_doc_figures.py --cases tests/fixtures/c-doc-figures --cases $(DOC_CASES)

# ---- the one list of what is not met yet, and releases ----------------------------------
# reports/unmet.md is drawn from docs/specification.md and read from the other reports, so it
# is written after them; a catalogue that contradicts the library stops it (exit 2).
.PHONY: unmet release test-unmet
unmet:
	$(PYTHON) signoff/unmet.py

# Damaged copies of the specification (tests/cases/unmet_damage.txt) must stop signoff/unmet.py
# with their catalogue error; `--check` refuses while the list holds a row.
test-unmet: build/library.stamp
	$(PYTHON) signoff/test_unmet.py

# make release VERSION=v0.1: tags HEAD, only while the list is empty (drawn again from the
# specification and the committed reports) and the work tree is clean.
release:
	@[ -n "$(VERSION)" ] || { echo "release: give VERSION=v<major>.<minor>" >&2; exit 2; }
	@[[ "$(VERSION)" == v* ]] || { echo "release: VERSION must start with v" >&2; exit 2; }
	@git diff --quiet HEAD || { echo "release: uncommitted changes" >&2; exit 1; }
	@$(PYTHON) signoff/unmet.py --check || { echo "release: refused, figures not met (reports/unmet.md)" >&2; exit 1; }
	git tag -a $(VERSION) -m "jolt-warden $(VERSION)"

clean:
	rm -rf build

FORCE:

# ---- Magic parasitic extraction (R and C) of every cell with devices ---------
EXTRACT := build/extract
extract: $(DEVICE_CELLS:%=$(EXTRACT)/%.spice)
# Cached by the hash of the cell's GDS (and CDL, scripts).  The same GDS gives the same
# netlist bytes (extract_cell.sh, canon_spice.py), so the characterization cache, keyed by
# the netlist, holds across re-extractions too.
$(EXTRACT)/%.spice: build/library.stamp cells/%.cdl signoff/extract_cell.sh signoff/extract.tcl signoff/canon_spice.py
	@[ -s $@ ] || rm -f $(EXTRACT)/$*.ok
	@signoff/cached.sh $(EXTRACT)/$*.ok build/gds/$*.gds cells/$*.cdl signoff/extract_cell.sh \
	    signoff/extract.tcl signoff/canon_spice.py -- signoff/extract_cell.sh build/gds/$*.gds $* $(EXTRACT) > /dev/null
	@touch $@

include char/char.mk
include char/storage/storage.mk
include char/tamper/tamper.mk
include flow/flow.mk
include tests/function/function.mk
include signoff/check.mk
include tests/faults/faults.mk
include tests/spec/spec.mk
