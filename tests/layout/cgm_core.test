# cgm_core layout script: unit orders, rows and device table

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout cgm_core.tcl]
set netlist [file join $root build netlists cgm_core.spice]

# Read the schematic's MOS lines: name -> type drain gate source body w l ng
proc read_devices {file} {
    set devices [dict create]
    set f [open $file]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        if {[regexp -nocase {^x\S+\s+\S+\s+\S+\s+cap_cmim\s} $line]} {continue}
        if {![regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_hv_([np])mos\s+(.*)$} \
                $line - name drain gate source body type params]} {
            if {[regexp -nocase {^x} $line]} {error "read_devices: cannot read '$line'"}
            continue
        }
        set values [dict create]
        foreach pair $params {
            if {[regexp {^(\w+)=([0-9.]+)(u?)$} $pair - key value unit]} {dict set values $key $value}
        }
        foreach key {w l ng} {
            if {![dict exists $values $key]} {error "read_devices: no $key in '$line'"}
        }
        dict set devices $name [list $type $drain $gate $source $body \
            [dict get $values w] [dict get $values l] [dict get $values ng]]
    }
    if {[dict size $devices] == 0} {error "read_devices: no device in $file"}
    return $devices
}

# Read the schematic's MIM capacitors: name -> top bottom w l
proc read_capacitors {file} {
    set capacitors [dict create]
    set f [open $file]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        if {![regexp -nocase {^x\S+\s+\S+\s+\S+\s+cap_cmim\s} $line]} {continue}
        if {![regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u} \
                $line - name top bottom w l]} {
            error "read_capacitors: cannot read '$line'"
        }
        dict set capacitors $name [list $top $bottom $w $l]
    }
    return $capacitors
}

# Mean position of each device in a list of units
proc centroids {units} {
    set sums [dict create]
    set counts [dict create]
    set i 0
    foreach unit $units {
        dict incr sums $unit $i
        dict incr counts $unit
        incr i
    }
    set means [dict create]
    dict for {unit sum} $sums {dict set means $unit [expr {double($sum) / [dict get $counts $unit]}]}
    return $means
}

# The rows of the script without their end dummies (and without M1, M2 or a keep-alive device
# beyond them)
proc matched_units {row} {
    set units [lindex $row 4]
    set last [lsearch -exact -all $units dummy]
    return [lrange $units 1 [expr {[lindex $last end] - 1}]]
}

proc row_named {name} {
    foreach row [core_rows] {
        if {[lindex $row 0] eq $name} {return $row}
    }
    error "no row $name"
}

test quad-1 {quad order is ABBA over BAAB} {
    quad_order M19 M20
} {{M19 M20 M20 M19} {M20 M19 M19 M20}}

test quad-2 {the drawn quads are ABBA over BAAB for both pairs} {
    list [matched_units [row_named pp1]] [matched_units [row_named pp2]] \
        [matched_units [row_named np1]] [matched_units [row_named np2]]
} {{M21 M22 M22 M21} {M22 M21 M21 M22} {M19 M20 M20 M19} {M20 M19 M19 M20}}

test quad-3 {each pair device has two units in each row and in each column} {
    lassign [quad_order A B] top bottom
    set ok 1
    for {set i 0} {$i < 4} {incr i} {
        if {[lindex $top $i] eq [lindex $bottom $i]} {set ok 0}
    }
    list $ok [dict get [centroids $top] A] [dict get [centroids $top] B]
} {1 1.5 1.5}

test centroid-1 {two mirror devices interdigitate ABBA} {
    centroid_order {M3 M4} 2
} {M3 M4 M4 M3}

test centroid-2 {a 1:2 mirror interdigitates BACCAB, repeated} {
    centroid_order {M7 M9a M9b} 4
} {M9a M7 M9b M9b M7 M9a M9a M7 M9b M9b M7 M9a}

