# Trim code and residual against injected offset

set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set output out

# Set by plots.sh: out, note, data (trim_sweep.txt: vos_lsb, code, residual_lsb), residual_max
#  (LSB)

set multiplot layout 2, 1 title "SAR trim: final code and residual against the injected offset" \
    margins 0.1, 0.97, 0.18, 0.88 spacing 0, 0.06
set grid
set xrange [-32:32]
set xtics 8
set key top left box opaque font ",8"
set label 1 note at screen 0.01, 0.02 left font ",7"

# Code
set ylabel "trim code"
set yrange [-2:66]
set ytics 16
set format x ""
plot data skip 1 using 1:2 with steps lw 2 lc rgb "#1f77b4" title "final code (32 at zero offset)"
unset label 1

# Residual
set xlabel "injected offset (LSB)"
set format x "%g"
set ylabel "residual (LSB)"
set yrange [-0.8:1.4]
set ytics ("-0.5" -0.5, "0" 0, "0.5" 0.5)
set key top center horizontal maxrows 1
plot data skip 1 using 1:3 with points pt 7 ps 0.25 lc rgb "#1f77b4" \
         title sprintf("offset - (code - 32), worst |residual| %.2f LSB", residual_max), \
     0.5 with lines dt 2 lc rgb "black" title "+-1/2 LSB", \
     -0.5 with lines dt 2 lc rgb "black" notitle
unset multiplot
