# Model parameters from the block simulations
#
# Use:  tclsh tools/model_fit.tcl -vdd VOLTS GM_FILE LOOP_FOLDER FOLLOWER_FILE MODEL_FILE

package require math::linearalgebra
package require math::optimize

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
source [file join [file dirname [file normalize [info script]]] loop_post.tcl]

namespace eval ::model_fit {
    variable pi [expr {acos(-1.0)}]
    variable degree 6           ;# gm polynomial in x = (vcm - VDD/2) / (VDD/2)
    variable edge 0.1           ;# gm window: edge .. VDD - edge (V)
    variable max_gm_rms_pct 2.0 ;# a fit worse than this is no fit
    variable max_loop_rms 0.03 ;# rms of ln(Tmodel / T) over the fitted band
}

# Least squares polynomial: xs, ys -> coefficients c0 .. c_degree
# With relative = 1 each row is weighted by 1/y, so that the error is relative.
proc ::model_fit::polyfit {xs ys degree {relative 0}} {
    set n [llength $xs]
    if {$n != [llength $ys]} {
        error "[llength $ys] values for $n abscissae"
    }
    if {$n <= $degree} {
        error "$n points for a polynomial of degree $degree"
    }
    set rows {}
    set rhs {}
    foreach x $xs y $ys {
        set w [expr {$relative ? 1.0 / $y : 1.0}]
        set row {}
        set p $w
        for {set k 0} {$k <= $degree} {incr k} {
            lappend row $p
            set p [expr {$p * $x}]
        }
        lappend rows $row
        lappend rhs [expr {$w * $y}]
    }
    return [math::linearalgebra::leastSquaresSVD $rows $rhs]
}

proc ::model_fit::polyval {coefficients x} {
    set y 0.0
    foreach c [lreverse $coefficients] {
        set y [expr {$y * $x + $c}]
    }
    return $y
}

# gm rows {vcm gm itail_n itail_p}, vdd -> dict g (coefficients), rms_pct, isr, gm_mid
proc ::model_fit::gm_fit {rows vdd} {
    variable degree
    variable edge
    variable max_gm_rms_pct
    set half [expr {0.5 * $vdd}]
    set xs {}
    set ys {}
    set isr ""
    set best_mid ""
    foreach r $rows {
        lassign $r vcm gm itail_n itail_p
        if {$vcm < $edge - 1e-3 || $vcm > $vdd - $edge + 1e-3} {
            continue
        }
        if {!($gm > 0)} {
            error [format "gm = %g S at Vcm = %.4g V: a dead or sign-swapped stage" $gm $vcm]
        }
        lappend xs [expr {($vcm - $half) / $half}]
        lappend ys $gm
        if {$best_mid eq "" || abs($vcm - $half) < $best_mid} {
            set best_mid [expr {abs($vcm - $half)}]
            set isr [expr {abs($itail_n) + abs($itail_p)}]
        }
    }
    if {[llength $xs] < 20} {
        error "only [llength $xs] gm rows in the window $edge V .. VDD - $edge V"
    }
    if {[tcl::mathfunc::min {*}$xs] > -1 + ($edge + 0.005) / $half ||
        [tcl::mathfunc::max {*}$xs] < 1 - ($edge + 0.005) / $half} {
        error "the gm rows do not reach both ends of the window"
    }
    set g [polyfit $xs $ys $degree]
    set sum 0.0
    set mean 0.0
    foreach x $xs y $ys {
        set sum [expr {$sum + pow([polyval $g $x] - $y, 2)}]
        set mean [expr {$mean + $y}]
    }
    set n [llength $xs]
    set rms_pct [expr {100.0 * sqrt($sum / $n) / ($mean / $n)}]
    if {$rms_pct > $max_gm_rms_pct} {
        error [format "gm polynomial misses the sweep by %.2f %% rms (at most %.1f)" \
                   $rms_pct $max_gm_rms_pct]
    }
    if {!($isr > 0)} {
        error "no tail current at mid-supply"
    }
    return [dict create g $g rms_pct $rms_pct isr $isr gm_mid [polyval $g 0.0]]
}

