# trim_post.test: tools/trim_post.tcl on piecewise-linear trim records of known answer

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root tools trim_post.tcl]
set tmp    [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] trim_post_test.[pid]]
file mkdir $tmp
unset -nocomplain env(SIGNOFF_DIR)

set en_pwl {0 0 1e-6 0 1.002e-6 1.2}
set done_pwl {0 0 12.45e-6 0 12.452e-6 1.2}

# Write a trim.dat: OUT - IN from the PWL d, bits 5..0 from the code (set at 5 us).
proc trim_record {name d code {done ""}} {
    global tmp en_pwl done_pwl
    if {$done eq ""} {set done $done_pwl}
    set columns [list [list pwl $d] [list pwl $en_pwl] [list pwl $done]]
    for {set k 0} {$k < 6} {incr k} {
        set level [expr {($code >> $k) & 1 ? 1.2 : 0.0}]
        lappend columns [list pwl [list 0 0 5e-6 0 5.002e-6 $level]]
    }
    set path [file join $tmp $name.dat]
    write_record $path 15.3e-6 5e-9 {d v(en) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)} $columns
    return $path
}

# -0.2 mV before the trim; 0.1, 0.15, -0.05 mV at VDD/2, low and high common mode
set d_a {0 -2e-4 1.1e-6 -2e-4 1.2e-6 5e-3 12.9e-6 1e-4 13.9e-6 1e-4 13.95e-6 1.5e-4
         14.9e-6 1.5e-4 14.95e-6 -5e-5}
# the same order reversed: -0.05, 0.15, 0.1 mV
set d_b {0 -2e-4 1.1e-6 -2e-4 1.2e-6 5e-3 12.9e-6 -5e-5 13.9e-6 -5e-5 13.95e-6 1.5e-4
         14.9e-6 1.5e-4 14.95e-6 1e-4}

test trim-1 {offsets over the windows, before and after the trim} -body {
    set r [run_script $script $tmp [trim_record a $d_a 45]]
    list [near [fig $r vos_untrimmed_mv] -0.2 1e-6] [near [fig $r vos_mid_mv] 0.1 1e-6] \
        [near [fig $r vos_lo_mv] 0.15 1e-6] [near [fig $r vos_hi_mv] -0.05 1e-6] \
        [near [fig $r vos_abs_mv] 0.1 1e-6]
} -result {1 1 1 1 1}

test trim-2 {offset change over common mode, largest and smallest in both orders} -body {
    set ra [run_script $script $tmp [trim_record a $d_a 45]]
    set rb [run_script $script $tmp [trim_record b $d_b 45]]
    list [near [fig $ra vos_cm_delta_mv] 0.2 1e-6] [near [fig $rb vos_cm_delta_mv] 0.2 1e-6] \
        [near [fig $rb vos_abs_mv] 0.05 1e-6]
} -result {1 1 1}

test trim-3 {clocks from EN to DONE} -body {
    near [fig [run_script $script $tmp [trim_record a $d_a 45]] done_clocks] 114.5 1e-3
} -result 1

test trim-4 {trim code from the bits, LSB first} -body {
    list [fig [run_script $script $tmp [trim_record a $d_a 45]] trim_code] \
        [fig [run_script $script $tmp [trim_record c $d_a 6]] trim_code]
} -result {45 6}

test trim-5 {DONE after the trimmed-offset window starts fails} -body {
    set path [trim_record late $d_a 45 {0 0 13.1e-6 0 13.102e-6 1.2}]
    fails [run_script $script $tmp $path] {after the trimmed-offset window}
} -result 1

test trim-6 {no DONE fails} -body {
    set path [trim_record no_done $d_a 45 {0 0 15.3e-6 0}]
    fails [run_script $script $tmp $path] {DONE never rises}
} -result 1

test trim-7 {a window past the record's end fails} -body {
    fails [run_script $script $tmp -hi {15.0e-6 15.5e-6} [trim_record a $d_a 45]] {outside the record}
} -result 1

test trim-8 {a missing file fails} -body {
    fails [run_script $script $tmp [file join $tmp none.dat]] {no such file}
} -result 1

test trim-9 {a row with a column short fails} -body {
    set path [file join $tmp short.dat]
    set f [open $path w]
    puts $f " time d v(en) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)"
    puts $f "0 0 0 0 0 0 0 0 0 0"
    puts $f "1e-9 0 0 0 0 0 0 0 0"
    close $f
    fails [run_script $script $tmp $path] {row 3|numbers}
} -result 1

file delete -force $tmp
cleanupTests
