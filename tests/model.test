# Tests of the real-number model (model/*.sv) and its runner scripts/model.tcl

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts model.tcl]

namespace eval model_test {
    variable cases [file join [file dirname [file normalize [info script]]] cases]
    variable work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] wavbolt-model-[pid]]
    variable vvp ""
    variable bit_time [expr {1.0 / 3.6e9}]
    variable period [expr {4.0 * $bit_time}]
    variable pi [expr {acos(-1)}]

    # Output stage at tt. The known-answer runs sample at T/32, where the
    # interval average and the linear interpolation of measure::dft take
    # 0.003 dB off the carrier.
    variable base [dict merge [dict create \
        vdd 1.2 ron_p 4 ron_n 4 vth_p 0.35 vth_n 0.35 c_sw 0.75e-12 \
        edge_p_on 20e-12 edge_p_off 20e-12 edge_n_on 20e-12 edge_n_off 20e-12 \
        dead_rise 15e-12 dead_fall 15e-12 delay 100e-12 bit_time $bit_time] \
        [model::resonator] \
        [dict create step 0.25e-12 sample [expr {$bit_time / 32}]]]
}

# Runs the 1100 pattern for 42 periods and returns the table. The window
# from period 20 to 40 starts 22 ns in, 40 envelope time constants.
proc model_test::cw {name params} {
    variable work
    variable vvp
    set bits {}
    for {set k 0} {$k < 42} {incr k} {
        lappend bits 1 1 0 0
    }
    set params_file [model::write_params [file join $work $name.txt] $params]
    set bits_file [model::write_bits [file join $work $name.bits] $bits]
    set out [model::run $vvp $params_file $bits_file [file join $work $name.dat]]
    return [model::read $out]
}

proc model_test::carrier {table} {
    variable period
    lassign [measure::dft [dict get $table time] [dict get $table v_load] 900e6 \
        [expr {20 * $period}] [expr {40 * $period}]] amplitude phase
    return [list $amplitude $phase]
}

# Carrier power over VDDPA power
proc model_test::efficiency {table params} {
    variable period
    set amplitude [lindex [carrier $table] 0]
    set supply [measure::mean [dict get $table time] [dict get $table i_vddpa] \
        [expr {20 * $period}] [expr {40 * $period}]]
    set r_load [dict get $params r_load]
    return [expr {$amplitude * $amplitude / (2.0 * $r_load) / ([dict get $params vdd] * $supply)}]
}

# Series impedance at n times 900 MHz, extra in series with the resonator
proc model_test::impedance {params n {extra 0.0}} {
    variable pi
    set omega [expr {2.0 * $pi * 900e6 * $n}]
    set reactance [expr {$omega * [dict get $params l_res] - 1.0 / ($omega * [dict get $params c_res])}]
    set resistance [expr {[dict get $params r_res] + [dict get $params r_load] + $extra}]
    return [expr {hypot($resistance, $reactance)}]
}

# Load amplitude of a square wave from 0 to vdd through the resonator
proc model_test::square_carrier {params {extra 0.0}} {
    variable pi
    return [expr {2.0 * [dict get $params vdd] / $pi * [dict get $params r_load] / [impedance $params 1 $extra]}]
}

proc model_test::db {value reference} {
    return [expr {20.0 * log10($value / $reference)}]
}

proc model_test::run_case {params_name bits_name} {
    variable cases
    variable work
    variable vvp
    model::run $vvp [file join $cases $params_name] [file join $cases $bits_name] [file join $work case.dat]
}

file mkdir $model_test::work

# Build

test model-build {the model compiles} -body {
    set model_test::vvp [model::build $model_test::work]
    file exists $model_test::vvp
} -result 1

test model-runner-ideal {model::ideal zeroes exactly the switch parameters} -body {
    set ideal [model::ideal $model_test::base]
    set changed {}
    dict for {name value} $model_test::base {
        if {[dict get $ideal $name] != $value} {
            lappend changed $name
        }
    }
    list [lsort $changed] [lsort -unique [lmap name $changed {dict get $ideal $name}]]
} -result {{c_sw dead_fall dead_rise edge_n_off edge_n_on edge_p_off edge_p_on ron_n ron_p} 0}

