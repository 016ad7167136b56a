# signoff/check.mk -- entry points that check a file given on the command line, so that any
# copy, a damaged one included, can be checked (the fault catalogue of specification section
# 11 goes through them).  Each exits 0 only when everything holds and names what failed
# otherwise.
#   make check-cell CELL=<name> GDS=<path> [OUT=dir]    DRC, LVS, pin names, extraction, function
#   make check-lef LEF=<path>                           the LEF against build/gds
#   make check-tamper CELL=<tamper cell> NETLIST=<spice> [OUT=dir]   brown-out and function
#   make check-lef-selftest                             check-lef on damaged copies of the LEF
#   make just-past-cases                                the case folders of c-just-past, each row's verdict
.PHONY: check-cell check-lef check-tamper check-lef-selftest just-past-cases

check-cell: build/library.stamp
	@[ -n "$(CELL)" ] && [ -n "$(GDS)" ] || { echo "usage: make check-cell CELL=<name> GDS=<path> [OUT=dir]" >&2; exit 2; }
	@signoff/check_cell.sh $(CELL) $(GDS) $(or $(OUT),build/check/cell/$(CELL))

check-lef: build/library.stamp
	@[ -n "$(LEF)" ] || { echo "usage: make check-lef LEF=<path>" >&2; exit 2; }
	@$(PYTHON) signoff/check_lef.py $(LEF) --gds-dir build/gds

# Just past and just inside check-lef's limit (tests/cases/lef_damage.txt, tests/lef/
# test_check_lef.py): one pin of one cell moved 1 or 5 nm each way or one edge of it, SIZE or
# OBS Metal2 5 nm off, an access point blocked below min_access_points (the GDS copy and the LEF
# alike) must fail on that item alone; the same shapes written otherwise, one access point
# above the limit and the committed LEF must pass.
check-lef-selftest: build/library.stamp
	$(PYTHON) tests/lef/test_check_lef.py

# Case folders of damages just past a gate's limit, each row with its verdict
# (tests/justpast/folder.py): the committed copy tests/fixtures/c-just-past, and JUST_PAST_CASES
# beside the clone when it differs (a missing folder is an error, not a skip).  Its check-lib
# rows take their decks from the deck cache that check-lib-all fills.
JUST_PAST_CASES ?= ../shared/cases/c-just-past
just-past-cases: build/library.stamp $(COMMITTED_LIBS:views/lib/%.lib=$(CHECK_LIB_OUT)/%.ok)
	cases=$$(signoff/case_folders.sh $@ tests/fixtures/c-just-past $(JUST_PAST_CASES)); \
	$(PYTHON) tests/justpast/folder.py --jobs $(CHECK_LIB_JOBS) $$cases

# VB comes from the library's extracted jw_pnornand_1
check-tamper: build/extract/jw_pnornand_1.spice
	@[ -n "$(CELL)" ] && [ -n "$(NETLIST)" ] || { echo "usage: make check-tamper CELL=<jw_pdlat_1|jw_pdff_1|jw_pclkbuf_1> NETLIST=<spice> [OUT=dir]" >&2; exit 2; }
	@char/tamper/check_tamper.sh $(CELL) $(NETLIST) $(or $(OUT),build/check/tamper/$(CELL))

