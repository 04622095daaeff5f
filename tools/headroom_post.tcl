# headroom_post.tcl: least Vds - Vdsat of the devices that must stay saturated

# Devices under 0.5 uA are off and left out; a log with no 'hd VCM DEVICE IDS VDS VDSS' line,
# a garbled one, or no device on fails.  The least margin is printed in all and for each group of
# devices: fc_sum (xsum.*), reversal (the reversal mirrors M7-M10 and M15-M18), bias (xbias.*)
# and core (the rest of cgm_core: M4, M12 and the pairs).
source [file join [file dirname [file normalize [info script]]] oplog.tcl]

namespace eval ::headroom_post {
    variable ion 0.5e-6
}

# lines of text -> list of {vcm device ids vds vdss}, or an error
proc ::headroom_post::parse {text} {
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match "hd *" $line]} {continue}
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            error "line $number: '$line' is not 'hd VCM DEVICE IDS VDS VDSS'"
        }
        lassign $fields tag vcm device ids vds vdss
        foreach value [list $vcm $ids $vds $vdss] {
            if {![string is double -strict $value]} {
                error "line $number: '$value' is not a number in '$line'"
            }
        }
        lappend rows [list $vcm $device $ids $vds $vdss]
    }
    if {[llength $rows] == 0} {
        error "no 'hd' line: the bench printed no device"
    }
    return $rows
}

# device name -> its group
proc ::headroom_post::group {device} {
    set name [string tolower $device]
    if {[string match "xsum.*" $name]} {return fc_sum}
    if {[string match "xbias.*" $name]} {return bias}
    if {[regexp {^xcore\.xm([0-9]+)[a-z]?$} $name -> digits]} {
        scan $digits %d number
        if {($number >= 7 && $number <= 10) || ($number >= 15 && $number <= 18)} {return reversal}
    }
    return core
}

# rows -> dict group -> rows of that group, in the order of the groups' first lines
proc ::headroom_post::groups {rows} {
    set result [dict create]
    foreach r $rows {
        dict lappend result [group [lindex $r 1]] $r
    }
    return $result
}

# rows -> dict margin_mv vcm device on
proc ::headroom_post::least {rows} {
    variable ion
    set best ""
    set on 0
    foreach r $rows {
        lassign $r vcm device ids vds vdss
        if {abs($ids) < $ion} {continue}
        incr on
        set margin [expr {1e3 * (abs($vds) - abs($vdss))}]
        if {$best eq "" || $margin < [lindex $best 0]} {
            set best [list $margin $vcm $device]
        }
    }
    if {$on == 0} {
        error "no device carries $ion A or more"
    }
    lassign $best margin vcm device
    return [dict create margin_mv $margin vcm $vcm device $device on $on]
}

proc ::headroom_post::main {argv} {
    if {[llength $argv] > 1} {
        error "usage: tclsh tools/headroom_post.tcl \[LOG\]"
    }
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set path [file join $::env(SIGNOFF_DIR) run.log]
    } else {
        error "no log: SIGNOFF_DIR is not set and no LOG given"
    }
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set rows [parse $text]
    set worst [least $rows]

    # refuse margins read from a fallback operating point
    oplog::check $path

    # report each group that has a conducting device
    dict for {name members} [groups $rows] {
        if {[catch {least $members} figure]} {
            puts "headroom $name: no device on"
            continue
        }
        puts [format "headroom %s: least margin %.1f mV, %s at Vcm %s V" $name \
            [dict get $figure margin_mv] [dict get $figure device] [dict get $figure vcm]]
        puts [format "%s_mv = %.3f" $name [dict get $figure margin_mv]]
        puts [format "%s_vcm_v = %s" $name [dict get $figure vcm]]
    }

    puts [format "headroom: least margin %.1f mV, %s at Vcm %s V" \
        [dict get $worst margin_mv] [dict get $worst device] [dict get $worst vcm]]
    puts [format "headroom_mv = %.3f" [dict get $worst margin_mv]]
    puts [format "headroom_vcm_v = %s" [dict get $worst vcm]]
    puts [format "devices_on = %d" [dict get $worst on]]
}

# Run only as a script, not when a test sources the file for its procs.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::headroom_post::main $::argv} msg]} {
        puts stderr "headroom_post: $msg"
        exit 1
    }
    exit 0
}
