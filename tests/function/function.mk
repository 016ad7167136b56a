# tests/function/function.mk -- post-layout proofs of function and Liberty (included by the
# top Makefile, which defines CELLS, EXTRACT and the $(EXTRACT)/%.spice rule).  Corners and
# limits come from docs/specification.md (signoff/spec.py).
#
#   make function          every cell's Magic R+C extraction against its Verilog model at the
#                          specification's function_corners (section 4: typ = mos_tt 3.3 V
#                          25 C, slow = mos_ss 3.0 V 125 C; device-less cells: rails and
#                          leakage), cells and corners in parallel, cached per run by the hash
#                          of netlist, model, bench and specification; then reports/function.md;
#                          then the pin-swap self-check (two damaged netlists must fail), the
#                          time-point cap self-check and the levels self-check (one sample of
#                          a real result moved just past or inside function_low / function_high
#                          of a corner's VDD, tests/cases/function_levels.txt)
#   make check-lib LIB=<file> [OUT=<dir>]
#                          every entry of LIB re-simulated on the extraction by the library's
#                          independent check, tests/libcheck/check_lib.py (every arc's delays,
#                          transitions, sense and energy, every constraint and pulse width,
#                          pin capacitance, leakage, max_capacitance; limits of specification
#                          sections 5 and 6), and OpenSTA reads LIB without a warning; ngspice
#                          runs in OUT, by default a folder of its own for every LIB path
#                          (build/check_lib/runs/<LIB path, / as _>); results kept by deck hash
#   make check-lib-all     check-lib on the committed corners (views/lib/*.lib), then
#                          check-lib-selftest: every case of tests/cases/libcheck_damage.txt
#                          (one entry of one cell damaged) must fail with the damaged entry's
#                          kind alone, and the `pass` cases must pass; then check-lib-cases:
#                          the damages of tests/fixtures/c-lib-entries (and LIB_CASES, default
#                          ../shared/cases/c-lib-entries), each with its verdict
#
# One cell and corner alone, any netlist:
#   python3 tests/function/function.py --cell <name> --netlist <spice> --corner typ|slow [--out DIR]

