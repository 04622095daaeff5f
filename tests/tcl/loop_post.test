# loop_post.test: tools/loop_post.tcl run as signoff runs it, on loops of known margins

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root tools loop_post.tcl]
set tmp    [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loop_post_test.[pid]]
file mkdir $tmp
foreach v {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {unset -nocomplain env($v)}

set pi [expr {acos(-1.0)}]
source [file join $root tools wrdata.tcl]

# Run the script on a folder; -> dict rc, out, err, fig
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

# A failure: exit 1, a message matching pat, no figure
proc fails {r pat} {
    expr {[dict get $r rc] == 1 && [dict get $r out] eq "" &&
          [regexp -nocase -- $pat [dict get $r err]]}
}

proc fig {r name} {
    if {[dict get $r rc] != 0} {
        error "run failed: [string trim [dict get $r err]]"
    }
    return [dict get $r fig $name]
}

proc near {a b tol} {
    if {abs($a - $b) <= $tol} {return 1}
    return "$a is not within $tol of $b"
}

# Complex helpers as {re im}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# Loop gain A0 / prod(1 + j f / p) at f
proc loop_at {f a0 poles} {
    set t [list $a0 0.0]
    foreach p $poles {
        set t [cdiv $t [list 1.0 [expr {$f / $p}]]]
    }
    return $t
}

# Split T into the two injections of a probe with impedance ratio a = Zs/Zl:
# Tv = T (1 + a) + a, Ti = T (1 + 1/a) + 1/a, which give back T by Middlebrook's formula.
proc injections {t a} {
    lassign $t re im
    set tv [list [expr {$re * (1 + $a) + $a}] [expr {$im * (1 + $a)}]]
    set b [expr {1.0 / $a}]
    set ti [list [expr {$re * (1 + $b) + $b}] [expr {$im * (1 + $b)}]]
    return [list $tv $ti]
}

# Write a folder as the ac deck does: points {vcm a0 poles} ...; sweep 100 kHz .. 1 GHz, 30 a decade
proc write_case {name points {a 0.3}} {
    global tmp
    set dir [file join $tmp $name]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir loop_points.dat] w]
    puts $f " index           vcm            "
    set k 0
    foreach p $points {
        puts $f [format " %.8e  %.8e " $k [lindex $p 0]]
        incr k
    }
    close $f
    set k 0
    foreach p $points {
        lassign $p vcm a0 poles
        set f [open [file join $dir loop_$k.dat] w]
        puts $f " frequency       tv              tv              ti              ti             "
        for {set i 0} {$i <= 120} {incr i} {
            set freq [expr {1e5 * pow(10, $i / 30.0)}]
            lassign [injections [loop_at $freq $a0 $poles] $a] tv ti
            puts $f [format " %.8e  %.8e %.8e %.8e %.8e " $freq {*}$tv {*}$ti]
        }
        close $f
        incr k
    }
    return $dir
}

# Two-pole loop: closed-form UGF and PM; no -180 deg crossing, so GM is -|T| at 1 GHz
proc two_pole {a0 p1 p2} {
    global pi
    set s [expr {$p1 * $p1 + $p2 * $p2}]
    set q [expr {$p1 * $p1 * $p2 * $p2 * (1 - $a0 * $a0)}]
    set x [expr {(-$s + sqrt($s * $s - 4 * $q)) / 2}]
    set fu [expr {sqrt($x)}]
    set pm [expr {180 - (atan($fu / $p1) + atan($fu / $p2)) * 180 / $pi}]
    set top [expr {$a0 / sqrt((1 + 1e18 / ($p1 * $p1)) * (1 + 1e18 / ($p2 * $p2)))}]
    return [list $fu $pm [expr {-20 * log10($top)}]]
}

# Three equal poles: -180 deg at sqrt(3) p where |T| = A0/8
proc three_pole {a0 p} {
    global pi
    set fu [expr {$p * sqrt(pow($a0, 2.0 / 3) - 1)}]
    set pm [expr {180 - 3 * atan($fu / $p) * 180 / $pi}]
    return [list $fu $pm [expr {20 * log10(8.0 / $a0)}]]
}

