# signoff/check.mk -- entry points that check a file given on the command line, so that any
# copy, a damaged one included, can be checked (the fault catalogue of specification section
# 11 goes through them).  Each exits 0 only when everything holds and names what failed
# otherwise.
#   make check-cell CELL=<name> GDS=<path> [OUT=dir]    DRC, LVS, pin names, extraction, function
#   make check-lef LEF=<path>                           the LEF against build/gds
#   make check-tamper CELL=<tamper cell> NETLIST=<spice> [OUT=dir]   brown-out and function
.PHONY: check-cell check-lef check-tamper

check-cell: build/library.stamp
	@[ -n "$(CELL)" ] && [ -n "$(GDS)" ] || { echo "usage: make check-cell CELL=<name> GDS=<path> [OUT=dir]" >&2; exit 2; }
	@signoff/check_cell.sh $(CELL) $(GDS) $(or $(OUT),build/check/cell/$(CELL))

check-lef: build/library.stamp
	@[ -n "$(LEF)" ] || { echo "usage: make check-lef LEF=<path>" >&2; exit 2; }
	@$(PYTHON) signoff/check_lef.py $(LEF) --gds-dir build/gds

# VB comes from the library's extracted jw_pnornand_1
check-tamper: build/extract/jw_pnornand_1.spice
	@[ -n "$(CELL)" ] && [ -n "$(NETLIST)" ] || { echo "usage: make check-tamper CELL=<jw_pdlat_1|jw_pdff_1|jw_pclkbuf_1> NETLIST=<spice> [OUT=dir]" >&2; exit 2; }
	@char/tamper/check_tamper.sh $(CELL) $(NETLIST) $(or $(OUT),build/check/tamper/$(CELL))

