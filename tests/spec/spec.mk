# The specification's values in the project's files (included by the top Makefile).
#   make sdc        flow/key_bank.sdc, flow/orfs/constraint.sdc and flow/extraction.tcl from
#                   docs/specification.md sections 4 and 8 (flow/write_sdc.py); all committed,
#                   none edited by hand
#   make test-spec  the project's files against the specification (the block flow's Tcl run
#                   against recording stand-ins, tests/spec/flow_trace.tcl, with tclsh), then the
#                   damaged copies of tests/cases/spec_damage.txt (tests/spec/test_spec.py;
#                   copies in build/test-spec/).  Needs the built library: it reads
#                   build/gds/jw_inv_1.gds.
.PHONY: sdc test-spec
sdc:
	$(PYTHON) flow/write_sdc.py

test-spec: build/library.stamp
	$(PYTHON) tests/spec/test_spec.py