# Loop gain of the model:
# A0 (1 + j w tz) / ((1 + j f/f1) (1 - (f/f0)^2 + j f/(q f0)) (1 + j f/f3))
proc ::model_fit::model_loop {f a0 f1 f0 q tz f3} {
    variable pi
    set t [list $a0 [expr {$a0 * 2 * $pi * $f * $tz}]]
    set t [loop_post::cdiv $t [list 1.0 [expr {$f / $f1}]]]
    set t [loop_post::cdiv $t [list [expr {1.0 - ($f / $f0) ** 2}] [expr {$f / ($q * $f0)}]]]
    return [loop_post::cdiv $t [list 1.0 [expr {$f / $f3}]]]
}

# Sum of |ln(Tm / T)|^2 over the rows, phase error wrapped to +-pi
proc ::model_fit::misfit {freqs loop a0 f1 f0 q tz f3} {
    set sum 0.0
    foreach f $freqs t $loop {
        lassign [loop_post::cdiv [model_loop $f $a0 $f1 $f0 $q $tz $f3] $t] re im
        set lm [expr {0.5 * log($re * $re + $im * $im)}]
        set ph [expr {atan2($im, $re)}]
        set sum [expr {$sum + $lm * $lm + $ph * $ph}]
    }
    return $sum
}

proc ::model_fit::high_misfit {freqs loop a0 f1 fu lf0 lq ntz lf3} {
    variable pi
    misfit $freqs $loop $a0 $f1 [expr {exp($lf0)}] [expr {exp($lq)}] \
        [expr {$ntz / (2 * $pi * $fu)}] [expr {exp($lf3)}]
}

# freqs, loop (complex T), UGF -> {A0 f1} from the straight line
# 1/|T|^2 = 1/A0^2 + f^2/(A0 f1)^2 below UGF/30, each row weighted by its own size
proc ::model_fit::dominant_pole {freqs loop fu} {
    set low_f {}
    set low_y {}
    foreach f $freqs t $loop {
        if {$f < $fu / 30.0} {
            lassign $t re im
            lappend low_f [expr {$f * $f}]
            lappend low_y [expr {1.0 / ($re * $re + $im * $im)}]
        }
    }
    if {[llength $low_f] < 5} {
        error "only [llength $low_f] points below UGF/30 = [format %.4g [expr {$fu / 30}]] Hz:\
               start the sweep lower"
    }
    lassign [polyfit $low_f $low_y 1 1] c0 c1
    if {!($c0 > 0) || !($c1 > 0)} {
        error "the loop gain below UGF/30 is not a single pole"
    }
    return [list [expr {1.0 / sqrt($c0)}] [expr {sqrt($c0 / $c1)}]]
}

# freqs, loop (complex T) -> dict a0 f1 f0 q tz f3 rms
# A0 and f1 come from dominant_pole.  The pole pair (f0, q), the zero's time constant tz and the pole f3 come from a simplex fit of
# ln T from UGF/30 to 1.5 times the -180 deg frequency; the loop's parasitic poles above that
# are left out.
proc ::model_fit::loop_fit {freqs loop} {
    variable pi
    variable max_loop_rms
    set m [loop_post::margins $freqs $loop]
    set fu [dict get $m ugf_hz]

    lassign [dominant_pole $freqs $loop $fu] a0 f1

    # Fit the pole pair, zero and pole above it, from a zero in either half plane
    set top [lindex $freqs end]
    if {![dict get $m gm_bound]} {
        set top [expr {min($top, 1.5 * [phase_crossing $freqs $loop])}]
    }
    set band_f {}
    set band_t {}
    foreach f $freqs t $loop {
        if {$f >= $fu / 30.0 && $f <= $top} {
            lappend band_f $f
            lappend band_t $t
        }
    }
    set best ""
    foreach start {-1.0 1.0} {
        set x [list [expr {log(5.0 * $fu)}] [expr {log(0.7)}] $start [expr {log(30.0 * $fu)}]]
        foreach pass {1 2 3} {
            set r [math::optimize::nelderMead \
                       [list ::model_fit::high_misfit $band_f $band_t $a0 $f1 $fu] $x \
                       -scale {0.5 0.5 0.3 0.5} -ftol 1e-10 -maxiter 4000]
            set x [dict get $r x]
        }
        if {$best eq "" || [dict get $r y] < $best} {
            set best [dict get $r y]
            set best_x $x
        }
    }
    lassign $best_x lf0 lq ntz lf3
    set f0 [expr {exp($lf0)}]
    set q [expr {exp($lq)}]
    set tz [expr {$ntz / (2 * $pi * $fu)}]
    set f3 [expr {exp($lf3)}]
    set rms [expr {sqrt($best / [llength $band_f])}]
    if {$rms > $max_loop_rms} {
        error [format "the model's poles and zero miss the loop gain by %.3f rms in ln T (at most %g)" \
                   $rms $max_loop_rms]
    }
    return [dict create a0 $a0 f1 $f1 f0 $f0 q $q tz $tz f3 $f3 rms $rms]
}

