# Tests of scripts/measure.tcl against waveforms of known answer

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set cases [file join $here cases]

# Waveform makers

# A piecewise-linear waveform from levels held for bit_time each, with edges
# of rise seconds, sampled every step seconds.
proc bit_wave {bits bit_time low high rise step {delay 0.0} {skew 0.0}} {
    set times {}
    set values {}
    set count [llength $bits]
    set stop [expr {($count + 2) * $bit_time + $delay}]
    set edges {}
    set previous [lindex $bits 0]
    set index 0
    foreach bit $bits {
        if {$bit != $previous} {
            # skew delays the falling edges only
            set extra [expr {$bit ? 0.0 : $skew}]
            lappend edges [list [expr {$index * $bit_time + $delay + $extra}] $bit]
        }
        set previous $bit
        incr index
    }
    set level [expr {[lindex $bits 0] ? $high : $low}]
    set steps [expr {int(round($stop / $step))}]
    set edge_index 0
    set from $level
    set to $level
    set start -1.0
    for {set n 0} {$n <= $steps} {incr n} {
        set t [expr {$n * $step}]
        while {$edge_index < [llength $edges] && [lindex $edges $edge_index 0] <= $t} {
            set from [expr {$start >= 0 && $t < $start + $rise ? $from + ($to - $from) * ($t - $start) / $rise : $to}]
            set start [lindex $edges $edge_index 0]
            set to [expr {[lindex $edges $edge_index 1] ? $high : $low}]
            incr edge_index
        }
        if {$start >= 0 && $t < $start + $rise} {
            set v [expr {$from + ($to - $from) * ($t - $start) / $rise}]
        } else {
            set v $to
            set from $to
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

proc repeat {pattern count} {
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        lappend bits {*}$pattern
    }
    return $bits
}

set bit_time [expr {1.0 / 3.6e9}]

# Spectra

test dft-square-fundamental {a 0 to 1 V square wave at 900 MHz has 2/pi of its swing} -body {
    lassign [bit_wave [repeat {1 1 0 0} 8] $bit_time 0.0 1.0 1e-12 1e-12] t v
    lassign [measure::dft $t $v 900e6 [expr {2 * 4 * $bit_time}] [expr {6 * 4 * $bit_time}]] amplitude phase
    expr {abs($amplitude - 2.0 / acos(-1)) < 2e-3}
} -result 1

test dft-swing-scales {a 0 to 2 V square wave has twice the fundamental} -body {
    lassign [bit_wave [repeat {1 1 0 0} 8] $bit_time 0.0 2.0 1e-12 1e-12] t v
    lassign [measure::dft $t $v 900e6 [expr {2 * 4 * $bit_time}] [expr {6 * 4 * $bit_time}]] amplitude phase
    expr {abs($amplitude - 4.0 / acos(-1)) < 4e-3}
} -result 1

test dft-third-harmonic {the third harmonic of a square wave is a third of its fundamental} -body {
    lassign [bit_wave [repeat {1 1 0 0} 8] $bit_time 0.0 1.0 1e-12 1e-12] t v
    lassign [measure::dft $t $v 2.7e9 [expr {2 * 4 * $bit_time}] [expr {6 * 4 * $bit_time}]] amplitude phase
    expr {abs($amplitude - 2.0 / (3.0 * acos(-1))) < 2e-3}
} -result 1

test dft-no-dc {a constant has no fundamental} -body {
    set t {0 1e-9 2e-9 3e-9}
    set v {0.7 0.7 0.7 0.7}
    lassign [measure::dft $t $v 1e9 0 2e-9] amplitude phase
    expr {$amplitude < 1e-9}
} -result 1

test dft-part-period {a window of no whole number of periods is refused} -body {
    lassign [bit_wave [repeat {1 1 0 0} 8] $bit_time 0.0 1.0 1e-12 1e-12] t v
    measure::dft $t $v 900e6 0 1.5e-9
} -returnCodes error -match glob -result {*not a whole number}

test dbm-one-volt {1 V peak into 50 ohm is 10 dBm} -body {
    format %.3f [measure::dbm 1.0 50]
} -result 10.000

test dbm-zero {no amplitude has no power level} -body {
    measure::dbm 0.0 50
} -returnCodes error -match glob -result {*no power*}

test mean-ramp {the mean of a ramp from 0 to 1 is one half} -body {
    format %.6f [measure::mean {0 1 2} {0 0.5 1} 0 2]
} -result 0.500000

# Crossings and widths

test width-high-and-low {a high pulse and a low pulse each keep their own width and level} -body {
    set t {0 1e-9 1.001e-9 1.278e-9 1.279e-9 3e-9 3.001e-9 3.251e-9 3.252e-9 5e-9}
    set v {0 0 1 1 0 0 1 1 0 0}
    set widths [measure::widths [measure::crossings $t $v 0.5]]
    set out {}
    foreach w $widths {
        lappend out [list [expr {round([lindex $w 1] * 1e12)}] [lindex $w 2]]
    }
    set out
} -result {{278 1} {1722 0} {251 1}}

test width-swapped-edges {a waveform with its edges swapped gives a low pulse, not a high one} -body {
    set t {0 1e-9 1.001e-9 1.278e-9 1.279e-9 3e-9}
    set v {1 1 0 0 1 1}
    set w [lindex [measure::widths [measure::crossings $t $v 0.5]] 0]
    list [expr {round([lindex $w 1] * 1e12)}] [lindex $w 2]
} -result {278 0}

test crossing-direction {crossings carry their direction} -body {
    set found [measure::crossings {0 1 2 3} {0 1 0 1} 0.5]
    lmap c $found {lindex $c 1}
} -result {1 -1 1}

# Bits

set preamble [concat [repeat 0 24] 1 [repeat 0 24]]
set stream [concat $preamble [repeat {1 1 0 0} 6]]
set first_bit 1e-9

proc stream_case {bits delay {invert 0}} {
    global stream bit_time first_bit
    lassign [bit_wave $stream $bit_time -0.15 0.15 20e-12 2e-12 $first_bit] ti vi
    set out $bits
    if {$invert} {
        set out [lmap b $out {expr {!$b}}]
    }
    lassign [bit_wave $out $bit_time 0.0 1.2 20e-12 2e-12 [expr {$first_bit + $delay}]] to vo
    measure::compare_stream $ti $vi $to $vo 0.6 $first_bit $bit_time [llength $stream] 49 1.5e-9
}

test stream-correct {a copy 300 ps late has no bit errors and a 300 ps latency} -body {
    lassign [stream_case $stream 300e-12] errors latency
    list $errors [expr {round($latency * 1e12)}]
} -result {0 300}

test stream-inverted {an inverted output gives bit errors} -body {
    lassign [stream_case $stream 300e-12 1] errors latency
    expr {$errors > 20}
} -result 1

test stream-slow-corner {a copy 710 ps late, as at ss, has no bit errors} -body {
    lassign [stream_case $stream 710e-12] errors latency
    list $errors [expr {round($latency * 1e12)}]
} -result {0 710}

test stream-inverted-late {an inverted output 900 ps late gives bit errors} -body {
    lassign [stream_case $stream 900e-12 1] errors latency
    expr {$errors > 20}
} -result 1

test stream-too-late {a latency over 1.5 ns counts every bit as an error} -body {
    lassign [stream_case $stream 1.6e-9] errors latency
    expr {$errors == [llength $stream]}
} -result 1

test stream-no-edge {an output with no edge counts every bit as an error} -body {
    lassign [stream_case [repeat 0 [llength $stream]] 300e-12] errors latency
    list [expr {$errors == [llength $stream]}] $latency
} -result {1 {}}

test stream-lost-pulse {an output that loses the isolated 1 has exactly one bit error} -body {
    set out [concat [repeat 0 49] [repeat {1 1 0 0} 6]]
    lassign [stream_case $out 300e-12] errors latency
    set errors
} -result 1

# Midway through a running 1100 stream, as the start bench reads it. A copy
# 900 ps late has a falling edge 344 ps after each rising input edge, which
# would give the inverted bits if taken as the latency.
proc periodic_case {out_bits delay} {
    global bit_time
    set bits [repeat {1 1 0 0} 8]
    lassign [bit_wave $bits $bit_time -0.15 0.15 20e-12 2e-12] ti vi
    lassign [bit_wave $out_bits $bit_time 0.0 1.2 20e-12 2e-12 $delay] to vo
    measure::compare_stream $ti $vi $to $vo 0.6 [expr {16 * $bit_time}] $bit_time 12 0 1.5e-9
}

test stream-periodic-midway {bits read midway through a periodic copy 900 ps late have no errors and the rising edge's latency} -body {
    lassign [periodic_case [repeat {1 1 0 0} 8] 900e-12] errors latency
    list $errors [expr {round($latency * 1e12)}]
} -result {0 900}

test stream-periodic-stopped {a periodic copy that stops switching before the bits read counts every bit as an error} -body {
    lassign [periodic_case [concat [repeat {1 1 0 0} 4] [repeat 0 16]] 900e-12] errors latency
    list $errors $latency
} -result {12 {}}

test stream-periodic-runt {a periodic copy with one 1 cut short gives bit errors} -body {
    lassign [periodic_case [concat [repeat {1 1 0 0} 5] {1 0 0 0} [repeat {1 1 0 0} 2]] 900e-12] errors latency
    set errors
} -result 1

# Receiver valid time

# Input edges of an alternating pattern every 278 ps from 0 to 45 ns
proc toggle_inputs {start stop} {
    global bit_time
    set found {}
    set direction 1
    for {set t $start} {$t < $stop} {set t [expr {$t + $bit_time}]} {
        lappend found [list $t $direction]
        set direction [expr {-$direction}]
    }
    return $found
}

proc follow {inputs rise_latency fall_latency {from 0.0} {until 1.0}} {
    set found {}
    foreach crossing $inputs {
        lassign $crossing at direction
        if {$at < $from || $at > $until} {
            continue
        }
        set late [expr {$direction > 0 ? $rise_latency : $fall_latency}]
        lappend found [list [expr {$at + $late}] $direction]
    }
    return $found
}

test valid-from-start {an output that follows from 8 ns is valid 3 ns after a 5 ns enable} -body {
    set inputs [toggle_inputs 5.1e-9 48e-9]
    set outputs [follow $inputs 200e-12 200e-12 8e-9]
    set first [lindex $inputs [lsearch -real -index 0 -bisect -increasing $inputs 8e-9] 0]
    if {$first < 8e-9} {
        set first [lindex $inputs [expr {[lsearch -real -index 0 -bisect -increasing $inputs 8e-9] + 1}] 0]
    }
    set valid [measure::valid_time $inputs $outputs 5e-9 45e-9 15e-12]
    expr {abs($valid - ($first - 5e-9)) < 1e-15 && $valid > 2.7e-9 && $valid < 3.3e-9}
} -result 1

test valid-stops-at-disable {an output that stops at the enable fall is still valid} -body {
    set inputs [toggle_inputs 5.1e-9 60e-9]
    set outputs [follow $inputs 200e-12 200e-12 6e-9 45e-9]
    set valid [measure::valid_time $inputs $outputs 5e-9 45e-9 15e-12]
    expr {$valid ne "" && $valid < 1.5e-9}
} -result 1

test valid-stuck {a stuck output has no valid time} -body {
    set inputs [toggle_inputs 5.1e-9 48e-9]
    measure::valid_time $inputs {} 5e-9 45e-9 15e-12
} -result {}

test valid-duty-skew {a 20 ps duty-cycle skew between edge directions is still valid} -body {
    set inputs [toggle_inputs 5.1e-9 48e-9]
    set outputs [follow $inputs 200e-12 220e-12 6e-9]
    set valid [measure::valid_time $inputs $outputs 5e-9 45e-9 15e-12]
    expr {$valid ne "" && $valid < 1.5e-9}
} -result 1

test valid-stray-edge {a stray output edge late in the window moves the valid time past it} -body {
    set inputs [toggle_inputs 5.1e-9 48e-9]
    set outputs [follow $inputs 200e-12 200e-12 6e-9]
    lappend outputs [list 30.05e-9 1] [list 30.06e-9 -1]
    set outputs [lsort -real -index 0 $outputs]
    set valid [measure::valid_time $inputs $outputs 5e-9 45e-9 15e-12]
    expr {$valid > 25e-9}
} -result 1

test valid-too-few {fewer than 20 good edges void the figure} -body {
    set inputs [toggle_inputs 5.1e-9 48e-9]
    set outputs [follow $inputs 200e-12 200e-12 41e-9]
    measure::valid_time $inputs $outputs 5e-9 45e-9 15e-12
} -result {}

# Worst values, in both orders

test peak-order-a {the peak magnitude is found wherever it stands} -body {
    measure::peak {0 1 2} {1.0 -3.0 2.0} 0 2
} -result 3.0

test peak-order-b {the peak magnitude is found wherever it stands} -body {
    measure::peak {0 1 2} {2.0 1.0 -3.0} 0 2
} -result 3.0

test window-peak-order-a {the peak over two windows is found in either window} -body {
    measure::window_peak {0 1 2 3 4 5} {1.0 9.0 1.0 1.0 4.0 1.0} {0 2 3 5}
} -result 9.0

test window-peak-order-b {the peak over two windows is found in either window} -body {
    measure::window_peak {0 1 2 3 4 5} {1.0 4.0 1.0 1.0 9.0 1.0} {0 2 3 5}
} -result 9.0

test window-peak-outside {a peak between the windows is not counted} -body {
    measure::window_peak {0 1 2 3 4 5} {1.0 2.0 1.0 9.0 3.0 1.0} {0 2 4 5}
} -result 3.0

test window-peak-odd {an unpaired window fails} -body {
    measure::window_peak {0 1 2} {1.0 2.0 1.0} {0 1 2}
} -returnCodes error -match glob -result {*pairs}

test median-order {the median does not depend on order} -body {
    list [measure::median {3 1 2}] [measure::median {1 2 3}] [measure::median {4 1 3 2}]
} -result {2 2 2.5}

# Trim search

test trim-search-knee {the search stops at the first step under 1%} -body {
    measure::trim_search {5.0 4.8 4.6 4.59 4.5}
} -result 3

test trim-search-rise {a current that rises counts as a step under 1%} -body {
    measure::trim_search {5.0 4.8 4.85 4.5}
} -result 2

test trim-search-none {where every step falls by 1% or more, the last code is taken} -body {
    measure::trim_search {5.0 4.9 4.8 4.7}
} -result 3

test trim-search-one-code {one code is no search} -body {
    measure::trim_search {5.0}
} -returnCodes error -match glob -result {*at least two codes}

test best-gap-order-a {the gap is taken from the best value wherever it stands} -body {
    measure::best_gap {77.0 80.0 79.0} 0
} -result 3.0

test best-gap-order-b {the gap is taken from the best value wherever it stands} -body {
    measure::best_gap {80.0 77.0 79.0} 1
} -result 3.0

test best-gap-chosen-best {the best code has no gap} -body {
    measure::best_gap {77.0 80.0 79.0} 1
} -result 0.0

# Non-overlap

proc gate_pair {rise_gap fall_gap} {
    # N gate falls at 1 ns, P gate falls rise_gap later (SW rising); P gate
    # rises at 2 ns, N gate rises fall_gap later (SW falling). 20 ps ramps.
    set t {0 1e-9 1.02e-9 2e-9 2.02e-9 3e-9}
    set n [list 1.2 1.2 0 0 0 1.2]
    set p [list 1.2 1.2 1.2 1.2 1.2 1.2]
    set pt [list 0 [expr {1e-9 + $rise_gap}] [expr {1.02e-9 + $rise_gap}] 2e-9 2.02e-9 3e-9]
    set pv [list 1.2 1.2 0 0 1.2 1.2]
    set nt [list 0 1e-9 1.02e-9 [expr {2e-9 + $fall_gap}] [expr {2.02e-9 + $fall_gap}] 3e-9]
    set nv [list 1.2 1.2 0 0 1.2 1.2]
    # Put both on one time base
    set times [lsort -real -unique [concat $pt $nt]]
    set gp {}
    set gn {}
    foreach time $times {
        lappend gp [measure::value_at $pt $pv $time]
        lappend gn [measure::value_at $nt $nv $time]
    }
    return [list $times $gp $gn]
}

test nonoverlap-both-edges {gaps of 12 ps and -5 ps keep their own edge and sign} -body {
    lassign [gate_pair 12e-12 -5e-12] t gp gn
    lassign [measure::nonoverlap $t $gp $gn 0.6 0 3e-9] rise fall
    list [format %.1f [expr {$rise * 1e12}]] [format %.1f [expr {$fall * 1e12}]]
} -result {12.0 -5.0}

test nonoverlap-swapped {the gaps swapped give the figures swapped} -body {
    lassign [gate_pair -5e-12 12e-12] t gp gn
    lassign [measure::nonoverlap $t $gp $gn 0.6 0 3e-9] rise fall
    list [format %.1f [expr {$rise * 1e12}]] [format %.1f [expr {$fall * 1e12}]]
} -result {-5.0 12.0}

# Transition time

test transition-rise-fall {a 20 ps full-swing ramp reads 16 ps from 10 to 90%} -body {
    lassign [gate_pair 12e-12 -5e-12] t gp gn
    list [format %.1f [expr {1e12 * [measure::transition_time $t $gn 0.12 1.08 -1 0 3e-9]}]] \
        [format %.1f [expr {1e12 * [measure::transition_time $t $gn 0.12 1.08 1 0 3e-9]}]]
} -result {16.0 16.0}

test transition-none {a window with no edge of that direction fails} -body {
    lassign [gate_pair 12e-12 -5e-12] t gp gn
    measure::transition_time $t $gn 0.12 1.08 1 0 1.5e-9
} -returnCodes error -match glob -result {*no rising edges*}

# Device stress

# One device on nets d, g, s and b. At 1 ns the drain sits 1.5 V above the
# source and 1.9 V above the bulk; every other pair stays smaller.
set stress_times {0 1e-9 2e-9 3e-9}
set stress_voltages [dict create \
    d {0.0 1.5 0.2 0.0} \
    g {0.0 0.3 1.0 0.0} \
    s {0.0 0.0 0.0 0.0} \
    b {0.0 -0.4 0.0 0.0}]

proc stress_text {result} {
    lassign $result volts pair signed time
    list [format %.3f $volts] $pair [format %.3f $signed] [format %.1f [expr {$time * 1e9}]]
}

test stress-known {the drain-bulk pair sets the figure, with its sign and time} -body {
    stress_text [measure::stress $stress_times $stress_voltages {xt d g s b}]
} -result {1.900 drain-bulk 1.900 1.0}

test stress-swapped-terminals {drain and source swapped, the same peak is named source-bulk with the opposite sign} -body {
    stress_text [measure::stress $stress_times $stress_voltages {xt s g d b}]
} -result {1.900 source-bulk 1.900 1.0}

test stress-negative {a pair driven below its partner reads as a magnitude, its sign kept beside it} -body {
    set voltages [dict create sw {0.0 -0.7 1.2 0.0} gate {1.2 1.2 0.0 0.0} ground {0.0 0.0 0.0 0.0}]
    stress_text [measure::stress $stress_times $voltages {xn sw gate ground ground}]
} -result {1.900 gate-drain 1.900 1.0}

test stress-order-a {the larger of two pair peaks is taken when it comes last} -body {
    set voltages [dict create d {0.0 0.6 0.0 1.4} g {0.0 1.2 0.0 0.7} s {0.0 0.0 0.0 0.0} b {0.0 0.1 0.0 0.1}]
    stress_text [measure::stress $stress_times $voltages {xt d g s b}]
} -result {1.400 drain-source 1.400 3.0}

test stress-order-b {the larger of two pair peaks is taken when it comes first} -body {
    set voltages [dict create d {0.0 1.4 0.0 0.6} g {0.0 0.7 0.0 1.2} s {0.0 0.0 0.0 0.0} b {0.0 0.1 0.0 0.1}]
    stress_text [measure::stress $stress_times $voltages {xt d g s b}]
} -result {1.400 drain-source 1.400 1.0}

test stress-pair-order {a gate pair larger than a drain pair is taken, though the drain pair comes first in time} -body {
    set voltages [dict create d {0.0 1.2 0.0 0.0} g {0.0 0.0 0.0 -1.3} s {0.0 0.0 0.0 0.2} b {0.0 0.0 0.0 0.0}]
    stress_text [measure::stress $stress_times $voltages {xt d g s b}]
} -result {1.500 gate-source -1.500 3.0}

test worst-stress-order-a {the worse of two runs is taken when it comes last} -body {
    lindex [measure::worst_stress {{1.2 drain-source 1.2 1e-9} {1.5 drain-bulk 1.5 2e-9}}] 0
} -result 1.5

test worst-stress-order-b {the worse of two runs is taken when it comes first} -body {
    lindex [measure::worst_stress {{1.5 drain-bulk 1.5 2e-9} {1.2 drain-source 1.2 1e-9}}] 0
} -result 1.5

test stress-lines {one judged line, then the device and pair beside it} -body {
    measure::stress_lines xsn {1.4123 drain-bulk -1.4123 18.395e-9 ""}
} -result {{stress_v = 1.412} {stress of xsn: drain-bulk -1.412 V at 18.395 ns}}

test stress-lines-run {the run that set the figure is named where there are several} -body {
    lindex [measure::stress_lines xsp {1.5 drain-source -1.5 2.6e-9 "code 15"}] 1
} -result {stress of xsp: drain-source -1.500 V at 2.600 ns of code 15}

test stress-missing-net {a device on a net with no voltage fails} -body {
    measure::stress $stress_times $stress_voltages {xt d g s vsspa}
} -returnCodes error -match glob -result {*no voltage of net vsspa, the bulk of xt}

test stress-short-net {a net with fewer samples than the time base fails} -body {
    measure::stress $stress_times [dict replace $stress_voltages g {0.0 0.3}] {xt d g s b}
} -returnCodes error -match glob -result {*net g has 2 samples, not 4}

test stress-garbled {a sample that is no number fails} -body {
    measure::stress $stress_times [dict replace $stress_voltages g {0.0 abc 1.0 0.0}] {xt d g s b}
} -returnCodes error -match glob -result {*non-numeric*}

test stress-no-samples {a run with no samples fails} -body {
    measure::stress {} [dict create d {} g {} s {} b {}] {xt d g s b}
} -returnCodes error -match glob -result {*no samples*}

test net-voltages {nets come from net_ columns, grounded nets read zero} -body {
    set table [dict create time {0 1 2} net_sw {0.1 1.2 -0.2} net_vddpa {1.2 1.2 1.2}]
    measure::net_voltages $table {sw vddpa vss} {vss}
} -result {sw {0.1 1.2 -0.2} vddpa {1.2 1.2 1.2} vss {0.0 0.0 0.0}}

test net-voltages-missing {a net with no column that is not grounded fails} -body {
    set table [dict create time {0 1 2} net_sw {0.1 1.2 -0.2}]
    measure::net_voltages $table {sw pgate}
} -returnCodes error -match glob -result {*no vector net_pgate*}

test mos-devices {the kit MOS devices of one subcircuit, in order, without other devices} -body {
    measure::mos_devices [file join $cases stress_core.spice] core
} -result {{xup out gate high high} {xdown out gate low low}}

test mos-devices-absent {a subcircuit that is not in the file fails} -body {
    measure::mos_devices [file join $cases stress_core.spice] stage
} -returnCodes error -match glob -result {*no MOS device in subcircuit stage}

# An inverter stage over two runs: out overshoots to 1.5 V in one and
# undershoots to -0.3 V in the other while the gate sits at mid-supply
proc stage_run {out} {
    dict create time {0 1e-9 2e-9} net_gate {1.2 0.6 1.2} net_out [list 0.0 $out 0.0] net_high {1.2 1.2 1.2}
}

proc core_stress_text {runs} {
    set found [measure::core_stress [file join $::cases stress_core.spice] $runs {low}]
    dict map {name result} $found {
        list {*}[stress_text [lrange $result 0 3]] [lindex $result 4]
    }
}

test core-stress-order-a {each device takes its worse run, for xup the later one} -body {
    core_stress_text [dict create over [stage_run 1.5] under [stage_run -0.3]]
} -result {xup {1.500 drain-source -1.500 1.0 under} xdown {1.500 drain-source 1.500 1.0 over}}

test core-stress-order-b {each device takes its worse run, for xdown the later one} -body {
    core_stress_text [dict create under [stage_run -0.3] over [stage_run 1.5]]
} -result {xup {1.500 drain-source -1.500 1.0 under} xdown {1.500 drain-source 1.500 1.0 over}}

# Shoot-through

# Gate thresholds of 0.4 V at 1.2 V supplies. The P gate is on below 0.8 V.
proc through {in out gate_p gate_n} {
    set count [llength $in]
    measure::through_current $in $out $gate_p $gate_n [lrepeat $count 1.2] [lrepeat $count 0.0] 0.4 0.4
}

test through-overlap {with both gates on, the smaller supply current is shoot-through} -body {
    through {0.050 0.060 0.020} {0.045 0.070 0.010} {0.0 0.3 0.7} {1.2 0.9 0.5}
} -result {0.045 0.06 0.01}

test through-p-off {charging SW with the P switch off is not shoot-through} -body {
    through {0.038 0.038} {0.074 0.074} {1.2 0.9} {1.2 1.2}
} -result {0.0 0.0}

test through-n-off {discharging SW with the N switch off is not shoot-through} -body {
    through {0.045 0.045} {0.012 0.012} {0.0 0.0} {0.0 0.35}
} -result {0.0 0.0}

test through-reverse {a current that flows back into a supply counts as none} -body {
    through {-0.010 0.020} {0.030 -0.005} {0.0 0.0} {1.2 1.2}
} -result {0.0 0.0}

test through-lengths {currents and gates of different lengths fail} -body {
    measure::through_current {0.01 0.02} {0.01} {0 0} {1.2 1.2} {1.2 1.2} {0 0} 0.4 0.4
} -returnCodes error -match glob -result {*differ in length*}

# Both switches off

# 1.2 V supplies, thresholds of 0.2 V, times in units of 1. The N gate
# falls from 0 to 1 and the P gate from 2 to 3, so both are off from 0.8333
# to 2.1667. The second spell starts at 5.8333 and runs to the end at 6.
proc off_gates {} {
    return [list {0 1 2 3 4 5 6} {1.2 1.2 1.2 0 0 1.2 1.2} {1.2 0 0 0 1.2 1.2 0}]
}

proc both_off {times gate_p gate_n windows} {
    set count [llength $times]
    set spell [measure::both_off $times $gate_p $gate_n [lrepeat $count 1.2] [lrepeat $count 0.0] 0.2 0.2 $windows]
    lmap value $spell {
        if {$value eq ""} {
            string cat none
        } else {
            format %.4f $value
        }
    }
}

test both-off-known {both gates within 0.2 V of their off level from 0.8333 to 2.1667} -body {
    lassign [off_gates] times gate_p gate_n
    both_off $times $gate_p $gate_n {0 6}
} -result {1.3333 0.8333}

test both-off-windows {a spell counts where it starts, and one at the end of the run ends there} -body {
    lassign [off_gates] times gate_p gate_n
    both_off $times $gate_p $gate_n {5 6}
} -result {0.1667 5.8333}

test both-off-order-a {the longer of two spells, the longer one first} -body {
    both_off {0 1 2 3 4 5 6 7} {1.2 1.2 1.2 0 0 1.2 1.2 0} {1.2 0 0 0 1.2 1.2 0 0} {0 7}
} -result {1.3333 0.8333}

test both-off-order-b {the longer of two spells, the longer one last} -body {
    both_off {0 1 2 3 4 5 6 7} {1.2 1.2 0 0 1.2 1.2 1.2 0} {1.2 0 0 1.2 1.2 0 0 0} {0 7}
} -result {1.3333 4.8333}

test both-off-none {with one switch on throughout there is no spell} -body {
    both_off {0 1 2} {1.2 1.2 1.2} {1.2 1.2 1.2} {0 2}
} -result {0.0000 none}

test both-off-lengths {gates of different lengths fail} -body {
    measure::both_off {0 1} {1.2 1.2} {0} {1.2 1.2} {0 0} 0.2 0.2 {0 1}
} -returnCodes error -match glob -result {*differ in length*}

test both-off-windows-odd {windows without a stop fail} -body {
    measure::both_off {0 1} {1.2 1.2} {0 0} {1.2 1.2} {0 0} 0.2 0.2 {0}
} -returnCodes error -match glob -result {*start and stop pairs*}

test both-off-garbled {a gate voltage that is no number fails} -body {
    measure::both_off {0 1} {1.2 abc} {0 0} {1.2 1.2} {0 0} 0.2 0.2 {0 1}
} -returnCodes error -match glob -result {*non-numeric*}

# Table input

test table-good {a table is read by column} -body {
    set table [measure::read_table [file join $cases good.dat]]
    measure::column $table v(out)
} -result {0 0.5 1.0}

test table-missing {a missing file fails} -body {
    measure::read_table [file join $cases absent.dat]
} -returnCodes error -match glob -result {measure: no such file*}

test table-empty {an empty file fails} -body {
    measure::read_table [file join $cases empty.dat]
} -returnCodes error -match glob -result {*holds no data}

test table-garbled {a field that is no number fails} -body {
    measure::read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*'abc' is not a number}

test table-short-row {a row with a field missing fails} -body {
    measure::read_table [file join $cases short_row.dat]
} -returnCodes error -match glob -result {*line 3 has 2 fields, not 3}

test table-no-header {a table without vector names fails} -body {
    measure::read_table [file join $cases no_header.dat]
} -returnCodes error -match glob -result {*no header line*}

test table-no-vector {asking for a vector the table lacks fails} -body {
    measure::column [measure::read_table [file join $cases good.dat]] v(sw)
} -returnCodes error -match glob -result {*no vector v(sw)*}

# Figures of a run log

test figures-good {name = value lines are read in order, other lines passed over} -body {
    measure::read_figures [file join $cases figures.txt]
} -result {code 2 nol_ps {14.92 15.56}}

test figures-missing {a missing run log fails} -body {
    measure::read_figures [file join $cases absent.log]
} -returnCodes error -match glob -result {measure: no such file*}

test figures-garbled {a figure that is no number fails} -body {
    measure::read_figures [file join $cases figures_garbled.txt]
} -returnCodes error -match glob -result {*nol_ps = 'abc' is not a number}

# Supply rating

test logged-stress {each stress_v is paired with its device, other figures passed over} -body {
    measure::logged_stress [file join $cases stress_log.txt]
} -result {{1.377 xpdn} {1.637 xsn} {1.599 xsp}}

test worst-logged-stress {the largest stress of a log, with its device} -body {
    measure::worst_logged_stress [file join $cases stress_log.txt]
} -result {1.637 xsn}

test logged-stress-missing {a missing run log fails} -body {
    measure::worst_logged_stress [file join $cases absent.log]
} -returnCodes error -match glob -result {measure: no such file*}

test logged-stress-none {a log with no stress figure fails} -body {
    measure::worst_logged_stress [file join $cases figures.txt]
} -returnCodes error -match glob -result {*holds no stress figure}

test logged-stress-garbled {a stress that is no number fails} -body {
    measure::worst_logged_stress [file join $cases stress_log_garbled.txt]
} -returnCodes error -match glob -result {*line 3: stress_v = 'nan' is not a voltage}

test logged-stress-unpaired {two stress figures without a device line between them fail} -body {
    measure::worst_logged_stress [file join $cases stress_log_unpaired.txt]
} -returnCodes error -match glob -result {*line 2: stress_v with no device line before it}

test logged-stress-cut {a log cut after a stress figure fails} -body {
    measure::worst_logged_stress [file join $cases stress_log_cut.txt]
} -returnCodes error -match glob -result {*ends after a stress_v*}

test run-supplies-tied {a run folder with vdd alone sets both supplies} -body {
    measure::run_supplies ff_vdd_1.26
} -result {1.26 1.26}

test run-supplies-apart {a run folder with both supplies} -body {
    measure::run_supplies ff_vdd_1.32_vddpa_1.2
} -result {1.32 1.2}

test run-supplies-same {the same supply written two ways gives one point} -body {
    expr {[measure::run_supplies ff_vdd_1.20] eq [measure::run_supplies ff_vdd_1.2_vddpa_1.200]}
} -result 1

test run-supplies-none {a run folder without a supply fails} -body {
    measure::run_supplies ff
} -returnCodes error -match glob -result {*run folder ff names no supply}

test run-supplies-garbled {a run folder with a supply that is no number fails} -body {
    measure::run_supplies ff_vdd_1.2.6
} -returnCodes error -match glob -result {*names no supply}

test largest-held {the last supply before the first miss, in supply order} -body {
    measure::largest_held {{1.30 1.61} {1.26 1.57} {1.28 1.59} {1.32 1.64}} 1.6
} -result 1.28

test largest-held-gap {a point that holds above a miss does not count} -body {
    measure::largest_held {{1.26 1.57} {1.28 1.62} {1.30 1.59}} 1.6
} -result 1.26

test largest-held-at-limit {a figure equal to the limit holds} -body {
    measure::largest_held {{1.26 1.57} {1.28 1.6}} 1.6
} -result 1.28

test largest-held-none {where the lowest supply misses, no supply holds} -body {
    measure::largest_held {{1.26 1.65} {1.28 1.66}} 1.6
} -result {}

test largest-held-empty {no points fail} -body {
    measure::largest_held {} 1.6
} -returnCodes error -match glob -result {*no supply points}

cleanupTests

# Yield estimate

test mean-sigma-known {sample sigma of 2, 4, 4, 4, 5, 5, 7, 9 uses n - 1} -body {
    lassign [measure::mean_sigma {2 4 4 4 5 5 7 9}] mean sigma
    list $mean [format %.4f $sigma]
} -result {5.0 2.1381}

test mean-sigma-one-value {one value has no sigma} -body {
    measure::mean_sigma {3.0}
} -returnCodes error -match glob -result {*at least two values*}

test normal-cdf-known {the normal distribution at 1 and -2 sigma} -body {
    list [format %.5f [measure::normal_cdf 1.0]] [format %.5f [measure::normal_cdf -2.0]]
} -result {0.84134 0.02275}

test normal-outside-window {15 +- 3.8 ps in 5 to 25 ps loses 0.85% on both sides} -body {
    format %.4f [measure::normal_outside 15.0 3.8 5.0 25.0]
} -result 0.0085

test normal-outside-sides {a mean near either edge loses the same share} -body {
    list [format %.4f [measure::normal_outside 8.0 2.0 5.0 25.0]] \
        [format %.4f [measure::normal_outside 22.0 2.0 5.0 25.0]]
} -result {0.0668 0.0668}

test normal-outside-no-sigma {a zero sigma is refused} -body {
    measure::normal_outside 15.0 0.0 5.0 25.0
} -returnCodes error -match glob -result {*positive*}

test sigma-upper-table {90% upper bound of sigma from 32 values, chi-square 21.434 at 31 degrees} -body {
    expr {abs([measure::sigma_upper 1.0 32] - 1.2026) < 0.001}
} -result 1

test sigma-upper-small {8 values: chi-square 2.833 at 7 degrees gives 1.572 times the sigma} -body {
    format %.2f [measure::sigma_upper 2.0 8]
} -result 3.14

test combined-fallout-known {three terms of 1, 2 and 3 percent} -body {
    format %.6f [measure::combined_fallout {0.01 0.02 0.03}]
} -result 0.058906

test combined-fallout-order {the order of the terms does not matter} -body {
    expr {[measure::combined_fallout {0.2 0.01}] == [measure::combined_fallout {0.01 0.2}]}
} -result 1

test combined-fallout-empty {no terms is refused} -body {
    measure::combined_fallout {}
} -returnCodes error -match glob -result {*no fractions*}

test counted-figures-known {figures printed the named number of times are read} -body {
    set path [makeFile "code = 3\nnol_ps = 12.5\nnol_ps = 13.0\n" counted.txt]
    dict get [measure::read_counted_figures $path {code 1 nol_ps 2}] nol_ps
} -cleanup {
    removeFile counted.txt
} -result {12.5 13.0}

test counted-figures-short {one nol_ps where two are needed fails} -body {
    set path [makeFile "code = 3\nnol_ps = 12.5\n" counted_short.txt]
    measure::read_counted_figures $path {code 1 nol_ps 2}
} -cleanup {
    removeFile counted_short.txt
} -returnCodes error -match glob -result {*does not hold 2 value(s) of nol_ps*}

test counted-figures-missing {a missing log fails} -body {
    measure::read_counted_figures [file join $cases absent.log] {code 1}
} -returnCodes error -match glob -result {*no such file*}
