# thd_post.test: tools/thd_post.tcl run as signoff runs it (tclsh, exit status, stdout/stderr),
# on synthetic records with known answers written to a temporary folder, and on the
# ngspice-written example tests/cases/thd_example.dat.

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root tools thd_post.tcl]
set tmp    [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thd_post_test.[pid]]
file mkdir $tmp
foreach v {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {unset -nocomplain env($v)}

set pi [expr {acos(-1.0)}]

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

# One figure of a successful run (an error when the run failed).
proc fig {r name} {
    if {[dict get $r rc] != 0} {
        error "run failed: [string trim [dict get $r err]]"
    }
    return [dict get $r fig $name]
}

# |a - b| <= tol, as 1 or a message that shows the value.
proc near {a b tol} {
    if {abs($a - $b) <= $tol} {return 1}
    return "$a is not within $tol of $b"
}

# Write a record as ngspice's wrdata does.  times: list; sig: lambda of t.
proc write_rec {name times sig} {
    global tmp
    set path [file join $tmp $name]
    set f [open $path w]
    puts $f " time            v(out)         "
    foreach t $times {
        puts $f [format " %.12e  %.12e " $t [apply $sig $t]]
    }
    close $f
    return $path
}

# Times 0..tend: uniform with step h, or random steps in [hmin, hmax] from a fixed seed;
# the last time is tend exactly.
proc uniform {tend h} {
    set n [expr {int(round($tend / $h))}]
    set l {}
    for {set i 0} {$i <= $n} {incr i} {lappend l [expr {$i * $tend / $n}]}
    return $l
}
proc random_steps {tend hmin hmax seed} {
    expr {srand($seed)}
    set l {0.0}
    set t 0.0
    while {1} {
        set t [expr {$t + $hmin + rand() * ($hmax - $hmin)}]
        if {$t >= $tend} break
        lappend l $t
    }
    lappend l $tend
    return $l
}

# Signals: 1.65 V + 1.5 V sine at f, harmonics given as {k dBc phase ...}.
proc signal {f harmonics} {
    global pi
    set body "expr {1.65 + 1.5 * sin(2 * $pi * $f * \$t)"
    foreach {k dbc ph} $harmonics {
        append body " + 1.5 * pow(10, $dbc / 20.0) * sin(2 * $pi * $k * $f * \$t + $ph)"
    }
    append body "}"
    return [list t $body]
}

set T  1e-4
set t3 [uniform 3e-4 [expr {$T / 2000}]]
set c2 [expr {10 * log10(1e-6 + 1e-7)}]   ;# -60 and -70 dBc together: -59.586

test thd-1.1 {pure sine: thd below -120 dBc, amplitude 1.5 V} -body {
    set r [run [write_rec pure.dat $t3 [signal 10e3 {}]]]
    list [expr {[fig $r thd_dbc] < -120}] [expr {[fig $r h2_dbc] < -120}] \
         [near [fig $r amp_v] 1.5 1e-4]
} -result {1 1 1}

test thd-1.2 {2nd at -60 dBc: thd -60.0} -body {
    set r [run [write_rec h2.dat $t3 [signal 10e3 {2 -60 0}]]]
    list [near [fig $r thd_dbc] -60 0.1] [near [fig $r h2_dbc] -60 0.1] \
         [expr {[fig $r h3_dbc] < -120}] [near [fig $r amp_v] 1.5 1e-4]
} -result {1 1 1 1}

test thd-1.3 {2nd at -60 and 3rd at -70 dBc: thd -59.59} -body {
    set r [run [write_rec h23.dat $t3 [signal 10e3 {2 -60 0 3 -70 0}]]]
    list [near [fig $r thd_dbc] $c2 0.1] [near [fig $r h2_dbc] -60 0.1] \
         [near [fig $r h3_dbc] -70 0.1]
} -result {1 1 1}

test thd-1.4 {phase-shifted harmonics (1 rad, pi: sign-swapped) read the same} -body {
    set r [run [write_rec phase.dat $t3 [signal 10e3 [list 2 -60 1.0 3 -70 $pi]]]]
    list [near [fig $r thd_dbc] $c2 0.1] [near [fig $r h2_dbc] -60 0.1] \
         [near [fig $r h3_dbc] -70 0.1]
} -result {1 1 1}

test thd-1.5 {a 5th at -50 dBc counts with 9 harmonics, not with -harmonics 4} -body {
    set path [write_rec h5.dat $t3 [signal 10e3 {5 -50 0.3}]]
    set r9 [run $path]
    set r4 [run -harmonics 4 $path]
    list [near [fig $r9 thd_dbc] -50 0.1] [expr {[fig $r4 thd_dbc] < -120}]
} -result {1 1}

test thd-1.6 {signoff's way: SIGNOFF_DIR/thd.dat, no arguments} -setup {
    file mkdir [file join $tmp sd]
    file copy -force [write_rec h2.dat $t3 [signal 10e3 {2 -60 0}]] [file join $tmp sd thd.dat]
    set env(SIGNOFF_DIR) [file join $tmp sd]
    set env(SIGNOFF_VDD) 3.3
} -body {
    set r [run]
    lsort [dict keys [dict get $r fig]]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_VDD)
} -result {amp_v h2_dbc h3_dbc thd_dbc}

