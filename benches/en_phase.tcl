# wavbolt EN-phase sweep: EN falls 0 to 60 ps after a rising d edge of a
# PRBS7 stream, at codes 8 and 15, in one ngspice session a corner

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts stimulus.tcl]
source [file join $root scripts bench.tcl]

bench::require_env en_phase {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set half [expr {$vdd / 2.0}]

# Schedule
set phases {0 5 10 15 20 25 30 35 40 45 50 55 60}
set codes {8 15}
set first_bit 0.5e-9
# EN falls after the first rising d edge past this time, and the run goes on
# until the static forcing has switched on
set target 6e-9
set after_fall 5e-9
# With 1 ps ngspice stalled at the input edge at 9.94 ns (timestep too small
# on the VSSPA source branch) at ff, as in the enable bench at ss
set max_step 0.5p
set threshold 0.2

# Deck
# EN is high from the start, so the bias is good at the operating point and
# only the falling EN edge is run.
set bits [stimulus::prbs7 [expr {int(($target + $after_fall) / $stimulus::bit_time) + 8}]]
set trim_sources ""
for {set bit 0} {$bit < 4} {incr bit} {
    append trim_sources "vtrim$bit trim${bit}_source 0 {vdd*(floor(trim_code/[expr {1 << $bit}]) - 2*floor(trim_code/[expr {2 << $bit}]))}\n"
    append trim_sources "rtrim$bit trim$bit trim${bit}_source 1k\n"
}
set deck "* wavbolt EN-phase sweep
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
[bench::macro_top $root]
.include [file join $root circuits resonator.spice]
.param trim_code=8 en_fall=1

vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}
vvsspa vsspa 0 0
iibias ibias 0 10u
ribias ibias 0 1meg
$trim_sources
ven en_source 0 pwl(0 {vdd} {en_fall-22p} {vdd} {en_fall+22p} 0)
ren en en_source 1k
[stimulus::sources $bits $first_bit]
xdut inp inn en trim0 trim1 trim2 trim3 ibias sw vddpa vsspa vdd 0 wavbolt
.include [file join $root benches nodeset.inc]
xres sw out resonator
rload out 0 50
.end
"
set path [file join $folder en_phase.sp]
bench::write_file $path $deck

bench::open_session $path [file join $folder ngspice.log]
set saves "save v(en) v(xdut.d) i(vvddpa) i(vvsspa) v(sw) v(xdut.xcore.pgate) v(xdut.xcore.ngate) v(xdut.pdrive) v(xdut.ndrive) v(vddpa) v(vsspa) v(vdd)"
set vectors {
    "let ven = v(en)"
    "let vd = v(xdut.d)"
    "let ivddpa = -i(vvddpa)"
    "let ivsspa = i(vvsspa)"
    "let net_sw = v(sw)"
    "let net_pgate = v(xdut.xcore.pgate)"
    "let net_ngate = v(xdut.xcore.ngate)"
    "let net_pin = v(xdut.pdrive)"
    "let net_nin = v(xdut.ndrive)"
    "let net_vddpa = v(vddpa)"
    "let net_vsspa = v(vsspa)"
    "let net_vdd = v(vdd)"
    "set wr_vecnames"
    "set wr_singlescale"
}
set columns "ven vd ivddpa ivsspa net_sw net_pgate net_ngate net_pin net_nin net_vddpa net_vsspa net_vdd"

# Reference run: the first rising d edge after the target time to place EN
# against, and the delay of the EN pin's 1 kohm and load, from an EN fall
# after that edge
set reference [file join $folder reference.dat]
set probe [expr {$target + 2.3e-9}]
bench::send [list "alterparam en_fall=[format %.6e $probe]" reset $saves \
    "tran 1p [format %.6e [expr {$probe + 0.2e-9}]] 0 $max_step" {*}$vectors \
    "wrdata $reference ven vd"] "@@reference-done"
set table [measure::read_table $reference]
set time [measure::column $table time]
set d_rise [measure::first_in [measure::edges [measure::crossings $time [measure::column $table vd] $half] 1] $target]
set pin_fall [lindex [measure::edges [measure::crossings $time [measure::column $table ven] $half] -1] 0]
if {$d_rise eq "" || $d_rise > $probe || $pin_fall eq ""} {
    puts stderr "en_phase: no rising d edge between [expr {$target * 1e9}] and [expr {$probe * 1e9}] ns"
    exit 1
}
set pin_delay [expr {$pin_fall - $probe}]

