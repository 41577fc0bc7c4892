# Device stress of the pulse bench over both codes

set root [file join [file dirname [info script]] ..]
source [file join $root scripts measure.tcl]

set runs [dict create]
foreach code {0 15} {
    dict set runs "code $code" [measure::read_table [file join $env(SIGNOFF_DIR) pulse_core_$code]]
}
puts [measure::core_stress_report [file join $root circuits core.spice] $runs {vss}]
