# Figures of the typ bench from the waveforms it wrote

set root [file join [file dirname [info script]] ..]
source [file join $root scripts measure.tcl]
source [file join $root scripts stimulus.tcl]

set vdd $env(SIGNOFF_VDD)
set table [measure::read_table [file join $env(SIGNOFF_DIR) typ.dat]]
set time [measure::column $table time]

# Bits, sampled at the steady latency
set bits [stimulus::typ_bits]
set first_bit 1e-9
set bit_time $stimulus::bit_time
lassign [measure::compare_stream $time [measure::column $table vin] \
    $time [measure::column $table net_sw] [expr {$vdd / 2.0}] \
    $first_bit $bit_time [llength $bits] 49 1.5e-9] errors latency
puts "bit_errors = $errors"
if {$latency ne ""} {
    puts "latency_ps = [format %.2f [expr {$latency * 1e12}]]"
} else {
    puts "latency_ps = none"
}

# Carrier and supply over the last 8 whole periods of 1100
set period [expr {4 * $bit_time}]
set stop [expr {$first_bit + [llength $bits] * $bit_time}]
set start [expr {$stop - 8 * $period}]
lassign [measure::dft $time [measure::column $table vout] 900e6 $start $stop] amplitude phase
puts "carrier_dbm = [format %.3f [measure::dbm $amplitude 50]]"
set current [expr {[measure::mean $time [measure::column $table ivdd] $start $stop] + \
    [measure::mean $time [measure::column $table ivddpa] $start $stop]}]
puts "supply_mw = [format %.3f [expr {$vdd * $current * 1e3}]]"

# Device stress over the whole run
puts [measure::core_stress_report [file join $root circuits core.spice] [dict create {} $table] {vss}]
