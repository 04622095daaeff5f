# trim_post.tcl: offsets before and after the power-up trim, trim time and code
#
# Post script of the trim bench.  The deck writes trim.dat in $SIGNOFF_DIR with wrdata
# (wr_singlescale, wr_vecnames), columns time, OUT - IN, v(en), v(done), v(t0) ... v(t5).
#   vos_untrimmed_mv   mean of OUT - IN over the -pre window (code 100000, before EN)
#   vos_mid_mv, vos_lo_mv, vos_hi_mv   the same over the -mid, -lo and -hi windows (after DONE)
#   vos_abs_mv         |vos_mid_mv|
#   vos_cm_delta_mv    the largest less the smallest of vos_mid_mv, vos_lo_mv, vos_hi_mv
#   done_clocks        (DONE rising - EN rising) / -period, both through half of EN's highest value
#   trim_code          the bits t0 (LSB) .. t5 at the end of the -mid window, each above half
#                      of EN's highest value
# Fails (stderr, exit 1, no figure) on a missing or garbled file, a window outside the record,
# no EN or DONE rise, or DONE rising after the -mid window starts.
#
# Use:  tclsh tools/trim_post.tcl [options] [FILE]     FILE defaults to $SIGNOFF_DIR/trim.dat
#   -pre {FROM TO} (0.7e-6 1.0e-6)  -mid (13.0e-6 13.3e-6)  -lo (14.0e-6 14.3e-6)
#   -hi (15.0e-6 15.3e-6)  -period S (100e-9)

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval ::trim_post {}

# times, d (OUT - IN), en, done, bits (list of six columns, t0 first); windows -> dict.
proc ::trim_post::figures {times d en done bits windows period} {
    ::wave::check_times $times
    foreach key {pre mid lo hi} {
        set w [dict get $windows $key]
        if {[llength $w] != 2} {
            error "-$key needs FROM TO"
        }
    }

    set half [expr {0.5 * [tcl::mathfunc::max {*}$en]}]
    set t_en [lindex [::wave::crossings $times $en $half rise] 0]
    set t_done [lindex [::wave::crossings $times $done $half rise] 0]
    if {$t_en eq ""} {
        error "EN never rises"
    }
    if {$t_done eq ""} {
        error "DONE never rises"
    }
    lassign [dict get $windows mid] mid_from mid_to
    if {$t_done > $mid_from} {
        error [format "DONE rises at %.6g s, after the trimmed-offset window starts (%.6g s)" \
                   $t_done $mid_from]
    }

    set out [dict create]
    dict set out vos_untrimmed_mv [expr {1e3 * [::wave::mean $times $d {*}[dict get $windows pre] "-pre"]}]
    set vos {}
    foreach key {mid lo hi} {
        set v [expr {1e3 * [::wave::mean $times $d {*}[dict get $windows $key] "-$key"]}]
        dict set out vos_${key}_mv $v
        lappend vos $v
    }
    dict set out vos_abs_mv [expr {abs([lindex $vos 0])}]
    dict set out vos_cm_delta_mv [expr {[tcl::mathfunc::max {*}$vos] - [tcl::mathfunc::min {*}$vos]}]
    dict set out done_clocks [expr {($t_done - $t_en) / $period}]

    set code 0
    set weight 1
    foreach bit $bits {
        if {[::wave::value $times $bit $mid_to] > $half} {
            incr code $weight
        }
        set weight [expr {2 * $weight}]
    }
    dict set out trim_code $code
    return $out
}

proc ::trim_post::main {argv} {
    set windows [dict create pre {0.7e-6 1.0e-6} mid {13.0e-6 13.3e-6} lo {14.0e-6 14.3e-6} \
                     hi {15.0e-6 15.3e-6}]
    set period 100e-9
    set path ""
    while {[llength $argv] > 0} {
        set argv [lassign $argv arg]
        switch -- $arg {
            -pre - -mid - -lo - -hi {
                set argv [lassign $argv w]
                dict set windows [string range $arg 1 end] $w
            }
            -period { set argv [lassign $argv period] }
            default {
                if {[string match -* $arg]} {
                    error "unknown option $arg"
                }
                set path $arg
            }
        }
    }
    set data [::wrdata::load [::wrdata::data_path $path trim.dat] 10]
    lassign [::wrdata::columns $data] times d en done bit0 bit1 bit2 bit3 bit4 bit5
    return [figures $times $d $en $done [list $bit0 $bit1 $bit2 $bit3 $bit4 $bit5] $windows $period]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::trim_post::main $argv} result]} {
        puts stderr "trim_post: $result"
        exit 1
    }
    dict for {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}
