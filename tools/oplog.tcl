# Operating-point fallbacks in an ngspice log

namespace eval ::oplog {
    # ngspice 45 prints these when dynamic gmin stepping gave up; a figure read from such an
    # operating point rests on a source ramp or a transient, which leave latches undecided
    variable fallbacks {
        {Starting source stepping}  {source-stepping}
        {Transient op started}      {transient}
    }
}

# Fail on a missing or empty log and on any fallback; return the number of operating points
# that needed gmin stepping (which is fine)
proc ::oplog::check {path} {
    variable fallbacks
    if {$path eq ""} {
        error "no ngspice log named"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no readable ngspice log, so its operating points cannot be judged"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    if {[string trim $text] eq ""} {
        error "$path: the ngspice log is empty"
    }
    if {![regexp -line {^(Circuit: |Doing analysis at TEMP)} $text]} {
        error "$path: not an ngspice log (no circuit or analysis line)"
    }

    set gmin 0
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach {message name} $fallbacks {
            if {[string first $message $line] >= 0} {
                error "$path line $number: an operating point took ngspice's $name fallback ([string trim $line])"
            }
        }
        if {[string first {Starting dynamic gmin stepping} $line] >= 0} {
            incr gmin
        }
    }
    return $gmin
}
