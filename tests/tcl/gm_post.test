# gm_post.test: tools/gm_post.tcl run as signoff runs it (tclsh, exit status, stdout/stderr),
# on synthetic sweeps with known answers written to a temporary folder, and on the
# ngspice-written example tests/cases/gm_example.dat.

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root tools gm_post.tcl]
set tmp    [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gm_post_test.[pid]]
file mkdir $tmp
# Signoff's variables from the calling shell must not leak into the cases.
foreach v {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {unset -nocomplain env($v)}

# Run the script; -> dict rc, out (stdout), err (stderr), fig (name -> value).
proc run_bare {args} {
    global script tmp
    set outfile [file join $tmp stdout.txt]
    set errfile [file join $tmp stderr.txt]
    set rc 0
    if {[catch {exec [info nameofexecutable] $script {*}$args >$outfile 2>$errfile} msg opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set rc [lindex $code 2]
        } else {
            error "could not run $script: $msg"
        }
    }
    foreach v {out err} file [list $outfile $errfile] {
        set f [open $file]
        set $v [read $f]
        close $f
    }
    set fig {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set fig $name $value
        }
    }
    return [dict create rc $rc out $out err $err fig $fig]
}

# Run with ngspice's clean example log, unless the case names its own log
set clean_log [file join $root tests cases oplog_clean.txt]
proc run {args} {
    if {"-log" in $args} {
        return [run_bare {*}$args]
    }
    run_bare -log $::clean_log {*}$args
}

# A failure: exit 1, a message on stderr matching pat, and no figure on stdout.
proc fails {r pat} {
    expr {[dict get $r rc] == 1 && [dict get $r out] eq "" &&
          [regexp -nocase -- $pat [dict get $r err]]}
}

# Figures rounded for comparison.
proc figs {r {digits 4}} {
    if {[dict get $r rc] != 0} {
        return "rc [dict get $r rc]: [string trim [dict get $r err]]"
    }
    set l {}
    dict for {k v} [dict get $r fig] {
        lappend l $k [format %.${digits}f $v]
    }
    return $l
}

# Write a gm.dat as ngspice does: names line, then %.8e columns, blank-separated.
proc write_gm {name rows {header " v-sweep         gm              itail_n         itail_p"}} {
    global tmp
    set path [file join $tmp $name]
    set f [open $path w]
    puts $f $header
    foreach r $rows {
        puts $f " [join [lmap x $r {format %.8e $x}] {  }] "
    }
    close $f
    return $path
}

# Rows of a sweep lo..hi in steps of step; gm, in, ip are lambdas of vcm.
proc sweep {lo hi step gm in ip} {
    set rows {}
    set n [expr {int(round(($hi - $lo) / $step))}]
    for {set i 0} {$i <= $n} {incr i} {
        set v [expr {$lo + $i * $step}]
        lappend rows [list $v [apply $gm $v] [apply $in $v] [apply $ip $v]]
    }
    return $rows
}

# The reference case: 100 uS with a Gaussian dip to 80 uS at 1.65 V -> 100 x 20/180 = 11.1111 %.
# Tails: I_n = 16 uA (sqrt 4e-3), I_p = -(2e-3 u)^2 with u = (Vcm - 0.1)/3.1 -> sqrt sum
# 4e-3 .. 6e-3 -> 100 x 2/10 = 20.0000 % (the spread of I_n + |I_p| would be 11.1 %).
set dip  {v {expr {100e-6 - 20e-6 * exp(-pow(($v - 1.65) / 0.2, 2))}}}
set tn   {v {expr {16e-6}}}
set tp   {v {expr {-pow(2e-3 * ($v - 0.1) / 3.1, 2)}}}
set flat {v {expr {1e-6}}}

test gm-1.1 {dip to 80 uS in 100 uS: 11.11 %, tails' sqrt sum 20 %} -body {
    figs [run -vdd 3.3 [write_gm dip.dat [sweep 0.1 3.2 0.025 $dip $tn $tp]]]
} -result {spread_pct 11.1111 sqrt_sum_spread_pct 20.0000 gm_min_us 80.0000 gm_max_us 100.0000 vcm_at_min_v 1.6500 vcm_at_max_v 0.1000}

