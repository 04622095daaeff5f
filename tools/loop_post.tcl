# Loop gain and margins over common mode
#
# Use:  tclsh tools/loop_post.tcl [-bode VCM FILE] [-log LOG] [DIR]
#       DIR defaults to $SIGNOFF_DIR, LOG to DIR/run.log (ngspice's log: a fallback operating point fails)

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
source [file join [file dirname [file normalize [info script]]] oplog.tcl]

namespace eval ::loop_post {
    variable pi [expr {acos(-1.0)}]
}

# Complex numbers as {re im}
proc ::loop_post::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ::loop_post::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# T from the two injections (Middlebrook)
proc ::loop_post::loop_gain {tv ti} {
    lassign $tv vr vi
    lassign $ti ir ii
    set num [cmul $tv $ti]
    lset num 0 [expr {[lindex $num 0] - 1.0}]
    set den [list [expr {$vr + $ir + 2.0}] [expr {$vi + $ii}]]
    return [cdiv $num $den]
}

# Magnitude (dB) and unwrapped phase (deg) of a list of complex values
proc ::loop_post::bode {values} {
    variable pi
    set mags {}
    set phases {}
    set previous ""
    foreach z $values {
        lassign $z re im
        set magnitude [expr {hypot($re, $im)}]
        if {!($magnitude > 0)} {
            error "loop gain is zero"
        }
        lappend mags [expr {20.0 * log10($magnitude)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
        set previous $phase
    }
    return [list $mags $phases]
}

# Interpolate between rows i and i+1 at fraction u, frequency in log f
proc ::loop_post::at_fraction {freqs values i u} {
    set fa [lindex $freqs $i]
    set fb [lindex $freqs [expr {$i + 1}]]
    set va [lindex $values $i]
    set vb [lindex $values [expr {$i + 1}]]
    list [expr {$fa * pow($fb / $fa, $u)}] [expr {$va + ($vb - $va) * $u}]
}

# freqs: increasing (Hz); loop: list of complex T -> dict ugf_hz pm_deg gm_db gm_bound
# Where the phase does not reach -180 deg within the record, the gain margin is -|T| at the
# last frequency, a lower bound (gm_bound 1).
proc ::loop_post::margins {freqs loop} {
    set n [llength $freqs]
    if {$n < 2} {
        error "only $n frequency: no sweep"
    }
    if {[llength $loop] != $n} {
        error "[llength $loop] loop-gain values for $n frequencies"
    }
    for {set i 1} {$i < $n} {incr i} {
        set fa [lindex $freqs [expr {$i - 1}]]
        set fb [lindex $freqs $i]
        if {!($fb > $fa) || !($fa > 0)} {
            error [format "frequency does not increase at row %d (%.9g after %.9g)" \
                       [expr {$i + 1}] $fb $fa]
        }
    }
    lassign [bode $loop] mags phases

    # Find the first 0 dB and -180 deg crossings
    set iu -1
    set ip -1
    for {set j 0} {$j < $n - 1} {incr j} {
        set k [expr {$j + 1}]
        if {$iu < 0 && [lindex $mags $j] >= 0 && [lindex $mags $k] < 0} {
            set iu $j
        }
        if {$ip < 0 && [lindex $phases $j] > -180 && [lindex $phases $k] <= -180} {
            set ip $j
        }
    }
    if {$iu < 0} {
        error [format "|T| does not fall through 0 dB between %.4g and %.4g Hz\
                       (%.2f dB .. %.2f dB)" [lindex $freqs 0] [lindex $freqs end] \
                   [lindex $mags 0] [lindex $mags end]]
    }

    # Read the phase at unity gain
    set ma [lindex $mags $iu]
    set mb [lindex $mags [expr {$iu + 1}]]
    set u [expr {$ma / ($ma - $mb)}]
    lassign [at_fraction $freqs $phases $iu $u] ugf phase_u

    # Read the gain at -180 deg, or at the last frequency
    if {$ip < 0} {
        set gm [expr {-[lindex $mags end]}]
        set bound 1
    } else {
        set pa [lindex $phases $ip]
        set pb [lindex $phases [expr {$ip + 1}]]
        set u [expr {($pa + 180.0) / ($pa - $pb)}]
        lassign [at_fraction $freqs $mags $ip $u] -> mag_p
        set gm [expr {-$mag_p}]
        set bound 0
    }
    return [dict create ugf_hz $ugf pm_deg [expr {180.0 + $phase_u}] gm_db $gm gm_bound $bound]
}

# values: list of numbers -> index of the lowest (the first on a tie)
proc ::loop_post::lowest {values} {
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] < [lindex $values $best]} {
            set best $i
        }
    }
    return $best
}

