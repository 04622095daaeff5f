# wave.test: tools/wave.tcl on short records of known answer

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. .. tools wave.tcl]

# a triangle 0 -> 2 V over 0-2 s, back to 0 at 4 s
set t {0 1 2 3 4}
set v {0 1 2 1 0}

test wave-1 {mean over a window with interpolated ends} -body {
    list [::wave::mean $t $v 0 4] [::wave::mean $t $v 0.5 1.5] [::wave::mean $t $v 1 3]
} -result {1.0 1.0 1.5}

test wave-2 {value between samples} -body {
    list [::wave::value $t $v 0.25] [::wave::value $t $v 2.5] [::wave::value $t $v 4]
} -result {0.25 1.5 0}

test wave-3 {crossings by direction, in time order} -body {
    list [::wave::crossings $t $v 0.5 rise] [::wave::crossings $t $v 0.5 fall] \
        [::wave::crossings $t $v 1.5 both]
} -result {0.5 3.5 {1.5 2.5}}

test wave-4 {a window outside the record fails} -body {
    ::wave::mean $t $v 3 5 "tail"
} -returnCodes error -match glob -result {tail: window 3 to 5 s lies outside the record*}

test wave-5 {a window of no width fails} -body {
    ::wave::mean $t $v 2 2
} -returnCodes error -match glob -result {*has no width}

test wave-6 {times that do not increase fail} -body {
    ::wave::check_times {0 1 1 2}
} -returnCodes error -match glob -result {time does not increase at row 3*}

test wave-7 {one row is no record} -body {
    ::wave::check_times {0}
} -returnCodes error -result {only 1 row: no record}

test wave-8 {an unknown crossing direction fails} -body {
    ::wave::crossings $t $v 1 up
} -returnCodes error -match glob -result {*rise, fall or both}

test wave-9 {a value outside the record fails} -body {
    ::wave::value $t $v -1
} -returnCodes error -match glob -result {value at -1 s lies outside*}

cleanupTests