test centroid-3 {every mirror row shares one centroid for all its devices} {
    set off {}
    foreach row [core_rows] {
        set units [matched_units $row]
        set centre [expr {([llength $units] - 1) / 2.0}]
        dict for {unit mean} [centroids $units] {
            if {abs($mean - $centre) > 1e-9} {lappend off "[lindex $row 0]:$unit"}
        }
    }
    set off
} {}

test dummies-1 {a row gets a dummy at each end} {
    with_dummies {A B B A}
} {dummy A B B A dummy}

test dummies-2 {every row's matched units lie between two dummies} {
    set rows {}
    foreach row [core_rows] {
        set units [lindex $row 4]
        set dummies [lsearch -exact -all $units dummy]
        lappend rows [list [lindex $row 0] [llength $dummies] [lindex $units 0]]
    }
    set rows
} {{p13 2 dummy} {p11 2 dummy} {p7 2 dummy} {p8 2 dummy} {pp1 2 dummy} {pp2 2 dummy} {np1 2 dummy} {np2 2 dummy} {n16 2 dummy} {n15 2 dummy} {n3 2 dummy} {n5 2 dummy}}

test dummies-3 {a dummy takes its row's dummy net on every terminal} {
    list [unit_nets dummy TP] [unit_nets M19 VSS]
} {{TP TP TP} {DN1 INN TN}}

test dummies-4 {M1, M2 and the keep-alive devices stand beyond the end dummies of their rows} {
    set ends {}
    foreach name {p13 p8 n16 n5} {
        lappend ends [lrange [lindex [row_named $name] 4] end-1 end]
    }
    set ends
} {{dummy MK1} {dummy M1} {dummy M2} {dummy MK2}}

test bad-1 {a quad of one device fails} -body {
    quad_order M19 M19
} -returnCodes error -match glob -result {quad_order: two different devices*}

test bad-2 {an odd unit count fails} -body {
    centroid_order {M3 M4} 3
} -returnCodes error -match glob -result {centroid_order: the unit count must be even*}

test bad-3 {a mirror of one device fails} -body {
    centroid_order {M3} 2
} -returnCodes error -match glob -result {centroid_order: 2 or 3 devices*}

test bad-4 {an empty row fails} -body {
    with_dummies {}
} -returnCodes error -result {with_dummies: the row has no unit}

test bad-5 {a unit of no device fails} -body {
    unit_nets M99 VSS
} -returnCodes error -result {unit_nets: no device 'M99'}

test mirror-1 {the quads' tracks are mirror images: track k of one row is track k of the other with the sides swapped} {
    set swap {INN INP INP INN DN1 DN2 DN2 DN1 DP1 DP2 DP2 DP1}
    set result {}
    foreach {top bottom} {pp1 pp2 np1 np2} {
        set a [row_tracks [lindex [row_named $top] 4] [lindex [row_named $top] 3]]
        set b [row_tracks [lindex [row_named $bottom] 4] [lindex [row_named $bottom] 3]]
        lappend result [expr {[string map $swap $a] eq $b}]
    }
    set result
} {1 1}

test mirror-2 {the pairs' trunks lie at mirror positions} {
    lassign [trunk_columns {INP INN DN1 DN2 DP1 DP2 TN TP n1 n2 n3} 0.8] columns
    set result {}
    foreach {a b} {INN INP DN1 DN2 DP1 DP2} {
        lappend result [expr {[dict get $columns $a] + [dict get $columns $b]}]
    }
    set result
} {0.0 0.0 0.0}

test mirror-3 {no two trunks share a column} {
    lassign [trunk_columns {INP INN DN1 DN2 DP1 DP2 TN TP n1 n2 n3 n4 r1 r2} 0.8] columns
    set xs [concat {*}[dict values $columns]]
    expr {[llength [lsort -unique -real $xs]] == [llength $xs]}
} 1

