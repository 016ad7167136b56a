# tests/faults/faults.mk -- proofs that the checks can fail (the fault catalogue,
# specification section 11) and that no cell copies a kit cell (kit_copies_max, specification
# section 6).
#   make faults        damaged copies (tests/cases/faults.txt) through the entry points of
#                      signoff/check.mk and jwgen: every damage caught, every control passes
#   make originality   no cell's Activ/GatPoly/Metal1 equals a kit sg13g2_stdcell cell; a kit
#                      layout under a jw name (tests/cases/originality_kit_copy.txt) is flagged
.PHONY: faults originality
KIT_STDCELL_GDS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# The entry points run as sub-makes, three at a time: what they depend on (the library, the
# extracted cells for check-lib and check-tamper) is brought up to date here first, once.  The
# Liberty cases (check-lib of a whole typical file) follow check-lib of the committed typical
# file, whose decks they share through the deck cache: beside it they would simulate every
# deck again.
faults: build/library.stamp $(DEVICE_CELLS:%=$(EXTRACT)/%.spice) \
        $(CHECK_LIB_OUT)/$(basename $(notdir $(shell $(PYTHON) signoff/spec.py corner typ liberty))).ok
	$(PYTHON) tests/faults/run.py --jobs 3

originality: build/library.stamp
	@signoff/cached.sh build/originality/library.ok $(CELLS:%=build/gds/%.gds) $(KIT_STDCELL_GDS) \
	    signoff/originality.py tests/cases/originality_kit_copy.txt -- \
	    $(PYTHON) signoff/originality.py --gds-dir build/gds --kit-gds $(KIT_STDCELL_GDS) \
	    --case tests/cases/originality_kit_copy.txt --report reports/originality.md
