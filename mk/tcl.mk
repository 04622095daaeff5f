# Tcl measurement code (tools/gm_post.tcl, tools/thd_post.tcl, tools/wrdata.tcl) and its tests.
#   make test-tcl     runs tests/tcl/*.test through tests/tcl/all.tcl; fails on any failed test
#   make tcl-cases    rewrites the ngspice example cases in tests/cases/ (needs ngspice)
.PHONY: test-tcl tcl-cases
test: test-tcl

test-tcl:
	tclsh tests/tcl/all.tcl

tcl-cases:
	bash tests/cases/gen_cases.sh
