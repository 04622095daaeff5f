# trim_sar: the .vvp that d_cosim runs, the logic benches, and a hand run of the wrapper deck.
#   make build/sar/trim_sar.vvp   Icarus image of rtl/trim_sar.sv (netlist/sar_dig.spice loads it)
#   make sar-test                 tests/sar/run.sh: search bench and reset test (failures, unknown_outputs)
#   make sar-dig-check            tests/sar/sar_dig_tb.sp at tt (vddl 1.2 V, 27 C) in $(SAR_RUN), with
#                                 the kit's lv models and $ROOT replaced by this folder; part of
#                                 make test. SAR_DIG_NETLIST names another copy of the wrapper.
SAR_BUILD       := build/sar
SAR_RUN         ?= $(SAR_BUILD)/dig_tt
SAR_DIG_NETLIST ?= netlist/sar_dig.spice
SAR_KIT         := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

.PHONY: sar-test sar-dig-check
all: $(SAR_BUILD)/trim_sar.vvp
test: sar-dig-check

$(SAR_BUILD)/trim_sar.vvp: rtl/trim_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

sar-test:
	tests/sar/run.sh

# Hand-run wrapper: header with the models, the bench below its title line, a .spiceinit with
# the PSP OSDI and one thread.  The deck compares each figure with its expected value and exits
# 1 on a wrong one.  ngspice goes on (exit 0) when d_cosim cannot open the .vvp or a measure
# fails, so the check also fails on those messages and when the deck's last count is missing.
sar-dig-check: $(SAR_BUILD)/trim_sar.vvp $(SAR_DIG_NETLIST) tests/sar/sar_dig_tb.sp
	@mkdir -p $(SAR_RUN)
	@rm -f $(SAR_RUN)/sar_dig_tb.log
	sed 's#\$$ROOT#$(CURDIR)#g' $(SAR_DIG_NETLIST) > $(SAR_RUN)/sar_dig.spice
	{ head -1 tests/sar/sar_dig_tb.sp; \
	  echo '* hand-run wrapper made by mk/sar.mk (sar-dig-check): tt, 27 C'; \
	  echo '.lib $(SAR_KIT)/models/cornerMOSlv.lib mos_tt'; \
	  echo '.temp 27'; \
	  echo '.options method=gear reltol=1e-4'; \
	  sed -e '1d' -e 's#\$$ROOT/netlist/sar_dig.spice#sar_dig.spice#' tests/sar/sar_dig_tb.sp; \
	} > $(SAR_RUN)/sar_dig_tb.sp
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' \
	  "osdi '$(SAR_KIT)/osdi/psp103.osdi'" "osdi '$(SAR_KIT)/osdi/psp103_nqs.osdi'" > $(SAR_RUN)/.spiceinit
	@echo "sar-dig-check: ngspice on $(SAR_RUN)/sar_dig_tb.sp"
	@cd $(SAR_RUN) && ngspice -b sar_dig_tb.sp > sar_dig_tb.log 2>&1 || { grep -E '^FAIL' sar_dig_tb.log || tail -30 sar_dig_tb.log; echo 'sar-dig-check: failed'; exit 1; }
	@! grep -E 'Unable to open|failed|^Error' $(SAR_RUN)/sar_dig_tb.log || { echo 'sar-dig-check: a measure failed, ngspice reported an error or the .vvp did not load'; exit 1; }
	@grep -qx 'sar_dig_errors = 0' $(SAR_RUN)/sar_dig_tb.log || { echo 'sar-dig-check: no line sar_dig_errors = 0'; exit 1; }
	@grep -E '^(done_clocks|tmode_clocks|tdec_(up|dn)_clocks|code_|tmode_|done_final|compl_|sar_dig_errors)[a-z0-9_]* = ' $(SAR_RUN)/sar_dig_tb.log
	@echo 'sar-dig-check: every figure as expected'
