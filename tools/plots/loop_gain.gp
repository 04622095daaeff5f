# Loop gain magnitude and phase

set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set output out

# Set by plots.sh: out, note, data (frequency Hz, |T| dB, phase deg; tools/loop_post.tcl -bode)

# Refuse a file that is not three numbers a line
stats data using 1:2 nooutput
if (STATS_invalid > 0 || STATS_records < 2) {
    print sprintf("loop_gain.gp: %s: %d rows, %d not numbers", data, STATS_records, STATS_invalid)
    exit status 1
}
fmin = STATS_min_x
fmax = STATS_max_x
stats data using 3 nooutput
if (STATS_invalid > 0) {
    print sprintf("loop_gain.gp: %s: %d rows without a phase column", data, STATS_invalid)
    exit status 1
}

set multiplot layout 2, 1 title "Loop gain of the follower, mid-supply common mode" \
    margins 0.1, 0.97, 0.18, 0.88 spacing 0, 0.06
set logscale x
set xrange [fmin:fmax]
set format x ""
set grid xtics mxtics ytics
set key top right box opaque font ",8"
set label 1 note at screen 0.01, 0.02 left font ",7"

# Magnitude
set ylabel "|T| (dB)"
set ytics 40
plot data using 1:2 with lines lw 2 lc rgb "#1f77b4" title "|T|", \
     0 with lines dt 2 lc rgb "black" notitle
unset label 1

# Phase
set format x "%.0s%c"
set xlabel "frequency (Hz)"
set ylabel "phase (deg)"
set ytics 45
plot data using 1:3 with lines lw 2 lc rgb "#d62728" title "phase of T"
unset multiplot
