# Trim-interface cells (ls_up, trim_sw, cmp_rd): hand-run of their benches at the corners.
#   make io-corners                 every bench at ss and ff (IO_CORNERS=tt ss ff for all three)
#   make io-ls_up-ss                one bench at one corner
# Each run gets build/io/CORNER/BENCH.sp: the bench with the kit's .lib lines, .temp and the
# corner's supplies put in (the repository's benches carry none), run by ngspice in batch mode.
# A run fails when ngspice fails, prints an error, or leaves a figure of IO_FIGS_<bench> unprinted.

IO_BENCHES  := ls_up trim_sw cmp_rd
IO_CORNERS  ?= ss ff
IO_MODELS   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
IO_OSDI     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi

# corner -> MOS, resistor and capacitor sections, temperature, VDD, VDDL
IO_tt := tt typ typ 27 3.3 1.2
IO_ss := ss wcs wcs -40 3.0 1.08
IO_ff := ff bcs bcs 105 3.6 1.32

IO_FIGS_ls_up   := tplh_ns tphl_ns istatic_hi_na istatic_lo_na out_noddl_v outb_noddl_v istatic_noddl_na
IO_FIGS_trim_sw := ron_fb_max_ohm ron_in_max_ohm ron_cc_max_ohm ron_mid_max_ohm ron_park_max_ohm ipark_off_na ioff_max_na vmid_v idiv_trim_ua idiv_off_na \
                   skew_fb_max_ns skew_cc_max_ns cc_open_delay_ns cc_close_delay_ns
IO_FIGS_cmp_rd  := trip_up_v trip_dn_v tpd_ns i_on_ua cmp_over_mv i_off_na cmp_off_v

.PHONY: io-corners
io-corners: $(foreach b,$(IO_BENCHES),$(foreach c,$(IO_CORNERS),io-$(b)-$(c)))
	@for c in $(IO_CORNERS); do for b in $(IO_BENCHES); do echo "== $$b $$c"; cat build/io/$$c/$$b.fig; done; done

define IO_RUN
.PHONY: io-$(1)-$(2)
io-$(1)-$(2): build/netlists/$(1).spice benches/$(1).sp
	@mkdir -p build/io/$(2); rm -f build/io/$(2)/$(1).fig build/io/$(2)/$(1).log
	@printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' \
	  "osdi '$(IO_OSDI)/psp103.osdi'" "osdi '$(IO_OSDI)/psp103_nqs.osdi'" \
	  "osdi '$(IO_OSDI)/r3_cmc.osdi'" "osdi '$(IO_OSDI)/mosvar.osdi'" > build/io/$(2)/.spiceinit
	@set -- $(IO_$(2)); sed -e "1a .lib $(IO_MODELS)/cornerMOShv.lib mos_$$$$1\n.lib $(IO_MODELS)/cornerMOSlv.lib mos_$$$$1\n.lib $(IO_MODELS)/cornerRES.lib res_$$$$2\n.lib $(IO_MODELS)/cornerCAP.lib cap_$$$$3\n.temp $$$$4" \
	  -e "s/^\.param vdd=.*/.param vdd=$$$$5 vddl=$$$$6/" \
	  -e "s#^\.include build/#.include $(CURDIR)/build/#" benches/$(1).sp > build/io/$(2)/$(1).sp
	@cd build/io/$(2) && ngspice -b $(1).sp > $(1).log 2>&1 || { tail -20 $(1).log; echo "io-$(1)-$(2): ngspice failed"; exit 1; }
	@! grep -i -E '^(error|.*fatal)|measure.*failed|no such vector|simulation interrupted' build/io/$(2)/$(1).log || { echo "io-$(1)-$(2): errors in build/io/$(2)/$(1).log"; exit 1; }
	@: > build/io/$(2)/$(1).fig; for f in $(IO_FIGS_$(1)); do \
	  grep -E "^$$$$f = [-+0-9.eE]+$$$$" build/io/$(2)/$(1).log >> build/io/$(2)/$(1).fig || { echo "io-$(1)-$(2): $$$$f not printed"; exit 1; }; done
	@echo "io-$(1)-$(2): ok"
endef
$(foreach b,$(IO_BENCHES),$(foreach c,tt ss ff,$(eval $(call IO_RUN,$(b),$(c)))))
