# Datasheet plots: tools/plots/plots.sh runs the benches into build/plots and writes doc/plots.
#   make plots        gm at tt, ss, ff, THD spectrum, settling and the SAR sweep (gm, thd, settle,
#                     trim .png); the benches run by signoff sim, two at a time
#   make plots-loop   loop_gain.png from LOOP_DATA (frequency Hz, |T| dB, phase deg a line); the
#                     ac bench's run is not in the driver, and the make stops while LOOP_DATA is missing
LOOP_DATA ?= build/plots/ac-tt/loop_gain.dat

.PHONY: plots plots-loop
plots: build
	bash tools/plots/plots.sh

plots-loop:
	bash tools/plots/plots.sh loop $(LOOP_DATA)
