# Kit rules LU.b and wide-metal spacing, measured by tools/rules/kit_rules.py.
#   make test-rules   tests/rules/run.sh: planted, clean and broken layouts written into build/rules
#   make rules-core   the script on build/layout/cgm_core.gds (cell cgm_core); fails while that
#                     GDS is missing; make test runs it after make layout
RULES_PYTHON ?= $(or $(PYTHON_EXE),python3)
export RULES_PYTHON

.PHONY: test-rules rules-core
test: test-rules rules-core

test-rules:
	bash tests/rules/run.sh

rules-core: build/layout/cgm_core.gds
	$(RULES_PYTHON) tools/rules/kit_rules.py build/layout/cgm_core.gds cgm_core
