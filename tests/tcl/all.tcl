# all.tcl: runs every tests/tcl/*.test (each in its own tclsh), prints tcltest's summary line,
# and exits 1 when a test failed, a test file stopped with an error, or no test ran at all.
# Use: tclsh tests/tcl/all.tcl      (or make test-tcl)

package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]]
configure {*}$argv

set files [glob -nocomplain -directory [testsDirectory] *.test]
if {[llength $files] == 0} {
    puts stderr "all.tcl: no *.test file in [testsDirectory]"
    exit 1
}
# tcltest's scratch folder defaults to the working directory; keep it out of the project.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tcltest.[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# runAllTests resets the counts when it prints the summary; keep the total for the check below.
set ran 0
trace add variable ::tcltest::numTests(Total) write {apply {{args} {
    global ran
    if {$::tcltest::numTests(Total) > $ran} {set ran $::tcltest::numTests(Total)}
}}}
set failed [runAllTests]
file delete -force $scratch
if {$ran == 0} {
    puts stderr "all.tcl: no test ran"
    exit 1
}
exit [expr {$failed ? 1 : 0}]