# Loss of loop gain near one rail: k = 1 - a exp(-d / v), d the output's distance from the rail
# Two points {d ratio} at d1 < d2, ratio = transistor GBW over the GBW that gm alone gives,
# set a and v so that k(d1) is exact; v follows the fall of the deficit 1 - ratio from d1 to
# d2, taken as at least 1.5 (a deficit that does not fall is no rail effect) and at most 20.
proc ::model_fit::knee_fit {near far} {
    lassign $near d1 ratio1
    lassign $far d2 ratio2
    if {!($d2 > $d1) || !($d1 > 0)} {
        error "knee points at $d1 V and $d2 V from the rail: need 0 < d1 < d2"
    }
    set deficit1 [expr {1.0 - $ratio1}]
    set deficit2 [expr {1.0 - $ratio2}]
    if {$deficit1 <= 0} {
        return [list 0.0 [expr {$d2 - $d1}]]
    }
    set fall [expr {$deficit1 / max($deficit2, $deficit1 / 20.0)}]
    set width [expr {($d2 - $d1) / log(max($fall, 1.5))}]
    return [list [expr {$deficit1 * exp($d1 / $width)}] $width]
}

# First frequency where the phase of T falls through -180 deg
proc ::model_fit::phase_crossing {freqs loop} {
    lassign [loop_post::bode $loop] mags phases
    for {set j 0} {$j < [llength $freqs] - 1} {incr j} {
        if {[lindex $phases $j] > -180 && [lindex $phases [expr {$j + 1}]] <= -180} {
            return [lindex $freqs [expr {$j + 1}]]
        }
    }
    return [lindex $freqs end]
}

# Follower dc rows {vin vout idd} -> dict out_low out_high_drop iq
proc ::model_fit::limits_fit {rows vdd} {
    set first [lindex $rows 0]
    set last [lindex $rows end]
    if {abs([lindex $first 0]) > 1e-3 || abs([lindex $last 0] - $vdd) > 1e-3} {
        error [format "the follower sweep runs %.4g .. %.4g V, not 0 .. %.4g V" \
                   [lindex $first 0] [lindex $last 0] $vdd]
    }
    set out_low [lindex $first 1]
    set out_high_drop [expr {$vdd - [lindex $last 1]}]
    if {!($out_low > 0 && $out_low < 0.15 && $out_high_drop > 0 && $out_high_drop < 0.15)} {
        error [format "output limits %.4g V .. VDD - %.4g V leave the range 0.15 V .. VDD - 0.15 V" \
                   $out_low $out_high_drop]
    }
    set iq ""
    set best ""
    foreach r $rows {
        lassign $r vin vout idd
        if {$best eq "" || abs($vin - 0.5 * $vdd) < $best} {
            set best [expr {abs($vin - 0.5 * $vdd)}]
            set iq [expr {abs($idd)}]
        }
    }
    return [dict create out_low $out_low out_high_drop $out_high_drop iq $iq]
}

