# Input-stage gm over common mode

set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set output out

# Set by plots.sh: out, note, and for each corner C of tt ss ff: C_data (gm.dat), C_vdd (V),
#  C_temp (C), C_spread (%)

set xlabel "input common mode Vcm (V)"
set ylabel "gm (uS)"
set xrange [0:3.7]
set yrange [90:160]
set grid
set key bottom right box opaque
set label 1 note at screen 0.01, 0.02 left font ",7"
set bmargin 5
set title "Transconductance of the input stage against common mode"

# Window edges at each supply
set arrow 1 from 0.1, graph 0 to 0.1, graph 1 nohead dt 3 lc rgb "gray40"
set arrow 2 from tt_vdd - 0.1, graph 0 to tt_vdd - 0.1, graph 1 nohead dt 3 lc rgb "#1f77b4"
set arrow 3 from ss_vdd - 0.1, graph 0 to ss_vdd - 0.1, graph 1 nohead dt 3 lc rgb "#d62728"
set arrow 4 from ff_vdd - 0.1, graph 0 to ff_vdd - 0.1, graph 1 nohead dt 3 lc rgb "#2ca02c"

plot tt_data skip 1 using 1:($2 * 1e6) with lines lw 2 lc rgb "#1f77b4" \
         title sprintf("tt, %.1f V, %g C: spread %.2f %%", tt_vdd, tt_temp, tt_spread), \
     ss_data skip 1 using 1:($2 * 1e6) with lines lw 2 lc rgb "#d62728" \
         title sprintf("ss, %.1f V, %g C: spread %.2f %%", ss_vdd, ss_temp, ss_spread), \
     ff_data skip 1 using 1:($2 * 1e6) with lines lw 2 lc rgb "#2ca02c" \
         title sprintf("ff, %.1f V, %g C: spread %.2f %%", ff_vdd, ff_temp, ff_spread)
