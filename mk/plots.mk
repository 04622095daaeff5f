# Datasheet plots: tools/plots/plots.sh runs the benches into build/plots and writes doc/plots.
#   make plots        gm at tt, ss, ff, THD spectrum, settling, the SAR sweep and the loop gain
#                     (gm, thd, settle, trim, loop_gain .png); the benches run by signoff sim, two
#                     at a time
.PHONY: plots
plots: build
	bash tools/plots/plots.sh
