# model_fit.test: tools/model_fit.tcl on blocks of known parameters

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root tools model_fit.tcl]
set tmp    [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_fit_test.[pid]]
file mkdir $tmp
source $script

set pi [expr {acos(-1.0)}]

proc near {a b tol} {
    if {abs($a - $b) <= $tol} {return 1}
    return "$a is not within $tol of $b"
}

proc near_rel {a b tol} {
    if {abs($a - $b) <= $tol * abs($b)} {return 1}
    return "$a is not within [expr {100 * $tol}] % of $b"
}

# gm rows over 0.1 .. VDD - 0.1 in 25 mV steps from coefficients in x = (vcm - VDD/2)/(VDD/2)
proc gm_rows {vdd coefficients {tails {20e-6 -15e-6}}} {
    set rows {}
    set n [expr {int(round(($vdd - 0.2) / 0.025))}]
    for {set i 0} {$i <= $n} {incr i} {
        set vcm [expr {0.1 + 0.025 * $i}]
        set x [expr {($vcm - $vdd / 2) / ($vdd / 2)}]
        lappend rows [list $vcm [model_fit::polyval $coefficients $x] {*}$tails]
    }
    return $rows
}

# Loop gain over 10 Hz .. 1 GHz, 30 a decade, from the model's own form
proc loop_record {a0 f1 f0 q tz f3} {
    set freqs {}
    set loop {}
    for {set i 0} {$i <= 240} {incr i} {
        set f [expr {10.0 * pow(10, $i / 30.0)}]
        lappend freqs $f
        lappend loop [model_fit::model_loop $f $a0 $f1 $f0 $q $tz $f3]
    }
    return [list $freqs $loop]
}

# Write rows as wrdata does
proc write_rows {name header rows} {
    global tmp
    set path [file join $tmp $name]
    set f [open $path w]
    puts $f $header
    foreach r $rows {
        puts $f " [join [lmap v $r {format %.12e $v}] {  }] "
    }
    close $f
    return $path
}

# Run the script; -> dict rc out err
proc run {args} {
    global script
    set rc 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} out opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "could not run $script: $out"
        }
        set rc [lindex $code 2]
    }
    return [dict create rc $rc out $out]
}

set gm_known {130e-6 2e-6 -9e-6 1e-6 6e-6 -0.5e-6 -2e-6}

# ---- gm polynomial ----------------------------------------------------------------------------
test polyfit-1 {a known polynomial is recovered to 1e-9 of its largest term} -body {
    set xs {}
    set ys {}
    for {set i 0} {$i <= 40} {incr i} {
        set x [expr {-1 + $i / 20.0}]
        lappend xs $x
        lappend ys [model_fit::polyval {1.0 -2.0 0.5 3.0} $x]
    }
    set c [model_fit::polyfit $xs $ys 3]
    lmap a $c b {1.0 -2.0 0.5 3.0} {near $a $b 1e-9}
} -result {1 1 1 1}

test gm-fit-1 {gm coefficients, mid gm and tail current from a known sweep} -body {
    set g [model_fit::gm_fit [gm_rows 3.3 $gm_known] 3.3]
    concat [lmap a [dict get $g g] b $gm_known {near $a $b 1e-12}] \
        [near [dict get $g gm_mid] 130e-6 1e-12] [near [dict get $g isr] 35e-6 1e-12] \
        [near [dict get $g rms_pct] 0 1e-6]
} -result {1 1 1 1 1 1 1 1 1 1}

test gm-fit-2 {the sweep's ends outside the window are left out} -body {
    set rows [gm_rows 3.0 $gm_known]
    set rows [linsert $rows 0 {0.0 -1e-6 0 0}]
    lappend rows {3.0 -1e-6 0 0}
    near [dict get [model_fit::gm_fit $rows 3.0] gm_mid] 130e-6 1e-12
} -result 1

test gm-fit-dead {a gm of the wrong sign fails} -body {
    set rows [gm_rows 3.3 $gm_known]
    lset rows 30 1 -1e-6
    catch {model_fit::gm_fit $rows 3.3} msg
    set msg
} -match glob -result {*dead or sign-swapped*}

test gm-fit-short {a sweep that stops short of the window fails} -body {
    catch {model_fit::gm_fit [lrange [gm_rows 3.3 $gm_known] 0 end-20] 3.3} msg
    set msg
} -match glob -result {*do not reach both ends*}

