# startup_post.test: tools/startup_post.tcl on piecewise-linear power-up records of known answer

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root tools startup_post.tcl]
set tmp    [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] startup_post_test.[pid]]
file mkdir $tmp
unset -nocomplain env(SIGNOFF_DIR)

# VDD: up in 0-1 us (90 % at 0.9 us), down at 8-8.5 us, up in 9-10 us (90 % at 9.9 us)
set vdd_pwl {0 0 1e-6 3.3 8e-6 3.3 8.5e-6 0 9e-6 0 10e-6 3.3}
# EN at 17 us, DONE 114.5 clocks later (28.45 us)
set en_pwl {0 0 17e-6 0 17.002e-6 1.2}
set done_pwl {0 0 28.45e-6 0 28.452e-6 1.2}
set in_pwl {0 0.5 35e-6 0.5}

# Write a top.dat whose OUT - IN is the PWL err.
proc top_record {name err {vdd ""} {done ""}} {
    global tmp vdd_pwl en_pwl done_pwl in_pwl
    if {$vdd eq ""} {set vdd $vdd_pwl}
    if {$done eq ""} {set done $done_pwl}
    set path [file join $tmp $name.dat]
    write_record $path 35e-6 10e-9 {v(vdd) v(out) v(in) v(en) v(done)} [list \
        [list pwl $vdd] [list out_at $err] [list pwl $in_pwl] [list pwl $en_pwl] [list pwl $done]]
    return $path
}
proc out_at {err t} {
    global in_pwl
    expr {[pwl $in_pwl $t] + [pwl $err $t]}
}

# err: 0.5 V until 2 us, 0 at 3 us (20 mV at 2.96 us); 0.3 V in power-up 2 until 11 us, 0 at
# 11.3 us (20 mV at 11.28 us); tracking errors 0.1, 0.3, 0.2 mV at the three points
set err_a {0 0.5 2e-6 0.5 3e-6 0 9e-6 0 9.01e-6 0.3 11e-6 0.3 11.3e-6 0
           29.9e-6 0 29.91e-6 1e-4 31.9e-6 1e-4 31.91e-6 3e-4 33.9e-6 3e-4 33.91e-6 2e-4}
# the same with power-up 2 slower (20 mV at 13.28 us) and the worst point first
set err_b {0 0.5 2e-6 0.5 3e-6 0 9e-6 0 9.01e-6 0.3 13e-6 0.3 13.3e-6 0
           29.9e-6 0 29.91e-6 4e-4 31.9e-6 4e-4 31.91e-6 3e-4 33.9e-6 3e-4 33.91e-6 2e-4}

test startup-1 {start-up of each power-up from VDD at 90 %, worst of the two} -body {
    set r [run_script $script $tmp [top_record a $err_a]]
    list [near [fig $r startup1_us] 2.06 1e-4] [near [fig $r startup2_us] 1.38 1e-4] \
        [near [fig $r startup_us] 2.06 1e-4]
} -result {1 1 1}

test startup-2 {the worst power-up picked when it is the second} -body {
    set r [run_script $script $tmp [top_record b $err_b]]
    list [near [fig $r startup2_us] 3.38 1e-4] [near [fig $r startup_us] 3.38 1e-4]
} -result {1 1}

test startup-3 {tracking errors at the three points and their worst, in both orders} -body {
    set ra [run_script $script $tmp [top_record a $err_a]]
    set rb [run_script $script $tmp [top_record b $err_b]]
    list [near [fig $ra track1_mv] 0.1 1e-6] [near [fig $ra track2_mv] 0.3 1e-6] \
        [near [fig $ra track3_mv] 0.2 1e-6] [near [fig $ra track_error_mv] 0.3 1e-6] \
        [near [fig $rb track_error_mv] 0.4 1e-6]
} -result {1 1 1 1 1}

test startup-4 {clocks from EN to DONE} -body {
    near [fig [run_script $script $tmp [top_record a $err_a]] done_clocks] 114.5 1e-3
} -result 1

test startup-5 {OUT within 20 mV before VDD reaches 90 %: start-up 0} -body {
    set err {0 0.5 0.6e-6 0.5 0.7e-6 0 9e-6 0 9.01e-6 0.3 11e-6 0.3 11.3e-6 0}
    near [fig [run_script $script $tmp [top_record early $err]] startup1_us] 0 1e-9
} -result 1

test startup-6 {OUT still 50 mV away at the window's end: not started (99)} -body {
    set err {0 0.5 2e-6 0.5 3e-6 0.05 9e-6 0.05 9.01e-6 0.3 11e-6 0.3 11.3e-6 0}
    set r [run_script $script $tmp [top_record stuck $err]]
    list [fig $r startup1_us] [fig $r startup_us]
} -result {99 99}

test startup-7 {OUT within 20 mV, away again, back inside the last 1 us: not started (99)} -body {
    set err {0 0.5 2e-6 0.5 3e-6 0 5e-6 0 5.1e-6 0.1 7.4e-6 0.1 7.5e-6 0
             9e-6 0 9.01e-6 0.3 11e-6 0.3 11.3e-6 0}
    fig [run_script $script $tmp [top_record late $err]] startup1_us
} -result 99

test startup-8 {a missing file fails} -body {
    fails [run_script $script $tmp [file join $tmp none.dat]] {no such file}
} -result 1

test startup-9 {a garbled file fails} -body {
    set path [file join $tmp garbled.dat]
    set f [open $path w]
    puts $f " time v(vdd) v(out) v(in) v(en) v(done)"
    puts $f "0 0 0.5 0.5 0 0"
    puts $f "1e-9 nan 0.5 0.5 0 0"
    close $f
    fails [run_script $script $tmp $path] {not a finite number}
} -result 1

test startup-10 {one VDD rise for two power-ups fails} -body {
    set path [top_record one_rise $err_a {0 0 1e-6 3.3}]
    fails [run_script $script $tmp $path] {fewer than the 2 power-ups}
} -result 1

test startup-11 {no DONE rise fails} -body {
    set path [top_record no_done $err_a "" {0 0 35e-6 0}]
    fails [run_script $script $tmp $path] {DONE never rises}
} -result 1

test startup-12 {a tracking window past the record's end fails} -body {
    set path [top_record a $err_a]
    fails [run_script $script $tmp -points {34e-6 36e-6} $path] {outside the record}
} -result 1

file delete -force $tmp
cleanupTests
