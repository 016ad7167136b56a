# char/tamper/tamper.mk -- brown-out / tamper proofs (included by the top Makefile).
# Operating points and limits: docs/specification.md, sections 4 (corners, tamper
# temperatures, the typ corner: mos_tt 3.3 V 25 C) and 7 (tamper figures), read by run.py.
# Every bench runs on the Magic R+C extracted netlists build/extract/<cell>.spice.
# Simulations are cached by deck hash under build/tamper/; reports go to reports/.
TAMPER_RUN := python3 char/tamper/run.py
TAMPER_EXT := $(foreach c,jw_pnornand_1 jw_pclkbuf_1 jw_pdlat_1 jw_pdff_1,build/extract/$(c).spice)

.PHONY: vb-sweep vb-converge brownout threshold-spread montecarlo tamper-iddq tamper tamper-gates
tamper: threshold-spread brownout montecarlo vb-sweep vb-converge tamper-iddq

# VB at every corner of the corner table x tamper_temperatures; retention and destruction
threshold-spread: build/extract/jw_pnornand_1.spice build/extract/jw_pdlat_1.spice build/extract/jw_pdff_1.spice
	$(TAMPER_RUN) threshold-spread

# slow ramp and dip, typ and slow models at every tamper temperature
brownout: $(TAMPER_EXT)
	$(TAMPER_RUN) brownout --plots

# montecarlo_instances latches with the typ model's mismatch section, typ corner
montecarlo: build/extract/jw_pdlat_1.spice
	$(TAMPER_RUN) montecarlo

# holding current at the typ corner
tamper-iddq: $(TAMPER_EXT)
	$(TAMPER_RUN) iddq

# each point: gating_variant.py of the hand-written jw_pnornand_1 -> jwgen -> Magic extraction
# -> DC at the typ temperature (build/vb_sweep/)
vb-sweep: build/library.stamp
	$(TAMPER_RUN) vb-sweep

# VB of the bench against slow VDD ramps at every point of the spread, the known answers of
# the case folder (the committed copy tests/fixtures/c-vb-converge, and VB_CASES beside the
# clone when it differs; a missing folder is an error, not a skip) and the damaged benches of
# tests/cases/vb_bench_damage.txt, threshold bench and operating point (tests/tamper/vb_converge.py);
# first the verdicts themselves on made-up values (tests/tamper/test_vb_verdict.py).  After
# vb-sweep: both build the gating variants under build/vb_sweep/.
VB_CASES ?= ../shared/cases/c-vb-converge
vb-converge: build/extract/jw_pnornand_1.spice build/extract/jw_pdlat_1.spice build/extract/jw_pdff_1.spice \
    build/library.stamp vb-sweep
	@[ -f $(VB_CASES)/README.md ] || { \
	    echo "vb-converge: $(VB_CASES)/README.md: no such file (VB_CASES=<folder>)" >&2; exit 2; }
	$(PYTHON) tests/tamper/test_vb_verdict.py
	fixture=tests/fixtures/c-vb-converge; \
	if cmp -s $$fixture/README.md $(VB_CASES)/README.md; then \
	    echo "vb-converge: $(VB_CASES)/README.md is the committed $$fixture/README.md"; more=; \
	else more="--cases $(VB_CASES)"; fi; \
	$(PYTHON) tests/tamper/vb_converge.py --cases $$fixture $$more

# The verdicts of threshold-spread, montecarlo, brownout and tamper-iddq (the functions run.py
# calls on what it measured) on made-up values just inside and just past every limit of
# specification section 7, each naming the damaged corner / temperature / cell / instance
# (tests/cases/tamper_gates.txt); then copies of the specification with one limit loosened
# (JW_SPEC) and of run.py with a deliberate test bug (tests/cases/tamper_*.patch, under
# build/tamper_gates/) must turn planted cases red.  No simulation, no build artefact read.
tamper-gates:
	$(PYTHON) tests/tamper/test_tamper_gates.py