FUNCTION_OUT     := build/function
FUNCTION_CORNERS := $(shell $(PYTHON) signoff/spec.py value function_corners | tr -d ,)
ifeq ($(strip $(FUNCTION_CORNERS)),)
$(error docs/specification.md: no function_corners (signoff/spec.py value function_corners))
endif
SPEC_FILES       := docs/specification.md signoff/spec.py
FUNCTION_RUNS    := $(foreach k,$(FUNCTION_CORNERS),$(CELLS:%=function-run/$(k)/%))
COMMITTED_LIBS   := $(wildcard views/lib/*.lib)

.PHONY: function function-runs function-selftest check-lib check-lib-all check-lib-selftest $(FUNCTION_RUNS)

# Every cell, device-less ones too: Magic extracts their rails (plain R and C).
function: $(CELLS:%=$(EXTRACT)/%.spice)
	@start=$$(date +%s); rc=0; \
	$(MAKE) --no-print-directory -k function-runs || rc=1; \
	$(PYTHON) tests/function/report.py --out $(FUNCTION_OUT) --corners "$(FUNCTION_CORNERS)" \
	    --cells "$(CELLS)" > reports/function.md || rc=1; \
	$(MAKE) --no-print-directory function-selftest || rc=1; \
	echo "function: $$([ $$rc -eq 0 ] && echo OK || echo FAIL) in $$(( $$(date +%s) - start )) s"; \
	exit $$rc

function-runs: $(FUNCTION_RUNS)

# cached by the hash of the netlist, the Verilog models and the bench code
FUNCTION_BENCH := tests/function/function.py tests/function/sim.py char/spice.py char/cells.py \
    views/verilog/jolt_warden.v $(SPEC_FILES)
define FUNCTION_RUN
function-run/$(1)/$(2): $(EXTRACT)/$(2).spice
	@signoff/cached.sh $(FUNCTION_OUT)/$(1)/$(2)/ok $(EXTRACT)/$(2).spice $(FUNCTION_BENCH) -- \
	    $(PYTHON) tests/function/function.py --cell $(2) --netlist $(EXTRACT)/$(2).spice \
	    --corner $(1) --out $(FUNCTION_OUT)/$(1)/$(2)
endef
$(foreach k,$(FUNCTION_CORNERS),$(foreach c,$(CELLS),$(eval $(call FUNCTION_RUN,$(k),$(c)))))

# Pins are used by name: a netlist with two input labels swapped must fail.
FUNCTION_SWAPS := jw_a21oi_1:A1:B1 jw_mux2_1:A0:S
# The levels (specification section 6) are those of the corner's VDD: one sample of a real
# result just past a limit must fail, just inside pass (tests/function/test_levels.py, which
# damages the waveforms the function runs of the case file's cells leave, at every corner).
FUNCTION_LEVEL_CASES := tests/cases/function_levels.txt
FUNCTION_LEVEL_CELLS := $(sort $(shell awk '!/^\#/ && NF {print $$3}' $(FUNCTION_LEVEL_CASES)))
# A transient is bounded by a count of time points (sim.py): a cap one point short must stop it.
function-selftest: $(foreach s,$(FUNCTION_SWAPS),$(EXTRACT)/$(word 1,$(subst :, ,$(s))).spice) \
    $(foreach k,$(FUNCTION_CORNERS),$(FUNCTION_LEVEL_CELLS:%=function-run/$(k)/%))
	@mkdir -p $(FUNCTION_OUT)/selftest
	@$(PYTHON) tests/function/test_point_cap.py
	@$(PYTHON) tests/function/test_levels.py
	@for s in $(FUNCTION_SWAPS); do \
	    read cell a b <<< "$${s//:/ }"; \
	    bad=$(FUNCTION_OUT)/selftest/$${cell}_$${a}_$${b}.spice; \
	    $(PYTHON) tests/function/swap_pins.py $(EXTRACT)/$$cell.spice $$cell $$a $$b $$bad; \
	    if $(PYTHON) tests/function/function.py --cell $$cell --netlist $$bad --corner typ \
	        --out $(FUNCTION_OUT)/selftest/$${cell}_$${a}_$${b} > $$bad.log; then \
	        echo "function-selftest: FAIL, $$cell with $$a/$$b swapped passed"; exit 1; fi; \
	    grep -q ": vector " $$bad.log || { \
	        echo "function-selftest: FAIL, $$cell with $$a/$$b swapped failed without a vector:"; \
	        cat $$bad.log; exit 1; }; \
	    echo "function-selftest: $$cell with $$a/$$b swapped is caught: $$(head -1 $$bad.log)"; \
	done

# ---- Liberty against the extracted cells --------------------------------------
CHECK_LIB_JOBS ?= 2
CHECK_LIB_OUT  := build/check_lib
CHECK_LIB_CODE := $(wildcard tests/libcheck/*.py) tests/function/sim.py char/spice.py char/libparse.py \
    tests/views/test_sta_read.sh tests/views/power_netlist.py $(SPEC_FILES)
# The ngspice runs of one check-lib: a folder per LIB path, so that check-lib-all (three corners
# and the self-check at once) and make faults (several damaged copies named like the typical
# file, in folders of their own) never share one; check_lib.py also locks it while it runs.
CHECK_LIB_RUN   = $(or $(OUT),$(CHECK_LIB_OUT)/runs/$(subst /,_,$(patsubst $(CURDIR)/%,%,$(basename $(abspath $(LIB))))))

check-lib: $(DEVICE_CELLS:%=$(EXTRACT)/%.spice)
	@[ -n "$(LIB)" ] || { echo "usage: make check-lib LIB=<file.lib> [OUT=<run dir>]" >&2; exit 2; }
	@[ -f "$(LIB)" ] || { echo "check-lib: $(LIB): no such file" >&2; exit 2; }
	@rc=0; \
	$(PYTHON) tests/libcheck/check_lib.py --lib $(LIB) --jobs $(CHECK_LIB_JOBS) \
	    --out $(CHECK_LIB_RUN) $(if $(SUMMARY),--summary $(SUMMARY)) || rc=1; \
	sh tests/views/test_sta_read.sh $(LIB) || rc=1; \
	echo "check-lib: $$([ $$rc -eq 0 ] && echo OK || echo FAIL) $(LIB)"; exit $$rc

# The committed corners, each cached by the hash of its Liberty file, the extracted netlists and
# the bench; then the self-check on damaged copies (tests/cases/libcheck_damage.txt).
check-lib-all: check-lib-selftest check-lib-cases
$(CHECK_LIB_OUT)/%.ok: views/lib/%.lib $(DEVICE_CELLS:%=$(EXTRACT)/%.spice) FORCE
	@signoff/cached.sh $@ $< $(DEVICE_CELLS:%=$(EXTRACT)/%.spice) $(CHECK_LIB_CODE) $(SPEC_FILES) -- \
	    $(MAKE) --no-print-directory check-lib LIB=$< SUMMARY=$(CHECK_LIB_OUT)/$*.json

# after the corners: reports/check_lib.md from their summaries, then the damaged copies, whose
# decks come from the deck cache
check-lib-selftest: $(COMMITTED_LIBS:views/lib/%.lib=$(CHECK_LIB_OUT)/%.ok)
	@$(PYTHON) tests/libcheck/report.py $(COMMITTED_LIBS:views/lib/%.lib=$(CHECK_LIB_OUT)/%.json) \
	    > reports/check_lib.md
	@$(PYTHON) tests/libcheck/selftest.py --jobs $(CHECK_LIB_JOBS)

# Damages written as sentences (tests/libcheck/entry_cases.py), each with its verdict: the
# committed copy of the case folder, and the folder beside the clone (LIB_CASES) when it holds
# other cases; a missing folder is an error, not a skip.  First the reader itself
# (tests/libcheck/test_entry_cases.py): every form of line read as it must, a bad line named.
LIB_CASES ?= ../shared/cases/c-lib-entries
.PHONY: check-lib-cases
check-lib-cases: $(COMMITTED_LIBS:views/lib/%.lib=$(CHECK_LIB_OUT)/%.ok)
	@[ -f $(LIB_CASES)/damages.txt ] || { \
	    echo "check-lib-cases: $(LIB_CASES)/damages.txt: no such file (LIB_CASES=<folder>)" >&2; exit 2; }
	@$(PYTHON) tests/libcheck/test_entry_cases.py
	@rc=0; fixture=tests/fixtures/c-lib-entries/damages.txt; \
	for f in $$fixture $$(cmp -s $$fixture $(LIB_CASES)/damages.txt || echo $(LIB_CASES)/damages.txt); do \
	    $(PYTHON) tests/libcheck/entry_cases.py --cases $$f --jobs $(CHECK_LIB_JOBS) \
	        --out $(CHECK_LIB_OUT)/entry_cases/$$(echo $$f | tr ./ __) || rc=1; \
	done; exit $$rc

# ---- hand CDL truth tables (char/sizing/check_cdl.py, typ corner), cached by the CDL files ---
.PHONY: check-cdl
check-cdl:
	@signoff/cached.sh build/char/check_cdl.ok $(sort $(wildcard cells/*.cdl)) char/sizing/check_cdl.py \
	    char/spice.py $(SPEC_FILES) -- $(PYTHON) char/sizing/check_cdl.py build/char/check_cdl
