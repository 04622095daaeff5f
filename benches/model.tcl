# Model bench: fit, compile and check the Verilog-A model at one corner
#
# Use (signoff's command bench, from the project's root):  tclsh benches/model.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools model_fit.tcl]

proc progress {text} {
    puts stderr "model: $text"
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set (run as signoff's command bench)"
    }
    return $::env($name)
}

# Write a deck: the fragment's title line, the includes, then the rest of the fragment
# The fragments set no supply: it comes from signoff's header, or from the script for the model.
proc write_deck {fragment path includes {card ""}} {
    set f [open $fragment]
    set lines [split [read $f] \n]
    close $f
    set out [open $path w]
    puts $out [lindex $lines 0]
    foreach include $includes {
        puts $out $include
    }
    if {$card ne ""} {
        puts $out $card
    }
    puts -nonewline $out [join [lrange $lines 1 end] \n]
    close $out
}

# Run ngspice in a folder; any error line voids the run
proc ngspice {folder deck} {
    set log [file join $folder [file rootname $deck].log]
    progress "ngspice $deck"
    if {[catch {exec ngspice -b $deck >& $log} msg opts]} {
        error "ngspice $deck failed ([string trim $msg]); see $log"
    }
    set f [open $log]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR)\b} $line] || [regexp {simulation\(s\) aborted} $line]} {
            error "ngspice $deck: $line (see $log)"
        }
    }
}

proc tclsh_run {args} {
    if {[catch {exec [info nameofexecutable] {*}$args 2>@ stderr} out]} {
        error "tclsh [lindex $args 0] failed: $out"
    }
    return $out
}

# "name = value" lines -> dict
proc figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc main {} {
    global root
    set dir [need_env SIGNOFF_DIR]
    set header [need_env SIGNOFF_HEADER]
    set netlist [need_env SIGNOFF_NETLIST]
    set vdd [wrdata::number [need_env SIGNOFF_VDD] SIGNOFF_VDD]
    set temp [wrdata::number [need_env SIGNOFF_TEMP] SIGNOFF_TEMP]
    set kit [file join [need_env PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set transistors [file join $dir transistors]
    set model [file join $dir model]
    file mkdir $transistors $model

    # Load the kit's compiled devices, one thread a run
    set devices [lsort [glob -nocomplain -directory $kit *.osdi]]
    if {[llength $devices] == 0} {
        error "no compiled devices in $kit"
    }
    set f [open [file join $transistors .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue"
    foreach device $devices {
        puts $f "osdi $device"
    }
    close $f

    # Simulate the blocks
    set includes [list ".include $header" ".include $netlist" \
                      ".include $root/netlist/cgm_amp.spice" ".include $root/netlist/cgm_buffer.spice"]
    foreach deck {model_gm model_follower model_loop} {
        write_deck [file join $root benches $deck.sp] [file join $transistors $deck.sp] $includes
    }
    cd $transistors
    ngspice $transistors model_gm.sp
    ngspice $transistors model_follower.sp
    ngspice $transistors model_loop.sp

    # Fit the parameters
    progress "fit"
    set card_file [file join $dir cgm_buffer_fit.mod]
    set fit [tclsh_run [file join $root tools model_fit.tcl] -vdd $vdd \
                 [file join $transistors gm.dat] $transistors \
                 [file join $transistors follower.dat] $card_file]
    set f [open $card_file]
    set card [string trim [read $f]]
    close $f

    # Compile the model
    progress "openvaf"
    set osdi [file join $dir cgm_buffer.osdi]
    if {[catch {exec openvaf [file join $root model cgm_buffer.va] -o $osdi >& [file join $dir openvaf.log]} msg]} {
        error "openvaf failed: $msg (see [file join $dir openvaf.log])"
    }
    if {![file exists $osdi]} {
        error "openvaf wrote no $osdi"
    }

    # Simulate the model
    set f [open [file join $model .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi $osdi"
    close $f
    set includes [list ".param vdd=$vdd" ".temp $temp"]
    foreach deck {model_va_loop model_sfdr} {
        write_deck [file join $root benches $deck.sp] [file join $model $deck.sp] $includes $card
    }
    cd $model
    ngspice $model model_va_loop.sp
    ngspice $model model_sfdr.sp

    # Compare the UGF at all seven points of model_loop, and take the spectrum
    progress "measure"
    set transistor_loop [figures [tclsh_run [file join $root tools loop_post.tcl] -log [file join $transistors model_loop.log] $transistors]]
    set model_loop [figures [tclsh_run [file join $root tools loop_post.tcl] -log [file join $model model_va_loop.log] $model]]
    set compare [model_fit::ugf_errors $transistor_loop $model_loop]
    set sfdr [tclsh_run [file join $root tools sfdr.tcl] -fs 1e6 -n 16384 -cycles 163 \
                  -start 20e-6 [file join $model sfdr.dat]]

    # Print the figures
    cd $root
    puts $fit
    foreach line $compare {
        puts $line
    }
    puts $sfdr
}

if {[catch {main} msg]} {
    puts stderr "model: $msg"
    exit 1
}
exit 0
