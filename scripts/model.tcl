# Runner for the real-number model of the output stage (model/*.sv)

namespace eval model {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}

if {[namespace which -command ::measure::read_table] eq ""} {
    source [file join $model::here measure.tcl]
}

# Compiles model/*.sv into folder/wavbolt.vvp and returns its path. The
# compiler runs in the project root so that its messages name model/ files.
proc model::build {folder} {
    variable root
    if {[auto_execok iverilog] eq ""} {
        error "model: iverilog is not on PATH"
    }
    file mkdir $folder
    set vvp [file join [file normalize $folder] wavbolt.vvp]
    file delete $vvp
    set sources [lsort [glob -nocomplain -directory [file join $root model] -tails *.sv]]
    if {![llength $sources]} {
        error "model: no sources in [file join $root model]"
    }
    set sources [lmap name $sources {file join model $name}]
    set start [pwd]
    cd $root
    set status [catch {exec iverilog -g2012 -s wavbolt -o $vvp {*}$sources 2>@1} output]
    cd $start
    if {$status || ![file exists $vvp]} {
        error "model: iverilog failed:\n$output"
    }
    return $vvp
}

proc model::write_params {path params} {
    set channel [open $path w]
    dict for {name value} $params {
        puts $channel "$name = $value"
    }
    close $channel
    return $path
}

proc model::write_bits {path bits} {
    set channel [open $path w]
    foreach bit $bits {
        puts $channel $bit
    }
    close $channel
    return $path
}

# Runs the model and returns the output path. A stop of the model raises its
# own message. Icarus 13 exits 1 on $fatal, and the message is also looked for
# in the output in case another simulator exits 0.
proc model::run {vvp params bits out} {
    if {[auto_execok vvp] eq ""} {
        error "model: vvp is not on PATH"
    }
    file delete $out
    set status [catch {exec vvp -n $vvp +params=$params +bits=$bits +out=$out 2>@1} output]
    if {[regexp -line {model: .*$} $output message]} {
        error $message
    }
    if {$status} {
        error "model: vvp failed:\n$output"
    }
    if {![file exists $out]} {
        error "model: vvp wrote no $out:\n$output"
    }
    return $out
}

# Returns the table as a dict of the columns time, v_load and i_vddpa
proc model::read {out} {
    set table [measure::read_table $out]
    set columns [dict create]
    foreach name {time v_load i_vddpa} {
        dict set columns $name [measure::column $table $name]
    }
    return $columns
}

# The same parameters with ideal switches: no on-resistance, instant edges,
# no switch-node capacitance and no dead time
proc model::ideal {params} {
    foreach name {ron_p ron_n c_sw edge_p_on edge_p_off edge_n_on edge_n_off dead_rise dead_fall} {
        dict set params $name 0
    }
    return $params
}

proc model::resonator {} {
    return [dict create l_res 15e-9 r_res 4.24 c_res 2.08e-12 r_load 50]
}