test thd-2.1 {non-uniform steps (fixed seed, T/4000 .. T/700)} -body {
    set r [run [write_rec rand.dat [random_steps 3e-4 [expr {$T / 4000}] [expr {$T / 700}] 12345] \
        [signal 10e3 {2 -60 0.7 3 -70 -2.0}]]]
    list [near [fig $r thd_dbc] $c2 0.1] [near [fig $r h2_dbc] -60 0.1] \
         [near [fig $r h3_dbc] -70 0.1] [near [fig $r amp_v] 1.5 1e-4]
} -result {1 1 1 1}

test thd-2.2 {non-uniform steps, pure sine: still below -100 dBc} -body {
    set r [run [write_rec randpure.dat [random_steps 3e-4 [expr {$T / 4000}] [expr {$T / 700}] 777] \
        [signal 10e3 {}]]]
    expr {[fig $r thd_dbc] < -100}
} -result 1

test thd-2.3 {steps coarser than T/500 are refused} -body {
    fails [run [write_rec coarse.dat [uniform 3e-4 [expr {$T / 300}]] [signal 10e3 {2 -60 0}]]] \
        {exceeds T/500}
} -result 1

# f0: a 20 kHz record has nothing at 10 kHz on a 2-period (4-period at 20 kHz) grid.
test thd-3.1 {20 kHz record read at -f0 20e3: -60 dBc} -body {
    set r [run -f0 20e3 [write_rec f20.dat [uniform 3e-4 [expr {$T / 4000}]] [signal 20e3 {2 -60 0}]]]
    list [near [fig $r thd_dbc] -60 0.1] [near [fig $r amp_v] 1.5 1e-4]
} -result {1 1}

test thd-3.2 {the same 20 kHz record at the default 10 kHz: no fundamental} -body {
    fails [run [write_rec f20.dat [uniform 3e-4 [expr {$T / 4000}]] [signal 20e3 {2 -60 0}]]] \
        {no signal}
} -result 1

test thd-3.3 {12.5 kHz record: right at -f0 12.5e3, far off at 10 kHz} -body {
    set path [write_rec f125.dat [uniform 3e-4 [expr {$T / 4000}]] [signal 12.5e3 {2 -60 0}]]
    set good [run -f0 12.5e3 $path]
    set bad  [run $path]
    list [near [fig $good thd_dbc] -60 0.1] [expr {abs([fig $bad thd_dbc] + 60) > 10}]
} -result {1 1}

# Periods: 5-period record, a -20 dBc 3rd for the first 3 periods, clean (-60 dBc 2nd) after.
set settling [list t "expr {1.65 + 1.5 * sin(2 * $pi * 1e4 * \$t) + 1.5e-3 * sin(4 * $pi * 1e4 * \$t)\
                             + (\$t < 3e-4 ? 0.15 * sin(6 * $pi * 1e4 * \$t) : 0.0)}"]
set t5 [uniform 5e-4 [expr {$T / 2000}]]

