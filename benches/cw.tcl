# wavbolt CW bench: trim search at 27 C and 1.2 V, then the corner with the
# chosen code and with code 8, all in one ngspice session so that a mismatch
# sample stays the same throughout.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts stimulus.tcl]

source [file join $root scripts bench.tcl]

# With the argument trim, the bench stops after the trim search (make trim)
set trim_only [expr {[lindex $argv 0] eq "trim"}]

bench::require_env cw {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# VDDPA follows VDD unless the run sets vddpa (the supply rating sweeps them
# apart). The trim search runs both at 1.2 V.
set vddpa $vdd
if {[info exists env(SIGNOFF_VDDPA)]} {
    set vddpa $env(SIGNOFF_VDDPA)
}

# Schedule

set bit_time $stimulus::bit_time
set period [expr {4 * $bit_time}]
set first_bit 0.5e-9
set trim_vdd 1.2
set trim_temp 27
set untrimmed 8
# Each sweep code gets 2 settling and 2 measured periods; the corner run
# settles 4 periods at the chosen code, then code 8 settles 2.
set sweep_periods 4
set corner_chosen_periods 6
set corner_untrimmed_periods 4
set sweep_stop [expr {$first_bit + 16 * $sweep_periods * $period}]
set corner_switch [expr {$first_bit + $corner_chosen_periods * $period}]
set corner_stop [expr {$corner_switch + $corner_untrimmed_periods * $period}]

# Largest time step. ngspice otherwise caps the step at the 1 ps print step,
# which took 250 s a run against 133 s. Against a 0.5 ps cap, 2 ps reads the
# non-overlap up to 0.09 ps low and the device stress up to 5 mV low in the
# nominal parts at tt and ff (1 ps: 0.01 ps and 2 mV).
set max_step 2p
# The trim search reads mean supply current and output power over whole
# periods at 1.2 V, so its sweep takes a 4 ps cap. At tt over the 8 samples
# that moved the current by 0.27% and the efficiency by 0.14 point at most,
# chose the same codes, and took 167 s a run against 247 s.
set sweep_step 4p

proc code_bit {code bit} {
    expr {($code >> $bit) & 1}
}

# A trim pin source: the sweep's code schedule while sweep=1, else the
# chosen code (parameters chosen0..3) up to corner_switch and code 8 after.
proc trim_source {bit} {
    global first_bit period sweep_periods corner_switch untrimmed
    set times [list 0.0 $corner_switch]
    for {set code 1} {$code < 16} {incr code} {
        lappend times [expr {$first_bit + $code * $sweep_periods * $period}]
    }
    set times [lsort -real -unique $times]
    set points {}
    set ramp 20e-12
    set previous ""
    foreach at $times {
        set code [expr {$at < $first_bit ? 0 : min(15, int(($at - $first_bit) / ($sweep_periods * $period) + 1e-6))}]
        set late [expr {$at >= $corner_switch}]
        set hold [expr {$late ? [code_bit $untrimmed $bit] : "chosen$bit"}]
        set value "{vdd*(sweep*[code_bit $code $bit]+(1-sweep)*$hold)}"
        if {$previous ne ""} {
            lappend points [format %.4e $at] $previous
        }
        lappend points [format %.4e [expr {$at + ($at > 0 ? $ramp : 0)}]] $value
        set previous $value
    }
    return "vtrim$bit trim${bit}_source 0 pwl([join $points { }])\nrtrim$bit trim$bit trim${bit}_source 1k\n"
}

# Deck

set bits [stimulus::repeat {1 1 0 0} [expr {16 * $sweep_periods + 1}]]
set deck "* wavbolt cw bench
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
[bench::macro_top $root]
.include [file join $root circuits resonator.spice]
.param sweep=1 chosen0=0 chosen1=0 chosen2=0 chosen3=0 vddpa=$trim_vdd

vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vddpa}
iibias ibias 0 10u
ribias ibias 0 1meg
venable enable_source 0 {vdd}
ren en enable_source 1k
[trim_source 0][trim_source 1][trim_source 2][trim_source 3]
[stimulus::sources $bits $first_bit]
xdut inp inn en trim0 trim1 trim2 trim3 ibias sw vddpa 0 vdd 0 wavbolt
.include [file join $root benches nodeset.inc]
xres sw out resonator
rload out 0 50
.end
"
set path [file join $folder cw.sp]
set channel [open $path w]
puts $channel $deck
close $channel

# ngspice session

bench::open_session $path [file join $folder ngspice.log]

set vectors {
    "let vout = v(out)"
    "let ivdd = -i(vvdd)"
    "let ivddpa = -i(vvddpa)"
    "let gate_p = v(xdut.xcore.pgate)"
    "let gate_n = v(xdut.xcore.ngate)"
    "set wr_vecnames"
    "set wr_singlescale"
}

set saves "save v(out) i(vvdd) i(vvddpa) v(xdut.xcore.pgate) v(xdut.xcore.ngate)"

# Both runs also keep the core nets for the device stress. VSSPA and VSS
# are ground in this bench.
lassign [bench::stress_probes] stress_columns stress_saves stress_vectors
bench::send [list "alterparam vdd=$trim_vdd" "alterparam vddpa=$trim_vdd" reset "option temp=$trim_temp" $saves "save $stress_saves" \
    "tran 1p [format %.6e [expr {$sweep_stop + 20e-12}]] 0 $sweep_step" {*}$vectors {*}$stress_vectors \
    "wrdata [file join $folder sweep.dat] vout ivdd ivddpa gate_p gate_n $stress_columns"] "@@sweep-done"

