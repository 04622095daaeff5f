# thd_post.tcl: total harmonic distortion of the follower's output.
#
# Post script of the thd bench.  The deck runs a transient and writes, with
# `set wr_singlescale` and `set wr_vecnames`, the file thd.dat in $SIGNOFF_DIR:
#     column 1  time (s), strictly increasing, steps as the simulator chose them
#     column 2  vout (V)
# The last P whole periods of f0 are resampled onto a uniform grid by linear
# interpolation, the mean is removed, and the DFT is taken at f0 and its
# harmonics k = 2..H by direct sums (one bin each, k P on the P-period grid):
#     X_k     = (2/N) sum_n x_n exp(-j 2 pi k P n / N)
#     thd_dbc = 10 log10( sum_{k=2..H} |X_k|^2 / |X_1|^2 )
#     h2_dbc, h3_dbc = 20 log10(|X_k| / |X_1|),   amp_v = |X_1|
# Grid: 4096 points a period.  A whole number of periods on the grid puts every
# harmonic on a bin with no window and no leakage; 4096 keeps the grid's own
# Nyquist (2048 f0) far above H, and costs 9 x 8192 products at P = 2.
# The record's own steps bound the interpolation error: for A sin(wt) it is at
# most A (w h)^2 / 8 for a step h, so a step above T/500 (bound -94 dBc) fails
# rather than be read as distortion; ngspice steps at `tran` max step, so give the
# deck a max step of T/1000 or less.
# Fails (stderr, exit 1, no figure) when the file is missing, empty or garbled,
# when times do not increase, when the record is shorter than P periods, or when
# |X_1| < 1 mV (no signal).
# -spectrum PATH also writes the harmonics 1..H that the figures come from, before
# any figure is printed (a file that can't be written is a failure), as a header
# line and one row a harmonic:
#     harmonic  frequency_hz  dbc           dbc = 20 log10(|X_k| / |X_1|), 0 for k = 1
#
# Use:  tclsh tools/thd_post.tcl [-f0 HZ] [-periods P] [-harmonics H] [-spectrum PATH] [-log LOG] [FILE]
#       defaults 10e3, 2, 9; FILE defaults to $SIGNOFF_DIR/thd.dat, LOG to run.log beside FILE
#       (ngspice's log: an operating point that took the source-stepping or transient fallback fails).

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
source [file join [file dirname [file normalize [info script]]] wave.tcl]
source [file join [file dirname [file normalize [info script]]] oplog.tcl]

namespace eval ::thd_post {
    variable per_period 4096    ;# grid points a period (see the head of the file)
    variable max_step   500     ;# the record's steps in the window must be <= T / max_step
    variable min_amp    1e-3    ;# V: a fundamental below this is no signal
    variable floor      1e-30   ;# power ratio floor (-300 dBc): double rounding, not a measurement
    variable start_tol  1e-6    ;# of a period: rounding at the start of an exact-length record
}

