# gm_post.tcl: transconductance spread of the input stage over common mode.
#
# Post script of the gm bench.  The deck sweeps Vcm and writes, with
# `set wr_singlescale` and `set wr_vecnames`, the file gm.dat in $SIGNOFF_DIR:
#     column 1  Vcm (V)               the dc sweep's scale
#     column 2  gm (S)                (I_out(+1 mV) - I_out(-1 mV)) / 2 mV
#     column 3  n tail current (A)    sign free
#     column 4  p tail current (A)    sign free
# Over the rows with 0.1 V <= Vcm <= VDD - 0.1 V (1 mV tolerance) it prints
#     spread_pct          = 100 (gm_max - gm_min) / (gm_max + gm_min)
#     sqrt_sum_spread_pct = the same spread of sqrt(|I_n|) + sqrt(|I_p|)
#                           (square-law pairs: gm_n + gm_p ~ sqrt(I_n) + sqrt(I_p))
#     gm_min_us, gm_max_us, vcm_at_min_v, vcm_at_max_v
# and fails (stderr, exit 1, no figure) when the file is missing, empty or garbled,
# when the rows do not reach both ends of the window (5 mV), when fewer than 20
# rows lie in it, or when a gm in it is <= 0 (a dead or sign-swapped stage).
#
# Use:  tclsh tools/gm_post.tcl                    (signoff: SIGNOFF_DIR, SIGNOFF_VDD)
#       tclsh tools/gm_post.tcl [-vdd 3.3] [-log LOG] FILE    (hand run; -vdd overrides SIGNOFF_VDD)
#       LOG defaults to run.log beside FILE (ngspice's log: a fallback operating point fails)

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
source [file join [file dirname [file normalize [info script]]] oplog.tcl]

namespace eval ::gm_post {
    variable edge     0.1     ;# window: edge .. VDD - edge (V), from the specification
    variable tol      1e-3    ;# a row this close outside the window still counts (sweep rounding)
    variable reach    5e-3    ;# the rows must come this close to both window ends
    variable min_rows 20      ;# 25 mV steps give ~124 rows at 3.3 V; 20 catches a coarse or cut sweep
}

# 100 (max - min) / (max + min) of a list of positive numbers.
proc ::gm_post::spread {values} {
    set lo [tcl::mathfunc::min {*}$values]
    set hi [tcl::mathfunc::max {*}$values]
    return [expr {100.0 * ($hi - $lo) / ($hi + $lo)}]
}

# rows: list of {vcm gm itail_n itail_p}; vdd in volts -> dict of figures, or an error.
proc ::gm_post::figures {rows vdd} {
    variable edge
    variable tol
    variable reach
    variable min_rows
    set lo $edge
    set hi [expr {$vdd - $edge}]
    if {!($hi > $lo)} {
        error "VDD = $vdd V leaves no window $lo V .. VDD - $edge V"
    }
    set win {}
    foreach r $rows {
        set v [lindex $r 0]
        if {$v >= $lo - $tol && $v <= $hi + $tol} {
            lappend win $r
        }
    }
    set n [llength $win]
    if {$n == 0} {
        error "no row has $lo V <= Vcm <= [format %.4g $hi] V (VDD = $vdd V)"
    }
    set vcms [lmap r $win {lindex $r 0}]
    set vfirst [tcl::mathfunc::min {*}$vcms]
    set vlast  [tcl::mathfunc::max {*}$vcms]
    if {$vfirst > $lo + $reach || $vlast < $hi - $reach} {
        error [format "the sweep covers Vcm %.4g .. %.4g V of the window %.4g .. %.4g V\
                       (VDD = %s V): it stops short" $vfirst $vlast $lo $hi $vdd]
    }
    if {$n < $min_rows} {
        error "only $n rows in the window $lo .. [format %.4g $hi] V, at least $min_rows needed"
    }
    set imin 0
    set imax 0
    set gms {}
    set sq {}
    set i 0
    foreach r $win {
        lassign $r v g in ip
        if {!($g > 0)} {
            error [format "gm = %g S at Vcm = %.4g V: a gm <= 0 is a dead or sign-swapped stage" $g $v]
        }
        lappend gms $g
        lappend sq [expr {sqrt(abs($in)) + sqrt(abs($ip))}]
        if {$g < [lindex $gms $imin]} {set imin $i}
        if {$g > [lindex $gms $imax]} {set imax $i}
        incr i
    }
    if {!([tcl::mathfunc::max {*}$sq] > 0)} {
        error "both tail currents are zero over the whole window"
    }
    return [dict create \
        spread_pct          [spread $gms] \
        sqrt_sum_spread_pct [spread $sq] \
        gm_min_us           [expr {1e6 * [lindex $gms $imin]}] \
        gm_max_us           [expr {1e6 * [lindex $gms $imax]}] \
        vcm_at_min_v        [lindex $win $imin 0] \
        vcm_at_max_v        [lindex $win $imax 0]]
}

proc ::gm_post::main {argv} {
    set vdd ""
    if {[info exists ::env(SIGNOFF_VDD)]} {
        set vdd $::env(SIGNOFF_VDD)
    }
    set log ""
    set path ""
    while {[llength $argv] > 0} {
        set argv [lassign $argv a]
        switch -- $a {
            -log {
                if {[llength $argv] == 0} {error "-log needs a value"}
                set argv [lassign $argv log]
            }
            -vdd {
                if {[llength $argv] == 0} {error "-vdd needs a value"}
                set argv [lassign $argv vdd]
            }
            default {
                if {[string index $a 0] eq "-" || $path ne ""} {
                    error "usage: tclsh tools/gm_post.tcl \[-vdd VOLTS\] \[-log LOG\] \[FILE\]"
                }
                set path $a
            }
        }
    }
    if {$vdd eq ""} {
        error "no supply: SIGNOFF_VDD is not set and no -vdd given"
    }
    set vdd [wrdata::number $vdd "supply (SIGNOFF_VDD or -vdd)"]
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            error "no data file: SIGNOFF_DIR is not set and no FILE given"
        }
        set path [file join $::env(SIGNOFF_DIR) gm.dat]
    }

    set data [wrdata::load $path 4]
    # Refuse a sweep whose points took a fallback operating point
    if {$log eq ""} {
        set log [file join [file dirname $path] run.log]
    }
    oplog::check $log

    set fig [figures [dict get $data rows] $vdd]
    # Everything is computed before the first line is printed: a failure prints no figure.
    foreach name {spread_pct sqrt_sum_spread_pct gm_min_us gm_max_us vcm_at_min_v vcm_at_max_v} {
        puts [format "%s = %.6f" $name [dict get $fig $name]]
    }
}

# Run only as a script, not when a test sources the file for its procs.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::gm_post::main $::argv} msg]} {
        puts stderr "gm_post: $msg"
        exit 1
    }
    exit 0
}