# Largest terminal-pair stress of the core devices, as {volts device}
proc worst_stress {table} {
    global root
    set worst [list 0.0 ""]
    dict for {name result} [measure::core_stress [file join $root circuits core.spice] [dict create {} $table] {vss}] {
        if {[lindex $result 0] > [lindex $worst 0]} {
            set worst [list [lindex $result 0] $name]
        }
    }
    return $worst
}

# The rows of the table from the end of a run on, as a table of its own
proc table_from {table start} {
    set time [measure::column $table time]
    set first [lsearch -sorted -real -bisect $time $start]
    dict map {name values} $table {lrange $values [expr {max($first, 0)}] end}
}

set rows {}
foreach code $codes {
    foreach phase $phases {
        set en_fall [expr {$d_rise + $phase * 1e-12 - $pin_delay}]
        set data [file join $folder phase_${code}_$phase.dat]
        bench::send [list "alterparam trim_code=$code" "alterparam en_fall=[format %.6e $en_fall]" reset $saves \
            "tran 1p [format %.6e [expr {$en_fall + $after_fall}]] 0 $max_step" {*}$vectors \
            "wrdata $data $columns"] "@@phase-done"

        set table [measure::read_table $data]
        set time [measure::column $table time]
        set fall [lindex [measure::edges [measure::crossings $time [measure::column $table ven] $half] -1] 0]
        # the rising d edge nearest the EN fall, which may follow it by a hair at phase 0
        set rise [lindex [lsort -real -index 1 [lmap at [measure::edges [measure::crossings $time [measure::column $table vd] $half] 1] \
            {list $at [expr {abs($fall - $at)}]}]] 0 0]
        set gates [list [measure::column $table net_pgate] [measure::column $table net_ngate] \
            [measure::column $table net_vddpa] [measure::column $table net_vsspa]]
        set after [list $fall [lindex $time end]]
        set before [list [expr {$first_bit + 1e-9}] $fall]
        set off [lindex [measure::both_off $time {*}$gates $threshold $threshold $after] 0]
        set normal [lindex [measure::both_off $time {*}$gates $threshold $threshold $before] 0]
        set off_half [lindex [measure::both_off $time {*}$gates $half $half $after] 0]
        set normal_half [lindex [measure::both_off $time {*}$gates $half $half $before] 0]
        lassign [worst_stress [table_from $table $fall]] stress device
        lassign [worst_stress $table] stress_run
        lappend rows [list $code $phase [expr {($fall - $rise) * 1e12}] [expr {$off * 1e12}] [expr {$normal * 1e12}] \
            [expr {$off_half * 1e12}] [expr {$normal_half * 1e12}] $stress $device $stress_run]
        file delete $data
    }
}
bench::close_session

# Table and figures
set format "%4s %9s %9s %9s %9s %9s %9s %9s %-6s %9s"
puts [format $format code phase_ps en_d_ps off_ps normal_ps off50_ps norm50_ps stress_v device run_v]
set channel [open [file join $folder en_phase.csv] w]
puts $channel "code,phase_ps,en_after_d_ps,both_off_ps,both_off_normal_ps,both_off_50_ps,both_off_normal_50_ps,stress_en_v,stress_device,stress_run_v"
foreach row $rows {
    lassign $row code phase measured off normal off_half normal_half stress device stress_run
    puts [format "%4d %9d %9.1f %9.1f %9.1f %9.1f %9.1f %9.3f %-6s %9.3f" \
        $code $phase $measured $off $normal $off_half $normal_half $stress $device $stress_run]
    puts $channel [join [list $code $phase [format %.1f $measured] [format %.1f $off] [format %.1f $normal] \
        [format %.1f $off_half] [format %.1f $normal_half] [format %.4f $stress] $device [format %.4f $stress_run]] ,]
}
close $channel

# Worst phase: the longest spell with both switches off after EN falls, and
# beside it how far it exceeds the longest normal spell of the same run
set worst [lindex [lsort -real -decreasing -index 3 $rows] 0]
puts "worst_phase_ps = [lindex $worst 1]"
puts "worst_code = [lindex $worst 0]"
puts "both_off_ps = [format %.1f [lindex $worst 3]]"
puts "excess_off_ps = [format %.1f [tcl::mathfunc::max {*}[lmap row $rows {expr {[lindex $row 3] - [lindex $row 4]}}]]]"
puts "excess_off_50_ps = [format %.1f [tcl::mathfunc::max {*}[lmap row $rows {expr {[lindex $row 5] - [lindex $row 6]}}]]]"
puts "stress_en_v = [format %.3f [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 7}]]]"