test gm-fit-step {a gm that a polynomial of degree 6 cannot follow fails} -body {
    set rows {}
    foreach r [gm_rows 3.3 $gm_known] {
        lset r 1 [expr {[lindex $r 0] < 1.65 ? 100e-6 : 160e-6}]
        lappend rows $r
    }
    catch {model_fit::gm_fit $rows 3.3} msg
    set msg
} -match glob -result {*misses the sweep*}

# ---- loop poles and zero ----------------------------------------------------------------------
test loop-fit-1 {poles and a right-half-plane zero are recovered} -body {
    lassign [loop_record 1.5e4 1.4e3 125e6 0.66 -0.47e-9 300e6] freqs loop
    set r [model_fit::loop_fit $freqs $loop]
    list [near_rel [dict get $r a0] 1.5e4 0.005] [near_rel [dict get $r f1] 1.4e3 0.005] \
         [near_rel [dict get $r f0] 125e6 0.02] [near_rel [dict get $r q] 0.66 0.02] \
         [near_rel [dict get $r tz] -0.47e-9 0.05] [near_rel [dict get $r f3] 300e6 0.05]
} -result {1 1 1 1 1 1}

test loop-fit-2 {a left-half-plane zero keeps its sign} -body {
    lassign [loop_record 1e5 200 80e6 0.8 1.0e-9 250e6] freqs loop
    set r [model_fit::loop_fit $freqs $loop]
    list [near_rel [dict get $r tz] 1.0e-9 0.05] [near_rel [dict get $r f0] 80e6 0.02] \
         [near_rel [dict get $r a0] 1e5 0.005]
} -result {1 1 1}

test loop-fit-3 {the fitted model has the loop's UGF and phase margin} -body {
    lassign [loop_record 2e4 1e3 100e6 0.6 -0.3e-9 400e6] freqs loop
    set r [model_fit::loop_fit $freqs $loop]
    set fitted [lmap f $freqs {model_fit::model_loop $f {*}[dict values [dict remove $r rms]]}]
    set m1 [loop_post::margins $freqs $loop]
    set m2 [loop_post::margins $freqs $fitted]
    list [near_rel [dict get $m2 ugf_hz] [dict get $m1 ugf_hz] 0.002] \
         [near [dict get $m2 pm_deg] [dict get $m1 pm_deg] 0.2]
} -result {1 1}

test loop-fit-high-start {a sweep that starts above UGF/30 fails} -body {
    lassign [loop_record 1.5e4 1.4e3 125e6 0.66 -0.47e-9 300e6] freqs loop
    catch {model_fit::loop_fit [lrange $freqs 150 end] [lrange $loop 150 end]} msg
    set msg
} -match glob -result {*start the sweep lower*}

test loop-fit-no-crossing {a loop without a unity-gain crossing fails} -body {
    lassign [loop_record 0.5 1.4e3 125e6 0.66 -0.47e-9 300e6] freqs loop
    catch {model_fit::loop_fit $freqs $loop} msg
    set msg
} -match glob -result {*does not fall through 0 dB*}

test loop-fit-misfit {a loop the model's form cannot follow fails} -body {
    lassign [loop_record 1.5e4 1.4e3 125e6 0.66 -0.47e-9 300e6] freqs loop
    set bent {}
    foreach f $freqs t $loop {
        # a notch at 20 MHz
        set d [list [expr {1.0 - ($f / 20e6) ** 2}] [expr {$f / 20e6 * 0.05}]]
        set n [list [expr {1.0 - ($f / 20e6) ** 2}] [expr {$f / 20e6 * 2.0}]]
        lappend bent [loop_post::cmul $t [loop_post::cdiv $d $n]]
    }
    catch {model_fit::loop_fit $freqs $bent} msg
    set msg
} -match glob -result {*miss the loop gain*}

# ---- output limits ----------------------------------------------------------------------------
test limits-1 {limits and quiescent current from a follower sweep} -body {
    set rows {}
    for {set i 0} {$i <= 66} {incr i} {
        set vin [expr {0.05 * $i}]
        lappend rows [list $vin [expr {min(max($vin, 0.04), 3.24)}] [expr {460e-6 + ($i == 33 ? 0 : 1e-6)}]]
    }
    set l [model_fit::limits_fit $rows 3.3]
    list [near [dict get $l out_low] 0.04 1e-12] [near [dict get $l out_high_drop] 0.06 1e-12] \
         [near [dict get $l iq] 460e-6 1e-15]
} -result {1 1 1}

test limits-short {an output that cannot reach 0.15 V fails} -body {
    set rows {}
    for {set i 0} {$i <= 66} {incr i} {
        set vin [expr {0.05 * $i}]
        lappend rows [list $vin [expr {min(max($vin, 0.2), 3.24)}] 460e-6]
    }
    catch {model_fit::limits_fit $rows 3.3} msg
    set msg
} -match glob -result {*leave the range*}

