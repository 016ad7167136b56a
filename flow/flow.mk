# jolt-warden block flow (included by the top Makefile).
#   make place-test   single + double-height cells: floorplan, placement, check_placement,
#                     double-height rail check
#   make block        jw_key_bank (4 x 32 key bits): yosys, OpenROAD (floorplan, PDN,
#                     placement, CTS, routing, fill), GDS, kit DRC + LVS, OpenSTA, report
# Outputs under build/flow/ (never committed).  Needs the library (make library).
JWF_DIR      := build/flow
JWF_BLOCK    := $(JWF_DIR)/block
JWF_THREADS  ?= $(shell nproc)
# The clock period is the specification's (section 8, clock_period), the one flow/key_bank.sdc
# sets (make sdc): yosys's abc target and reports/block.md read it here, when a recipe runs.
JWF_PERIOD    = $(shell $(PYTHON) signoff/spec.py value clock_period)
JWF_UTIL     ?= 0.50
JWF_TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
JWF_MAP      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map
JWF_LEF      := $(JWF_DIR)/jolt_warden.lef
JWF_GDS      := $(JWF_DIR)/jolt_warden.gds
# Liberty: the characterized views/lib, one file per built corner of the specification's
# section 4 (make test-spec holds views/lib to exactly those); typ for synthesis and placement,
# all of them for timing.  jwf-liberty stops the flow with a clear error when one is missing.
JWF_LIB_TYP  := $(wildcard views/lib/jolt_warden_typ_*.lib)
JWF_LIBS_STA := $(wildcard views/lib/jolt_warden_*.lib)
FLOW_HOME    ?= /opt/orfs/flow
# the power grid of every block: the ORFS ihp-sg13g2 platform's own script, unchanged
PLATFORM_PDN := $(FLOW_HOME)/platforms/ihp-sg13g2/pdn.tcl
JWF_ENV      := PDK_ROOT=$(PDK_ROOT) JW_ROOT=$(CURDIR) JW_LEF=$(CURDIR)/$(JWF_LEF) TMPDIR=/tmp \
                PLATFORM_PDN=$(PLATFORM_PDN)

.PHONY: place-test block block-drc block-lvs block-sta jwf-liberty

# views/lib must hold the Liberty of every built corner of the specification (section 4), and
# nothing else: a missing file is an error here, not an obscure one in yosys or OpenROAD.
JWF_LIBS_WANT = $(PYTHON) -c 'import sys; sys.path.insert(0, "signoff"); import spec; \
    print(" ".join(sorted("views/lib/" + c["liberty"] for c in spec.load().corners("built"))))'
jwf-liberty:
	@want="$$($(JWF_LIBS_WANT))" || exit 1; \
	for f in $$want; do [ -f $$f ] || { echo "flow: $$f is missing: the flow reads the" \
	    "characterized Liberty of every built corner (make char writes views/lib/)" >&2; exit 1; }; done; \
	[ "$$want" = "$(sort $(JWF_LIBS_STA))" ] || { echo "flow: views/lib holds $(sort $(JWF_LIBS_STA))," \
	    "the specification's built corners are $$want (make test-spec)" >&2; exit 1; }

# Snapshot of the library (LEF + GDS taken together), so that a library regenerated while
# the block runs cannot mix an old abstract with a new layout.
$(JWF_LEF): $(LIBRARY_LEF) build/library.stamp
	@mkdir -p $(@D)
	cp build/jolt_warden.gds $(JWF_GDS)
	cp $< $@

# ---- place-test ----------------------------------------------------------------------
place-test: $(JWF_LEF) $(JWF_LIB_TYP) | jwf-liberty
	@mkdir -p $(JWF_DIR)/place_test
	$(JWF_ENV) OUT=$(JWF_DIR)/place_test LIB=$(JWF_LIB_TYP) REPORT=reports/place_test.md \
	    openroad -no_init -exit flow/place_test.tcl > $(JWF_DIR)/place_test/place_test.log 2>&1 \
	    || { tail -30 $(JWF_DIR)/place_test/place_test.log; exit 1; }
	@grep -E "double-height check|rail check|place-test" $(JWF_DIR)/place_test/place_test.log

