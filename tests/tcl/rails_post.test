# rails_post.test: tools/rails_post.tcl on node records of known answer

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root tools rails_post.tcl]
set tmp    [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rails_post_test.[pid]]
file mkdir $tmp
unset -nocomplain env(SIGNOFF_DIR)

# Write a record of 0..4 us in 10 ns steps: v(vdd), v(vss), then two nodes, each a PWL.
proc rails_record {name vdd node_a node_b} {
    global tmp
    set path [file join $tmp $name.dat]
    set columns [list [list pwl $vdd] [list pwl {0 0}] [list pwl $node_a] [list pwl $node_b]]
    write_record $path 4e-6 10e-9 {v(vdd) v(vss) v(xdut.ccp) v(xdut.ccn)} $columns
    return $path
}

set flat {0 3.3}
# peaks on a sample: 3.76 V at 2 us, -0.3 V at 1 us, and so on
set high_460 {0 1.65 1.9e-6 1.65 2e-6 3.76 2.1e-6 1.65}
set high_200 {0 1.65 1.9e-6 1.65 2e-6 3.5 2.1e-6 1.65}
set high_300 {0 1.65 1.9e-6 1.65 2e-6 3.6 2.1e-6 1.65}
set low_300  {0 1.65 0.9e-6 1.65 1e-6 -0.3 1.1e-6 1.65}
set low_200  {0 1.65 0.9e-6 1.65 1e-6 -0.2 1.1e-6 1.65}

proc run_rails {path args} {
    global script tmp
    return [run_script $script $tmp -columns 5 {*}$args $path]
}

test rails-1 {excursion above VDD, its node and time} -body {
    set r [run_rails [rails_record a $flat $high_460 {0 1.65}]]
    list [near [fig $r excursion_mv] 460 1e-6] \
        [regexp {v\(xdut\.ccp\), 460 mV above VDD at 2e-06 s} [dict get $r out]]
} -result {1 1}

test rails-2 {excursion below VSS is positive} -body {
    set r [run_rails [rails_record b $flat {0 1.65} $low_300]]
    list [near [fig $r excursion_mv] 300 1e-6] \
        [regexp {v\(xdut\.ccn\), 300 mV below VSS at 1e-06 s} [dict get $r out]]
} -result {1 1}

test rails-3 {nodes inside the rails give the closest approach, negative} -body {
    fig [run_rails [rails_record c $flat {0 3.2} {0 0.3}]] excursion_mv
} -result {-100}

test rails-4 {the worst of above and below, in both orders and both node orders} -body {
    set ra [run_rails [rails_record d $flat $high_200 $low_300]]
    set rb [run_rails [rails_record e $flat $high_300 $low_200]]
    list [near [fig $ra excursion_mv] 300 1e-6] [regexp {xdut\.ccn.*below VSS} [dict get $ra out]] \
        [near [fig $rb excursion_mv] 300 1e-6] [regexp {xdut\.ccp.*above VDD} [dict get $rb out]]
} -result {1 1 1 1}

test rails-5 {each time point against VDD at that time} -body {
    set vdd_dip {0 3.3 2.9e-6 3.3 3e-6 3.0 3.1e-6 3.3}
    set r [run_rails [rails_record f $vdd_dip {0 3.25} {0 1.65}]]
    list [near [fig $r excursion_mv] 250 1e-6] [regexp {at 3e-06 s} [dict get $r out]]
} -result {1 1}

test rails-6 {a missing file fails} -body {
    fails [run_rails [file join $tmp none.dat]] {no such file}
} -result 1

test rails-7 {a garbled line fails} -body {
    set path [file join $tmp garbled.dat]
    set f [open $path w]
    puts $f " time v(vdd) v(vss) v(xdut.ccp) v(xdut.ccn)"
    puts $f "0 3.3 0 1.65 1.65"
    puts $f "1e-9 3.3 0 1.6S 1.65"
    close $f
    fails [run_rails $path] {not a number}
} -result 1

test rails-8 {a missing column fails} -body {
    set path [file join $tmp short.dat]
    set f [open $path w]
    puts $f " time v(vdd) v(vss) v(xdut.ccp)"
    puts $f "0 3.3 0 1.65"
    puts $f "1e-9 3.3 0 1.65"
    close $f
    fails [run_rails $path] {expected 5}
} -result 1

test rails-9 {a record without v(vdd) and v(vss) first fails} -body {
    set path [file join $tmp norail.dat]
    set f [open $path w]
    puts $f " time v(xdut.ccp) v(vss) v(vdd) v(xdut.ccn)"
    puts $f "0 1.65 0 3.3 1.65"
    puts $f "1e-9 1.65 0 3.3 1.65"
    close $f
    fails [run_rails $path] {not v\(vdd\) and v\(vss\)}
} -result 1

file delete -force $tmp
cleanupTests