test thd-4.1 {default: the last 2 periods only} -body {
    set r [run [write_rec settle.dat $t5 $settling]]
    list [near [fig $r thd_dbc] -60 0.1] [expr {[fig $r h3_dbc] < -120}]
} -result {1 1}

test thd-4.2 {-periods 4 reaches back into the distorted part} -body {
    set r [run -periods 4 [write_rec settle.dat $t5 $settling]]
    expr {[fig $r thd_dbc] > -40}
} -result 1

test thd-4.3 {-periods 6 on a 5-period record: too short} -body {
    fails [run -periods 6 [write_rec settle.dat $t5 $settling]] {spans 5 periods of 10000 Hz, 6 asked}
} -result 1

test thd-4.4 {1.5 periods with the default 2: too short} -body {
    fails [run [write_rec short.dat [uniform 1.5e-4 [expr {$T / 2000}]] [signal 10e3 {2 -60 0}]]] \
        {spans 1.5 periods}
} -result 1

test thd-4.6 {-periods 1, as the thd bench runs it: the last period alone, -60 dBc 2nd} -body {
    set r [run -periods 1 [write_rec settle.dat $t5 $settling]]
    list [near [fig $r thd_dbc] -60 0.1] [near [fig $r h2_dbc] -60 0.1] [expr {[fig $r h3_dbc] < -120}]
} -result {1 1 1}

test thd-4.7 {-periods 1 on 0.9 periods: too short} -body {
    fails [run -periods 1 [write_rec short1.dat [uniform 0.9e-4 [expr {$T / 2000}]] [signal 10e3 {2 -60 0}]]] \
        {spans 0.9 periods}
} -result 1

test thd-4.5 {exactly 2 periods: accepted} -body {
    set r [run [write_rec exact.dat [uniform 2e-4 [expr {$T / 2000}]] [signal 10e3 {2 -60 0}]]]
    near [fig $r thd_dbc] -60 0.1
} -result 1

# No signal.
test thd-5.1 {a flat 1.65 V} -body {
    fails [run [write_rec flat.dat $t3 {t {expr 1.65}}]] {no signal}
} -result 1

test thd-5.2 {a 0.5 mV sine is below the 1 mV floor} -body {
    fails [run [write_rec tiny.dat $t3 [list t "expr {1.65 + 5e-4 * sin(2 * $pi * 1e4 * \$t)}"]]] \
        {amplitude 0.0005 V}
} -result 1

test thd-5.3 {a 2 mV sine is a signal} -body {
    set r [run [write_rec small.dat $t3 [list t "expr {1.65 + 2e-3 * sin(2 * $pi * 1e4 * \$t)}"]]]
    near [fig $r amp_v] 2e-3 1e-6
} -result 1

# Time order.
test thd-6.1 {two rows swapped: times not increasing} -body {
    set t $t3
    set a [lindex $t 100]
    lset t 100 [lindex $t 101]
    lset t 101 $a
    fails [run [write_rec swap.dat $t [signal 10e3 {}]]] {time does not increase at row 102}
} -result 1

test thd-6.2 {a repeated time} -body {
    set t [linsert $t3 500 [lindex $t3 500]]
    fails [run [write_rec dup.dat $t [signal 10e3 {}]]] {time does not increase}
} -result 1

# Inputs that must fail.
test thd-7.1 {missing file} -body {
    fails [run [file join $tmp nonesuch.dat]] {no such file}
} -result 1

test thd-7.2 {SIGNOFF_DIR without thd.dat} -setup {
    file mkdir [file join $tmp emptydir]
    set env(SIGNOFF_DIR) [file join $tmp emptydir]
} -body {
    fails [run] {thd.dat: no such file}
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
} -result 1

test thd-7.3 {empty file} -body {
    close [open [file join $tmp empty.dat] w]
    fails [run [file join $tmp empty.dat]] {empty file}
} -result 1

test thd-7.4 {column names only} -body {
    fails [run [write_rec header.dat {} [signal 10e3 {}]]] {no data rows}
} -result 1