# ---- block -----------------------------------------------------------------------------
$(JWF_BLOCK)/synth.v: flow/key_bank.v flow/synth.tcl $(JWF_LIB_TYP) | jwf-liberty
	@mkdir -p $(@D)
	@date +%s > $(JWF_BLOCK)/start.secs
	$(JWF_ENV) LIB=$(CURDIR)/$(JWF_LIB_TYP) SYN_OUT=$@ CLOCK_PERIOD_PS=$$(python3 -c "print(int($(JWF_PERIOD)*1000))") \
	    yosys -q -l $(JWF_BLOCK)/synth.log -c flow/synth.tcl

$(JWF_BLOCK)/jw_key_bank.def: $(JWF_BLOCK)/synth.v flow/block.tcl flow/common.tcl flow/key_bank.sdc flow/layer_rc.tcl \
                              $(PLATFORM_PDN) tech/tracks.tcl $(JWF_LEF) $(JWF_LIBS_STA) | jwf-liberty
	$(JWF_ENV) OUT=$(JWF_BLOCK) LIBS="$(JWF_LIBS_STA)" SYN_NETLIST=$< \
	    CORE_UTIL=$(JWF_UTIL) THREADS=$(JWF_THREADS) \
	    openroad -no_init -exit flow/block.tcl > $(JWF_BLOCK)/openroad.log 2>&1 \
	    || { tail -30 $(JWF_BLOCK)/openroad.log; exit 1; }
	@cat $(JWF_BLOCK)/floorplan.txt

# Zero global-route overflow on every layer that carries global routing (the block's routing
# layers, each with routing resource; Metal1, which has none, is named and not checked), zero
# pins without access point, every library cell in the routed DEF (flow/route_checks.py); then
# the same checks on damaged copies of the log and the DEF must fail, so that they are known to
# be able to fail: an overflow of 7 on Metal2 and of 1 on Metal4, demand on Metal1, no resource
# on Metal3, no access point, no congestion report, a library cell missing.
JWF_ROUTE_CHECK = python3 flow/route_checks.py --lef $(LIBRARY_LEF)
JWF_DAMAGED     = $(JWF_BLOCK)/damaged
$(JWF_BLOCK)/route_checks.ok: $(JWF_BLOCK)/jw_key_bank.def flow/route_checks.py $(LIBRARY_LEF)
	@rm -f $@; rm -rf $(JWF_DAMAGED); mkdir -p $(JWF_DAMAGED)
	$(JWF_ROUTE_CHECK) --log $(JWF_BLOCK)/openroad.log --def $< | tee $(JWF_BLOCK)/route_checks.txt
	@sed -E '/Final congestion report/,/^Total/ s/^(Metal2 .*\/ +)0$$/\17/' $(JWF_BLOCK)/openroad.log > $(JWF_DAMAGED)/overflow.log
	@sed -E '/Final congestion report/,/^Total/ s/^(Metal4 .*\/ +)0$$/\11/' $(JWF_BLOCK)/openroad.log > $(JWF_DAMAGED)/overflow_m4.log
	@sed -E '/Final congestion report/,/^Total/ s/^Metal1( +)0( +)0 /Metal1\10\21 /' $(JWF_BLOCK)/openroad.log > $(JWF_DAMAGED)/demand_m1.log
	@sed -E '/Final congestion report/,/^Total/ s/^Metal3( +)[0-9]+ /Metal3\10 /' $(JWF_BLOCK)/openroad.log > $(JWF_DAMAGED)/no_resource_m3.log
	@sed -E 's/^#stdCellPinNoAp( *)= *0$$/#stdCellPinNoAp\1= 2/' $(JWF_BLOCK)/openroad.log > $(JWF_DAMAGED)/no_ap.log
	@grep -v "Final congestion report" $(JWF_BLOCK)/openroad.log > $(JWF_DAMAGED)/no_grt.log
	@awk '/^COMPONENTS/ {c = 1} c && / jw_nor3_1 / {skip = 1} skip && /;/ {skip = 0; next} !skip' $< > $(JWF_DAMAGED)/no_nor3.def
	@cp $< $(JWF_DAMAGED)/jw_key_bank.def; cp $(JWF_BLOCK)/openroad.log $(JWF_DAMAGED)/openroad.log
	@for f in overflow overflow_m4 demand_m1 no_resource_m3; do \
	    if cmp -s $(JWF_BLOCK)/openroad.log $(JWF_DAMAGED)/$$f.log; then \
	        echo "route-checks self-test: $$f.log is not damaged (the congestion report changed form?)" >&2; exit 1; fi; done
	@cd $(JWF_DAMAGED) && for case in "overflow.log jw_key_bank.def" "overflow_m4.log jw_key_bank.def" \
	        "demand_m1.log jw_key_bank.def" "no_resource_m3.log jw_key_bank.def" "no_ap.log jw_key_bank.def" \
	        "no_grt.log jw_key_bank.def" "openroad.log no_nor3.def"; do \
	    set -- $$case; \
	    if (cd $(CURDIR) && $(JWF_ROUTE_CHECK) --log $(JWF_DAMAGED)/$$1 --def $(JWF_DAMAGED)/$$2) > out.txt; then \
	        echo "route-checks self-test: $$1 / $$2 passed, but is damaged" >&2; exit 1; fi; \
	    grep -q FAIL out.txt || { echo "route-checks self-test: $$1 / $$2 failed without naming a check" >&2; exit 1; }; \
	    echo "route-checks self-test: caught $$1 / $$2: $$(grep FAIL out.txt | head -1)"; \
	done
	@touch $@

