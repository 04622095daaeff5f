# Tcl measurement code (tools/*_post.tcl, model_fit.tcl, sfdr.tcl, wave.tcl, wrdata.tcl) and its tests.
#   make test-tcl     runs tests/tcl/*.test through tests/tcl/all.tcl; fails on any failed test
#   make tcl-cases    rewrites the ngspice example cases in tests/cases/ (needs ngspice)
.PHONY: test-tcl tcl-cases
test: test-tcl

test-tcl:
	tclsh tests/tcl/all.tcl

tcl-cases:
	bash tests/cases/gen_cases.sh
