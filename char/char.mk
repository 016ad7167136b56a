# char/char.mk -- characterization and view tests (included by the top Makefile)
#
#   make char                 all three corners side by side on one pool of
#                             CHAR_JOBS long-lived ngspice sessions, on the
#                             extracted netlists, then
#                             views/lib/*.lib and the Verilog
#   make char NETLIST_DIR=cells             pre-layout, hand CDL
#   make char-typ|char-slow|char-fast       one corner (+ its Liberty)
#   make char-lib             Liberty files from build/char/*.json, no simulation
#   make char-verilog         views/verilog/jolt_warden.v
#   make views-test           OpenSTA read, yosys mapping, Verilog truth tables,
#                             ngspice spot check
#   make verilog-timing       the Verilog's specify values against the typical Liberty
#   make verilog-timing-selftest   its damaged copies and case folders
#   CHAR_ARGS=--force         ignore the cache;  CHAR_ARGS=--cells=jw_inv_1,...
#
# Requires python3 with numpy, ngspice (libngspice.so), sta, yosys, iverilog.

CHAR_BUILD   ?= build/char
# Post-layout by default: the Magic R+C extraction of every cell with devices, and the hand
# CDL of the device-less ones (nothing to extract).  NETLIST_DIR=cells for a pre-layout run.
NETLIST_DIR  ?= $(CHAR_BUILD)/netlists
NETLIST_EXT  ?= $(if $(filter cells cells/,$(NETLIST_DIR)),.cdl,.spice)
CHAR_CORNERS := typ slow fast
# ngspice sessions shared by all corners (single-threaded each, see char/README.md)
CHAR_JOBS    ?= $(NPROC)
comma := ,
space := $(empty) $(empty)
CHAR_ARGS    ?=
CHAR_PYTHON  ?= python3

CHAR_RUN = $(CHAR_PYTHON) char/characterize.py --netlist-dir $(NETLIST_DIR) \
	--ext $(NETLIST_EXT) --build $(CHAR_BUILD) --jobs $(CHAR_JOBS) $(CHAR_ARGS)

.PHONY: char char-lib char-verilog views-test datasheets $(addprefix char-,$(CHAR_CORNERS))

$(CHAR_BUILD)/netlists.stamp: $(DEVICE_CELLS:%=$(EXTRACT)/%.spice) $(DEVICELESS:%=cells/%.cdl)
	@rm -rf $(CHAR_BUILD)/netlists; mkdir -p $(CHAR_BUILD)/netlists
	@for c in $(DEVICE_CELLS); do ln -s $(CURDIR)/$(EXTRACT)/$$c.spice $(CHAR_BUILD)/netlists/$$c.spice; done
	@for c in $(DEVICELESS); do cp cells/$$c.cdl $(CHAR_BUILD)/netlists/$$c.spice; done
	@touch $@

char: $(if $(filter $(CHAR_BUILD)/netlists,$(NETLIST_DIR)),$(CHAR_BUILD)/netlists.stamp)
	@mkdir -p $(CHAR_BUILD)
	@start=$$(date +%s); \
	$(CHAR_RUN) --corners $(subst $(space),$(comma),$(CHAR_CORNERS)); \
	echo "char: $(CHAR_CORNERS) finished in $$(( $$(date +%s) - start )) s"; \
	echo $$(( $$(date +%s) - start )) > $(CHAR_BUILD)/wall_seconds
	$(CHAR_PYTHON) char/liberty.py --build $(CHAR_BUILD) $(CHAR_CORNERS)
	$(CHAR_PYTHON) char/verilog.py
	$(CHAR_PYTHON) char/char_report.py --build $(CHAR_BUILD) $(CHAR_CORNERS) > reports/char_time.md

$(addprefix char-,$(CHAR_CORNERS)): char-%: $(if $(filter $(CHAR_BUILD)/netlists,$(NETLIST_DIR)),$(CHAR_BUILD)/netlists.stamp)
	@mkdir -p $(CHAR_BUILD)
	$(CHAR_RUN) --corners $*
	$(CHAR_PYTHON) char/liberty.py --build $(CHAR_BUILD) $*

char-lib:
	$(CHAR_PYTHON) char/liberty.py --build $(CHAR_BUILD) $(CHAR_CORNERS)

char-verilog:
	$(CHAR_PYTHON) char/verilog.py

views-test: $(DEVICE_CELLS:%=$(EXTRACT)/%.spice)
	@rc=0; \
	sh tests/views/test_sta_read.sh || rc=1; \
	sh tests/views/test_yosys_map.sh || rc=1; \
	$(CHAR_PYTHON) tests/views/test_verilog_truth.py || rc=1; \
	$(CHAR_PYTHON) tests/views/spot_check.py || rc=1; \
	if [ $$rc -eq 0 ]; then echo "views-test: OK"; else echo "views-test: FAIL"; fi; \
	exit $$rc

# Every specify path delay and timing-check limit of views/verilog/jolt_warden.v against the
# typical Liberty entry it comes from (signoff/verilog_timing.py; specification section 6,
# `verilog_timing_rule`): views-check rebuilds the file with the same writer and cannot see the
# writer's own faults.  Its proof (tests/views/test_verilog_timing.py): one value of one cell
# damaged (tests/cases/verilog_timing_damage.txt: rise and fall exchanged, another corner's
# file, another point, one check holding another's value, a negative limit not written 0,
# 1.1 ps past the tolerance either way and 0.9 ps inside it, a statement missing or without
# its arc, a second Liberty group, the writer patched) must fail naming that cell and statement,
# and the case folder gives its verdicts (the committed copy tests/fixtures/c-verilog-delays,
# and VERILOG_CASES beside the clone when it differs; a missing folder is an error, not a skip).
VERILOG_CASES ?= ../shared/cases/c-verilog-delays
.PHONY: verilog-timing verilog-timing-selftest
verilog-timing:
	$(CHAR_PYTHON) signoff/verilog_timing.py
verilog-timing-selftest:
	cases=$$(signoff/case_folders.sh $@ tests/fixtures/c-verilog-delays $(VERILOG_CASES)); \
	$(CHAR_PYTHON) tests/views/test_verilog_timing.py $$cases

# One page per cell under build/datasheets/ (layout pictures rendered from the GDS by KLayout,
# brown-out plots from `make brownout` when present); reports/datasheets.md and
# reports/compare_kit.md are the committed indexes.
datasheets: build/library.stamp
	@mkdir -p build/datasheets/layout
	klayout -zz -r char/render_layout.py -rd gds_dir=build/gds -rd out=build/datasheets/layout \
	    -rd lyp=$(PDK_TECH)/klayout/tech/sg13g2.lyp -rd cells="$(CELLS)"
	$(CHAR_PYTHON) char/datasheet.py --out build/datasheets --layouts build/datasheets/layout