# ---- known answers ----------------------------------------------------------------------------
test two-pole-1 {two-pole loop: UGF, PM and the GM bound at 1 GHz} -body {
    lassign [two_pole 1e4 2e3 40e6] fu pm gm
    set r [run [write_case two_pole {{1.65 1e4 {2e3 40e6}}}]]
    list [near [fig $r ugf_mhz] [expr {$fu / 1e6}] [expr {0.002 * $fu / 1e6}]] \
         [near [fig $r pm_deg] $pm 0.2] \
         [near [fig $r gain_margin_db] $gm 0.01] \
         [near [fig $r ugf_vcm_v] 1.65 1e-6] \
         [near [fig $r vcm_v_0] 1.65 1e-6]
} -result {1 1 1 1 1}

test two-pole-2 {the known answer is tight: 20 MHz UGF near 60 deg} -body {
    lassign [two_pole 1e4 2e3 40e6] fu pm gm
    list [expr {$fu > 15e6 && $fu < 25e6}] [expr {$pm > 55 && $pm < 70}]
} -result {1 1}

test three-pole-1 {three equal poles: UGF, PM and GM where the phase reaches -180 deg} -body {
    lassign [three_pole 4 5e6] fu pm gm
    set r [run [write_case three_pole {{0.5 4 {5e6 5e6 5e6}}}]]
    list [near [fig $r ugf_mhz] [expr {$fu / 1e6}] [expr {0.002 * $fu / 1e6}]] \
         [near [fig $r pm_deg] $pm 0.2] \
         [near [fig $r gain_margin_db] $gm 0.05] \
         [near [fig $r gm_db_0] $gm 0.05]
} -result {1 1 1 1}

test three-pole-2 {the known answer is tight: GM 6.0 dB, PM 27 deg, UGF 6.2 MHz} -body {
    lassign [three_pole 4 5e6] fu pm gm
    list [format %.2f $gm] [format %.1f $pm] [format %.2f [expr {$fu / 1e6}]]
} -result {6.02 27.1 6.16}

test probe-ratio {T does not depend on the probe's impedance ratio} -body {
    set r1 [run [write_case ratio_a {{1.0 1e4 {2e3 40e6}}} 0.05]]
    set r2 [run [write_case ratio_b {{1.0 1e4 {2e3 40e6}}} 20.0]]
    list [near [fig $r1 ugf_mhz] [fig $r2 ugf_mhz] 1e-4] [near [fig $r1 pm_deg] [fig $r2 pm_deg] 1e-3]
} -result {1 1}

# ---- worst over common mode, both orders --------------------------------------------------------
# A higher A0 gives a higher UGF, a lower PM and a lower GM.
test worst-1 {worst pick, low gain first} -body {
    set r [run [write_case worst_a {{0.2 3 {5e6 5e6 5e6}} {1.6 5 {5e6 5e6 5e6}} {3.1 4 {5e6 5e6 5e6}}}]]
    set ugf_low [expr {[lindex [three_pole 3 5e6] 0] / 1e6}]
    set pm_low [lindex [three_pole 5 5e6] 1]
    set gm_low [lindex [three_pole 5 5e6] 2]
    list [near [fig $r ugf_mhz] $ugf_low [expr {0.002 * $ugf_low}]] [fig $r ugf_vcm_v] \
         [near [fig $r pm_deg] $pm_low 0.2] [fig $r pm_vcm_v] \
         [near [fig $r gain_margin_db] $gm_low 0.05] [fig $r gain_margin_vcm_v]
} -result {1 0.2 1 1.6 1 1.6}

test worst-2 {worst pick, low gain last} -body {
    set r [run [write_case worst_b {{0.2 5 {5e6 5e6 5e6}} {1.6 4 {5e6 5e6 5e6}} {3.1 3 {5e6 5e6 5e6}}}]]
    list [fig $r ugf_vcm_v] [fig $r pm_vcm_v] [fig $r gain_margin_vcm_v] \
         [expr {[fig $r ugf_mhz] < [fig $r ugf_mhz_0]}] [expr {[fig $r pm_deg] < [fig $r pm_deg_2]}]
} -result {3.1 0.2 0.2 1 1}

