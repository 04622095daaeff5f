# THD bench output spectrum

set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set output out

# Set by plots.sh: out, note, data (thd_post.tcl -spectrum file), thd (dBc), amp (V), f0 (Hz),
#  harmonics (the highest in the file)

floor = -160
set xlabel sprintf("frequency (kHz), harmonics of %g kHz", f0 / 1e3)
set ylabel "level (dBc)"
set xrange [0:(harmonics + 1) * f0 / 1e3]
set xtics f0 / 1e3
set yrange [floor:20]
set ytics 20
set grid
set key top right box opaque
set label 1 note at screen 0.01, 0.02 left font ",7"
set bmargin 5
set title "Output spectrum over the last whole period of the sine"

# Bars from the floor; a level below it sits on the floor.
plot data skip 1 using ($2 / 1e3):(floor):(0):(($3 > floor ? $3 : floor) - floor) \
         with vectors nohead lw 3 lc rgb "#1f77b4" \
         title sprintf("OUT: THD %.1f dBc (2nd to %dth), fundamental %.3f V", thd, harmonics, amp), \
     data skip 1 using ($2 / 1e3):($3 > floor ? $3 : floor):(sprintf("%.1f", $3)) \
         with labels offset 0, 0.8 font ",8" notitle
