# Settling of OUT after the 1 V input steps

set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set output out

# Set by plots.sh: out, note, data (settle.dat: time, IN source, OUT), rise_ns, fall_ns (the
#  bench's figures), tol (fraction of the step), window (s, final-value window)

# Input levels and step
stats data skip 1 using 2 nooutput
lo = STATS_min
hi = STATS_max
mid = 0.5 * (lo + hi)
step = hi - lo
stats data skip 1 using 1 nooutput
t_end = STATS_max

# Edge times: the input's mid-level crossings, interpolated
isnan(x) = (x != x)
t_rise = NaN
t_fall = NaN
t_prev = NaN
v_prev = NaN
stats data skip 1 using ( \
    (!isnan(v_prev) && isnan(t_rise) && v_prev < mid && $2 >= mid) ? \
        t_rise = t_prev + ($1 - t_prev) * (mid - v_prev) / ($2 - v_prev) : 0, \
    (!isnan(t_rise) && isnan(t_fall) && v_prev >= mid && $2 < mid) ? \
        t_fall = t_prev + ($1 - t_prev) * (mid - v_prev) / ($2 - v_prev) : 0, \
    t_prev = $1, v_prev = $2, 0) nooutput
if (isnan(t_rise) || isnan(t_fall)) {
    print sprintf("settle.gp: %s has no rising and falling input step", data)
    exit status 1
}

# Final values: mean of OUT over the window before the next edge and at the record's end.
# The window ends 10 ns before the falling crossing, ahead of the input's 5 ns edge.
stats data skip 1 using (($1 >= t_fall - 10e-9 - window && $1 <= t_fall - 10e-9) ? $3 : NaN) nooutput
final_rise = STATS_mean
stats data skip 1 using (($1 >= t_end - window) ? $3 : NaN) nooutput
final_fall = STATS_mean
band_mv = 1e3 * tol * step

set multiplot layout 2, 2 title "Settling to 0.1 % of the 1 V step (load 5 pF || 10 kOhm)" \
    margins 0.1, 0.97, 0.18, 0.86 spacing 0.08, 0.1
set grid
set xrange [-20:150]
set key bottom right box opaque font ",8"
set label 1 note at screen 0.01, 0.02 left font ",7"

# Large-signal view
set ylabel "V"
set yrange [lo - 0.1:hi + 0.1]
set format x ""
set xlabel ""
set title "rising step" offset 0, -0.5
plot data skip 1 using (($1 - t_rise) * 1e9):2 with lines lw 1.5 lc rgb "gray50" title "IN", \
     data skip 1 using (($1 - t_rise) * 1e9):3 with lines lw 2 lc rgb "#1f77b4" title "OUT"
unset label 1
set title "falling step"
set key top right
set ylabel ""
plot data skip 1 using (($1 - t_fall) * 1e9):2 with lines lw 1.5 lc rgb "gray50" title "IN", \
     data skip 1 using (($1 - t_fall) * 1e9):3 with lines lw 2 lc rgb "#1f77b4" title "OUT"

# Error view with the band
unset title
set format x "%g"
set xlabel "time from the input edge (ns)"
set ylabel "OUT - final (mV)"
set yrange [-5 * band_mv:5 * band_mv]
set key top right
set arrow 1 from rise_ns, graph 0 to rise_ns, graph 1 nohead dt 2 lc rgb "#d62728"
plot data skip 1 using (($1 - t_rise) * 1e9):(($3 - final_rise) * 1e3) with lines lw 2 lc rgb "#1f77b4" notitle, \
     band_mv with lines dt 2 lc rgb "black" title "0.1 % band", \
     -band_mv with lines dt 2 lc rgb "black" notitle, \
     NaN with lines dt 2 lc rgb "#d62728" title sprintf("settled %.1f ns", rise_ns)
set ylabel ""
set arrow 1 from fall_ns, graph 0 to fall_ns, graph 1 nohead dt 2 lc rgb "#d62728"
plot data skip 1 using (($1 - t_fall) * 1e9):(($3 - final_fall) * 1e3) with lines lw 2 lc rgb "#1f77b4" notitle, \
     band_mv with lines dt 2 lc rgb "black" title "0.1 % band", \
     -band_mv with lines dt 2 lc rgb "black" notitle, \
     NaN with lines dt 2 lc rgb "#d62728" title sprintf("settled %.1f ns", fall_ns)
unset multiplot