# ---- worst UGF error --------------------------------------------------------------------------
proc loop_figures {vcms ugfs} {
    set d {}
    set k 0
    foreach v $vcms u $ugfs {
        dict set d vcm_v_$k $v
        dict set d ugf_mhz_$k $u
        incr k
    }
    return $d
}
proc line_value {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)$" $line -> value]} {return $value}
    }
    error "no $name"
}

test ugf-errors-1 {the worst error, largest first} -body {
    set lines [model_fit::ugf_errors [loop_figures {0.15 1.65 3.15} {20 20 20}] \
                   [loop_figures {0.15 1.65 3.15} {18 20.5 21}]]
    list [line_value $lines ugf_error_pct] [line_value $lines ugf_error_vcm_v] \
         [line_value $lines ugf_error_pct_1]
} -result {10.0000 0.15 2.5000}

test ugf-errors-2 {the worst error, largest last} -body {
    set lines [model_fit::ugf_errors [loop_figures {0.15 1.65 3.15} {20 20 20}] \
                   [loop_figures {0.15 1.65 3.15} {21 20.5 24}]]
    list [line_value $lines ugf_error_pct] [line_value $lines ugf_error_vcm_v]
} -result {20.0000 3.15}

test ugf-errors-3 {a model at twice the UGF reads 100 %} -body {
    line_value [model_fit::ugf_errors [loop_figures {1.65} {20}] [loop_figures {1.65} {40}]] ugf_error_pct
} -result 100.0000

test ugf-errors-points {points at other common modes fail} -body {
    catch {model_fit::ugf_errors [loop_figures {0.15 1.65} {20 20}] [loop_figures {0.15 1.5} {20 20}]} msg
    set msg
} -match glob -result {*point 1 is at*}

test ugf-errors-missing {a point missing on one side fails} -body {
    catch {model_fit::ugf_errors [loop_figures {0.15 1.65} {20 20}] [loop_figures {0.15} {20}]} msg
    set msg
} -match glob -result {*the model give no vcm_v_1*}

# ---- loss near the rails ----------------------------------------------------------------------
test knee-fit-1 {a known knee is recovered from two points} -body {
    set r1 [expr {1 - 0.6 * exp(-0.15 / 0.12)}]
    set r2 [expr {1 - 0.6 * exp(-0.25 / 0.12)}]
    lassign [model_fit::knee_fit [list 0.15 $r1] [list 0.25 $r2]] a v
    list [near_rel $a 0.6 1e-9] [near_rel $v 0.12 1e-9]
} -result {1 1}

test knee-fit-2 {no deficit near the rail gives no knee} -body {
    lindex [model_fit::knee_fit {0.15 1.01} {0.25 0.99}] 0
} -result 0.0

test knee-fit-3 {a deficit that does not fall away from the rail is held to a fall of 1.5} -body {
    lassign [model_fit::knee_fit {0.15 0.95} {0.25 0.94}] a v
    list [near_rel $v [expr {0.1 / log(1.5)}] 1e-9] [near [expr {1 - $a * exp(-0.15 / $v)}] 0.95 1e-12]
} -result {1 1}

test knee-fit-order {points given the wrong way round fail} -body {
    catch {model_fit::knee_fit {0.25 0.95} {0.15 0.9}} msg
    set msg
} -match glob -result {*need 0 < d1 < d2*}

test pick-points-1 {points picked by voltage, listed upwards} -body {
    set p [model_fit::pick_points {{0 0.15} {1 0.25} {2 0.4} {3 1.65} {4 2.9} {5 3.05} {6 3.15}} 3.3]
    list [dict get $p mid] [dict get $p low] [dict get $p high]
} -result {3 {0 1} {6 5}}

test pick-points-2 {points picked by voltage, listed downwards} -body {
    set p [model_fit::pick_points {{0 3.15} {1 3.05} {2 2.9} {3 1.65} {4 0.4} {5 0.25} {6 0.15}} 3.3]
    list [dict get $p mid] [dict get $p low] [dict get $p high]
} -result {3 {6 5} {0 1}}

test pick-points-few {four points are too few} -body {
    catch {model_fit::pick_points {{0 0.15} {1 0.25} {2 3.05} {3 3.15}} 3.3} msg
    set msg
} -match glob -result {*the fit needs 5*}