# One point's file (frequency, Tv re and im, Ti re and im) -> {freqs loop}
proc ::loop_post::read_point {path} {
    set rows [dict get [wrdata::load $path 5] rows]
    set freqs {}
    set loop {}
    set row 1
    foreach r $rows {
        incr row
        lassign $r f vr vi ir ii
        lappend freqs $f
        if {[catch {loop_gain [list $vr $vi] [list $ir $ii]} t]} {
            error [format "%s:%d: Tv + Ti + 2 = 0 at %.6g Hz" $path $row $f]
        }
        lappend loop $t
    }
    return [list $freqs $loop]
}

# dir -> list of lines "name = value"
# The deck writes loop_points.dat (index, Vcm) and loop_K.dat for each point K; every point
# listed must have its file.  A tie in a worst pick goes to the first point.
proc ::loop_post::report {dir} {
    set points [dict get [wrdata::load [file join $dir loop_points.dat] 2] rows]
    set expected 0
    foreach p $points {
        if {[lindex $p 0] != $expected} {
            error "loop_points.dat: index [lindex $p 0] where $expected was expected"
        }
        incr expected
    }

    # Measure each point
    set vcms {}
    set ugfs {}
    set pms {}
    set gms {}
    set lines {}
    foreach p $points {
        lassign $p k vcm
        set k [expr {int($k)}]
        set path [file join $dir loop_$k.dat]
        if {[catch {
            lassign [read_point $path] freqs loop
            set m [margins $freqs $loop]
        } msg]} {
            error [format "point %d (Vcm %.4g V): %s" $k $vcm $msg]
        }
        lappend vcms $vcm
        lappend ugfs [expr {[dict get $m ugf_hz] / 1e6}]
        lappend pms [dict get $m pm_deg]
        lappend gms [dict get $m gm_db]
        lappend lines [format "vcm_v_%d = %.6g" $k $vcm]
        lappend lines [format "ugf_mhz_%d = %.6g" $k [lindex $ugfs end]]
        lappend lines [format "pm_deg_%d = %.6g" $k [lindex $pms end]]
        lappend lines [format "gm_db_%d = %.6g" $k [lindex $gms end]]
    }

    # Pick the worst of each
    foreach {name vcm_name values} [list ugf_mhz ugf_vcm_v $ugfs pm_deg pm_vcm_v $pms \
                                         gain_margin_db gain_margin_vcm_v $gms] {
        set i [lowest $values]
        lappend lines [format "%s = %.6g" $name [lindex $values $i]]
        lappend lines [format "%s = %.6g" $vcm_name [lindex $vcms $i]]
    }
    return $lines
}

# dir, vcm, path: write frequency, |T| (dB) and phase (deg) of the point nearest vcm to path
proc ::loop_post::write_bode {dir vcm path} {
    set points [dict get [wrdata::load [file join $dir loop_points.dat] 2] rows]
    set best ""
    foreach p $points {
        lassign $p k v
        if {$best eq "" || abs($v - $vcm) < abs([lindex $best 1] - $vcm)} {
            set best [list [expr {int($k)}] $v]
        }
    }
    if {$best eq ""} {
        error "loop_points.dat lists no point"
    }
    lassign [read_point [file join $dir loop_[lindex $best 0].dat]] freqs loop
    lassign [bode $loop] mags phases
    set f [open $path w]
    puts $f [format "# loop gain at Vcm %.4g V, written by tools/loop_post.tcl -bode" [lindex $best 1]]
    puts $f " frequency_hz mag_db phase_deg"
    foreach fr $freqs m $mags ph $phases {
        puts $f [format "%.9e %.6f %.4f" $fr $m $ph]
    }
    close $f
}

proc ::loop_post::main {argv} {
    set usage "usage: tclsh tools/loop_post.tcl \[-bode VCM FILE\] \[-log LOG\] \[DIR\]"
    set bode ""
    set log ""
    set dir ""
    while {[llength $argv] > 0} {
        set argv [lassign $argv a]
        switch -- $a {
            -bode {
                if {[llength $argv] < 2} {error $usage}
                set bode [lrange $argv 0 1]
                set argv [lrange $argv 2 end]
            }
            -log {
                if {[llength $argv] == 0} {error $usage}
                set argv [lassign $argv log]
            }
            default {
                if {[string index $a 0] eq "-" || $dir ne ""} {error $usage}
                set dir $a
            }
        }
    }
    if {$dir eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            error "no data folder: SIGNOFF_DIR is not set and no DIR given"
        }
        set dir $::env(SIGNOFF_DIR)
    }

    # Refuse loop gains taken about a fallback operating point
    if {$log eq ""} {
        set log [file join $dir run.log]
    }
    oplog::check $log

    # Everything is computed before the first line is printed: a failure prints no figure.
    set lines [report $dir]
    if {$bode ne ""} {
        write_bode $dir {*}$bode
    }
    puts [join $lines \n]
}

# Run only as a script, not when a test sources the file for its procs.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::loop_post::main $::argv} msg]} {
        puts stderr "loop_post: $msg"
        exit 1
    }
    exit 0
}