test thd-7.5 {garbled number} -body {
    set path [write_rec garbled.dat $t3 [signal 10e3 {}]]
    set f [open $path]; set lines [split [read $f] \n]; close $f
    lset lines 200 " 9.95000000e-06  1.6x5e+00 "
    set f [open $path w]; puts -nonewline $f [join $lines \n]; close $f
    fails [run $path] {'1.6x5e\+00' is not a number}
} -result 1

test thd-7.6 {NaN in the output} -body {
    set path [write_rec nan.dat $t3 [signal 10e3 {}]]
    set f [open $path]; set lines [split [read $f] \n]; close $f
    lset lines 4000 " [lindex [lindex $lines 4000] 0]  -nan "
    set f [open $path w]; puts -nonewline $f [join $lines \n]; close $f
    fails [run $path] {'-nan' is not a finite number}
} -result 1

test thd-7.7 {a short row} -body {
    set path [write_rec shortrow.dat $t3 [signal 10e3 {}]]
    set f [open $path]; set lines [split [read $f] \n]; close $f
    lset lines 300 " [lindex [lindex $lines 300] 0] "
    set f [open $path w]; puts -nonewline $f [join $lines \n]; close $f
    fails [run $path] {1 numbers, expected 2}
} -result 1

test thd-7.8 {three columns (two vectors written)} -body {
    set path [file join $tmp three.dat]
    set f [open $path w]
    puts $f " time v(out) v(in)"
    foreach t $t3 {puts $f " $t 1.65 1.65"}
    close $f
    fails [run $path] {3 columns}
} -result 1

test thd-7.9 {no file and no SIGNOFF_DIR} -body {
    fails [run] {SIGNOFF_DIR is not set}
} -result 1

test thd-7.10 {bad options} -body {
    set path [write_rec h2.dat $t3 [signal 10e3 {2 -60 0}]]
    list [fails [run -periods 0 $path] {whole number >= 1}] \
         [fails [run -periods 1.5 $path] {whole number >= 1}] \
         [fails [run -f0 abc $path] {not a number}] \
         [fails [run -f0 -1e3 $path] {not a number|positive}] \
         [fails [run -harmonics 2 $path] {whole number >= 3}] \
         [fails [run -f0 $path] {usage|needs a value|not a number}] \
         [fails [run -window 2 $path] {usage}]
} -result {1 1 1 1 1 1 1}

# The ngspice-written example (tests/cases/gen_cases.sh): cubic nonlinearity, -60 and -70 dBc.
test thd-8.1 {ngspice example: -59.59 dBc, 1.5014 V} -body {
    set r [run [file join $root tests cases thd_example.dat]]
    list [near [fig $r thd_dbc] $c2 0.05] [near [fig $r h2_dbc] -60 0.05] \
         [near [fig $r h3_dbc] -70 0.05] [near [fig $r amp_v] 1.501424 1e-4]
} -result {1 1 1 1}

# Spectrum file (-spectrum): the harmonics the figures come from, figures unchanged.
proc spectrum_rows {path} {
    set f [open $path]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    if {[lindex $lines 0] ne "harmonic frequency_hz dbc"} {
        error "header is '[lindex $lines 0]'"
    }
    return [lrange $lines 1 end]
}

# The row of harmonic k, as 1 when its frequency and dBc are within 1 Hz and 0.1 dB.
proc spectrum_row {rows k hz dbc} {
    lassign [lindex $rows [expr {$k - 1}]] kk ff dd
    if {$kk == $k && abs($ff - $hz) <= 1 && abs($dd - $dbc) <= 0.1} {return 1}
    return "row $k is '[lindex $rows [expr {$k - 1}]]'"
}

test thd-9.1 {2nd at -60 and 3rd at -70 dBc: nine rows, 0 / -60 / -70 dBc at 10 / 20 / 30 kHz} -body {
    set spec [file join $tmp spec23.txt]
    set r [run -periods 1 -spectrum $spec [write_rec h23.dat $t3 [signal 10e3 {2 -60 0 3 -70 0}]]]
    set rows [spectrum_rows $spec]
    list [near [fig $r thd_dbc] $c2 0.1] [llength $rows] \
         [spectrum_row $rows 1 10e3 0] [spectrum_row $rows 2 20e3 -60] \
         [spectrum_row $rows 3 30e3 -70] [expr {[lindex $rows 8 2] < -120}] \
         [spectrum_row $rows 9 90e3 [lindex $rows 8 2]]
} -result {1 9 1 1 1 1 1}

