# Figures of the start bench: for the EN rise (en_) and the supply ramp
# (supply_), the bit errors from 20 ns after EN rises, the first SW edge and
# the current through both switches at once; device stress over both runs

set root [file join [file dirname [info script]] ..]
source [file join $root scripts measure.tcl]
source [file join $root scripts stimulus.tcl]

set vdd $env(SIGNOFF_VDD)
set half [expr {$vdd / 2.0}]
set bit_time $stimulus::bit_time
set first_bit 0.5e-9
set max_latency 1.5e-9
set runs [dict create]

foreach case {en supply} ramp {0 1} {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) start_$ramp]]
    dict set runs $case $table
    set time [measure::column $table time]

    # On the supply ramp EN follows VDD through its 1 kohm, so it crosses
    # half supply as the ramp does
    set en_rise [lindex [measure::edges [measure::crossings $time [measure::column $table ven] $half] 1] 0]
    if {$en_rise eq ""} {
        error "start: EN never rises in the $case run"
    }

    # Whole bits from 20 ns after EN whose SW sample lies in the run at any
    # latency up to the limit
    set from [expr {$en_rise + 20e-9}]
    set index [expr {int(ceil(($from - $first_bit) / $bit_time - 1e-6))}]
    set start [expr {$first_bit + $index * $bit_time}]
    set count [expr {int(floor(([lindex $time end] - $max_latency - $start) / $bit_time - 0.5))}]
    if {$count < 8} {
        error "start: only $count bits after [format %.2f [expr {$from * 1e9}]] ns in the $case run"
    }
    lassign [measure::compare_stream $time [measure::column $table vin] \
        $time [measure::column $table net_sw] $half $start $bit_time $count 0 $max_latency] errors latency
    puts "${case}_bit_errors = $errors"
    puts "${case}_bits_compared = $count"

    set sw_edge [measure::first_after [measure::crossings $time [measure::column $table net_sw] $half] $en_rise]
    if {$sw_edge eq ""} {
        puts "${case}_first_sw_edge_ns = none"
    } else {
        puts "${case}_first_sw_edge_ns = [format %.3f [expr {($sw_edge - $en_rise) * 1e9}]]"
    }

    # Current through both switches at once, with the gate test of the
    # enable bench
    set threshold 0.2
    set through [measure::through_current [measure::column $table ivddpa] [measure::column $table ivsspa] \
        [measure::column $table net_pgate] [measure::column $table net_ngate] \
        [measure::column $table net_vddpa] [measure::column $table net_vsspa] $threshold $threshold]
    puts "${case}_shoot_ma = [format %.3f [expr {[measure::peak $time $through [lindex $time 0] [lindex $time end]] * 1e3}]]"
}

# Device stress over both runs
puts [measure::core_stress_report [file join $root circuits core.spice] $runs {vss}]
