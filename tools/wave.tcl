# wave.tcl: sampled waveforms as lists of times and values
#
# Means, crossings and values at a time over records with strictly increasing times, as the
# simulator chose them (linear between samples).  Every call that is asked for a time outside
# the record, or a window with no width, fails with a message; none returns a guess.

namespace eval ::wave {}

# Fail unless times has two rows or more and strictly increases.
proc ::wave::check_times {times} {
    set n [llength $times]
    if {$n < 2} {
        error "only $n row: no record"
    }
    for {set i 1} {$i < $n} {incr i} {
        if {!([lindex $times $i] > [lindex $times [expr {$i - 1}]])} {
            error [format "time does not increase at row %d (%.12g after %.12g)" \
                       [expr {$i + 1}] [lindex $times $i] [lindex $times [expr {$i - 1}]]]
        }
    }
}

# Fail unless [t0, t1] lies inside the record.
proc ::wave::check_window {times t0 t1 what} {
    if {!($t1 > $t0)} {
        error [format "%s: window %.6g to %.6g s has no width" $what $t0 $t1]
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error [format "%s: window %.6g to %.6g s lies outside the record (%.6g to %.6g s)" \
                   $what $t0 $t1 [lindex $times 0] [lindex $times end]]
    }
}

# Value of vs at time t (linear interpolation).
proc ::wave::value {times vs t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error [format "value at %.6g s lies outside the record (%.6g to %.6g s)" \
                   $t [lindex $times 0] [lindex $times end]]
    }
    set n [llength $times]
    for {set i 1} {$i < $n} {incr i} {
        set tb [lindex $times $i]
        if {$tb >= $t} {
            set ta [lindex $times [expr {$i - 1}]]
            set va [lindex $vs [expr {$i - 1}]]
            set vb [lindex $vs $i]
            return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
        }
    }
    return [lindex $vs end]
}

# Time-weighted mean of vs over [t0, t1] (trapezoids, ends interpolated).
proc ::wave::mean {times vs t0 t1 {what "mean"}} {
    check_window $times $t0 $t1 $what
    set n [llength $times]
    set sum 0.0
    for {set i 1} {$i < $n} {incr i} {
        set ta [lindex $times [expr {$i - 1}]]
        set tb [lindex $times $i]
        if {$tb <= $t0 || $ta >= $t1} continue
        set va [lindex $vs [expr {$i - 1}]]
        set vb [lindex $vs $i]
        set a [expr {max($ta, $t0)}]
        set b [expr {min($tb, $t1)}]
        set fa [expr {$va + ($vb - $va) * ($a - $ta) / ($tb - $ta)}]
        set fb [expr {$va + ($vb - $va) * ($b - $ta) / ($tb - $ta)}]
        set sum [expr {$sum + 0.5 * ($fa + $fb) * ($b - $a)}]
    }
    return [expr {$sum / ($t1 - $t0)}]
}

# Times where vs crosses level in direction dir (rise, fall or both), interpolated, in order.
# A sample exactly on the level counts once, on the side it leaves to.
proc ::wave::crossings {times vs level dir} {
    if {$dir ni {rise fall both}} {
        error "crossing direction '$dir': rise, fall or both"
    }
    set out {}
    set n [llength $times]
    for {set i 1} {$i < $n} {incr i} {
        set va [expr {[lindex $vs [expr {$i - 1}]] - $level}]
        set vb [expr {[lindex $vs $i] - $level}]
        set up [expr {$va < 0 && $vb >= 0}]
        set down [expr {$va >= 0 && $vb < 0}]
        if {($up && $dir ne "fall") || ($down && $dir ne "rise")} {
            set ta [lindex $times [expr {$i - 1}]]
            set tb [lindex $times $i]
            lappend out [expr {$ta + ($tb - $ta) * $va / ($va - $vb)}]
        }
    }
    return $out
}