test thd-9.2 {the same levels the other way round: 2nd at -70, 3rd at -60 dBc} -body {
    set spec [file join $tmp spec32.txt]
    set r [run -periods 1 -spectrum $spec [write_rec h32.dat $t3 [signal 10e3 {2 -70 0 3 -60 0}]]]
    set rows [spectrum_rows $spec]
    list [spectrum_row $rows 2 20e3 -70] [spectrum_row $rows 3 30e3 -60]
} -result {1 1}

test thd-9.3 {the printed figures are the same with and without -spectrum} -body {
    set path [write_rec h23.dat $t3 [signal 10e3 {2 -60 0.4 3 -70 1.1 5 -80 0}]]
    set plain [run -periods 1 $path]
    set with  [run -periods 1 -spectrum [file join $tmp spec_same.txt] $path]
    list [dict get $plain rc] [expr {[dict get $plain out] eq [dict get $with out]}] \
         [llength [dict keys [dict get $with fig]]]
} -result {0 1 4}

test thd-9.4 {-f0 20e3 -harmonics 4: four rows at 20 .. 80 kHz} -body {
    set spec [file join $tmp spec20.txt]
    set r [run -f0 20e3 -harmonics 4 -spectrum $spec \
        [write_rec f20.dat [uniform 3e-4 [expr {$T / 4000}]] [signal 20e3 {2 -60 0}]]]
    set rows [spectrum_rows $spec]
    list [near [fig $r thd_dbc] -60 0.1] [llength $rows] \
         [spectrum_row $rows 2 40e3 -60] [lindex $rows 3 1]
} -result {1 4 1 8.000000e+04}

test thd-9.5 {a spectrum file that can't be written: failure, no figure} -body {
    fails [run -spectrum [file join $tmp nonesuch_dir spec.txt] \
        [write_rec h2.dat $t3 [signal 10e3 {2 -60 0}]]] {couldn't open|no such file}
} -result 1

test thd-9.6 {a garbled record with -spectrum: failure, and no spectrum file} -body {
    set path [write_rec garbled9.dat $t3 [signal 10e3 {}]]
    set f [open $path]; set lines [split [read $f] \n]; close $f
    lset lines 200 " 9.95000000e-06  1.6x5e+00 "
    set f [open $path w]; puts -nonewline $f [join $lines \n]; close $f
    set spec [file join $tmp spec_garbled.txt]
    list [fails [run -spectrum $spec $path] {not a number}] [file exists $spec]
} -result {1 0}

test thd-9.7 {-spectrum with no file name} -body {
    set path [write_rec h2.dat $t3 [signal 10e3 {2 -60 0}]]
    list [fails [run $path -spectrum] {needs a value}] \
         [fails [run -spectrum -periods 1 $path] {wants a file name}]
} -result {1 1}

# The ngspice log: beside the record unless -log names it; a fallback operating point fails.
test thd-10.1 {the log beside the record is read: clean passes, transient fallback fails} -body {
    set dir [file join $tmp logcase]
    file mkdir $dir
    set path [file join $dir thd.dat]
    file copy -force [write_rec h2log.dat $t3 [signal 10e3 {2 -60 0}]] $path
    file copy -force $clean_log [file join $dir run.log]
    set good [run_bare $path]
    file copy -force [file join $root tests cases oplog_transient.txt] [file join $dir run.log]
    list [near [fig $good h2_dbc] -60 0.05] [fails [run_bare $path] {fallback}]
} -result {1 1}

test thd-10.2 {-log naming a source-stepping log fails; no log beside the record fails} -body {
    set dir [file join $tmp nolog]
    file mkdir $dir
    set path [file join $dir thd.dat]
    file copy -force [write_rec h2nolog.dat $t3 [signal 10e3 {2 -60 0}]] $path
    list [fails [run -log [file join $root tests cases oplog_source_stepping.txt] $path] {source-stepping fallback}] \
         [fails [run_bare $path] {no readable ngspice log}]
} -result {1 1}

file delete -force $tmp
cleanupTests