# A fall with its 50% point at 100 ps, 1.08 V and 0.12 V 10 ps either side,
# then a rise cut short by a fall that starts from 0.54 V
test model-gate-ramps {a gate ramp is centred on its event and a new event starts where the gate is} -body {
    set root [file dirname [file dirname [file normalize $model_test::cases]]]
    set bench [file join $model_test::work gate_bench.vvp]
    exec iverilog -g2012 -s gate_bench -o $bench \
        [file join $model_test::cases model_gate_bench.sv] [file join $root model gate.sv] 2>@1
    exec vvp -n $bench
} -result {1.0800
0.6000
0.1200
0.3600
0.4200
0.0000}

# Known answers

test model-ideal-carrier {ideal switches give the square-wave fundamental through the resonator, within 0.02 dB} -body {
    set params [model::ideal $model_test::base]
    set table [model_test::cw ideal $params]
    set error [model_test::db [lindex [model_test::carrier $table] 0] [model_test::square_carrier $params]]
    expr {abs($error) < 0.02 ? 1 : $error}
} -result 1

test model-ideal-rails {with ideal switches SW sits on a rail, so VDDPA carries the load current in a 1 and nothing in a 0} -body {
    set params [model::ideal $model_test::base]
    set table [model_test::cw ideal $params]
    set delay [dict get $params delay]
    set bit_time $model_test::bit_time
    set half [expr {0.5 * [dict get $params sample]}]
    set zero_rows 0
    set one_rows 0
    set bad {}
    foreach time [dict get $table time] load [dict get $table v_load] supply [dict get $table i_vddpa] {
        # Rows wholly inside one bit, away from the first periods
        set first [expr {int(floor(($time - $half - $delay) / $bit_time))}]
        set last [expr {int(floor(($time + $half - $delay) / $bit_time - 1e-9))}]
        if {$time < 4 * $model_test::period || $first != $last} {
            continue
        }
        if {$first % 4 >= 2} {
            incr zero_rows
            if {$supply != 0.0} {
                lappend bad $time $supply
            }
        } else {
            incr one_rows
            if {abs($supply - $load / [dict get $params r_load]) > 2e-5} {
                lappend bad $time $supply
            }
        }
    }
    list [expr {$zero_rows > 1000}] [expr {$one_rows > 1000}] [lrange $bad 0 3]
} -result {1 1 {}}

test model-ron-carrier {ron = 4 ohm adds to the series resistance, within 0.05 dB} -body {
    set params [dict merge [model::ideal $model_test::base] {ron_p 4 ron_n 4}]
    set table [model_test::cw ron $params]
    set error [model_test::db [lindex [model_test::carrier $table] 0] [model_test::square_carrier $params 4.0]]
    expr {abs($error) < 0.05 ? 1 : $error}
} -result 1

test model-sample-filter {at sample = T/8 the carrier is low by sinc cubed, the interval average and the interpolation of measure::dft} -body {
    set params [dict merge [model::ideal $model_test::base] [dict create sample [expr {$model_test::bit_time / 8}]]]
    set table [model_test::cw sample8 $params]
    set x [expr {$model_test::pi * 900e6 * [dict get $params sample]}]
    set filter [expr {60.0 * log10(sin($x) / $x)}]
    set error [model_test::db [lindex [model_test::carrier $table] 0] [model_test::square_carrier $params]]
    list [format %.3f $filter] [expr {abs($error - $filter) < 0.005 ? 1 : $error}]
} -result {-0.042 1}

test model-delay-phase {a delay of 100 ps moves the carrier phase by 32.4 degrees} -body {
    set late [model::ideal $model_test::base]
    set early [dict merge $late {delay 0}]
    set shift [expr {[lindex [model_test::carrier [model_test::cw ideal $late]] 1] - [lindex [model_test::carrier [model_test::cw early $early]] 1]}]
    set shift [expr {fmod($shift + 540.0, 360.0) - 180.0}]
    expr {abs($shift + 32.4) < 0.1 ? 1 : $shift}
} -result 1

# Drain efficiency