# The .model line of the fitted parameters
proc ::model_fit::model_card {gm loop limits knees} {
    set r1 [expr {[dict get $loop a0] / [dict get $gm gm_mid]}]
    set card ".model cgm_buffer_fit cgm_buffer"
    set k 0
    foreach c [dict get $gm g] {
        append card [format " g%d=%.9g" $k $c]
        incr k
    }
    append card [format " r1=%.9g f1=%.9g isr=%.9g" $r1 [dict get $loop f1] [dict get $gm isr]]
    append card [format " f0=%.9g q=%.9g tz=%.9g f3=%.9g" [dict get $loop f0] \
                     [dict get $loop q] [dict get $loop tz] [dict get $loop f3]]
    append card [format " out_low=%.9g out_high_drop=%.9g iq=%.9g" [dict get $limits out_low] \
                     [dict get $limits out_high_drop] [dict get $limits iq]]
    lassign [dict get $knees low] a v
    append card [format " knee_low=%.9g knee_low_width=%.9g" $a $v]
    lassign [dict get $knees high] a v
    append card [format " knee_high=%.9g knee_high_width=%.9g" $a $v]
    return $card
}

# loop_post figures of the transistors and of the model (dicts) -> lines "name = value"
# Each point's UGF error is |model - transistors| / transistors; the worst is the largest
# (the first point on a tie).  Both must list the same common-mode points.
proc ::model_fit::ugf_errors {transistors model} {
    set lines {}
    set worst -1.0
    for {set k 0} {[dict exists $transistors vcm_v_$k] || [dict exists $model vcm_v_$k]} {incr k} {
        foreach side {transistors model} {
            foreach name [list vcm_v_$k ugf_mhz_$k] {
                if {![dict exists [set $side] $name]} {
                    error "the $side give no $name"
                }
            }
        }
        set vcm [dict get $transistors vcm_v_$k]
        if {abs($vcm - [dict get $model vcm_v_$k]) > 1e-6} {
            error [format "point %d is at %.6g V on the transistors and %.6g V on the model" \
                       $k $vcm [dict get $model vcm_v_$k]]
        }
        set ugf_tr [dict get $transistors ugf_mhz_$k]
        set ugf_model [dict get $model ugf_mhz_$k]
        if {!($ugf_tr > 0)} {
            error "transistor UGF $ugf_tr MHz at point $k"
        }
        set error_pct [expr {100.0 * abs($ugf_model - $ugf_tr) / $ugf_tr}]
        lappend lines [format "ugf_transistors_mhz_%d = %.6g" $k $ugf_tr]
        lappend lines [format "ugf_model_mhz_%d = %.6g" $k $ugf_model]
        lappend lines [format "ugf_error_pct_%d = %.4f" $k $error_pct]
        if {$error_pct > $worst} {
            set worst $error_pct
            set worst_vcm $vcm
        }
    }
    if {$k == 0} {
        error "no common-mode point to compare"
    }
    lappend lines [format "ugf_error_pct = %.4f" $worst]
    lappend lines [format "ugf_error_vcm_v = %.6g" $worst_vcm]
    return $lines
}

# The points of a loop folder -> dict mid, low (two nearest 0 V), high (two nearest VDD), each
# a point index or a list of them, and vcm (index -> volts)
proc ::model_fit::pick_points {points vdd} {
    if {[llength $points] < 5} {
        error "[llength $points] common-mode points: the fit needs 5 (two near each rail and mid-supply)"
    }
    set vcm {}
    foreach p $points {
        dict set vcm [expr {int([lindex $p 0])}] [lindex $p 1]
    }
    set order [lsort -real -stride 2 -index 1 $vcm]
    set low [list [lindex $order 0] [lindex $order 2]]
    set high [list [lindex $order end-1] [lindex $order end-3]]
    set mid ""
    dict for {k v} $vcm {
        if {$mid eq "" || abs($v - 0.5 * $vdd) < abs([dict get $vcm $mid] - 0.5 * $vdd)} {
            set mid $k
        }
    }
    if {$mid in $low || $mid in $high} {
        error "no point between the two nearest each rail and mid-supply"
    }
    return [dict create mid $mid low $low high $high vcm $vcm]
}

