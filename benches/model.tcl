# wavbolt model bench: block simulations for the model's parameters, the
# model on the CW pattern and on bitstreams, then the whole macro on
# transistors with the CW pattern, all at the corner signoff sets.
#
# With the argument dsm the bench runs the block simulations and the model on
# the bitstream at the back-off in $BACKOFF alone (make dsm).

set root [file normalize [file join [file dirname [info script]] ..]]
foreach script {measure stimulus bench model dsm} {
    source [file join $root scripts $script.tcl]
}

set dsm_only [expr {[lindex $argv 0] eq "dsm"}]
bench::require_env model {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
if {$dsm_only} {
    if {![info exists env(BACKOFF)] || $env(BACKOFF) ni {0 6 12}} {
        puts stderr "model: BACKOFF must be 0, 6 or 12 dB, not [expr {[info exists env(BACKOFF)] ? "\"$env(BACKOFF)\"" : "unset"}]"
        exit 2
    }
    set backoffs [lsort -unique [list 0 $env(BACKOFF)]]
} else {
    set backoffs {0 6 12}
}

# Schedule

set bit_time $stimulus::bit_time
set period [expr {4 * $bit_time}]
set carrier 900e6
set first_bit 0.5e-9
# EN is high from the start and the bias is good after about 4 ns, so the
# resonator has settled by the 12th period of 1100
set measured_from [expr {$first_bit + 12 * $period}]
set measured_to [expr {$first_bit + 14 * $period}]
set stop [expr {$measured_to + 20e-12}]
set code 8

# SW ramp for the switched capacitance, both switches off
set ramp_start 0.2e-9
set ramp_time 100e-12
set ramp_back 0.6e-9
# Drivers' rails moved by a fifth of the supply for the weak-drive points
set weak 0.2

# Deck

# A single-ended CMOS bit source with 35 ps (10 to 90%) edges
proc cmos_pwl {name node bits first_bit} {
    set level 0
    set points [list 0 0]
    set index 0
    foreach bit $bits {
        if {$bit != $level} {
            set at [expr {$first_bit + $index * $stimulus::bit_time}]
            lappend points [format %.4e $at] [expr {$level ? "{vdd}" : 0}] \
                [format %.4e [expr {$at + $stimulus::ramp}]] [expr {$bit ? "{vdd}" : 0}]
            set level $bit
        }
        incr index
    }
    return "$name $node 0 pwl([join $points { }])"
}

set bits [stimulus::repeat {1 1 0 0} 15]
set trim_sources ""
for {set bit 0} {$bit < 4} {incr bit} {
    set value [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]
    append trim_sources "vtrim$bit trim${bit}_source 0 $value\nrtrim$bit trim$bit trim${bit}_source 1k\n"
}

set macro ""
if {!$dsm_only} {
    set macro "* whole macro, code $code
iibias ibias 0 10u
ribias ibias 0 1meg
venable enable_source 0 {vdd}
ren en enable_source 1k
[stimulus::sources $bits $first_bit]
xdut inp inn en trim0 trim1 trim2 trim3 ibias sw vddpa 0 vdd 0 wavbolt
.include [file join $root benches nodeset.inc]
xres sw out resonator
rload out 0 50
"
}

# The gate edges and dead times come from the whole macro's switch gates,
# or, in dsm mode, which runs no macro, from a gate path of its own
set gate_path ""
set gate_nets {v(xdut.xcore.pgate) v(xdut.xcore.ngate)}
if {$dsm_only} {
    set gate_nets {v(xpcore.pgate) v(xpcore.ngate)}
    set gate_path "[cmos_pwl vpath pathin $bits $first_bit]
xpb1n pathb pathin 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xpb1p pathb pathin vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xpb2n pathd pathb 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xpb2p pathd pathb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xpdac ibias2 bias_on2 trim0 trim1 trim2 trim3 iref2 idac2 irx2 id2c2 vdd 0 dac
xpnol pathd en2 iref2 idac2 sp2 sn2 bias_on2 vdd 0 nol
xpdrvp sp2 pdrive2 vdd 0 drvp
xpdrvn sn2 ndrive2 vdd 0 drvn
xpcore pdrive2 ndrive2 sw2 vddpab 0 vdd 0 core
xprx irx2 irx2 0 0 sg13_lv_nmos w=4u l=0.3u ng=4
xpd2c id2c2 id2c2 0 0 sg13_lv_nmos w=4u l=0.3u ng=4
cpd pathd 0 5f
cpiref iref2 0 10f
cpidac idac2 0 10f
cpsp sp2 0 2f
cpsn sn2 0 2f
cppd pdrive2 0 5f
cpnd ndrive2 0 5f
xpres sw2 out2 resonator
rpload out2 0 50
iibias2 ibias2 0 10u
ribias2 ibias2 0 1meg
ven2 en2_source 0 {vdd}
ren2 en2 en2_source 1k
"
}