test mirror-4 {each tail has a trunk on each side, next to its pair's drain trunks} {
    lassign [trunk_columns {INP INN DN1 DN2 DP1 DP2 TN TP n1 n2} 0.8] columns
    set result {}
    foreach net {DP2 TP TN n1} {
        set xs {}
        foreach x [dict get $columns $net] {lappend xs [format %.1f $x]}
        lappend result $xs
    }
    set result
} {2.0 {-2.8 2.8} {-3.6 3.6} -4.4}

test netlist-1 {the script's device table equals the schematic's devices, nets and sizes} {
    set schematic [read_devices $netlist]
    set diffs {}
    dict for {name spec} $schematic {
        if {![dict exists $devices $name]} {lappend diffs "$name missing"; continue}
        lassign $spec type drain gate source body w l ng
        lassign [dict get $devices $name] dtype ddrain dgate dsource dbody fw fl units
        if {[list $type $drain $gate $source $body] ne [list $dtype $ddrain $dgate $dsource $dbody]} {
            lappend diffs "$name nets"
        }
        if {abs($fw * $units - $w) > 1e-6 || abs($fl - $l) > 1e-6} {lappend diffs "$name size"}
    }
    dict for {name spec} $devices {
        if {![dict exists $schematic $name]} {lappend diffs "$name extra"}
    }
    set diffs
} {}

test netlist-2 {each device is drawn in its table's unit count, its schematic fingers} {
    set schematic [read_devices $netlist]
    set counts [unit_counts [core_rows]]
    set diffs {}
    dict for {name spec} $schematic {
        set ng [lindex $spec 7]
        set want $ng
        set drawn [expr {[dict exists $counts $name] ? [dict get $counts $name] : 0}]
        if {$drawn != $want || $drawn != [lindex [dict get $devices $name] 7]} {
            lappend diffs "$name $drawn/$want"
        }
    }
    set diffs
} {}

test netlist-5 {the script's capacitor table equals the schematic's MIM capacitors} {
    set schematic [read_capacitors $netlist]
    set diffs {}
    dict for {name spec} $schematic {
        if {![dict exists $capacitors $name]} {lappend diffs "$name missing"; continue}
        lassign $spec top bottom w l
        lassign [dict get $capacitors $name] dtop dbottom dw dl
        if {[list $top $bottom] ne [list $dtop $dbottom]} {lappend diffs "$name nets"}
        if {abs($w - $dw) > 1e-6 || abs($l - $dl) > 1e-6} {lappend diffs "$name size"}
    }
    dict for {name spec} $capacitors {
        if {![dict exists $schematic $name]} {lappend diffs "$name extra"}
    }
    list [dict size $schematic] $diffs
} {4 {}}

test netlist-6 {each capacitor joins an input to the drain of the pair's other device} {
    set result {}
    dict for {name spec} $capacitors {
        lassign $spec top bottom
        set input [expr {$bottom in {INN INP} ? $bottom : $top}]
        set drain [expr {$input eq $bottom ? $top : $bottom}]
        set own 0
        set other 0
        dict for {device table} $devices {
            lassign $table type ddrain gate
            if {$ddrain ne $drain} {continue}
            if {$gate eq $input} {incr own} elseif {$gate in {INN INP}} {incr other}
        }
        lappend result $name $own $other
    }
    set result
} {CP1 0 1 CP2 0 1 CN1 0 1 CN2 0 1}

test netlist-7 {a garbled capacitor line fails} -setup {
    set file [makeFile "XC1 INN DN2 cap_cmim l=16u m=1\n" garbled_cap.spice]
} -body {
    read_capacitors $file
} -cleanup {
    removeFile garbled_cap.spice
} -returnCodes error -match glob -result {read_capacitors: cannot read*}

test netlist-3 {a garbled device line fails} -setup {
    set file [makeFile "XM1 n1 INP VDD VDD sg13_hv_pmos w=5.2u ng=1\n" garbled.spice]
} -body {
    read_devices $file
} -cleanup {
    removeFile garbled.spice
} -returnCodes error -match glob -result {read_devices: no l in*}

test netlist-4 {a missing netlist fails} -body {
    read_devices [file join $root build netlists no_such_cell.spice]
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
