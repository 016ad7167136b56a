# Storage-cell functional bench on the Magic-extracted netlists.
# Included by the top Makefile, which defines EXTRACT and the $(EXTRACT)/%.spice rule.
#   make storage-bench   latch/flop checks at the specification's typ corner (section 4:
#                        mos_tt 3.3 V 25 C), then the --expect-fail self-check (an inverted
#                        expectation must fail); writes reports/storage_bench.md, artefacts in
#                        build/char/storage
.PHONY: storage-bench
STORAGE_BENCH_DEPS := char/storage/bench.py char/storage/dlhq.sp char/storage/dfrbp.sp \
    docs/specification.md signoff/spec.py

storage-bench: $(EXTRACT)/jw_dlhq_1.spice $(EXTRACT)/jw_dfrbp_1.spice $(STORAGE_BENCH_DEPS)
	$(PYTHON) char/storage/bench.py --extract $(EXTRACT) --out build/char/storage \
	    --report reports/storage_bench.md
	$(PYTHON) char/storage/bench.py --expect-fail --extract $(EXTRACT) --out build/char/storage