test model-ideal-efficiency {ideal switches lose only the resonator's share and the harmonic power} -body {
    set params [model::ideal $model_test::base]
    set efficiency [model_test::efficiency [model_test::cw ideal $params] $params]
    set r_load [dict get $params r_load]
    set share [expr {$r_load / ($r_load + [dict get $params r_res])}]

    # Carrier share of the square wave's current power, odd harmonics
    set total 0.0
    for {set n 1} {$n < 2000} {incr n 2} {
        set total [expr {$total + 1.0 / ($n * $n * [model_test::impedance $params $n] ** 2)}]
    }
    set carrier_share [expr {1.0 / [model_test::impedance $params 1] ** 2 / $total}]
    set expected [expr {$share * $carrier_share}]
    list [expr {abs($efficiency - $share) < 0.01}] [expr {abs($efficiency - $expected) < 0.002 ? 1 : $efficiency}]
} -result {1 1}

test model-real-efficiency {with c_sw, edges and dead time the output stays finite and the efficiency lies between 60% and that of ron alone} -body {
    set params $model_test::base
    set table [model_test::cw real $params]
    set finite 1
    foreach load [dict get $table v_load] supply [dict get $table i_vddpa] {
        if {!($load == $load && abs($load) < 10.0 && $supply == $supply && abs($supply) < 10.0)} {
            set finite 0
        }
    }
    set efficiency [model_test::efficiency $table $params]
    set ron_params [dict merge [model::ideal $params] {ron_p 4 ron_n 4}]
    set ron_only [model_test::efficiency [model_test::cw ron $ron_params] $ron_params]
    list $finite [expr {$efficiency > 0.6 && $efficiency < $ron_only ? 1 : [list $efficiency $ron_only]}]
} -result {1 1}

test model-overlap {a 15 ps overlap draws more VDDPA current and gives less efficiency than a 15 ps dead time} -body {
    set gap $model_test::base
    set overlap [dict merge $gap {dead_rise -15e-12 dead_fall -15e-12}]
    set gap_table [model_test::cw real $gap]
    set overlap_table [model_test::cw overlap $overlap]
    set period $model_test::period
    set gap_supply [measure::mean [dict get $gap_table time] [dict get $gap_table i_vddpa] [expr {20 * $period}] [expr {40 * $period}]]
    set overlap_supply [measure::mean [dict get $overlap_table time] [dict get $overlap_table i_vddpa] [expr {20 * $period}] [expr {40 * $period}]]
    list [expr {$overlap_supply > $gap_supply}] \
        [expr {[model_test::efficiency $overlap_table $overlap] < [model_test::efficiency $gap_table $gap]}]
} -result {1 1}

# Stops

test model-no-params-file {a missing parameter file stops the model} -body {
    model_test::run_case model_absent.txt model_bits.txt
} -returnCodes error -match glob -result {model: cannot open parameter file */model_absent.txt}

test model-missing-name {a parameter left out stops the model} -body {
    model_test::run_case model_missing.txt model_bits.txt
} -returnCodes error -match glob -result {model: */model_missing.txt: c_res is missing}

test model-garbled-value {a value that is no number stops the model at its line} -body {
    model_test::run_case model_garbled.txt model_bits.txt
} -returnCodes error -match glob -result {model: */model_garbled.txt line 4: ron_p is not a number: 3.9x}

test model-repeated-name {a parameter given twice stops the model} -body {
    model_test::run_case model_repeated.txt model_bits.txt
} -returnCodes error -match glob -result {model: */model_repeated.txt line 24: vdd is given again (first on line 3)}

test model-unknown-name {an unknown parameter stops the model} -body {
    model_test::run_case model_unknown.txt model_bits.txt
} -returnCodes error -match glob -result {model: */model_unknown.txt line 24: unknown parameter r_source}

test model-bit-two {a bit that is neither 0 nor 1 stops the model at its line} -body {
    model_test::run_case model_params.txt model_bits_two.txt
} -returnCodes error -match glob -result {model: */model_bits_two.txt line 3: not a bit: 2}

test model-bits-empty {an empty bitstream stops the model} -body {
    model_test::run_case model_params.txt model_bits_empty.txt
} -returnCodes error -match glob -result {model: */model_bits_empty.txt holds no bits}

test model-ideal-overlap {two ideal switches that conduct at once stop the model} -body {
    set params [dict merge [model::ideal $model_test::base] {dead_rise -20e-12}]
    model_test::cw ideal_overlap $params
} -returnCodes error -match glob -result {model: both switches have ron = 0 and conduct at once at *}

file delete -force $model_test::work

cleanupTests