# ---- failures ---------------------------------------------------------------------------------
test no-crossing-1 {a loop gain below 0 dB everywhere fails} -body {
    fails [run [write_case low {{1.0 0.5 {2e3 40e6}}}]] {does not fall through 0 dB}
} -result 1

test no-crossing-2 {a loop still above 0 dB at 1 GHz fails} -body {
    fails [run [write_case high {{1.0 1e9 {2e3 40e9}}}]] {point 0 .*does not fall through 0 dB}
} -result 1

test missing-point {a listed point without its file fails} -body {
    set dir [write_case cut {{0.2 4 {5e6 5e6 5e6}} {1.6 3 {5e6 5e6 5e6}}}]
    file delete [file join $dir loop_1.dat]
    fails [run $dir] {point 1 .*no such file}
} -result 1

test missing-list {a folder without the list of points fails} -body {
    set dir [write_case nolist {{0.2 4 {5e6 5e6 5e6}}}]
    file delete [file join $dir loop_points.dat]
    fails [run $dir] {loop_points.dat: no such file}
} -result 1

test garbled-number {a garbled number fails} -body {
    set dir [write_case garbled {{0.2 4 {5e6 5e6 5e6}}}]
    set path [file join $dir loop_0.dat]
    set f [open $path]
    set text [read $f]
    close $f
    set f [open $path w]
    puts -nonewline $f [regsub {9\.99} $text {nan}]
    close $f
    fails [run $dir] {not a (finite )?number}
} -result 1

test short-row {a row with four numbers fails} -body {
    set dir [write_case short {{0.2 4 {5e6 5e6 5e6}}}]
    set f [open [file join $dir loop_0.dat] a]
    puts $f " 2.0e9 1.0 0.0 1.0"
    close $f
    fails [run $dir] {4 numbers, expected 5}
} -result 1

test frequency-order {frequencies out of order fail} -body {
    set dir [write_case order {{0.2 4 {5e6 5e6 5e6}}}]
    set f [open [file join $dir loop_0.dat] a]
    puts $f " 1.0e5 1.0 0.0 1.0 0.0"
    close $f
    fails [run $dir] {does not increase}
} -result 1

test bode-1 {-bode writes |T| and phase of the point nearest the common mode asked for} -body {
    global pi
    set dir [write_case bode {{0.5 4 {5e6 5e6 5e6}} {1.65 1e4 {2e3 40e6}}}]
    set out [file join $tmp bode.dat]
    set r [run -bode 1.6 $out $dir]
    set rows [dict get [wrdata::load $out 3] rows]
    lassign [lindex $rows 30] f mag ph
    set want_mag [expr {80 - 10 * log10(1 + pow(1e6 / 2e3, 2)) - 10 * log10(1 + pow(1e6 / 40e6, 2))}]
    set want_ph [expr {-(atan(1e6 / 2e3) + atan(1e6 / 40e6)) * 180 / $pi}]
    list [dict get $r rc] [llength $rows] [near $f 1e6 1] [near $mag $want_mag 1e-3] \
        [near $ph $want_ph 1e-3]
} -result {0 121 1 1 1}

test bode-2 {-bode without its file name fails} -body {
    fails [run -bode 1.6] {usage}
} -result 1

test no-folder {no SIGNOFF_DIR and no folder fails} -body {
    fails [run] {SIGNOFF_DIR}
} -result 1

# The ngspice log: DIR/run.log unless -log names it; a fallback operating point fails.
test log-1 {the folder's run.log is read: clean passes, transient fallback fails, none fails} -body {
    set dir [write_case logcase {{1.65 1e4 {2e3 40e6}}}]
    set missing [run_bare $dir]
    file copy -force $clean_log [file join $dir run.log]
    set good [run_bare $dir]
    file copy -force [file join $root tests cases oplog_transient.txt] [file join $dir run.log]
    set bad [run_bare $dir]
    list [fails $missing {no readable ngspice log}] [expr {[fig $good ugf_mhz] > 0}] [fails $bad {fallback}]
} -result {1 1 1}

test log-2 {-log naming a source-stepping log fails} -body {
    fails [run -log [file join $root tests cases oplog_source_stepping.txt] [write_case logcase2 {{1.65 1e4 {2e3 40e6}}}]] {source-stepping fallback}
} -result 1

file delete -force $tmp
cleanupTests
