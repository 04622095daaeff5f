# rails_post.tcl: node excursion beyond the rails
#
# Use:  tclsh tools/rails_post.tcl [-columns N] [FILE]     FILE defaults to $SIGNOFF_DIR/ratings.dat

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval ::rails_post {
    # time, v(vdd), v(vss) and the nodes that benches/ratings.sp writes
    variable columns 36
}

# names and columns as loaded (time, v(vdd), v(vss), nodes ...) -> dict of the worst.
proc ::rails_post::figures {names columns} {
    if {[lindex $names 1] ne "v(vdd)" || [lindex $names 2] ne "v(vss)"} {
        error "columns 2 and 3 are '[lindex $names 1]' and '[lindex $names 2]', not v(vdd) and v(vss)"
    }
    if {[llength $names] < 4} {
        error "no node after v(vdd) and v(vss)"
    }
    lassign $columns times vdd vss
    ::wave::check_times $times

    # Take the larger of v - VDD and VSS - v over every node and time.
    set worst ""
    foreach name [lrange $names 3 end] column [lrange $columns 3 end] {
        foreach t $times v $column high $vdd low $vss {
            set above [expr {$v - $high}]
            set below [expr {$low - $v}]
            if {$above >= $below} {
                set excursion $above
                set side "above VDD"
            } else {
                set excursion $below
                set side "below VSS"
            }
            if {$worst eq "" || $excursion > $worst} {
                set worst $excursion
                set where [list $name $side $t]
            }
        }
    }
    lassign $where node side time
    return [dict create excursion_mv [expr {1e3 * $worst}] node $node side $side time $time]
}

proc ::rails_post::main {argv} {
    variable columns
    set ncols $columns
    set path ""
    while {[llength $argv] > 0} {
        set argv [lassign $argv arg]
        switch -- $arg {
            -columns { set argv [lassign $argv ncols] }
            default {
                if {[string match -* $arg]} {
                    error "unknown option $arg"
                }
                set path $arg
            }
        }
    }
    set data [::wrdata::load [::wrdata::data_path $path ratings.dat] $ncols]
    return [figures [dict get $data names] [::wrdata::columns $data]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    puts stderr "rails_post: reading the node record"
    if {[catch {::rails_post::main $argv} result]} {
        puts stderr "rails_post: $result"
        exit 1
    }
    puts [format "excursion_mv = %.6g" [dict get $result excursion_mv]]
    puts [format "worst node: %s, %.4g mV %s at %.6g s" [dict get $result node] \
              [dict get $result excursion_mv] [dict get $result side] [dict get $result time]]
}
