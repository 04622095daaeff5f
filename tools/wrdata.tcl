# wrdata.tcl: strict reader of the files ngspice writes with `wrdata` under
# `set wr_singlescale` and `set wr_vecnames`:
#
#    v-sweep         gm              i(vtn)          i(vtp)
#    1.00000000e-01  1.00000000e-04  2.00000000e-05 -1.80000000e-05
#
# one line of column names, then rows of decimal numbers, all separated by blanks.
# Columns are taken by position; the names are kept only for messages.
# Anything else is an error, never a guess: a missing or empty file, a row with
# fewer or more numbers than there are names, a word that is not a decimal number
# (nan, inf, 1.0.0, 0x10), a blank line inside the data (ngspice separates the
# blocks of a nested sweep that way), a second header.
# Lines starting with '#' before the header are comments (ngspice never writes
# them; the project's generated example cases use one to say so).
#
# Use: source this file, then  wrdata::load PATH NCOLS
#   -> dict {names {n1 n2 ...} rows {{v11 v12 ...} ...}}   or an error with a message.

namespace eval ::wrdata {
    # A decimal number as ngspice prints it (%e), or in plain %f / %g form.
    # Tcl's own parsers would also take nan, inf, 0x10 and (in expr) 010 as octal.
    variable number_re {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

# One word -> a finite double, or an error naming the word and where it was.
proc ::wrdata::number {word where} {
    variable number_re
    if {![regexp $number_re $word]} {
        if {[regexp -nocase {^[+-]?(nan|inf|infinity)$} $word]} {
            error "$where: '$word' is not a finite number"
        }
        error "$where: '$word' is not a number"
    }
    # scan reads decimal only (no octal); 1e999 becomes Inf and is refused below.
    set v [scan $word %g]
    if {!(abs($v) < 1e300)} {
        error "$where: '$word' is out of range"
    }
    return $v
}

proc ::wrdata::load {path ncols} {
    variable number_re
    if {$path eq ""} {
        error "no data file named"
    }
    if {![file exists $path]} {
        error "$path: no such file (did the deck's wrdata run?)"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: not a readable file"
    }
    set f [open $path r]
    set text [::read $f]
    close $f

    set lines [split [string map {\r ""} $text] \n]
    # Trailing blank lines (the final newline) are not data.
    while {[llength $lines] > 0 && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set nline 0
    set names {}
    set rows {}
    set in_data 0
    foreach line $lines {
        incr nline
        set where "$path:$nline"
        set words [regexp -all -inline {\S+} $line]
        if {!$in_data} {
            if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
                continue
            }
            # The first other line names the columns.
            foreach w $words {
                if {[regexp $number_re $w]} {
                    error "$where: first line is not column names (set wr_vecnames in the deck)"
                }
            }
            if {[llength $words] != $ncols} {
                error "$where: [llength $words] columns ([join $words { }]), expected $ncols\
                       (one wrdata of [expr {$ncols - 1}] vectors under set wr_singlescale)"
            }
            set names $words
            set in_data 1
            continue
        }
        if {[llength $words] == 0} {
            error "$where: blank line inside the data (several blocks: a nested sweep?)"
        }
        if {[llength $words] != $ncols} {
            error "$where: [llength $words] numbers, expected $ncols (short or long row)"
        }
        set row {}
        foreach w $words {
            lappend row [number $w $where]
        }
        lappend rows $row
    }
    if {!$in_data} {
        error "$path: empty file"
    }
    if {[llength $rows] == 0} {
        error "$path: no data rows after the column names"
    }
    return [dict create names $names rows $rows]
}

# The data file of a post script: FILE when given, else NAME in $SIGNOFF_DIR, or an error.
proc ::wrdata::data_path {file name} {
    if {$file ne ""} {
        return $file
    }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "no data file: SIGNOFF_DIR is not set and no FILE given"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

# The rows of a loaded file as one list per column, in column order.
proc ::wrdata::columns {data} {
    set rows [dict get $data rows]
    set ncols [llength [dict get $data names]]
    set out {}
    for {set c 0} {$c < $ncols} {incr c} {
        set column {}
        foreach row $rows {
            lappend column [lindex $row $c]
        }
        lappend out $column
    }
    return $out
}
