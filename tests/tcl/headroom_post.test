# headroom_post.test: tools/headroom_post.tcl on written logs with known answers

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root tools headroom_post.tcl]
source $script
set tmp    [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] headroom_test.[pid]]
file mkdir $tmp
unset -nocomplain env(SIGNOFF_DIR)

# Run the script on a log holding text (under an ngspice circuit line if it has none); -> {rc stdout stderr}
proc run {text} {
    global script tmp
    if {![string match "*Circuit: *" $text]} {
        set text "Circuit: * headroom case\n$text"
    }
    set log [file join $tmp run.log]
    set f [open $log w]
    puts -nonewline $f $text
    close $f
    set rc 0
    if {[catch {exec [info nameofexecutable] $script $log >$tmp/out 2>$tmp/err} msg opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {error "could not run $script: $msg"}
        set rc [lindex $code 2]
    }
    set out [exec cat $tmp/out]
    set err [exec cat $tmp/err]
    return [list $rc $out $err]
}

proc figure {out name} {
    if {![regexp -line "^$name = (\\S+)\$" $out -> value]} {return "missing"}
    return $value
}

# Two devices at two points: margins 0.5 - 0.2 = 300 mV and 0.25 - 0.3 = -50 mV
set log "Circuit: headroom\nhd 0.1 xcore.xm8 -2.9e-05 -0.5 -0.2\nhd 0.1 xsum.xmb1 9.4e-05 0.25 0.3\n"
append log "hd 1.65 xcore.xm8 -7e-06 -0.4 -0.15\nhd 1.65 xsum.xmb1 6.3e-05 0.35 0.2\n"

test headroom-1.1 {least margin -50 mV, its device and common mode} -body {
    lassign [run $log] rc out err
    list $rc [figure $out headroom_mv] [figure $out headroom_vcm_v] [figure $out devices_on] \
        [regexp {xsum.xmb1 at Vcm 0.1 V} $out]
} -result {0 -50.000 0.1 4 1}

test headroom-1.2 {pMOS signs: |vds| - |vdss|, not vds - vdss} -body {
    lassign [run "hd 2.0 xcore.xm7 -3e-05 -0.30 -0.24\n"] rc out err
    list $rc [figure $out headroom_mv]
} -result {0 60.000}

# Worst first and worst last
test headroom-2.1 {worst on the first line} -body {
    lassign [run "hd 0.1 a 1e-5 0.2 0.3\nhd 0.2 b 1e-5 0.5 0.3\nhd 0.3 c 1e-5 0.6 0.3\n"] rc out err
    list $rc [figure $out headroom_mv] [figure $out headroom_vcm_v]
} -result {0 -100.000 0.1}

test headroom-2.2 {worst on the last line} -body {
    lassign [run "hd 0.1 a 1e-5 0.6 0.3\nhd 0.2 b 1e-5 0.5 0.3\nhd 0.3 c 1e-5 0.2 0.3\n"] rc out err
    list $rc [figure $out headroom_mv] [figure $out headroom_vcm_v]
} -result {0 -100.000 0.3}

test headroom-3.1 {a device below 0.5 uA is off and left out} -body {
    lassign [run "hd 0.1 off 1e-9 0.0 0.3\nhd 0.1 on 1e-5 0.5 0.3\n"] rc out err
    list $rc [figure $out headroom_mv] [figure $out devices_on]
} -result {0 200.000 1}

# Groups: fc_sum -50 mV (xmb1), reversal 300 mV (xm8), core 100 mV (xm19), bias 20 mV (xmi1)
set grouped "hd 0.1 xcore.xm8 -2.9e-05 -0.5 -0.2\nhd 0.1 xsum.xmb1 9.4e-05 0.25 0.3\n"
append grouped "hd 0.1 xcore.xm19 1e-05 0.4 0.3\nhd 1.65 xbias.xmi1 5e-06 0.32 0.3\n"
append grouped "hd 1.65 xsum.xmc2 -6e-05 -0.5 -0.2\nhd 1.65 xcore.xm18b 1e-05 0.9 0.3\n"

test headroom-5.1 {least margin of each group, its device and common mode} -body {
    lassign [run $grouped] rc out err
    list $rc [figure $out fc_sum_mv] [figure $out reversal_mv] [figure $out core_mv] \
        [figure $out bias_mv] [figure $out bias_vcm_v] [figure $out headroom_mv] \
        [regexp {headroom fc_sum: least margin -50.0 mV, xsum.xmb1 at Vcm 0.1 V} $out]
} -result {0 -50.000 300.000 100.000 20.000 1.65 -50.000 1}

test headroom-5.2 {a group's worst on its last line} -body {
    lassign [run "hd 0.1 xcore.xm16 1e-5 0.6 0.3\nhd 0.2 xcore.xm10a -1e-5 -0.2 -0.3\n"] rc out err
    list $rc [figure $out reversal_mv] [figure $out reversal_vcm_v]
} -result {0 -100.000 0.2}

test headroom-5.3 {a group's worst on its first line} -body {
    lassign [run "hd 0.1 xcore.xm10a -1e-5 -0.2 -0.3\nhd 0.2 xcore.xm16 1e-5 0.6 0.3\n"] rc out err
    list $rc [figure $out reversal_mv] [figure $out reversal_vcm_v]
} -result {0 -100.000 0.1}

test headroom-5.4 {M4, M12 and the pairs are core, not reversal; M7 and M18a are reversal} -body {
    list [::headroom_post::group xcore.xm4] [::headroom_post::group xcore.xm12] \
        [::headroom_post::group xcore.xm22] [::headroom_post::group xcore.xm7] \
        [::headroom_post::group XCORE.XM18A] [::headroom_post::group xsum.xmt1] \
        [::headroom_post::group xbias.xmcnf]
} -result {core core core reversal reversal fc_sum bias}

test headroom-5.5 {a group whose devices are all off is reported, not a figure} -body {
    lassign [run "hd 0.1 xbias.xmi1 1e-9 0.0 0.3\nhd 0.1 xsum.xmb1 1e-5 0.5 0.3\n"] rc out err
    list $rc [figure $out bias_mv] [regexp {headroom bias: no device on} $out] [figure $out fc_sum_mv]
} -result {0 missing 1 200.000}

# Inputs that must fail
test headroom-4.1 {no hd line fails} -body {
    lassign [run "Circuit: nothing\n"] rc out err
    list $rc [figure $out headroom_mv] [regexp {no 'hd' line} $err]
} -result {1 missing 1}

test headroom-4.2 {a garbled hd line fails} -body {
    lassign [run "hd 0.1 xcore.xm8 -2.9e-05 -0.5\n"] rc out err
    list $rc [figure $out headroom_mv]
} -result {1 missing}

test headroom-4.3 {a value that is no number fails} -body {
    lassign [run "hd 0.1 xcore.xm8 nan -0.5 -0.2\n"] rc out err
    list $rc [figure $out headroom_mv]
} -result {1 missing}

test headroom-4.4 {every device off fails} -body {
    lassign [run "hd 0.1 a 1e-9 0.5 0.3\n"] rc out err
    list $rc [figure $out headroom_mv]
} -result {1 missing}

test headroom-4.5 {a missing log fails} -body {
    set rc [catch {exec [info nameofexecutable] $script [file join $tmp nolog]} msg]
    list $rc [regexp {cannot read} $msg]
} -result {1 1}

test headroom-6.1 {a log whose operating point took the transient or source-stepping fallback fails} -body {
    lassign [run "${log}Note: Starting source stepping\n"] rc1 out1 err1
    lassign [run "Note: Transient op started\n$log"] rc2 out2 err2
    list $rc1 [regexp {source-stepping fallback} $err1] $rc2 [regexp {transient fallback} $err2] $out1$out2
} -result {1 1 1 1 {}}

file delete -force $tmp
cleanupTests
