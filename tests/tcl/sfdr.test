# sfdr.test: tools/sfdr.tcl run as the model bench runs it, on records of known spectrum

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root tools sfdr.tcl]
set tmp    [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sfdr_test.[pid]]
file mkdir $tmp

set pi [expr {acos(-1.0)}]

# Run the script; -> dict rc, out, err, fig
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

# Write a record: 1.65 V + 1.5 V at bin m of n samples at fs, tones {bin dBc ...}, rows at the
# given times
proc write_record {name times fs n m tones} {
    global tmp pi
    set path [file join $tmp $name]
    set f [open $path w]
    puts $f " time            v(out)         "
    foreach t $times {
        set v [expr {1.65 + 1.5 * sin(2 * $pi * $m * $fs * $t / $n)}]
        foreach {bin dbc} $tones {
            set v [expr {$v + 1.5 * pow(10, $dbc / 20.0) * sin(2 * $pi * $bin * $fs * $t / $n + 0.3)}]
        }
        puts $f [format " %.15e  %.15e " $t $v]
    }
    close $f
    return $path
}

# Times start .. start + span: at the sample grid, or random steps up to hmax (fixed seed)
proc grid {fs n {pad 2} {rows_a_sample 1}} {
    set l {}
    set count [expr {($n + $pad) * $rows_a_sample}]
    for {set i 0} {$i < $count} {incr i} {lappend l [expr {$i / double($fs * $rows_a_sample)}]}
    return $l
}
proc random_steps {tend hmax seed} {
    expr {srand($seed)}
    set l {0.0}
    set t 0.0
    while {1} {
        set t [expr {$t + $hmax * (0.2 + 0.8 * rand())}]
        if {$t >= $tend} break
        lappend l $t
    }
    lappend l $tend
    return $l
}

# ---- known spectra ----------------------------------------------------------------------------
test two-tone-1 {a spur at -80 dBc reads 80 dB at its frequency} -body {
    set path [write_record tt1 [grid 1e6 4096] 1e6 4096 3 {9 -80}]
    set r [run -fs 1e6 -n 4096 -cycles 3 -start 0 $path]
    list [near [fig $r sfdr_db] 80.0 0.01] [near [fig $r sfdr_spur_hz] [expr {9 * 1e6 / 4096}] 1e-3] \
         [near [fig $r sfdr_amp_v] 1.5 1e-6]
} -result {1 1 1}

test two-tone-2 {a spur at -74 dBc (twice the amplitude) reads 74 dB} -body {
    set path [write_record tt2 [grid 1e6 4096] 1e6 4096 3 {9 -73.98}]
    near [fig [run -fs 1e6 -n 4096 -cycles 3 -start 0 $path] sfdr_db] 73.98 0.01
} -result 1

test worst-1 {the larger spur wins, below the fundamental} -body {
    set path [write_record w1 [grid 1e6 4096 2 8] 1e6 4096 30 {2 -85 50 -90}]
    set r [run -fs 1e6 -n 4096 -cycles 30 -start 0 $path]
    list [near [fig $r sfdr_db] 85.0 0.01] [near [fig $r sfdr_spur_hz] [expr {2 * 1e6 / 4096}] 1e-3]
} -result {1 1}

test worst-2 {the larger spur wins, above the fundamental} -body {
    set path [write_record w2 [grid 1e6 4096 2 8] 1e6 4096 30 {2 -90 50 -85}]
    set r [run -fs 1e6 -n 4096 -cycles 30 -start 0 $path]
    list [near [fig $r sfdr_db] 85.0 0.01] [near [fig $r sfdr_spur_hz] [expr {50 * 1e6 / 4096}] 1e-3]
} -result {1 1}

test start-offset {samples taken from a later start} -body {
    set times [grid 1e6 4200]
    set path [write_record st [lrange $times 0 end] 1e6 4096 3 {9 -80}]
    near [fig [run -fs 1e6 -n 4096 -cycles 3 -start 100e-6 $path] sfdr_db] 80.0 0.01
} -result 1

test interpolation {a pure sine on simulator-like steps of T/1000 reads above 100 dB} -body {
    # 41 cycles in 4096 samples at 4 MS/s: T = 25 us, steps up to 24 ns
    set path [write_record interp [random_steps 1.03e-3 24e-9 7] 4e6 4096 41 {}]
    expr {[fig [run -fs 4e6 -n 4096 -cycles 41 -start 0 $path] sfdr_db] > 100}
} -result 1

test full-size {the bench's record: 16384 samples, 163 cycles, third harmonic at -90 dBc} -body {
    set path [write_record full [grid 1e6 16384 2 16] 1e6 16384 163 {489 -90}]
    set r [run -fs 1e6 -n 16384 -cycles 163 -start 0 $path]
    list [near [fig $r sfdr_db] 90.0 0.01] [near [fig $r sfdr_spur_hz] [expr {489 * 1e6 / 16384}] 1e-3]
} -result {1 1}

# ---- failures ---------------------------------------------------------------------------------
test coarse-steps {steps above T/1000 fail} -body {
    set path [write_record coarse [grid 1e6 4096] 1e6 4096 30 {}]
    fails [run -fs 1e6 -n 4096 -cycles 30 -start 0 $path] {exceeds T/1000}
} -result 1

test short-record {a record shorter than the samples fails} -body {
    set path [write_record short [grid 1e6 4000 0] 1e6 4096 3 {}]
    fails [run -fs 1e6 -n 4096 -cycles 3 -start 0 $path] {record spans}
} -result 1

test no-signal {a flat record fails} -body {
    set path [write_record flat [grid 1e6 4096] 1e6 4096 0 {}]
    fails [run -fs 1e6 -n 4096 -cycles 3 -start 0 $path] {no signal}
} -result 1

test not-power-of-2 {a sample count that is no power of 2 fails} -body {
    set path [write_record p2 [grid 1e6 3000] 1e6 3000 3 {}]
    fails [run -fs 1e6 -n 3000 -cycles 3 -start 0 $path] {power of 2}
} -result 1

test missing-file {a missing record fails} -body {
    fails [run -fs 1e6 -n 4096 -cycles 3 -start 0 [file join $tmp none.dat]] {no such file}
} -result 1

test garbled {a garbled number fails} -body {
    set path [write_record garbled [grid 1e6 4096] 1e6 4096 3 {}]
    set f [open $path a]
    puts $f " 5.0e-3  1.6.5"
    close $f
    fails [run -fs 1e6 -n 4096 -cycles 3 -start 0 $path] {not a number}
} -result 1

test usage {a missing option fails} -body {
    fails [run -fs 1e6 -n 4096 -start 0 x.dat] {usage}
} -result 1

file delete -force $tmp
cleanupTests
