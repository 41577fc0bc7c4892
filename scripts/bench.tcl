# Shared parts of the Tcl command benches

namespace eval bench {
    variable session ""
    variable log ""
    variable log_path ""
    variable name bench
}

proc bench::require_env {bench_name names} {
    global env
    variable name
    set name $bench_name
    foreach variable_name $names {
        if {![info exists env($variable_name)]} {
            puts stderr "$name: $variable_name is not set; run this bench through signoff"
            exit 2
        }
    }
}

# The wavbolt top level without its includes, since the blocks come from
# the sign-off netlist
proc bench::macro_top {root} {
    set top {}
    set channel [open [file join $root circuits wavbolt.spice] r]
    foreach line [split [read $channel] \n] {
        if {![regexp -nocase {^\s*\.include} $line]} {
            lappend top $line
        }
    }
    close $channel
    return [join $top \n]
}

proc bench::write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Core nets of the whole macro for the device stress, as saved vectors
# named net_NET: the nets, the save list and the let commands
proc bench::stress_probes {} {
    set probes {
        sw v(sw)
        pgate v(xdut.xcore.pgate)
        ngate v(xdut.xcore.ngate)
        pin v(xdut.pdrive)
        nin v(xdut.ndrive)
        vddpa v(vddpa)
        vdd v(vdd)
    }
    set columns [lmap {net vector} $probes {string cat net_ $net}]
    set saves [lmap {net vector} $probes {set vector}]
    set lets [lmap {net vector} $probes {string cat "let net_$net = " $vector}]
    return [list [join $columns] [join $saves] $lets]
}

# ngspice session

proc bench::open_session {deck path} {
    variable session
    variable log
    variable log_path
    set log_path $path
    set log [open $path w]
    set session [open "|ngspice -p [list $deck] 2>@1" r+]
    fconfigure $session -buffering line
}

# Sends commands, then reads the session's output up to the echoed marker.
# Any error line stops the bench with exit status 1.
proc bench::send {commands marker} {
    variable session
    variable log
    variable log_path
    variable name
    foreach command $commands {
        puts $session $command
    }
    puts $session "echo $marker"
    set failures {}
    while {[gets $session line] >= 0} {
        puts $log $line
        if {$line eq $marker} {
            break
        }
        if {[regexp -nocase {^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|no such vector|can't find|unable to} $line]} {
            lappend failures $line
        }
    }
    if {[eof $session]} {
        lappend failures "ngspice ended before $marker"
    }
    flush $log
    if {[llength $failures]} {
        puts stderr "$name: ngspice failed: [lindex $failures 0] (see $log_path)"
        exit 1
    }
}

proc bench::close_session {} {
    variable session
    variable log
    puts $session quit
    catch {close $session}
    close $log
    set session ""
}
