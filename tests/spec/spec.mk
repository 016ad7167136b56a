# The specification's values in the project's files (included by the top Makefile).
#   make sdc        flow/key_bank.sdc and flow/orfs/constraint.sdc from docs/specification.md
#                   section 8 (flow/write_sdc.py); both are committed, neither edited by hand
#   make test-spec  the project's files against the specification, then the damaged copies of
#                   tests/cases/spec_damage.txt (tests/spec/test_spec.py; copies in
#                   build/test-spec/).  Needs the built library: it reads build/gds/jw_inv_1.gds.
.PHONY: sdc test-spec
sdc:
	$(PYTHON) flow/write_sdc.py

test-spec: build/library.stamp
	$(PYTHON) tests/spec/test_spec.py
