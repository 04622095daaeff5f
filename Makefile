# cgm_buffer build.
#   make          netlists every leaf cell from its xschem schematic, builds the SAR image for
#                 d_cosim, and runs the top bench (power-up, self-trim, buffering) at typical
#   make test     the project's own tests (Tcl measurement code, cell generators) and
#                 `signoff run` on every configuration in signoff/; fails on SIGNOFF FAIL/ERROR
SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
export PDK_ROOT
XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS       := bias cgm_core fc_sum ab_out trim_dac ls_up trim_sw cmp_rd
# the one leaf cell whose schematic is typed out, from a generated SPICE source (tools/spice2sch.py)
SRC_CELLS   := trim_dac
NETLISTS    := $(patsubst %,build/netlists/%.spice,$(CELLS))
CONFIGS     := $(wildcard signoff/*.toml)

.PHONY: all build netlists test test-tools test-flow signoff top-tt
all: build top-tt

build: netlists build/sar/trim_sar.vvp

netlists: $(NETLISTS)

# Fragments of the blocks (logic, trim-interface cells, measurement code, flow).
-include mk/*.mk

cells/src/trim_dac.spice: tools/gen_trim_dac.py
	python3 $< > $@

cells/%.sch: cells/src/%.spice tools/spice2sch.py
	python3 tools/spice2sch.py $< $@

# xschem writes the top cell's .subckt/.ends commented out; the sed restores them so the
# netlist serves hand-run decks as well as signoff.  HOME/.xschem must exist for xschem.
build/netlists/%.spice: cells/%.sch
	@mkdir -p $(@D) $${HOME}/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $*.raw.spice $< >/dev/null 2>$(@D)/$*.xschem.err || { cat $(@D)/$*.xschem.err; exit 1; }
	test -s $(@D)/$*.raw.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice > $@
	rm -f $(@D)/$*.raw.spice

top-tt: build
	signoff sim signoff/buffer.toml top --corner tt

# The committed schematics and generated sources equal what their generators type out now;
# the generator refuses a broken source (tests/tools).
test-tools:
	bash tests/tools/run.sh

# flow/run.sh reads the flow's reports: its reading is tested on planted report folders
test-flow:
	bash tests/flow/run_test.sh

test: build test-tools test-flow signoff

signoff: build
	@set -o pipefail; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.txt || exit 1; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done