test gm-1.2 {signoff's way: SIGNOFF_DIR/gm.dat and SIGNOFF_VDD, no arguments} -setup {
    file mkdir [file join $tmp sd]
    file copy -force [write_gm dip.dat [sweep 0.1 3.2 0.025 $dip $tn $tp]] [file join $tmp sd gm.dat]
    set env(SIGNOFF_DIR) [file join $tmp sd]
    set env(SIGNOFF_VDD) 3.3
    set env(SIGNOFF_CORNER) tt
} -body {
    figs [run]
} -cleanup {
    foreach v {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {unset -nocomplain env($v)}
} -result {spread_pct 11.1111 sqrt_sum_spread_pct 20.0000 gm_min_us 80.0000 gm_max_us 100.0000 vcm_at_min_v 1.6500 vcm_at_max_v 0.1000}

# Worst picked from either end, unequal values in both orders.
test gm-2.1 {max on the first row, min on the last: 120 -> 90 uS, 14.29 %} -body {
    figs [run -vdd 3.3 [write_gm down.dat [sweep 0.1 3.2 0.025 \
        {v {expr {120e-6 - 30e-6 * ($v - 0.1) / 3.1}}} $tn $tp]]]
} -result {spread_pct 14.2857 sqrt_sum_spread_pct 20.0000 gm_min_us 90.0000 gm_max_us 120.0000 vcm_at_min_v 3.2000 vcm_at_max_v 0.1000}

test gm-2.2 {min on the first row, max on the last: 90 -> 130 uS, 18.18 %} -body {
    figs [run -vdd 3.3 [write_gm up.dat [sweep 0.1 3.2 0.025 \
        {v {expr {90e-6 + 40e-6 * ($v - 0.1) / 3.1}}} $tn $tp]]]
} -result {spread_pct 18.1818 sqrt_sum_spread_pct 20.0000 gm_min_us 90.0000 gm_max_us 130.0000 vcm_at_min_v 0.1000 vcm_at_max_v 3.2000}

test gm-2.3 {tails the other way round: sqrt sum falls 6e-3 -> 4e-3, still 20 %} -body {
    figs [run -vdd 3.3 [write_gm tails.dat [sweep 0.1 3.2 0.025 $dip \
        {v {expr {-pow(2e-3 * (3.2 - $v) / 3.1, 2)}}} $tn]]]
} -result {spread_pct 11.1111 sqrt_sum_spread_pct 20.0000 gm_min_us 80.0000 gm_max_us 100.0000 vcm_at_min_v 1.6500 vcm_at_max_v 0.1000}

test gm-2.4 {a tied minimum (80 uS at 1.0 V and 2.3 V): the first is reported} -body {
    figs [run -vdd 3.3 [write_gm tie.dat [sweep 0.1 3.2 0.025 \
        {v {expr {abs($v - 1.0) < 1e-6 || abs($v - 2.3) < 1e-6 ? 80e-6 : 100e-6}}} $tn $tp]]]
} -result {spread_pct 11.1111 sqrt_sum_spread_pct 20.0000 gm_min_us 80.0000 gm_max_us 100.0000 vcm_at_min_v 1.0000 vcm_at_max_v 0.1000}

# The window: rows outside 0.1 .. VDD - 0.1 (beyond 1 mV) are ignored, whatever they hold.
test gm-3.1 {rows outside the window hold 1 S, -1 S and 0: ignored} -body {
    set rows {}
    foreach r [sweep 0.0 3.3 0.025 $dip $tn $tp] {
        set v [lindex $r 0]
        if {$v < 0.098}         {lset r 1 1.0}
        if {$v > 3.202}         {lset r 1 -1.0}
        if {$v > 3.27}          {lset r 1 0.0; lset r 2 1.0}
        lappend rows $r
    }
    # within 1 mV of the ends: counted (sweep rounding)
    lappend rows [list 3.2008 100e-6 16e-6 -4e-6]
    figs [run -vdd 3.3 [write_gm window.dat $rows]]
} -result {spread_pct 11.1111 sqrt_sum_spread_pct 20.0000 gm_min_us 80.0000 gm_max_us 100.0000 vcm_at_min_v 1.6500 vcm_at_max_v 0.1000}

test gm-3.2 {the window follows VDD: 120 -> 90 uS file read at 3.0 V ends at 2.9 V} -body {
    figs [run -vdd 3.0 [write_gm down.dat [sweep 0.1 3.2 0.025 \
        {v {expr {120e-6 - 30e-6 * ($v - 0.1) / 3.1}}} $flat $flat]]]
} -result {spread_pct 12.7273 sqrt_sum_spread_pct 0.0000 gm_min_us 92.9032 gm_max_us 120.0000 vcm_at_min_v 2.9000 vcm_at_max_v 0.1000}

test gm-3.3 {SIGNOFF_VDD is read: the same file at 3.6 V stops short} -setup {
    set env(SIGNOFF_VDD) 3.6
} -body {
    fails [run [write_gm down.dat [sweep 0.1 3.2 0.025 $dip $tn $tp]]] {stops short}
} -cleanup {
    unset -nocomplain env(SIGNOFF_VDD)
} -result 1

test gm-3.4 {-vdd overrides SIGNOFF_VDD} -setup {
    set env(SIGNOFF_VDD) 3.6
} -body {
    dict get [run -vdd 3.3 [write_gm dip.dat [sweep 0.1 3.2 0.025 $dip $tn $tp]]] rc
} -cleanup {
    unset -nocomplain env(SIGNOFF_VDD)
} -result 0

# Sweeps that do not cover the window.
test gm-4.1 {sweep stops short at the top (3.0 V of 3.2 V)} -body {
    fails [run -vdd 3.3 [write_gm short.dat [sweep 0.1 3.0 0.025 $dip $tn $tp]]] {stops short}
} -result 1

test gm-4.2 {sweep starts late (0.2 V)} -body {
    fails [run -vdd 3.3 [write_gm late.dat [sweep 0.2 3.2 0.025 $dip $tn $tp]]] {stops short}
} -result 1

test gm-4.3 {ends 6 mV short of the window: beyond the 5 mV reach} -body {
    fails [run -vdd 3.3 [write_gm near.dat [sweep 0.106 3.194 0.022 $dip $tn $tp]]] {stops short}
} -result 1

test gm-4.4 {fewer than 20 rows in the window (3.1/15 V steps: 16)} -body {
    fails [run -vdd 3.3 [write_gm coarse.dat [sweep 0.1 3.2 [expr {3.1 / 15}] $dip $tn $tp]]] {only 16 rows}
} -result 1

test gm-4.5 {no row in the window at all} -body {
    fails [run -vdd 3.3 [write_gm none.dat [sweep 3.25 3.3 0.025 $dip $tn $tp]]] {no row}
} -result 1

# Dead or sign-swapped stages.
test gm-5.1 {one negative gm inside the window} -body {
    set rows [sweep 0.1 3.2 0.025 $dip $tn $tp]
    lset rows 40 1 -50e-6
    fails [run -vdd 3.3 [write_gm neg.dat $rows]] {gm = -5e-05 S at Vcm = 1.1 V}
} -result 1

test gm-5.2 {every gm sign-swapped} -body {
    fails [run -vdd 3.3 [write_gm swapped.dat [sweep 0.1 3.2 0.025 \
        {v {expr {-100e-6}}} $tn $tp]]] {dead or sign-swapped}
} -result 1

test gm-5.3 {a zero gm on the last row of the window} -body {
    set rows [sweep 0.1 3.2 0.025 $dip $tn $tp]
    lset rows end 1 0.0
    fails [run -vdd 3.3 [write_gm zero.dat $rows]] {dead or sign-swapped}
} -result 1

test gm-5.4 {both tails zero} -body {
    fails [run -vdd 3.3 [write_gm notail.dat [sweep 0.1 3.2 0.025 $dip \
        {v {expr 0.0}} {v {expr 0.0}}]]] {tail currents are zero}
} -result 1

# Inputs that must fail.
test gm-6.1 {missing file} -body {
    fails [run -vdd 3.3 [file join $tmp nonesuch.dat]] {no such file}
} -result 1

test gm-6.2 {SIGNOFF_DIR without gm.dat} -setup {
    file mkdir [file join $tmp emptydir]
    set env(SIGNOFF_DIR) [file join $tmp emptydir]
} -body {
    fails [run -vdd 3.3] {gm.dat: no such file}
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
} -result 1

test gm-6.3 {empty file} -body {
    close [open [file join $tmp empty.dat] w]
    fails [run -vdd 3.3 [file join $tmp empty.dat]] {empty file}
} -result 1

test gm-6.4 {column names only} -body {
    fails [run -vdd 3.3 [write_gm header.dat {}]] {no data rows}
} -result 1

test gm-6.5 {garbled word in a row} -body {
    set path [write_gm garbled.dat [sweep 0.1 3.2 0.025 $dip $tn $tp]]
    set f [open $path a]
    puts $f " 3.30000000e+00  1.0e-04 abc 1.0e-06"
    close $f
    fails [run -vdd 3.3 $path] {'abc' is not a number}
} -result 1

test gm-6.6 {a NaN gm} -body {
    set path [write_gm nan.dat [sweep 0.1 3.2 0.025 $dip $tn $tp]]
    set f [open $path r]; set text [read $f]; close $f
    set lines [split $text \n]
    lset lines 30 " 8.25000000e-01  nan  1.60000000e-05 -1.0e-06 "
    set f [open $path w]; puts -nonewline $f [join $lines \n]; close $f
    fails [run -vdd 3.3 $path] {'nan' is not a finite number}
} -result 1

test gm-6.7 {a short row (3 numbers)} -body {
    set rows [sweep 0.1 3.2 0.025 $dip $tn $tp]
    lset rows 10 [lrange [lindex $rows 10] 0 2]
    fails [run -vdd 3.3 [write_gm shortrow.dat $rows]] {3 numbers, expected 4}
} -result 1

test gm-6.8 {no column-name line} -body {
    set path [file join $tmp noheader.dat]
    set f [open $path w]
    foreach r [sweep 0.1 3.2 0.025 $dip $tn $tp] {puts $f [join $r "  "]}
    close $f
    fails [run -vdd 3.3 $path] {not column names}
} -result 1

test gm-6.9 {wrdata without wr_singlescale (a scale column per vector): refused} -body {
    set rows {}
    foreach r [sweep 0.1 3.2 0.025 $dip $tn $tp] {
        lassign $r v g i p
        lappend rows [list $v $g $v $i $v $p]
    }
    fails [run -vdd 3.3 [write_gm noscale.dat $rows \
        " v-sweep gm v-sweep itail_n v-sweep itail_p"]] {6 columns}
} -result 1

test gm-6.10 {no supply given} -body {
    fails [run [write_gm dip.dat [sweep 0.1 3.2 0.025 $dip $tn $tp]]] {SIGNOFF_VDD is not set}
} -result 1

test gm-6.11 {no file and no SIGNOFF_DIR} -body {
    fails [run -vdd 3.3] {SIGNOFF_DIR is not set}
} -result 1

test gm-6.12 {garbled supply} -body {
    fails [run -vdd 3,3 [write_gm dip.dat [sweep 0.1 3.2 0.025 $dip $tn $tp]]] {not a number}
} -result 1

test gm-6.13 {a blank line inside the data (nested sweep blocks)} -body {
    set rows [sweep 0.1 3.2 0.025 $dip $tn $tp]
    set path [write_gm blocks.dat [lrange $rows 0 60]]
    set f [open $path a]; puts $f ""; close $f
    set more [write_gm more.dat [lrange $rows 61 end]]
    set f [open $more]; gets $f; set rest [read $f]; close $f
    set f [open $path a]; puts -nonewline $f $rest; close $f
    fails [run -vdd 3.3 $path] {blank line inside the data}
} -result 1

# The ngspice-written example (tests/cases/gen_cases.sh): same dip, tails with a 31.31 % spread.
test gm-7.1 {ngspice example: 11.11 % and 31.31 %} -body {
    figs [run -vdd 3.3 [file join $root tests cases gm_example.dat]]
} -result {spread_pct 11.1111 sqrt_sum_spread_pct 31.3131 gm_min_us 80.0000 gm_max_us 100.0000 vcm_at_min_v 1.6500 vcm_at_max_v 0.1000}

# The ngspice log: beside the sweep unless -log names it; a fallback operating point fails.
test gm-8.1 {the log beside the sweep is read: clean passes, source stepping fails, none fails} -body {
    set dir [file join $tmp logcase]
    file mkdir $dir
    set path [file join $dir gm.dat]
    file copy -force [file join $root tests cases gm_example.dat] $path
    set missing [run_bare -vdd 3.3 $path]
    file copy -force $clean_log [file join $dir run.log]
    set good [run_bare -vdd 3.3 $path]
    file copy -force [file join $root tests cases oplog_source_stepping.txt] [file join $dir run.log]
    set bad [run_bare -vdd 3.3 $path]
    list [fails $missing {no readable ngspice log}] [expr {[dict get $good rc] == 0 && [dict get $good fig spread_pct] > 0}] [fails $bad {source-stepping fallback}]
} -result {1 1 1}

test gm-8.2 {-log naming a transient-fallback log fails} -body {
    fails [run -vdd 3.3 -log [file join $root tests cases oplog_transient.txt] [file join $root tests cases gm_example.dat]] {fallback}
} -result 1

file delete -force $tmp
cleanupTests
