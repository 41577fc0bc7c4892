# Tables of the crossing runs, read from their run logs

set folder [expr {$argc > 0 ? [lindex $argv 0] : "build/crossings"}]
set corners {ss_low_cold ff_low_hot ss_bcs ff_wcs}

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc figure {figures name {index 0}} {
    if {![dict exists $figures $name]} {
        error "crossings: no figure $name"
    }
    set values [dict get $figures $name]
    if {$index >= [llength $values]} {
        error "crossings: figure $name has no value $index"
    }
    return [lindex $values $index]
}

proc pair {a b {format %.1f}} {
    return "[format $format $a] / [format $format $b]"
}

# Each row: label, budget, script that turns the figures into a cell
set rows(rx_d2c) {
    {"isolated high and low width error (ps)" "at most 8"
        {pair [figure $f width_hi_error_ps] [figure $f width_lo_error_ps]}}
    {"delay, rising / falling (ps)" "printed"
        {pair [figure $f delay_ps 0] [figure $f delay_ps 1]}}
    {"receiver tail source (V)" "at least 0.15"
        {format %.3f [figure $f tail_source_v]}}
    {"d high / low (V)" "rails"
        {pair [figure $f d_high_v] [figure $f d_low_v] %.3f}}
    {"valid after bias (ns)" "at most 20"
        {format %.2f [figure $f valid_ns]}}
    {"rx and d2c supply (mW)" "5 at tt"
        {format %.2f [figure $f supply_mw]}}
}
set rows(dac_nol) {
    {"non-overlap, code 0, rise / fall (ps)" "-3 or less"
        {pair [figure $f nol_rise_ps_code0] [figure $f nol_fall_ps_code0]}}
    {"non-overlap, code 8, rise / fall (ps)" "printed"
        {pair [figure $f nol_rise_ps_code8] [figure $f nol_fall_ps_code8]}}
    {"non-overlap, code 15, rise / fall (ps)" "at most 25"
        {pair [figure $f nol_rise_ps_code15] [figure $f nol_fall_ps_code15]}}
    {"largest pulse width error, codes 0, 8, 15 (ps)" "at most 8"
        {set worst 0
         foreach code {0 8 15} {
             foreach edge {high low} {
                 set value [expr {abs([figure $f width_${edge}_error_ps_code$code])}]
                 if {$value > $worst} {set worst $value}
             }
         }
         format %.1f $worst}}
    {"starved stage delay (ps)" "printed"
        {format %.1f [figure $f starved_delay_ps]}}
    {"dac and nol supply (mW)" "3 at tt"
        {format %.2f [figure $f supply_mw]}}
}
set rows(output) {
    {"P gate rise / fall, 10 to 90% (ps)" "at most 45"
        {pair [figure $f pgate_rise_ps] [figure $f pgate_fall_ps]}}
    {"N gate rise / fall, 10 to 90% (ps)" "at most 45"
        {pair [figure $f ngate_rise_ps] [figure $f ngate_fall_ps]}}
    {"on-resistance, P / N (ohm)" "at most 8"
        {pair [figure $f ron_p_ohm] [figure $f ron_n_ohm] %.2f}}
    {"switched capacitance (pF)" "at most 0.7"
        {format %.3f [figure $f c_sw_pf]}}
    {"output power (dBm)" "printed"
        {format %.2f [figure $f pout_dbm]}}
    {"drain efficiency (%)" "printed"
        {format %.1f [figure $f drain_eff_pct]}}
}

# one simple table a bench
foreach bench {rx_d2c dac_nol output} {
    foreach corner $corners {
        set figures($corner) [measure::read_figures [file join $folder spec $bench $corner run.log]]
    }
    set table [list [concat [list "$bench figure" budget] $corners]]
    foreach row $rows($bench) {
        lassign $row label budget script
        set line [list $label $budget]
        foreach corner $corners {
            set f $figures($corner)
            lappend line [eval $script]
        }
        lappend table $line
    }

    set widths {}
    foreach column [lindex $table 0] {
        lappend widths 0
    }
    foreach line $table {
        set index 0
        foreach cell $line {
            if {[string length $cell] > [lindex $widths $index]} {
                lset widths $index [string length $cell]
            }
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    puts $rule
    set index 0
    foreach line $table {
        puts [string trimright [join [lmap cell $line width $widths {format %-*s $width $cell}] "  "]]
        if {$index == 0} {
            puts $rule
        }
        incr index
    }
    puts $rule
    puts ""
}