# times, values: lists of equal length; f0 (Hz); periods P; harmonics H
# -> dict of figures, or an error.
proc ::thd_post::figures {times values f0 periods harmonics} {
    variable per_period
    variable max_step
    variable min_amp
    variable floor
    variable start_tol

    ::wave::check_times $times
    set n [llength $times]
    set T [expr {1.0 / $f0}]
    set tend [lindex $times end]
    set t0 [expr {$tend - $periods * $T}]
    set tfirst [lindex $times 0]
    if {$t0 < $tfirst} {
        if {$tfirst - $t0 > $start_tol * $T} {
            error [format "the record spans %.6g periods of %g Hz, %d asked" \
                       [expr {($tend - $tfirst) / $T}] $f0 $periods]
        }
        set t0 $tfirst
    }
    # Largest step that overlaps the analysed window.
    set hmax 0.0
    for {set i 1} {$i < $n} {incr i} {
        set ta [lindex $times [expr {$i - 1}]]
        set tb [lindex $times $i]
        if {$tb > $t0 && $tb - $ta > $hmax} {
            set hmax [expr {$tb - $ta}]
        }
    }
    if {$hmax > $T / $max_step} {
        error [format "time step %.4g s in the analysed window exceeds T/%d = %.4g s:\
                       linear interpolation would add distortion (give tran a max step)" \
                   $hmax $max_step [expr {$T / $max_step}]]
    }

    # Resample: x(t0 + m T P / N), m = 0..N-1 (the end point is the start of the next period).
    set N [expr {$per_period * $periods}]
    set dt [expr {$periods * $T / $N}]
    set x {}
    set sum 0.0
    set i 1
    for {set m 0} {$m < $N} {incr m} {
        set t [expr {$t0 + $m * $dt}]
        while {$i < $n - 1 && [lindex $times $i] < $t} {incr i}
        set ta [lindex $times [expr {$i - 1}]]
        set tb [lindex $times $i]
        set va [lindex $values [expr {$i - 1}]]
        set vb [lindex $values $i]
        set v [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
        lappend x $v
        set sum [expr {$sum + $v}]
    }
    set mean [expr {$sum / $N}]

    # Exact twiddles: the phase of bin b at sample m is 2 pi ((b m) mod N) / N.
    set c {}
    set s {}
    set w [expr {2.0 * acos(-1.0) / $N}]
    for {set j 0} {$j < $N} {incr j} {
        lappend c [expr {cos($w * $j)}]
        lappend s [expr {sin($w * $j)}]
    }
    set amp {}
    for {set k 1} {$k <= $harmonics} {incr k} {
        set b [expr {$k * $periods}]
        set re 0.0
        set im 0.0
        set m 0
        foreach v $x {
            set j [expr {($b * $m) % $N}]
            set re [expr {$re + ($v - $mean) * [lindex $c $j]}]
            set im [expr {$im - ($v - $mean) * [lindex $s $j]}]
            incr m
        }
        lappend amp [expr {2.0 * hypot($re, $im) / $N}]
    }
    set a1 [lindex $amp 0]
    if {$a1 < $min_amp} {
        error [format "fundamental amplitude %.3g V at %g Hz is below %g V: no signal\
                       (or the record is not at f0)" $a1 $f0 $min_amp]
    }
    set hsum 0.0
    foreach a [lrange $amp 1 end] {
        set hsum [expr {$hsum + $a * $a}]
    }
    set ratio [expr {max($hsum / ($a1 * $a1), $floor)}]
    set r2 [expr {max(pow([lindex $amp 1] / $a1, 2), $floor)}]
    set r3 [expr {max(pow([lindex $amp 2] / $a1, 2), $floor)}]
    return [dict create \
        thd_dbc [expr {10.0 * log10($ratio)}] \
        h2_dbc  [expr {10.0 * log10($r2)}] \
        h3_dbc  [expr {10.0 * log10($r3)}] \
        amp_v   $a1 \
        amps    $amp]
}

# A command-line value: a finite number, or a whole number >= lo.
proc ::thd_post::option_value {name word {integer_min ""}} {
    if {$integer_min ne ""} {
        if {![regexp {^[0-9]+$} $word] || [scan $word %d] < $integer_min} {
            error "$name wants a whole number >= $integer_min, got '$word'"
        }
        return [scan $word %d]
    }
    set v [wrdata::number $word $name]
    if {!($v > 0)} {
        error "$name wants a positive number, got '$word'"
    }
    return $v
}

# Harmonic amplitudes (V, k = 1..H) -> the spectrum file's text.
proc ::thd_post::spectrum_text {amps f0} {
    variable floor
    set a1 [lindex $amps 0]
    set text "harmonic frequency_hz dbc\n"
    set k 1
    foreach a $amps {
        set dbc [expr {10.0 * log10(max(pow($a / $a1, 2), $floor))}]
        append text [format "%d %.6e %.4f\n" $k [expr {$k * $f0}] $dbc]
        incr k
    }
    return $text
}

proc ::thd_post::main {argv} {
    set f0 10e3
    set periods 2
    set harmonics 9
    set spectrum ""
    set log ""
    set path ""
    while {[llength $argv] > 0} {
        set argv [lassign $argv a]
        if {$a in {-f0 -periods -harmonics -spectrum -log}} {
            if {[llength $argv] == 0} {error "$a needs a value"}
            set argv [lassign $argv val]
            switch -- $a {
                -f0        {set f0 [option_value -f0 $val]}
                -periods   {set periods [option_value -periods $val 1]}
                -harmonics {set harmonics [option_value -harmonics $val 3]}
                -spectrum  {
                    if {$val eq "" || [string index $val 0] eq "-"} {
                        error "-spectrum wants a file name, got '$val'"
                    }
                    set spectrum $val
                }
                -log       {set log $val}
            }
        } elseif {[string index $a 0] eq "-" || $path ne ""} {
            error "usage: tclsh tools/thd_post.tcl \[-f0 HZ\] \[-periods P\] \[-harmonics H\] \[-spectrum PATH\] \[-log LOG\] \[FILE\]"
        } else {
            set path $a
        }
    }
    if {$harmonics > 100} {
        error "-harmonics $harmonics: at most 100"
    }
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            error "no data file: SIGNOFF_DIR is not set and no FILE given"
        }
        set path [file join $::env(SIGNOFF_DIR) thd.dat]
    }

    set rows [dict get [wrdata::load $path 2] rows]
    # Refuse a trim bisection or a start taken from a fallback operating point
    if {$log eq ""} {
        set log [file join [file dirname $path] run.log]
    }
    oplog::check $log

    set fig [figures [lmap r $rows {lindex $r 0}] [lmap r $rows {lindex $r 1}] \
                 $f0 $periods $harmonics]
    if {$spectrum ne ""} {
        set f [open $spectrum w]
        puts -nonewline $f [spectrum_text [dict get $fig amps] $f0]
        close $f
    }
    # Everything is computed before the first line is printed: a failure prints no figure.
    foreach name {thd_dbc h2_dbc h3_dbc amp_v} {
        puts [format "%s = %.6f" $name [dict get $fig $name]]
    }
}

# Run only as a script, not when a test sources the file for its procs.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::thd_post::main $::argv} msg]} {
        puts stderr "thd_post: $msg"
        exit 1
    }
    exit 0
}