set deck "* wavbolt model bench: core, whole macro or gate path
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
[bench::macro_top $root]
.include [file join $root circuits resonator.spice]
.param weak=$weak

* supplies
vvdd vdd 0 {vdd}
vblocks vddpab 0 {vdd}
vvddpa vddpa 0 {vdd}
vlow low 0 {weak*vdd}
vhigh high 0 {(1-weak)*vdd}

* core: each switch on at full and weak drive with 10 mA through it
xpfull vdd vdd swpf vddpab 0 vdd 0 core
ipfull swpf 0 10m
xpweak vdd vdd swpw vddpab 0 vdd low core
ipweak swpw 0 10m
xnfull 0 0 swnf vddpab 0 vdd 0 core
infull 0 swnf 10m
xnweak 0 0 swnw vddpab 0 high 0 core
inweak 0 swnw 10m

* core: both switches off, SW ramped to the supply and back
xoff 0 vdd swoff vddpab 0 vdd 0 core
vswoff swoff 0 pwl(0 0 $ramp_start 0 [expr {$ramp_start + $ramp_time}] {vdd} $ramp_back {vdd} [expr {$ramp_back + $ramp_time}] 0)

* resonator capacitor at this corner
xcres cres 0 cap_cmim w=37.18u l=37.18u
vcres cres 0 pwl(0 0 $ramp_start 0 [expr {$ramp_start + $ramp_time}] {vdd})

* trim pins, code $code
$trim_sources
$gate_path$macro.end
"
set path [file join $folder model.sp]
bench::write_file $path $deck

# Block and macro simulation

# The whole macro's core nets for the device stress. VSSPA and VSS are
# ground in this bench.
set stress_saves ""
set stress_vectors {}
set stress_columns ""
if {!$dsm_only} {
    lassign [bench::stress_probes] stress_columns stress_saves stress_vectors
}

bench::open_session $path [file join $folder ngspice.log]
bench::send [list \
    "save v(swpf) v(swpw) v(swnf) v(swnw) i(vswoff) i(vcres) [join $gate_nets] [expr {$dsm_only ? "v(out2)" : "v(out) i(vvddpa)"}] $stress_saves" \
    "tran 1p [format %.6e $stop]" \
    "let gate_p = [lindex $gate_nets 0]" "let gate_n = [lindex $gate_nets 1]" \
    "let vout = [expr {$dsm_only ? "v(out2)" : "v(out)"}]" "let ivddpa = [expr {$dsm_only ? "0 * v(out2)" : "-i(vvddpa)"}]" "let ioff = -i(vswoff)" "let icres = -i(vcres)" \
    "let vpf = v(swpf)" "let vpw = v(swpw)" "let vnf = v(swnf)" "let vnw = v(swnw)" {*}$stress_vectors \
    "set wr_vecnames" "set wr_singlescale" \
    "wrdata [file join $folder model.dat] gate_p gate_n vout ivddpa ioff icres vpf vpw vnf vnw $stress_columns"] "@@done"
bench::close_session

set table [measure::read_table [file join $folder model.dat]]
foreach name {time gate_p gate_n vout ivddpa ioff icres vpf vpw vnf vnw} {
    set $name [measure::column $table $name]
}

# On-resistance and threshold of each switch. The triode conductance goes
# as the gate overdrive, so two drive levels give the threshold.
set settled [expr {$ramp_start - 20e-12}]
set drop_pf [expr {$vdd - [measure::value_at $time $vpf $settled]}]
set drop_pw [expr {$vdd - [measure::value_at $time $vpw $settled]}]
set drop_nf [measure::value_at $time $vnf $settled]
set drop_nw [measure::value_at $time $vnw $settled]
set drive_full $vdd
set drive_weak [expr {(1 - $weak) * $vdd}]
proc threshold {g_full g_weak v_full v_weak} {
    expr {($g_full * $v_weak - $g_weak * $v_full) / ($g_full - $g_weak)}
}
set g_pf [expr {10e-3 / $drop_pf}]
set g_pw [expr {10e-3 / $drop_pw}]
set g_nf [expr {10e-3 / $drop_nf}]
set g_nw [expr {10e-3 / $drop_nw}]
set ron_p [expr {1.0 / $g_pf}]
set ron_n [expr {1.0 / $g_nf}]
set vth_p [threshold $g_pf $g_pw $drive_full $drive_weak]
set vth_n [threshold $g_nf $g_nw $drive_full $drive_weak]

