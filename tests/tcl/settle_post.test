# settle_post.test: tools/settle_post.tcl run as signoff runs it (tclsh, exit status,
# stdout/stderr), on synthetic step records with known answers written to a temporary folder,
# and on the ngspice-written example tests/cases/settle_example.dat.

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root tools settle_post.tcl]
set tmp    [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] settle_post_test.[pid]]
file mkdir $tmp
foreach v {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {unset -nocomplain env($v)}

# Run the script; -> dict rc, out (stdout), err (stderr), fig (name -> value).
proc run {args} {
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

# A failure: exit 1, a message on stderr matching pat, and no figure on stdout.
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

# Times 0..tend: step h, with a step of hfine for 300 ns after each input edge start in edges.
proc grid {tend h hfine edges} {
    set l {}
    set t 0.0
    while {$t < $tend} {
        lappend l $t
        set fine 0
        foreach e $edges {
            if {$t >= $e - 1e-9 && $t < $e + 300e-9} {set fine 1}
        }
        set t [expr {$t + ($fine ? $hfine : $h)}]
    }
    lappend l $tend
    return $l
}

# Input: level v0, then linear 5 ns edges starting at each time of edges, alternating between
# v0 and v1.  Output: the input's previous level until the middle of each edge, then an
# exponential towards the new level with the time constant of that edge (taus), plus extra(t).
proc record {name times v0 v1 edges taus {extra {t {expr 0.0}}}} {
    global tmp
    set path [file join $tmp $name]
    set f [open $path w]
    puts $f " time            v(ins)          v(out)         "
    foreach t $times {
        set vin $v0
        set vout $v0
        set from $v0
        set to $v1
        foreach e $edges tau $taus {
            if {$t < $e} break
            set vin [expr {$t >= $e + 5e-9 ? $to : $from + ($to - $from) * ($t - $e) / 5e-9}]
            set ts [expr {$e + 2.5e-9}]
            if {$t >= $ts} {
                set vout [expr {$to + ($vout - $to) * exp(-($t - $ts) / $tau)}]
            }
            set tmpv $from
            set from $to
            set to $tmpv
        }
        set vout [expr {$vout + [apply $extra $t]}]
        puts $f [format " %.12e  %.12e  %.12e " $t $vin $vout]
    }
    close $f
    return $path
}

# The exponential restarts from the level reached by the previous step, which is settled to
# exp(-1990 ns / tau), far under the band, at the next edge.
set ln1000 [expr {log(1000.0)}]
set edges {1e-6 3e-6}
set t5 [grid 5e-6 2e-9 0.02e-9 $edges]

test settle-1.1 {rise tau 10 ns, fall tau 20 ns: 69.08 / 138.16 ns, worst the fall} -body {
    set r [run [record rf.dat $t5 1.15 2.15 $edges {10e-9 20e-9}]]
    list [near [fig $r rise_ns] [expr {10 * $ln1000}] 0.05] \
         [near [fig $r fall_ns] [expr {20 * $ln1000}] 0.05] \
         [near [fig $r time_ns] [expr {20 * $ln1000}] 0.05]
} -result {1 1 1}

test settle-1.2 {rise tau 20 ns, fall tau 10 ns: worst the rise} -body {
    set r [run [record fr.dat $t5 1.15 2.15 $edges {20e-9 10e-9}]]
    list [near [fig $r rise_ns] [expr {20 * $ln1000}] 0.05] \
         [near [fig $r fall_ns] [expr {10 * $ln1000}] 0.05] \
         [near [fig $r time_ns] [expr {20 * $ln1000}] 0.05]
} -result {1 1 1}

test settle-1.3 {the first step falling (input starts high): rise and fall keep their names} -body {
    set r [run [record hl.dat $t5 2.15 1.15 $edges {30e-9 10e-9}]]
    list [near [fig $r fall_ns] [expr {30 * $ln1000}] 0.05] \
         [near [fig $r rise_ns] [expr {10 * $ln1000}] 0.05] \
         [near [fig $r time_ns] [expr {30 * $ln1000}] 0.05]
} -result {1 1 1}

test settle-1.4 {a 0.5 V step: the band is 0.1 % of the step, not 1 mV} -body {
    set r [run [record half.dat $t5 1.4 1.9 $edges {10e-9 20e-9}]]
    list [near [fig $r rise_ns] [expr {10 * $ln1000}] 0.05] \
         [near [fig $r fall_ns] [expr {20 * $ln1000}] 0.05]
} -result {1 1}

test settle-1.5 {-tol 1e-2: tau ln 100} -body {
    set r [run -tol 1e-2 [record rf.dat $t5 1.15 2.15 $edges {10e-9 20e-9}]]
    list [near [fig $r rise_ns] [expr {10 * log(100.0)}] 0.05] \
         [near [fig $r fall_ns] [expr {20 * log(100.0)}] 0.05]
} -result {1 1}

test settle-1.6 {an overshoot that rings back through the band: the last exit counts} -body {
    # 5 mV decaying ring (tau 60 ns, 20 MHz) after the rising edge only
    set ring {t {expr {$t > 1.0025e-6 && $t < 3e-6 ?
                       5e-3 * exp(-($t - 1.0025e-6) / 60e-9) * sin(2 * acos(-1) * 20e6 * ($t - 1.0025e-6)) : 0.0}}}
    set r [run [record ring.dat $t5 1.15 2.15 $edges {10e-9 10e-9} $ring]]
    # the ring's envelope falls to 1 mV at 60 ln 5 = 96.6 ns; the last exit lies just before
    set v [fig $r rise_ns]
    list [expr {$v > 80 && $v < 96.6}] [near [fig $r fall_ns] [expr {10 * $ln1000}] 0.05]
} -result {1 1}

test settle-1.7 {signoff's way: SIGNOFF_DIR/settle.dat, no arguments} -setup {
    file mkdir [file join $tmp sd]
    file copy -force [record rf.dat $t5 1.15 2.15 $edges {10e-9 20e-9}] [file join $tmp sd settle.dat]
    set env(SIGNOFF_DIR) [file join $tmp sd]
} -body {
    set r [run]
    list [lsort [dict keys [dict get $r fig]]] [near [fig $r time_ns] [expr {20 * $ln1000}] 0.05]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
} -result {{fall_ns rise_ns time_ns} 1}

test settle-2.1 {non-uniform steps (fixed seed, 0.01 .. 0.2 ns near the edges)} -body {
    expr {srand(4242)}
    set t {0.0}
    set tt 0.0
    while {1} {
        set near_edge [expr {($tt > 0.99e-6 && $tt < 1.3e-6) || ($tt > 2.99e-6 && $tt < 3.3e-6)}]
        set tt [expr {$tt + ($near_edge ? 0.01e-9 + rand() * 0.19e-9 : 0.5e-9 + rand() * 4e-9)}]
        if {$tt >= 5e-6} break
        lappend t $tt
    }
    lappend t 5e-6
    set r [run [record rand.dat $t 1.15 2.15 $edges {10e-9 20e-9}]]
    list [near [fig $r rise_ns] [expr {10 * $ln1000}] 0.1] \
         [near [fig $r fall_ns] [expr {20 * $ln1000}] 0.1]
} -result {1 1}

# Records that must fail.
test settle-3.1 {never settles: tau 2 us, still moving in the final window} -body {
    fails [run [record slow.dat $t5 1.15 2.15 $edges {2e-6 2e-6}]] {not settled}
} -result 1

test settle-3.2 {never settles: a 10 mV ring that does not decay} -body {
    set ring {t {expr {5e-3 * sin(2 * acos(-1) * 20e6 * $t)}}}
    fails [run [record osc.dat $t5 1.15 2.15 $edges {10e-9 10e-9} $ring]] {not settled}
} -result 1

test settle-3.3 {no step: a flat input} -body {
    fails [run [record flat.dat $t5 1.65 1.65 $edges {10e-9 10e-9}]] {no step}
} -result 1

test settle-3.4 {no output step: the input steps, the output stays} -body {
    set path [file join $tmp dead.dat]
    set f [open $path w]
    puts $f " time v(ins) v(out)"
    foreach t $t5 {
        set vin [expr {$t > 1e-6 && $t < 3e-6 ? 2.15 : 1.15}]
        puts $f " $t $vin 1.65"
    }
    close $f
    fails [run $path] {no output step}
} -result 1

test settle-3.5 {one rising step and no falling step} -body {
    fails [run [record up.dat $t5 1.15 2.15 {1e-6} {10e-9}]] {no falling step}
} -result 1

test settle-3.6 {a step shorter than twice the window} -body {
    fails [run [record short.dat [grid 1.5e-6 1e-9 0.05e-9 {1e-6 1.1e-6}] 1.15 2.15 {1e-6 1.1e-6} {10e-9 10e-9}]] \
        {under twice}
} -result 1

test settle-3.7 {times not increasing} -body {
    set t $t5
    set a [lindex $t 100]
    lset t 100 [lindex $t 101]
    lset t 101 $a
    fails [run [record swap.dat $t 1.15 2.15 $edges {10e-9 20e-9}]] {time does not increase at row 102}
} -result 1

# Files that must fail.
test settle-4.1 {missing file} -body {
    fails [run [file join $tmp nonesuch.dat]] {no such file}
} -result 1

test settle-4.2 {SIGNOFF_DIR without settle.dat} -setup {
    file mkdir [file join $tmp emptydir]
    set env(SIGNOFF_DIR) [file join $tmp emptydir]
} -body {
    fails [run] {settle.dat: no such file}
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
} -result 1

test settle-4.3 {no file and no SIGNOFF_DIR} -body {
    fails [run] {SIGNOFF_DIR is not set}
} -result 1

test settle-4.4 {empty file} -body {
    close [open [file join $tmp empty.dat] w]
    fails [run [file join $tmp empty.dat]] {empty file}
} -result 1

test settle-4.5 {garbled number} -body {
    set path [record garbled.dat $t5 1.15 2.15 $edges {10e-9 20e-9}]
    set f [open $path]; set lines [split [read $f] \n]; close $f
    lset lines 300 " 5.0e-07  1.15 2.1x5e+00 "
    set f [open $path w]; puts -nonewline $f [join $lines \n]; close $f
    fails [run $path] {'2.1x5e\+00' is not a number}
} -result 1

test settle-4.6 {two columns (the input not written)} -body {
    set path [file join $tmp two.dat]
    set f [open $path w]
    puts $f " time v(out)"
    foreach t $t5 {puts $f " $t 1.65"}
    close $f
    fails [run $path] {2 columns}
} -result 1

test settle-4.7 {NaN in the output} -body {
    set path [record nan.dat $t5 1.15 2.15 $edges {10e-9 20e-9}]
    set f [open $path]; set lines [split [read $f] \n]; close $f
    lset lines 4000 " [lindex [lindex $lines 4000] 0] 2.15 nan "
    set f [open $path w]; puts -nonewline $f [join $lines \n]; close $f
    fails [run $path] {'nan' is not a finite number}
} -result 1

test settle-4.8 {bad options} -body {
    set path [record rf.dat $t5 1.15 2.15 $edges {10e-9 20e-9}]
    list [fails [run -tol 0 $path] {positive}] \
         [fails [run -tol 0.5 $path] {half the step}] \
         [fails [run -window abc $path] {not a number}] \
         [fails [run -tol $path] {usage|needs a value|not a number}] \
         [fails [run -band 2 $path] {usage}]
} -result {1 1 1 1 1}

# The ngspice-written example (tests/cases/gen_cases.sh): a lag of 10 ns rising and 20 ns
# falling behind 5 ns input edges, 69.181 and 138.207 ns by the formula in settle_example.cir.
test settle-5.1 {ngspice example: 69.18 / 138.21 ns} -body {
    set r [run [file join $root tests cases settle_example.dat]]
    list [near [fig $r rise_ns] 69.181 0.05] [near [fig $r fall_ns] 138.207 0.05] \
         [near [fig $r time_ns] 138.207 0.05]
} -result {1 1 1}

file delete -force $tmp
cleanupTests
