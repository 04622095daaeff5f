# oplog.test: fallback operating points in ngspice logs

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
set tmp   [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] oplog_test.[pid]]
file mkdir $tmp
source [file join $root tools oplog.tcl]

proc write_log {name text} {
    set path [file join $::tmp $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc check_message {path} {
    if {[catch {oplog::check $path} msg]} {return $msg}
    return "passed: $msg"
}

puts "oplog: clean, fallback and broken logs"

test clean {gmin stepping alone passes and is counted} -body {
    oplog::check [file join $cases oplog_clean.txt]
} -result 2

test source-stepping {source stepping fails and names its line} -body {
    check_message [file join $cases oplog_source_stepping.txt]
} -match regexp -result {line 18: an operating point took ngspice's source-stepping fallback}

test transient {the transient fallback fails at the first fallback of the chain} -body {
    check_message [file join $cases oplog_transient.txt]
} -match regexp -result {line 14: .*source-stepping fallback}

test transient-alone {a transient op without source stepping fails too} -body {
    set path [write_log transient_only.log "Circuit: * run\nNote: Starting dynamic gmin stepping\nNote: Transient op started\n"]
    check_message $path
} -match regexp -result {line 3: .*transient fallback}

test fallback-first {a fallback after clean points fails, in either order of the points} -body {
    set late [write_log late.log "Circuit: * run\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNote: Transient op started\n"]
    set early [write_log early.log "Circuit: * run\nNote: Transient op started\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"]
    list [regexp {line 4: .*transient} [check_message $late]] [regexp {line 2: .*transient} [check_message $early]]
} -result {1 1}

test missing {a missing log fails} -body {
    check_message [file join $tmp no_such.log]
} -match regexp -result {no readable ngspice log}

test no-name {no log named fails} -body {
    check_message ""
} -result {no ngspice log named}

test empty {an empty log fails} -body {
    check_message [write_log empty.log "\n  \n"]
} -match regexp -result {empty}

test garbled {a file that is not an ngspice log fails} -body {
    check_message [write_log garbled.log "v-sweep gm\n0.1 1e-4\n"]
} -match regexp -result {not an ngspice log}

file delete -force $tmp
cleanupTests