# Switched capacitance: the charge into SW over each ramp, over the supply
proc charge {times values start stop} {
    expr {[measure::mean $times $values $start $stop] * ($stop - $start)}
}
set rise_charge [charge $time $ioff [expr {$ramp_start - 10e-12}] [expr {$ramp_start + $ramp_time + 100e-12}]]
set fall_charge [charge $time $ioff [expr {$ramp_back - 10e-12}] [expr {$ramp_back + $ramp_time + 100e-12}]]
set c_sw [expr {($rise_charge - $fall_charge) / (2.0 * $vdd)}]
set c_res [expr {[charge $time $icres [expr {$ramp_start - 10e-12}] [expr {$ramp_start + $ramp_time + 100e-12}]] / $vdd}]

# Gate edges and dead times
set low [expr {0.1 * $vdd}]
set high [expr {0.9 * $vdd}]
set edge_p_on [measure::transition_time $time $gate_p $low $high -1 $measured_from $measured_to]
set edge_p_off [measure::transition_time $time $gate_p $low $high 1 $measured_from $measured_to]
set edge_n_on [measure::transition_time $time $gate_n $low $high 1 $measured_from $measured_to]
set edge_n_off [measure::transition_time $time $gate_n $low $high -1 $measured_from $measured_to]
lassign [measure::nonoverlap $time $gate_p $gate_n [expr {$vdd / 2.0}] $measured_from $measured_to] dead_rise dead_fall

# Transistor figures, whole macro
if {!$dsm_only} {
set fundamental [lindex [measure::dft $time $vout $carrier $measured_from $measured_to] 0]
set pout_transistor [measure::dbm $fundamental 50]
set eff_transistor [expr {100.0 * $fundamental * $fundamental / 100.0 / ($vdd * [measure::mean $time $ivddpa $measured_from $measured_to])}]
}

# Model parameters

set parameters [dict merge [model::resonator] [dict create \
    vdd $vdd ron_p $ron_p ron_n $ron_n vth_p $vth_p vth_n $vth_n c_sw $c_sw \
    edge_p_on $edge_p_on edge_p_off $edge_p_off edge_n_on $edge_n_on edge_n_off $edge_n_off \
    dead_rise $dead_rise dead_fall $dead_fall delay 100e-12 bit_time $bit_time \
    step 0.5e-12 sample [expr {$bit_time / 8.0}]]]
dict set parameters c_res $c_res
set parameter_file [file join $folder parameters.txt]
model::write_params $parameter_file $parameters
set ideal_file [file join $folder parameters_ideal.txt]
model::write_params $ideal_file [model::ideal $parameters]
# The CW run is short, so it is sampled finely: averaging over T/8 and
# interpolating between samples would cost its carrier 0.04 dB
set cw_file [file join $folder parameters_cw.txt]
model::write_params $cw_file [dict replace $parameters sample [expr {$bit_time / 32.0}]]
set vvp [model::build $folder]

proc run_model {name parameter_file bits} {
    global folder vvp
    set bit_file [file join $folder $name.bits]
    set out_file [file join $folder $name.out]
    model::write_bits $bit_file $bits
    model::run $vvp $parameter_file $bit_file $out_file
    return [model::read $out_file]
}

# The load voltage over the last record_bits bits of a bitstream run, and
# its carrier at one bin, as {amplitude phase}
set record_bits 4096
set lead_bits 128
set samples_per_bit 8
proc record_values {result} {
    global record_bits samples_per_bit
    lrange [dict get $result v_load] end-[expr {$record_bits * $samples_per_bit - 1}] end
}
proc carrier_term {result} {
    global record_bits
    spectrum::tone [record_values $result] [dsm::carrier_bin $record_bits]
}

# Model on the CW pattern

if {!$dsm_only} {
    set cw [run_model cw $cw_file [stimulus::repeat {1 1 0 0} 64]]
    # The last 32 periods, 4096 samples at T/32
    set cw_samples 4096
    set cw_load [lrange [dict get $cw v_load] end-[expr {$cw_samples - 1}] end]
    set cw_supply [lrange [dict get $cw i_vddpa] end-[expr {$cw_samples - 1}] end]
    set cw_amplitude [lindex [spectrum::tone $cw_load 32] 0]
    set pout_model [measure::dbm $cw_amplitude 50]
    set eff_model [expr {100.0 * $cw_amplitude * $cw_amplitude / 100.0 / ($vdd * [measure::average $cw_supply])}]
}

