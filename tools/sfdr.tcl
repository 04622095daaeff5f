# Spurious-free dynamic range of a coherent record
#
# Use:  tclsh tools/sfdr.tcl -fs HZ -n N -cycles M -start SECONDS FILE

package require math::fourier

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval ::sfdr {
    variable min_amp 1e-3       ;# V: a fundamental below this is no signal
    variable steps_a_period 1000 ;# the record's steps must be <= T / this (-100 dBc bound)
}

# Resample (times, values) at start + i/fs, i = 0 .. n-1, by linear interpolation
proc ::sfdr::resample {times values start fs n} {
    ::wave::check_times $times
    set count [llength $times]
    set last [expr {$start + ($n - 1) / double($fs)}]
    if {$start < [lindex $times 0] || $last > [lindex $times end]} {
        error [format "the record spans %.9g .. %.9g s, the samples %.9g .. %.9g s" \
                   [lindex $times 0] [lindex $times end] $start $last]
    }
    set samples {}
    set j 1
    for {set i 0} {$i < $n} {incr i} {
        set t [expr {$start + $i / double($fs)}]
        while {$j < $count - 1 && [lindex $times $j] < $t} {incr j}
        set ta [lindex $times [expr {$j - 1}]]
        set tb [lindex $times $j]
        set va [lindex $values [expr {$j - 1}]]
        set vb [lindex $values $j]
        lappend samples [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
    }
    return $samples
}

# Largest step of the record that overlaps the samples
proc ::sfdr::largest_step {times start last} {
    set h 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set ta [lindex $times [expr {$i - 1}]]
        set tb [lindex $times $i]
        if {$tb > $start && $ta < $last && $tb - $ta > $h} {
            set h [expr {$tb - $ta}]
        }
    }
    return $h
}

# samples (n, a power of 2), fundamental bin -> dict sfdr_db spur_bin amp_v
# Every bin but DC and the fundamental counts as a spur; the record must be coherent.
proc ::sfdr::spectrum {samples bin} {
    variable min_amp
    set n [llength $samples]
    if {$n < 8 || ($n & ($n - 1)) != 0} {
        error "$n samples: not a power of 2"
    }
    if {$bin < 1 || $bin >= $n / 2} {
        error "fundamental bin $bin outside 1 .. [expr {$n / 2 - 1}]"
    }
    set spectrum [math::fourier::dft $samples]
    set amps {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        lassign [lindex $spectrum $k] re im
        lappend amps [expr {2.0 * hypot($re, $im) / $n}]
    }
    set fundamental [lindex $amps $bin]
    if {$fundamental < $min_amp} {
        error [format "fundamental %.3g V at bin %d is below %g V: no signal" \
                   $fundamental $bin $min_amp]
    }

    # Find the largest spur
    set spur_bin -1
    set spur 0.0
    for {set k 1} {$k <= $n / 2} {incr k} {
        if {$k != $bin && [lindex $amps $k] > $spur} {
            set spur [lindex $amps $k]
            set spur_bin $k
        }
    }
    if {$spur > $fundamental} {
        error [format "bin %d (%.3g V) is above the fundamental at bin %d (%.3g V):\
                       the record is not coherent at that bin" $spur_bin $spur $bin $fundamental]
    }
    set spur [expr {max($spur, 1e-15 * $fundamental)}]
    return [dict create sfdr_db [expr {20.0 * log10($fundamental / $spur)}] \
                spur_bin $spur_bin amp_v $fundamental]
}

proc ::sfdr::main {argv} {
    variable steps_a_period
    set usage "usage: tclsh tools/sfdr.tcl -fs HZ -n N -cycles M -start SECONDS FILE"
    if {[llength $argv] != 9} {
        error $usage
    }
    set path [lindex $argv end]
    foreach {option value} [lrange $argv 0 end-1] {
        switch -- $option {
            -fs     {set fs [wrdata::number $value -fs]}
            -n      {set n [wrdata::number $value -n]}
            -cycles {set cycles [wrdata::number $value -cycles]}
            -start  {set start [wrdata::number $value -start]}
            default {error $usage}
        }
    }
    foreach name {fs n cycles start} {
        if {![info exists $name]} {
            error $usage
        }
    }
    set n [expr {int($n)}]
    set cycles [expr {int($cycles)}]
    if {$n < 8 || ($n & ($n - 1)) != 0} {
        error "$n samples: not a power of 2"
    }

    # Read and check the record
    set rows [dict get [wrdata::load $path 2] rows]
    set times [lmap r $rows {lindex $r 0}]
    set values [lmap r $rows {lindex $r 1}]
    set period [expr {double($n) / ($cycles * $fs)}]
    set last [expr {$start + ($n - 1) / double($fs)}]
    set h [largest_step $times $start $last]
    if {$h > (1 + 1e-9) * $period / $steps_a_period} {
        error [format "time step %.4g s exceeds T/%d = %.4g s: interpolation would add spurs" \
                   $h $steps_a_period [expr {$period / $steps_a_period}]]
    }

    # Take the spectrum
    set result [spectrum [resample $times $values $start $fs $n] $cycles]
    puts [format "sfdr_db = %.4f" [dict get $result sfdr_db]]
    puts [format "sfdr_spur_hz = %.9g" [expr {[dict get $result spur_bin] * $fs / $n}]]
    puts [format "sfdr_amp_v = %.6f" [dict get $result amp_v]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::sfdr::main $::argv} msg]} {
        puts stderr "sfdr: $msg"
        exit 1
    }
    exit 0
}