# Loop folder -> dict low {a v}, high {a v}, ratio (index -> GBW ratio), and the mid fit
proc ::model_fit::loop_and_knees {dir gm vdd} {
    set points [dict get [wrdata::load [file join $dir loop_points.dat] 2] rows]
    set picked [pick_points $points $vdd]
    set vcm [dict get $picked vcm]

    # Fit the loop at mid-supply
    lassign [loop_post::read_point [file join $dir loop_[dict get $picked mid].dat]] freqs loop
    set fit [loop_fit $freqs $loop]
    set gbw_mid [expr {[dict get $fit a0] * [dict get $fit f1]}]
    set gm_mid [polyval [dict get $gm g] [expr {([dict get $vcm [dict get $picked mid]] - 0.5 * $vdd) / (0.5 * $vdd)}]]

    # Fit the loss near each rail
    set result [dict create fit $fit]
    foreach side {low high} {
        set pair {}
        foreach k [dict get $picked $side] {
            set v [dict get $vcm $k]
            lassign [loop_post::read_point [file join $dir loop_$k.dat]] freqs loop
            set fu [dict get [loop_post::margins $freqs $loop] ugf_hz]
            lassign [dominant_pole $freqs $loop $fu] a0 f1
            set x [expr {($v - 0.5 * $vdd) / (0.5 * $vdd)}]
            set ratio [expr {$a0 * $f1 / ($gbw_mid * [polyval [dict get $gm g] $x] / $gm_mid)}]
            dict set result ratio $k $ratio
            lappend pair [list [expr {$side eq "low" ? $v : $vdd - $v}] $ratio]
        }
        dict set result $side [knee_fit {*}$pair]
    }
    return $result
}

proc ::model_fit::main {argv} {
    if {[llength $argv] != 6 || [lindex $argv 0] ne "-vdd"} {
        error "usage: tclsh tools/model_fit.tcl -vdd VOLTS GM_FILE LOOP_FOLDER FOLLOWER_FILE MODEL_FILE"
    }
    lassign $argv -> vdd gm_file loop_dir follower_file model_file
    set vdd [wrdata::number $vdd -vdd]

    # Fit each block
    set gm [gm_fit [dict get [wrdata::load $gm_file 4] rows] $vdd]
    set knees [loop_and_knees $loop_dir $gm $vdd]
    set lf [dict get $knees fit]
    set limits [limits_fit [dict get [wrdata::load $follower_file 3] rows] $vdd]

    # Write the card, then the figures
    set f [open $model_file w]
    puts $f "* generated by tools/model_fit.tcl"
    puts $f [model_card $gm $lf $limits $knees]
    close $f
    puts [format "fit_gm_rms_pct = %.4f" [dict get $gm rms_pct]]
    puts [format "fit_gm_mid_us = %.4f" [expr {1e6 * [dict get $gm gm_mid]}]]
    puts [format "fit_a0_db = %.3f" [expr {20 * log10([dict get $lf a0])}]]
    foreach name {f1 f0 f3} {
        puts [format "fit_%s_hz = %.6g" $name [dict get $lf $name]]
    }
    puts [format "fit_q = %.4f" [dict get $lf q]]
    puts [format "fit_tz_ns = %.6g" [expr {1e9 * [dict get $lf tz]}]]
    puts [format "fit_loop_rms = %.5f" [dict get $lf rms]]
    dict for {k ratio} [dict get $knees ratio] {
        puts [format "fit_gbw_ratio_%d = %.4f" $k $ratio]
    }
    foreach side {low high} {
        lassign [dict get $knees $side] a v
        puts [format "fit_knee_%s = %.5g" $side $a]
        puts [format "fit_knee_%s_width_v = %.4f" $side $v]
    }
    puts [format "fit_out_low_v = %.4f" [dict get $limits out_low]]
    puts [format "fit_out_high_drop_v = %.4f" [dict get $limits out_high_drop]]
    puts [format "fit_iq_ua = %.2f" [expr {1e6 * [dict get $limits iq]}]]
    puts [format "fit_isr_ua = %.2f" [expr {1e6 * [dict get $gm isr]}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::model_fit::main $::argv} msg]} {
        puts stderr "model_fit: $msg"
        exit 1
    }
    exit 0
}
