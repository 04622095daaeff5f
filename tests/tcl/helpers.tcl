# helpers.tcl: running a post script as signoff does, and building sampled records

package require tcltest 2.5

# Run script with args; -> dict rc, out (stdout), err (stderr), fig (name -> value).
proc run_script {script tmp args} {
    set outfile [file join $tmp stdout.txt]
    set errfile [file join $tmp stderr.txt]
    set rc 0
    if {[catch {exec [info nameofexecutable] $script {*}$args >$outfile 2>$errfile} msg opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set rc [lindex $code 2]
        } else {
            error "could not run $script: $msg"
        }
    }
    foreach v {out err} file [list $outfile $errfile] {
        set f [open $file]
        set $v [read $f]
        close $f
    }
    set fig {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set fig $name $value
        }
    }
    return [dict create rc $rc out $out err $err fig $fig]
}

# A failure: exit 1, a message on stderr matching pat, and no figure on stdout.
proc fails {r pat} {
    expr {[dict get $r rc] == 1 && [dict get $r out] eq "" &&
          [regexp -nocase -- $pat [dict get $r err]]}
}

proc fig {r name} {
    if {[dict get $r rc] != 0} {
        error "run failed: [string trim [dict get $r err]]"
    }
    return [dict get $r fig $name]
}

proc near {a b tol} {
    if {abs($a - $b) <= $tol} {return 1}
    return "$a is not within $tol of $b"
}

# Piecewise-linear value at t of points {t0 v0 t1 v1 ...}, held beyond the ends.
proc pwl {points t} {
    set tp [lindex $points 0]
    set vp [lindex $points 1]
    if {$t <= $tp} {return $vp}
    foreach {tn vn} [lrange $points 2 end] {
        if {$t <= $tn} {
            return [expr {$vp + ($vn - $vp) * ($t - $tp) / ($tn - $tp)}]
        }
        set tp $tn
        set vp $vn
    }
    return $vp
}

# Write a wrdata-style file: names, then one row per time of 0..tend in steps of h; each
# column is a command prefix called with t.
proc write_record {path tend h names columns} {
    set f [open $path w]
    puts $f " time [join $names { }]"
    set n [expr {int(round($tend / $h))}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * $h}]
        set row [format %.10e $t]
        foreach c $columns {
            append row [format " %.10e" [{*}$c $t]]
        }
        puts $f $row
    }
    close $f
}
