# startup_post.tcl: start-up, tracking and trim time of the top bench
#
# Post script of the top bench.  The deck writes top.dat in $SIGNOFF_DIR with wrdata
# (wr_singlescale, wr_vecnames), columns time, v(vdd), v(out), v(in), v(en), v(done).
#   startupK_us   power-up K (K = 1, 2, ...): from the K-th rise of VDD through 0.9 of its
#                 highest value to the last fall of |OUT - IN| through -level inside the power-up's
#                 window; 0 when OUT was within -level before VDD reached 90 %; 99 when OUT is not
#                 within -level at the window's end or not for the last -hold seconds of it
#   startup_us    the worst power-up
#   trackK_mv     |mean(OUT) - mean(IN)| over the K-th -points window
#   track_error_mv  the worst point
#   done_clocks   (DONE rising - EN rising) / -period, both through half of EN's highest value
# Fails (stderr, exit 1, no figure) on a missing or garbled file, a window outside the record,
# fewer VDD rises than power-ups, or no EN or DONE rise.
#
# Use:  tclsh tools/startup_post.tcl [options] [FILE]     FILE defaults to $SIGNOFF_DIR/top.dat
#   -powerups {FROM TO ...}   windows of the power-ups (s)   default {0.5e-6 8e-6 9.5e-6 17e-6}
#   -points {FROM TO ...}     tracking windows (s)           default {30e-6 30.5e-6 32e-6 32.5e-6 34e-6 34.5e-6}
#   -level V (20e-3)  -hold S (1e-6)  -period S (100e-9)

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval ::startup_post {
    variable not_started 99.0
}

# One power-up: times, vdd, err lists; t90 of this power-up; window; level; hold -> microseconds.
proc ::startup_post::startup {times err t90 from to level hold} {
    variable not_started
    ::wave::check_window $times $from $to "power-up window"
    set falls {}
    foreach t [::wave::crossings $times $err $level fall] {
        if {$t >= $from && $t <= $to} {
            lappend falls $t
        }
    }
    set rises {}
    foreach t [::wave::crossings $times $err $level rise] {
        if {$t >= $from && $t <= $to} {
            lappend rises $t
        }
    }
    set t_ok $from
    if {[llength $falls] > 0} {
        set t_ok [lindex $falls end]
    }
    if {[llength $rises] > 0 && [lindex $rises end] > $t_ok} {
        return $not_started
    }
    if {[::wave::value $times $err $from] > $level && [llength $falls] == 0} {
        return $not_started
    }
    if {[::wave::value $times $err $to] > $level || $t_ok > $to - $hold} {
        return $not_started
    }
    return [expr {max(0.0, ($t_ok - $t90) * 1e6)}]
}

# Columns as lists -> dict of figures.
proc ::startup_post::figures {times vdd vout vin en done powerups points level hold period} {
    ::wave::check_times $times
    if {[llength $powerups] == 0 || [llength $powerups] % 2} {
        error "-powerups needs FROM TO pairs"
    }
    if {[llength $points] == 0 || [llength $points] % 2} {
        error "-points needs FROM TO pairs"
    }

    set err {}
    foreach o $vout i $vin {
        lappend err [expr {abs($o - $i)}]
    }
    set vmax [tcl::mathfunc::max {*}$vdd]
    set t90s [::wave::crossings $times $vdd [expr {0.9 * $vmax}] rise]
    set npu [expr {[llength $powerups] / 2}]
    if {[llength $t90s] < $npu} {
        error "VDD rises through 90 % [llength $t90s] times: fewer than the $npu power-ups"
    }

    set out [dict create]
    set worst 0.0
    for {set k 0} {$k < $npu} {incr k} {
        lassign [lrange $powerups [expr {2 * $k}] [expr {2 * $k + 1}]] from to
        set su [startup $times $err [lindex $t90s $k] $from $to $level $hold]
        dict set out startup[expr {$k + 1}]_us $su
        set worst [expr {max($worst, $su)}]
    }
    dict set out startup_us $worst

    set worst 0.0
    set k 0
    foreach {from to} $points {
        incr k
        set e [expr {abs([::wave::mean $times $vout $from $to "point $k"] \
                             - [::wave::mean $times $vin $from $to "point $k"]) * 1e3}]
        dict set out track${k}_mv $e
        set worst [expr {max($worst, $e)}]
    }
    dict set out track_error_mv $worst

    set half [expr {0.5 * [tcl::mathfunc::max {*}$en]}]
    set t_en [lindex [::wave::crossings $times $en $half rise] 0]
    set t_done [lindex [::wave::crossings $times $done $half rise] 0]
    if {$t_en eq ""} {
        error "EN never rises"
    }
    if {$t_done eq ""} {
        error "DONE never rises"
    }
    dict set out done_clocks [expr {($t_done - $t_en) / $period}]
    return $out
}

proc ::startup_post::main {argv} {
    set powerups {0.5e-6 8e-6 9.5e-6 17e-6}
    set points {30e-6 30.5e-6 32e-6 32.5e-6 34e-6 34.5e-6}
    set level 20e-3
    set hold 1e-6
    set period 100e-9
    set path ""
    while {[llength $argv] > 0} {
        set argv [lassign $argv arg]
        switch -- $arg {
            -powerups { set argv [lassign $argv powerups] }
            -points   { set argv [lassign $argv points] }
            -level    { set argv [lassign $argv level] }
            -hold     { set argv [lassign $argv hold] }
            -period   { set argv [lassign $argv period] }
            default {
                if {[string match -* $arg]} {
                    error "unknown option $arg"
                }
                set path $arg
            }
        }
    }
    set data [::wrdata::load [::wrdata::data_path $path top.dat] 6]
    lassign [::wrdata::columns $data] times vdd vout vin en done
    return [figures $times $vdd $vout $vin $en $done $powerups $points $level $hold $period]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::startup_post::main $argv} result]} {
        puts stderr "startup_post: $result"
        exit 1
    }
    dict for {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}