# Write a loop folder: seven points whose GBW follows gm and the knees
proc write_loop_folder {name vdd gm knees} {
    global tmp
    set dir [file join $tmp $name]
    file mkdir $dir
    lassign $knees a_low v_low a_high v_high
    set vcms [list 0.15 0.25 0.4 [expr {$vdd / 2}] [expr {$vdd - 0.4}] [expr {$vdd - 0.25}] [expr {$vdd - 0.15}]]
    set rows {}
    set k 0
    foreach v $vcms {
        lappend rows [list $k $v]
        set x [expr {($v - $vdd / 2) / ($vdd / 2)}]
        set keep [expr {1 - $a_low * exp(-$v / $v_low) - $a_high * exp(-($vdd - $v) / $v_high)}]
        set a0 [expr {1.5e4 * $keep * [model_fit::polyval $gm $x] / [model_fit::polyval $gm 0]}]
        lassign [loop_record $a0 1.4e3 125e6 0.66 -0.47e-9 300e6] freqs loop
        set data {}
        foreach f $freqs t $loop {
            lappend data [list $f {*}$t 1e12 0.0]
        }
        write_rows $name/loop_$k.dat " frequency tv tv ti ti" $data
        incr k
    }
    write_rows $name/loop_points.dat " index vcm" $rows
    return $dir
}

test loop-and-knees {knees and poles from a loop folder} -body {
    set dir [write_loop_folder knees 3.3 $gm_known {0.3 0.1 0.6 0.12}]
    set gm [model_fit::gm_fit [gm_rows 3.3 $gm_known] 3.3]
    set r [model_fit::loop_and_knees $dir $gm 3.3]
    lassign [dict get $r low] a_low v_low
    lassign [dict get $r high] a_high v_high
    list [near_rel [dict get $r fit a0] 1.5e4 0.005] [near_rel $a_low 0.3 0.02] [near_rel $v_low 0.1 0.02] \
         [near_rel $a_high 0.6 0.02] [near_rel $v_high 0.12 0.02]
} -result {1 1 1 1 1}

# ---- the script -------------------------------------------------------------------------------
proc follower_file {} {
    set rows {}
    for {set i 0} {$i <= 66} {incr i} {
        set vin [expr {0.05 * $i}]
        lappend rows [list $vin [expr {min(max($vin, 0.04), 3.24)}] 460e-6]
    }
    return [write_rows follower.dat " v-sweep v(out) idd" $rows]
}

test script-1 {the script writes the model card and prints the fit} -body {
    set gm [write_rows gm.dat " v-sweep gm itail_n itail_p" [gm_rows 3.3 $gm_known]]
    set dir [write_loop_folder script 3.3 $gm_known {0.3 0.1 0.6 0.12}]
    set card [file join $tmp card.mod]
    set r [run -vdd 3.3 $gm $dir [follower_file] $card]
    set f [open $card]
    set text [read $f]
    close $f
    list [dict get $r rc] [regexp {fit_a0_db = 83\.5} [dict get $r out]] \
         [regexp {\.model cgm_buffer_fit cgm_buffer g0=0\.00013 } $text] [regexp { r1=115[0-9]{6}[. ]} $text] \
         [regexp { knee_high=0\.(59|60)[0-9]* knee_high_width=0\.1[12]} $text]
} -result {0 1 1 1 1}

test script-missing {a missing file fails} -body {
    set r [run -vdd 3.3 [file join $tmp none.dat] [file join $tmp script] [follower_file] \
               [file join $tmp out.mod]]
    list [dict get $r rc] [regexp {no such file} [dict get $r out]]
} -result {1 1}

test script-missing-point {a loop folder without one of its points fails} -body {
    set gm [write_rows gm.dat " v-sweep gm itail_n itail_p" [gm_rows 3.3 $gm_known]]
    set dir [write_loop_folder cut 3.3 $gm_known {0.3 0.1 0.6 0.12}]
    file delete [file join $dir loop_5.dat]
    set r [run -vdd 3.3 $gm $dir [follower_file] [file join $tmp out.mod]]
    list [dict get $r rc] [regexp {loop_5.dat: no such file} [dict get $r out]]
} -result {1 1}

test script-garbled {a garbled gm file fails} -body {
    set path [file join $tmp garbled.dat]
    set f [open $path w]
    puts $f " v-sweep gm itail_n itail_p"
    puts $f " 0.1 1.3e-4 2e-5"
    close $f
    set r [run -vdd 3.3 $path [file join $tmp script] [follower_file] [file join $tmp out.mod]]
    list [dict get $r rc] [regexp {3 numbers, expected 4} [dict get $r out]]
} -result {1 1}

file delete -force $tmp
cleanupTests