# Model and ideal switches on the bitstreams

set terms [dict create]
foreach backoff $backoffs {
    set bits [dsm::stream $backoff [expr {$record_bits + $lead_bits}] 1]
    set kinds [list model $parameter_file]
    if {!$dsm_only} {
        lappend kinds ideal $ideal_file
    }
    foreach {kind file} $kinds {
        set result [run_model ${kind}_${backoff}db $file $bits]
        dict set terms $kind $backoff [carrier_term $result]
        if {$kind eq "model"} {
            dict set spectra $backoff $result
        }
    }
}

# Spectrum of the model's load voltage, for the datasheet, up to the bit
# rate: at 12 dB back-off, or at $BACKOFF in dsm mode, where it also gives
# the signal-to-noise ratio
set highest [expr {$dsm_only ? $env(BACKOFF) : 12}]
set powers [spectrum::power [record_values [dict get $spectra $highest]]]
set bin_width [expr {1.0 / ($record_bits * $bit_time)}]
set channel [open [file join $folder spectrum_${highest}db.csv] w]
puts $channel "freq_hz,dbm"
for {set bin 1} {$bin * $bin_width <= 3.6e9} {incr bin} {
    set watts [expr {max([lindex $powers $bin] / 50.0, 1e-30)}]
    puts $channel [format "%.6e,%.2f" [expr {$bin * $bin_width}] [expr {10.0 * log10($watts / 1e-3)}]]
}
close $channel

# Figures

proc carrier_dbm {term} {
    measure::dbm [lindex $term 0] 50
}
proc phase_change {from to} {
    set change [expr {fmod([lindex $to 1] - [lindex $from 1] + 540.0, 360.0) - 180.0}]
    return $change
}

puts "ron_p_ohm = [format %.3f $ron_p]"
puts "ron_n_ohm = [format %.3f $ron_n]"
puts "vth_p_v = [format %.3f $vth_p]"
puts "vth_n_v = [format %.3f $vth_n]"
puts "c_sw_ff = [format %.1f [expr {$c_sw * 1e15}]]"
puts "c_res_pf = [format %.4f [expr {$c_res * 1e12}]]"
foreach name {edge_p_on edge_p_off edge_n_on edge_n_off dead_rise dead_fall} {
    puts "${name}_ps = [format %.2f [expr {[set $name] * 1e12}]]"
}

# In-band signal to noise over 20 MHz around the carrier
set band_bins [expr {int(10e6 / $bin_width)}]
if {$dsm_only} {
    set zero [dict get $terms model 0]
    set term [dict get $terms model $env(BACKOFF)]
    puts "backoff_db = $env(BACKOFF)"
    puts "carrier_dbm = [format %.3f [carrier_dbm $term]]"
    puts "snr_band_mhz = [format %.1f [expr {(2 * $band_bins + 1) * $bin_width / 1e6}]]"
    puts "snr_db = [format %.2f [spectrum::snr $powers [dsm::carrier_bin $record_bits] $band_bins]]"
    puts "gain_db = [format %.3f [expr {[carrier_dbm $term] - [carrier_dbm $zero]}]]"
    puts "phase_deg = [format %.3f [phase_change $zero $term]]"
    exit 0
}

set model_change [expr {[carrier_dbm [dict get $terms model 0]] - [carrier_dbm [dict get $terms model 12]]}]
set ideal_change [expr {[carrier_dbm [dict get $terms ideal 0]] - [carrier_dbm [dict get $terms ideal 12]]}]
foreach backoff $backoffs {
    puts "carrier_model_dbm = [format %.3f [carrier_dbm [dict get $terms model $backoff]]]"
    puts "carrier_ideal_dbm = [format %.3f [carrier_dbm [dict get $terms ideal $backoff]]]"
}
puts "pout_model_dbm = [format %.3f $pout_model]"
puts "pout_transistor_dbm = [format %.3f $pout_transistor]"
puts "drain_eff_model_pct = [format %.2f $eff_model]"
puts "drain_eff_transistor_pct = [format %.2f $eff_transistor]"
puts "pout_error_db = [format %.3f [expr {abs($pout_model - $pout_transistor)}]]"
puts "gain_error_db = [format %.3f [expr {abs($model_change - $ideal_change)}]]"
puts "ampm_deg = [format %.3f [expr {abs([phase_change [dict get $terms model 0] [dict get $terms model 12]])}]]"

# Device stress of the whole macro's core
puts [measure::core_stress_report [file join $root circuits core.spice] [dict create {} $table] {vsspa vss}]
