# Receiver valid time, shoot-through, both switches off, VDDPA peak and
# device stress of the enable bench

set root [file join [file dirname [info script]] ..]
source [file join $root scripts measure.tcl]

set vdd $env(SIGNOFF_VDD)
set table [measure::read_table [file join $env(SIGNOFF_DIR) enable.dat]]
set time [measure::column $table time]
set half [expr {$vdd / 2.0}]

set en [measure::crossings $time [measure::column $table ven] $half]
set en_rise [lindex [measure::edges $en 1] 0]
set en_fall [lindex [measure::edges $en -1] 0]
if {$en_rise eq "" || $en_fall eq ""} {
    error "enable: EN has no rising and falling edge"
}

set inputs [measure::crossings $time [measure::column $table vin] 0.0]
set outputs [measure::crossings $time [measure::column $table vd] $half]

# EN phase: the EN fall after the last rising d edge before it
set last_rise [lindex [lmap at [measure::edges $outputs 1] {expr {$at < $en_fall ? $at : [continue]}}] end]
if {$last_rise eq ""} {
    error "enable: no rising d edge before EN falls"
}
puts "en_phase_ps = [format %.1f [expr {($en_fall - $last_rise) * 1e12}]]"
set valid [measure::valid_time $inputs $outputs $en_rise $en_fall 15e-12]
if {$valid eq ""} {
    # Fewer than 20 good edges void the figure
    puts "valid_ns = void"
} else {
    puts "valid_ns = [format %.3f [expr {$valid * 1e9}]]"
}

# VDDPA peak over both EN edges: 10 ns from the rise, and from the fall to
# the end of the run
set windows [list $en_rise [expr {$en_rise + 10e-9}] $en_fall [lindex $time end]]
set supply [measure::column $table ivddpa]
puts "peak_ma = [format %.3f [expr {[measure::window_peak $time $supply $windows] * 1e3}]]"

# Current through both switches at once. The smaller of the VDDPA current in
# and the VSSPA current out is counted only while both switch gates are more
# than 0.2 V past their off level, which lies below the switch thresholds that
# the model bench extracts at every corner (0.26 V for P and 0.33 V for N at
# ff, the lowest). Without the gate test, a falling SW at ff charges the
# SW-to-VDDPA capacitance with about 32 mA with the P switch off, and the
# supply currents alone read that as current through both switches. The
# channel currents themselves are not used, since the extraction renames
# the kit devices inside the core.
set threshold 0.2
set through [measure::through_current $supply [measure::column $table ivsspa] \
    [measure::column $table net_pgate] [measure::column $table net_ngate] \
    [measure::column $table net_vddpa] [measure::column $table net_vsspa] $threshold $threshold]
puts "shoot_ma = [format %.3f [expr {[measure::window_peak $time $through $windows] * 1e3}]]"

# Both switches off, with the threshold of the shoot-through test: the
# longest spell over both EN edges, and beside it the longest of the normal
# edges in the last 10 ns before EN falls, which the EN edges must not exceed
set gates [list [measure::column $table net_pgate] [measure::column $table net_ngate] \
    [measure::column $table net_vddpa] [measure::column $table net_vsspa] $threshold $threshold]
lassign [measure::both_off $time {*}$gates $windows] off off_at
lassign [measure::both_off $time {*}$gates [list [expr {$en_fall - 10e-9}] $en_fall]] normal
puts "both_off_ps = [format %.1f [expr {$off * 1e12}]]"
puts "both_off_normal_ps = [format %.1f [expr {$normal * 1e12}]]"
if {$off_at ne ""} {
    puts "longest spell with both switches off starts at [format %.3f [expr {$off_at * 1e9}]] ns"
}

# Device stress over the whole run
puts [measure::core_stress_report [file join $root circuits core.spice] [dict create {} $table] {vss}]
