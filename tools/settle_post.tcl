# settle_post.tcl: settling time of the follower's output after input steps
#
# Post script of the settle bench. The deck writes, with `set wr_singlescale` and
# `set wr_vecnames`, the file settle.dat in $SIGNOFF_DIR:
#     column 1  time (s), strictly increasing, steps as the simulator chose them
#     column 2  the input source (V), steps with short edges
#     column 3  vout (V)
# A step is a crossing of the input's mid-level (halfway between its lowest and highest value);
# its time t_s is interpolated, and it ends where the input leaves its level for the next step
# (or at the end of the record). For each step:
#     final  = time-weighted mean of vout over the last -window seconds of the step
#     tol    = -tol x |input step|
#     t_set  = the last time after t_s that |vout - final| falls to tol (linear interpolation)
#     rise_ns, fall_ns = the worst t_set - t_s of the rising and of the falling steps
#     time_ns = the worse of the two
# Fails (stderr, exit 1, no figure) when the file is missing, empty or garbled, when times do not
# increase, when the input has no rising or no falling step, when vout moves by less than half
# the input step (no output step), when |vout - final| exceeds tol inside the final window (not
# settled within the record), or when a step is shorter than twice the window.
#
# Use:  tclsh tools/settle_post.tcl [-tol FRACTION] [-window SECONDS] [FILE]
#       defaults 1e-3, 100e-9; FILE defaults to $SIGNOFF_DIR/settle.dat.

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval ::settle_post {
    variable min_step 1e-3    ;# V: an input swing below this is no step
    variable level    1e-3    ;# of the step: the input has left its level beyond this
}

# times, vin, vout: lists of equal length; tol (fraction); window (s) -> dict of figures.
proc ::settle_post::figures {times vin vout tol window} {
    variable min_step
    variable level

    ::wave::check_times $times
    set n [llength $times]

    # Input steps: crossings of the mid-level.
    set lo [tcl::mathfunc::min {*}$vin]
    set hi [tcl::mathfunc::max {*}$vin]
    if {$hi - $lo < $min_step} {
        error [format "the input moves by %.3g V: no step" [expr {$hi - $lo}]]
    }
    set mid [expr {0.5 * ($lo + $hi)}]
    set steps {}
    for {set i 1} {$i < $n} {incr i} {
        set va [expr {[lindex $vin [expr {$i - 1}]] - $mid}]
        set vb [expr {[lindex $vin $i] - $mid}]
        if {($va < 0 && $vb >= 0) || ($va >= 0 && $vb < 0)} {
            set ta [lindex $times [expr {$i - 1}]]
            set tb [lindex $times $i]
            lappend steps [list [expr {$ta + ($tb - $ta) * $va / ($va - $vb)}] \
                               [expr {$vb > $va ? "rise" : "fall"}] $i]
        }
    }

    set worst [dict create rise "" fall ""]
    set nsteps [llength $steps]
    set in_before [lindex $vin 0]
    set out_before [lindex $vout 0]
    for {set k 0} {$k < $nsteps} {incr k} {
        lassign [lindex $steps $k] ts dir i

        # Step ends where the input leaves its new level for the next step.
        if {$k + 1 < $nsteps} {
            set jn [lindex $steps [expr {$k + 1}] 2]
            set plateau [lindex $vin [expr {($i + $jn) / 2}]]
            set r [expr {$jn - 1}]
            while {$r > $i && abs([lindex $vin $r] - $plateau) > $level * ($hi - $lo)} {
                incr r -1
            }
            set tend [lindex $times $r]
        } else {
            set tend [lindex $times end]
        }
        set t0 [expr {$tend - $window}]
        if {$t0 - $ts < $window} {
            error [format "the %s step at %.6g s lasts %.3g s, under twice the %.3g s window" \
                       $dir $ts [expr {$tend - $ts}] $window]
        }

        # Input swing and final value of the step.
        set in_after [::wave::mean $times $vin $t0 $tend "final window"]
        set swing [expr {abs($in_after - $in_before)}]
        set final [::wave::mean $times $vout $t0 $tend "final window"]
        if {abs($final - $out_before) < 0.5 * $swing} {
            error [format "the output moves by %.3g V on the %s input step of %.3g V at %.6g s:\
                           no output step" [expr {abs($final - $out_before)}] $dir $swing $ts]
        }
        set in_before $in_after
        set out_before $final
        set band [expr {$tol * $swing}]

        # Last time |vout - final| falls to the band, searching back from the step's end.
        set m $i
        while {$m < $n && [lindex $times $m] < $tend} {incr m}
        set m [expr {min($m, $n - 1)}]
        set tset ""
        for {set r $m} {$r >= $i} {incr r -1} {
            set e [expr {abs([lindex $vout $r] - $final)}]
            if {$e > $band} {
                if {[lindex $times $r] >= $t0} {
                    error [format "the output is %.3g V from its final value at %.6g s, inside the\
                                   final window of the %s step at %.6g s: not settled (band %.3g V)" \
                               $e [lindex $times $r] $dir $ts $band]
                }
                set ea $e
                set eb [expr {abs([lindex $vout [expr {$r + 1}]] - $final)}]
                set ta [lindex $times $r]
                set tb [lindex $times [expr {$r + 1}]]
                set tset [expr {$ta + ($tb - $ta) * ($ea - $band) / ($ea - $eb)}]
                break
            }
        }
        if {$tset eq ""} {
            set tset $ts
        }
        set ns [expr {max(0.0, ($tset - $ts) * 1e9)}]
        if {[dict get $worst $dir] eq "" || $ns > [dict get $worst $dir]} {
            dict set worst $dir $ns
        }
    }
    foreach dir {rise fall} {
        if {[dict get $worst $dir] eq ""} {
            error "the input has no ${dir}ing step"
        }
    }
    set rise [dict get $worst rise]
    set fall [dict get $worst fall]
    return [dict create rise_ns $rise fall_ns $fall time_ns [expr {max($rise, $fall)}]]
}

proc ::settle_post::main {argv} {
    set tol 1e-3
    set window 100e-9
    set path ""
    while {[llength $argv] > 0} {
        set argv [lassign $argv a]
        if {$a in {-tol -window}} {
            if {[llength $argv] == 0} {error "$a needs a value"}
            set argv [lassign $argv word]
            set v [wrdata::number $word $a]
            if {!($v > 0)} {error "$a wants a positive number, got '$word'"}
            set [string range $a 1 end] $v
        } elseif {[string index $a 0] eq "-" || $path ne ""} {
            error "usage: tclsh tools/settle_post.tcl \[-tol FRACTION\] \[-window SECONDS\] \[FILE\]"
        } else {
            set path $a
        }
    }
    if {$tol >= 0.5} {
        error "-tol $tol: a band of half the step or more is no settling"
    }
    lassign [wrdata::columns [wrdata::load [wrdata::data_path $path settle.dat] 3]] times vin vout
    set fig [figures $times $vin $vout $tol $window]
    # Everything is computed before the first line is printed: a failure prints no figure.
    foreach name {rise_ns fall_ns time_ns} {
        puts [format "%s = %.4f" $name [dict get $fig $name]]
    }
}

# Run only as a script, not when a test sources the file for its procs.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::settle_post::main $::argv} msg]} {
        puts stderr "settle_post: $msg"
        exit 1
    }
    exit 0
}