# Trim search

# Sets a variable of each vector's name in the caller
proc load_vectors {path} {
    set table [measure::read_table $path]
    foreach name {time vout ivdd ivddpa gate_p gate_n} {
        upvar 1 $name vector
        set vector [measure::column $table $name]
    }
}

load_vectors [file join $folder sweep.dat]

set current {}
set efficiency {}
set sweep_rows {}
for {set code 0} {$code < 16} {incr code} {
    set start [expr {$first_bit + ($code * $sweep_periods + 2) * $period}]
    set stop [expr {$start + 2 * $period}]
    set amplitude [lindex [measure::dft $time $vout 900e6 $start $stop] 0]
    set power [expr {$amplitude * $amplitude / 100.0}]
    set supply [measure::mean $time $ivddpa $start $stop]
    lappend current $supply
    lappend efficiency [expr {100.0 * $power / ($trim_vdd * $supply)}]
    lassign [measure::nonoverlap $time $gate_p $gate_n [expr {$trim_vdd / 2.0}] $start $stop] rise fall
    lappend sweep_rows [list $code [expr {$supply * 1e3}] [lindex $efficiency end] [expr {$rise * 1e12}] [expr {$fall * 1e12}]]
}

set chosen [measure::trim_search $current]
set gap [measure::best_gap $efficiency $chosen]

set channel [open [file join $folder sweep.csv] w]
puts $channel "code,ivddpa_ma,drain_eff_pct,nol_rise_ps,nol_fall_ps"
foreach row $sweep_rows {
    puts $channel [join [lmap value $row {format %.4g $value}] ,]
}
close $channel

# Trim search alone: the figures at the chosen code, at 27 C and 1.2 V
if {$trim_only} {
    bench::close_session
    lassign [lindex $sweep_rows $chosen] code milliamps percent rise fall
    puts "code = $chosen"
    puts "nol_ps = [format %.2f $rise]"
    puts "nol_ps = [format %.2f $fall]"
    puts "drain_eff_pct = [format %.2f $percent]"
    puts "trim_gap_pts = [format %.3f $gap]"
    exit 0
}

# Corner run

set commands [list "alterparam sweep=0"]
for {set bit 0} {$bit < 4} {incr bit} {
    lappend commands "alterparam chosen$bit=[code_bit $chosen $bit]"
}
lappend commands "alterparam vdd=$vdd" "alterparam vddpa=$vddpa" reset "option temp=$env(SIGNOFF_TEMP)" $saves "save $stress_saves" \
    "tran 1p [format %.6e [expr {$corner_stop + 20e-12}]] 0 $max_step" {*}$vectors {*}$stress_vectors \
    "wrdata [file join $folder corner.dat] vout ivdd ivddpa gate_p gate_n $stress_columns"
bench::send $commands "@@corner-done"
bench::close_session

load_vectors [file join $folder corner.dat]
set half [expr {$vdd / 2.0}]

set start [expr {$corner_switch - 2 * $period}]
set stop $corner_switch
set fundamental [lindex [measure::dft $time $vout 900e6 $start $stop] 0]
set third [lindex [measure::dft $time $vout 2.7e9 $start $stop] 0]
set final_stage [expr {$vddpa * [measure::mean $time $ivddpa $start $stop]}]
set drivers [expr {$vdd * [measure::mean $time $ivdd $start $stop]}]
set power [expr {$fundamental * $fundamental / 100.0}]
lassign [measure::nonoverlap $time $gate_p $gate_n $half $start $stop] rise fall
lassign [measure::nonoverlap $time $gate_p $gate_n $half [expr {$corner_stop - 2 * $period}] $corner_stop] rise8 fall8

# Figures

foreach row $sweep_rows {
    lassign $row code milliamps percent
    puts "sweep_ivddpa_ma = [format %.4f $milliamps]"
    puts "sweep_eff_pct = [format %.3f $percent]"
}
puts "code = $chosen"
puts "trim_gap_pts = [format %.3f $gap]"
puts "nol_ps = [format %.2f [expr {$rise * 1e12}]]"
puts "nol_ps = [format %.2f [expr {$fall * 1e12}]]"
puts "nol_untrimmed_ps = [format %.2f [expr {$rise8 * 1e12}]]"
puts "nol_untrimmed_ps = [format %.2f [expr {$fall8 * 1e12}]]"
puts "pout_dbm = [format %.3f [measure::dbm $fundamental 50]]"
puts "drain_eff_pct = [format %.2f [expr {100.0 * $power / $final_stage}]]"
puts "supply_mw = [format %.3f [expr {($final_stage + $drivers) * 1e3}]]"
puts "h3_dbc = [format %.2f [expr {20.0 * log10($third / $fundamental)}]]"

# Device stress over the sweep and the corner run
set runs [dict create]
foreach run {sweep corner} {
    dict set runs $run [measure::read_table [file join $folder $run.dat]]
}
puts [measure::core_stress_report [file join $root circuits core.spice] $runs {vsspa vss}]