$(JWF_BLOCK)/jw_key_bank.gds: $(JWF_BLOCK)/jw_key_bank.def flow/def2gds.py $(JWF_LEF)
	klayout -b -r flow/def2gds.py -rd def=$< -rd tech_lef=$(JWF_TECH_LEF) -rd lef=$(JWF_LEF) \
	    -rd cells_gds=$(JWF_GDS) -rd map=$(JWF_MAP) -rd out=$@ 2>&1 \
	    | grep -v "No mapping for purpose 'BLOCKAGE'"

$(JWF_BLOCK)/jw_key_bank.cdl: $(JWF_BLOCK)/jw_key_bank.def flow/v2cdl.py $(wildcard cells/*.cdl)
	python3 flow/v2cdl.py $(JWF_BLOCK)/jw_key_bank.pg.v cells $@

# Kit DRC (signoff/drc_cell.sh): extra rules on; density off (block far below the
# density windows' meaningful size); --mp $(JWF_THREADS).
block-drc: $(JWF_BLOCK)/drc.ok
$(JWF_BLOCK)/drc.ok: $(JWF_BLOCK)/jw_key_bank.gds
	@rm -f $@
	@s=$$(date +%s); DRC_MP=$(JWF_THREADS) signoff/drc_cell.sh $< jw_key_bank $(JWF_BLOCK)/drc; \
	    echo $$(( $$(date +%s) - s )) > $(JWF_BLOCK)/drc.secs
	@touch $@

# Kit LVS, hierarchical (flow/lvs_block.sh reads "Netlists match" from the log; run_lvs.py exits 0
# on a mismatch).
block-lvs: $(JWF_BLOCK)/lvs.ok
$(JWF_BLOCK)/lvs.ok: $(JWF_BLOCK)/jw_key_bank.gds $(JWF_BLOCK)/jw_key_bank.cdl
	@rm -f $@
	@s=$$(date +%s); flow/lvs_block.sh $^ jw_key_bank $(JWF_BLOCK)/lvs; \
	    echo $$(( $$(date +%s) - s )) > $(JWF_BLOCK)/lvs.secs
	@touch $@

# Parasitics (specification section 8): the routed block extracted by OpenRCX once per Liberty
# corner, with the kit's rules of the extraction corner flow/extraction.tcl pairs with it
# (flow/rcx.tcl writes jw_key_bank_<corner>.spef; the three run side by side).
JWF_CORNERS := $(basename $(notdir $(JWF_LIBS_STA)))
JWF_SPEFS   := $(JWF_CORNERS:%=$(JWF_BLOCK)/jw_key_bank_%.spef)
$(JWF_BLOCK)/jw_key_bank_%.spef: $(JWF_BLOCK)/jw_key_bank.def flow/rcx.tcl flow/common.tcl flow/extraction.tcl
	@rm -f $@
	$(JWF_ENV) ODB=$(JWF_BLOCK)/jw_key_bank.odb CORNER=$* OUT=$(JWF_BLOCK) \
	    openroad -no_init -exit flow/rcx.tcl > $(JWF_BLOCK)/rcx_$*.log 2>&1 \
	    || { rm -f $@; tail -30 $(JWF_BLOCK)/rcx_$*.log; exit 1; }
	@grep "^rcx:" $(JWF_BLOCK)/rcx_$*.log

# The estimates' layer capacitance (flow/layer_rc.tcl) against this block's extraction at the
# max rules: printed in the report; `make layer-rc` writes the fit into flow/layer_rc.tcl.
JWF_MAX_CORNER = $(shell $(PYTHON) -c 'import sys; sys.path[:0] = ["signoff", "flow"]; import spec, write_sdc; \
    print(*[lib for lib, ext, _ in write_sdc.extraction_pairs(spec.load()) if ext == "max"])')
JWF_CORRELATE  = $(PYTHON) flow/correlate_rc.py --def $(JWF_BLOCK)/jw_key_bank.def \
    --spef $(JWF_BLOCK)/jw_key_bank_$(JWF_MAX_CORNER).spef --tech-lef $(JWF_TECH_LEF)
$(JWF_BLOCK)/layer_rc_fit.txt: $(JWF_SPEFS) flow/correlate_rc.py flow/layer_rc.tcl
	$(JWF_CORRELATE) --in-use flow/layer_rc.tcl > $@.tmp
	@mv $@.tmp $@
.PHONY: layer-rc
layer-rc: $(JWF_SPEFS)
	$(JWF_CORRELATE) --out flow/layer_rc.tcl

# Timing at every corner on its own extraction, with the SDC's derates (flow/sta.tcl).
block-sta: $(JWF_BLOCK)/sta.txt
$(JWF_BLOCK)/sta.txt: $(JWF_SPEFS) flow/sta.tcl flow/key_bank.sdc flow/extraction.tcl $(JWF_LIBS_STA) | jwf-liberty
	$(JWF_ENV) STA_LIBS="$(JWF_LIBS_STA)" NETLIST=$(JWF_BLOCK)/jw_key_bank.v \
	    SPEF_DIR=$(JWF_BLOCK) STA_OUT=$@.tmp \
	    sta -no_init -exit flow/sta.tcl > $(JWF_BLOCK)/sta.log 2>&1 \
	    || { tail -30 $(JWF_BLOCK)/sta.log; exit 1; }
	@cat $@.tmp
	@$(JWF_STA_LIMITS); $(JWF_STA_VERDICT) $@.tmp
	@$(MAKE) --no-print-directory jwf-sta-selftest JWF_STA_TABLE=$@.tmp
	@$(MAKE) --no-print-directory jwf-sta-count-selftest
	@mv $@.tmp $@

# The verdict of section 8 on flow/sta.tcl's table, one line per corner: setup and hold WNS
# >= setup_wns_min / hold_wns_min, max slew and max capacitance violations <= their maxima.
# JWF_STA_LIMITS sets the four limits as shell variables for the verdict that follows it.
JWF_STA_LIMITS  = setup_min=$$($(PYTHON) signoff/spec.py value setup_wns_min) && \
                  hold_min=$$($(PYTHON) signoff/spec.py value hold_wns_min) && \
                  slew_max=$$($(PYTHON) signoff/spec.py value slew_violations_max) && \
                  cap_max=$$($(PYTHON) signoff/spec.py value cap_violations_max)
JWF_STA_VERDICT = awk -v setup_min=$$setup_min -v hold_min=$$hold_min -v slew_max=$$slew_max \
    -v cap_max=$$cap_max 'NR > 1 { \
    if ($$2 < setup_min) { bad = 1; print "block-sta: " $$1 ": setup WNS " $$2 " ns" } \
    if ($$3 < hold_min) { bad = 1; print "block-sta: " $$1 ": hold WNS " $$3 " ns" } \
    if ($$5 > slew_max) { bad = 1; print "block-sta: " $$1 ": " $$5 " max slew violations" } \
    if ($$6 > cap_max) { bad = 1; print "block-sta: " $$1 ": " $$6 " max capacitance violations" } } \
    END { exit bad }'
# Self-test on copies of a passing table: each term of the verdict just past its limit at one
# corner while the others stay as measured (setup or hold WNS 1 ps below its minimum, one
# violation over a maximum) must fail; the table at exactly the limits must pass.
.PHONY: jwf-sta-selftest
jwf-sta-selftest:
	@d=$(JWF_BLOCK)/sta_damaged; rm -rf $$d; mkdir -p $$d; n=0; $(JWF_STA_LIMITS); \
	awk -v s=$$setup_min -v h=$$hold_min -v sl=$$slew_max -v c=$$cap_max \
	    'NR == 1 { print; next } { $$2 = s; $$3 = h; $$5 = sl; $$6 = c; print }' \
	    $(JWF_STA_TABLE) > $$d/at_limits.txt; \
	$(JWF_STA_VERDICT) $$d/at_limits.txt > /dev/null || { echo "block-sta self-test: a table at the limits fails" >&2; exit 1; }; \
	for row in $$(awk 'NR > 1 { print NR }' $(JWF_STA_TABLE)); do for col in 2 3 5 6; do \
	    awk -v r=$$row -v c=$$col -v s=$$setup_min -v h=$$hold_min -v sl=$$slew_max -v cp=$$cap_max 'NR == r { \
	        if (c == 2) $$c = s - 0.001; else if (c == 3) $$c = h - 0.001; \
	        else if (c == 5) $$c = sl + 1; else $$c = cp + 1 } { print }' \
	        $(JWF_STA_TABLE) > $$d/r$${row}c$${col}.txt; \
	    if $(JWF_STA_VERDICT) $$d/r$${row}c$${col}.txt > /dev/null; then \
	        echo "block-sta self-test: line $$row column $$col just past its limit passes" >&2; exit 1; fi; \
	    n=$$((n + 1)); done; done; \
	echo "block-sta self-test: $$n tables with one term just past its limit at one corner fail, the table at the limits passes"

# flow/sta.tcl's per-corner counts can see a violation at one corner alone: the same block and
# extraction timed with the Liberty files' limits cut at one corner each (the second file's
# max_capacitance 0.1 -> 0.001 pF, the third's max_transition 3 -> 0.01 ns) must count
# capacitance violations at the second corner alone and slew violations at the third alone.
.PHONY: jwf-sta-count-selftest
jwf-sta-count-selftest:
	@d=$(JWF_BLOCK)/sta_counts; rm -rf $$d; mkdir -p $$d/lib; \
	set -- $(sort $(JWF_LIBS_STA)); [ $$# -ge 3 ] || { echo "sta count self-test: fewer than 3 corners" >&2; exit 1; }; \
	cp $$1 $$d/lib/; sed 's/max_capacitance : 0.1;/max_capacitance : 0.001;/' $$2 > $$d/lib/$$(basename $$2); \
	sed 's/max_transition : 3;/max_transition : 0.01;/' $$3 > $$d/lib/$$(basename $$3); \
	for f in $$2 $$3; do if cmp -s $$f $$d/lib/$$(basename $$f); then \
	    echo "sta count self-test: $$f has no limit to cut" >&2; exit 1; fi; done; \
	$(JWF_ENV) STA_LIBS="$$(ls $$d/lib/*.lib)" NETLIST=$(JWF_BLOCK)/jw_key_bank.v SPEF_DIR=$(JWF_BLOCK) \
	    STA_OUT=$$d/sta.txt sta -no_init -exit flow/sta.tcl > $$d/sta.log 2>&1 \
	    || { tail -5 $$d/sta.log; echo "sta count self-test: flow/sta.tcl failed" >&2; exit 1; }; \
	awk 'NR == 1 { next } { want_slew = (NR == 4); want_cap = (NR == 3) } \
	    (want_slew != ($$5 > 0)) || (want_cap != ($$6 > 0)) { bad = 1; print "sta count self-test: " $$1 \
	        ": " $$5 " slew and " $$6 " capacitance violations counted, expected " \
	        (want_slew ? "slew" : "no slew") " and " (want_cap ? "capacitance" : "no capacitance") } \
	    END { if (NR != 4) { bad = 1; print "sta count self-test: " NR - 1 " corners, not 3" } exit bad }' $$d/sta.txt >&2 \
	    || exit 1; \
	echo "sta count self-test: $$(awk 'NR == 3 { c = $$6 } NR == 4 { s = $$5 } END { print c " capacitance violations at the second corner alone, " s " slew violations at the third alone" }' $$d/sta.txt)"

block: $(JWF_BLOCK)/route_checks.ok $(JWF_BLOCK)/drc.ok $(JWF_BLOCK)/lvs.ok $(JWF_BLOCK)/sta.txt \
       $(JWF_BLOCK)/layer_rc_fit.txt
	python3 flow/block_report.py $(JWF_BLOCK) $(JWF_PERIOD) "$(JWF_LIB_TYP)" > reports/block.md
	@cat reports/block.md

# ---- orfs-block ------------------------------------------------------------------------
# Not in `make test`: it repeats `make block`'s sign-off through the stock ORFS flow (5-11 min on
# 8 cores, most of it ORFS's own steps), to prove the documented user path; run it on demand.
# The documented ORFS path (docs/using-in-a-block.md), tested: jw_key_bank (2 x 32 key bits)
# through OpenROAD-flow-scripts on the ihp-sg13g2 platform (flow/orfs/config.mk), synthesis
# to final GDS, then the kit's KLayout DRC on ORFS's 6_final.gds and reports/orfs_block.md.
# Everything ORFS writes goes under build/orfs (WORK_HOME).  The library views (LEF, GDS,
# Liberty) are copied to build/orfs/lib first, so a regeneration during the run cannot mix
# views.
ORFS_WORK    := $(CURDIR)/build/orfs
ORFS_VIEWS   := $(ORFS_WORK)/lib
ORFS_RUN     := $(ORFS_WORK)/results/ihp-sg13g2/jw_key_bank/base
ORFS_CORES   ?= $(shell nproc)
ORFS_MAKE    := env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS make -f $(FLOW_HOME)/Makefile \
                DESIGN_CONFIG=$(CURDIR)/flow/orfs/config.mk WORK_HOME=$(ORFS_WORK) \
                JW_VIEWS=$(ORFS_VIEWS) NUM_CORES=$(ORFS_CORES) FLOW_HOME=$(FLOW_HOME)

.PHONY: orfs-block orfs-block-flow orfs-block-drc orfs-block-lvs
orfs-block-flow: build/library.stamp | jwf-liberty
	rm -rf $(ORFS_WORK) && mkdir -p $(ORFS_VIEWS)
	cp build/jolt_warden.gds $(LIBRARY_LEF) views/lib/jolt_warden_*.lib $(ORFS_VIEWS)/
	@date +%s > $(ORFS_WORK)/start.secs
	cd $(ORFS_WORK) && $(ORFS_MAKE) finish > $(ORFS_WORK)/orfs.log 2>&1 \
	    || { tail -40 $(ORFS_WORK)/orfs.log; exit 1; }
	@date +%s > $(ORFS_WORK)/flow_end.secs

# kit DRC on ORFS's final GDS: extra rules on, density off (block below the density
# windows' meaningful size), as for make block.
orfs-block-drc:
	@s=$$(date +%s); rc=0; DRC_MP=$(ORFS_CORES) signoff/drc_cell.sh $(ORFS_RUN)/6_final.gds jw_key_bank \
	    $(ORFS_WORK)/drc || rc=$$?; echo $$(( $$(date +%s) - s )) > $(ORFS_WORK)/drc.secs; exit $$rc

# kit LVS of ORFS's final GDS against its power-aware netlist (flow/orfs/final_post.tcl),
# as for make block (ORFS's own `make lvs` fails with this kit as installed).
orfs-block-lvs:
	python3 flow/v2cdl.py $(ORFS_RUN)/6_final.pg.v cells $(ORFS_WORK)/jw_key_bank.cdl
	flow/lvs_block.sh $(ORFS_RUN)/6_final.gds $(ORFS_WORK)/jw_key_bank.cdl jw_key_bank $(ORFS_WORK)/lvs

# The report is written whether or not the kit DRC and LVS passed (it shows what failed); the
# target then fails on a failed DRC or LVS or on report.py's own checks.  (The report is on a
# line of its own, without $(MAKE): `make -n orfs-block` runs lines with $(MAKE) in them.)
orfs-block:
	$(MAKE) orfs-block-flow
	@rc=0; $(MAKE) orfs-block-drc || rc=$$?; $(MAKE) orfs-block-lvs || rc=$$?; \
	mkdir -p $(ORFS_WORK); echo $$rc > $(ORFS_WORK)/signoff.rc
	python3 flow/orfs/report.py $(ORFS_WORK) > reports/orfs_block.md; cat reports/orfs_block.md
	@python3 flow/orfs/report.py --check $(ORFS_WORK); exit $$(cat $(ORFS_WORK)/signoff.rc)
