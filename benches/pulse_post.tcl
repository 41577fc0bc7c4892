# Device stress of the pulse bench over both codes

set root [file join [file dirname [info script]] ..]
source [file join $root scripts measure.tcl]

set runs [dict create]
foreach code {0 15} {
    dict set runs "code $code" [measure::read_table [file join $env(SIGNOFF_DIR) pulse_core_$code]]
}
dict for {name result} [measure::core_stress [file join $root circuits core.spice] $runs {vss}] {
    puts [join [measure::stress_lines $name $result] \n]
}
