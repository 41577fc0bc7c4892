# Waveform measurements for the wavbolt benches

namespace eval measure {}

# Table input

proc measure::read_text {path} {
    if {![file exists $path]} {
        error "measure: no such file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Reads a whitespace table written by ngspice wrdata (set wr_vecnames,
# set wr_singlescale). Returns a dict of column name to list of values.
proc measure::read_table {path} {
    set text [read_text $path]
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "measure: $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "measure: $path has no header line of vector names"
        }
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "measure: $path line $number has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "measure: $path line $number: '$field' is not a number"
            }
            dict lappend columns $name $field
        }
    }
    return $columns
}

# Reads the "name = value" lines that a bench prints into its run log.
# Returns a dict of name to the list of its values, in the order printed.
proc measure::read_figures {path} {
    set text [read_text $path]
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} {
                error "measure: $path: $name = '$value' is not a number"
            }
            dict lappend figures $name $value
        }
    }
    return $figures
}

# read_figures, failing unless each name in counts (name count ...) was
# printed exactly count times
proc measure::read_counted_figures {path counts} {
    set figures [read_figures $path]
    foreach {name count} $counts {
        if {![dict exists $figures $name] || [llength [dict get $figures $name]] != $count} {
            error "measure: $path does not hold $count value(s) of $name"
        }
    }
    return $figures
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no vector $name in the table (it has [dict keys $table])"
    }
    return [dict get $table $name]
}

# Level crossings

# Returns a list of {time direction}, direction 1 for rising and -1 for
# falling, with the time interpolated between samples.
proc measure::crossings {times values level} {
    set found {}
    set previous_time [lindex $times 0]
    set previous [expr {[lindex $values 0] - $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set here [expr {$value - $level}]
        if {($previous < 0 && $here >= 0) || ($previous >= 0 && $here < 0)} {
            set at [expr {$previous_time + ($time - $previous_time) * $previous / ($previous - $here)}]
            lappend found [list $at [expr {$here >= 0 ? 1 : -1}]]
        }
        set previous_time $time
        set previous $here
    }
    return $found
}

proc measure::edges {crossings direction} {
    set found {}
    foreach crossing $crossings {
        if {[lindex $crossing 1] == $direction} {
            lappend found [lindex $crossing 0]
        }
    }
    return $found
}

# Pulse widths between successive crossings, as {start width level} where
# level is 1 for a high pulse and 0 for a low one.
proc measure::widths {crossings} {
    set found {}
    foreach first [lrange $crossings 0 end-1] second [lrange $crossings 1 end] {
        lassign $first start direction
        set width [expr {[lindex $second 0] - $start}]
        lappend found [list $start $width [expr {$direction > 0 ? 1 : 0}]]
    }
    return $found
}

# The value of a waveform at a time, by linear interpolation
proc measure::value_at {times values at} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$at < [lindex $times 0] || $at > [lindex $times $high]} {
        error "measure: time $at lies outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Averages and spectra

proc measure::window {times values start stop} {
    if {$stop <= $start} {
        error "measure: empty window $start to $stop"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "measure: window $start to $stop lies outside the waveform"
    }
    set t {}
    set v {}
    lappend t $start
    lappend v [value_at $times $values $start]
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            lappend t $time
            lappend v $value
        }
    }
    lappend t $stop
    lappend v [value_at $times $values $stop]
    return [list $t $v]
}

# Time average over a window, trapezoidal
proc measure::mean {times values start stop} {
    lassign [window $times $values $start $stop] t v
    set sum 0.0
    foreach t0 [lrange $t 0 end-1] t1 [lrange $t 1 end] v0 [lrange $v 0 end-1] v1 [lrange $v 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$sum / ($stop - $start)}]
}

# Peak amplitude and phase (degrees, of a cosine) of the term at freq over a
# window of whole periods. The integral is exact for a waveform that is
# linear between samples.
proc measure::dft {times values freq start stop} {
    set periods [expr {($stop - $start) * $freq}]
    if {$periods < 0.999 || abs($periods - round($periods)) > 1e-3} {
        error "measure: the window holds [format %.4f $periods] periods, not a whole number"
    }
    lassign [window $times $values $start $stop] t v
    set omega [expr {2.0 * acos(-1) * $freq}]
    set re 0.0
    set im 0.0
    foreach t0 [lrange $t 0 end-1] t1 [lrange $t 1 end] v0 [lrange $v 0 end-1] v1 [lrange $v 1 end] {
        set h [expr {$t1 - $t0}]
        if {$h <= 0} {
            continue
        }
        # Exact integral of a linear segment times cos and sin
        set slope [expr {($v1 - $v0) / $h}]
        set c0 [expr {cos($omega * $t0)}]
        set c1 [expr {cos($omega * $t1)}]
        set s0 [expr {sin($omega * $t0)}]
        set s1 [expr {sin($omega * $t1)}]
        set re [expr {$re + ($v1 * $s1 - $v0 * $s0) / $omega + $slope * ($c1 - $c0) / ($omega * $omega)}]
        set im [expr {$im + (-$v1 * $c1 + $v0 * $c0) / $omega + $slope * ($s1 - $s0) / ($omega * $omega)}]
    }
    set span [expr {$stop - $start}]
    set a [expr {2.0 * $re / $span}]
    set b [expr {2.0 * $im / $span}]
    return [list [expr {hypot($a, $b)}] [expr {atan2(-$b, $a) * 180.0 / acos(-1)}]]
}

proc measure::dbm {amplitude ohms} {
    if {$amplitude <= 0} {
        error "measure: no power at amplitude $amplitude"
    }
    return [expr {10.0 * log10($amplitude * $amplitude / (2.0 * $ohms) / 1e-3)}]
}

# Bits

# Samples a waveform at the middle of each bit, delayed by latency, and
# returns a list of 0 and 1.
proc measure::sample_bits {times values level first_bit bit_time count latency} {
    set bits {}
    for {set index 0} {$index < $count} {incr index} {
        set at [expr {$first_bit + ($index + 0.5) * $bit_time + $latency}]
        lappend bits [expr {[value_at $times $values $at] > $level ? 1 : 0}]
    }
    return $bits
}

proc measure::bit_errors {sent received} {
    if {[llength $sent] != [llength $received]} {
        error "measure: [llength $sent] bits sent and [llength $received] received"
    }
    set errors 0
    foreach a $sent b $received {
        if {$a != $b} {
            incr errors
        }
    }
    return $errors
}

# The first output crossing at or after a time, or an empty string
proc measure::first_after {crossings at} {
    foreach crossing $crossings {
        if {[lindex $crossing 0] >= $at} {
            return [lindex $crossing 0]
        }
    }
    return ""
}

# Bit errors of an output against its input, with the latency taken from the
# first output edge of the same direction after the first input edge past the
# preamble. A latency outside 0 to the limit, or no such edge, counts every
# bit as an error. Returns {errors latency}, the latency empty where there is
# none. Without a preamble a periodic stream gives its latency less whole
# periods, and its bits are the same either way.
proc measure::compare_stream {input_times input_values output_times output_values level first_bit bit_time count preamble_bits max_latency} {
    set sent [sample_bits $input_times $input_values 0.0 $first_bit $bit_time $count 0.0]
    set start [expr {$first_bit + $preamble_bits * $bit_time}]
    set input_edge ""
    foreach crossing [crossings $input_times $input_values 0.0] {
        if {[lindex $crossing 0] >= $start} {
            lassign $crossing input_edge direction
            break
        }
    }
    if {$input_edge eq ""} {
        error "measure: the input has no edge after the preamble"
    }
    set output_edge [first_after [edges [crossings $output_times $output_values $level] $direction] $input_edge]
    if {$output_edge eq ""} {
        return [list $count ""]
    }
    set latency [expr {$output_edge - $input_edge}]
    if {$latency < 0 || $latency > $max_latency} {
        return [list $count $latency]
    }
    # The edge sits at the start of a bit, so sampling moves by its latency
    set received [sample_bits $output_times $output_values $level $first_bit $bit_time $count $latency]
    return [list [bit_errors $sent $received] $latency]
}

# Receiver valid time

proc measure::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        error "measure: median of nothing"
    }
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {0.5 * ([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]])}]
}

# Time from en_rise to the first input edge after which every input edge up
# to en_fall has exactly one output edge of the same direction within
# tolerance of its own steady latency, and the output has no other edge.
# Each direction takes the median latency of its last 10 edges before
# en_fall. Returns an empty string (a void figure) where fewer than
# min_edges edges qualify.
proc measure::valid_time {input_crossings output_crossings en_rise en_fall tolerance {min_edges 20}} {
    set inputs {}
    foreach crossing $input_crossings {
        if {[lindex $crossing 0] > $en_rise && [lindex $crossing 0] < $en_fall} {
            lappend inputs $crossing
        }
    }
    set outputs {}
    foreach crossing $output_crossings {
        if {[lindex $crossing 0] > $en_rise && [lindex $crossing 0] < $en_fall} {
            lappend outputs $crossing
        }
    }
    # Steady latency of each direction
    foreach direction {1 -1} {
        set pairs {}
        foreach crossing $inputs {
            lassign $crossing at sense
            if {$sense != $direction} {
                continue
            }
            foreach output $outputs {
                if {[lindex $output 1] == $direction && [lindex $output 0] >= $at} {
                    if {[lindex $output 0] < $en_fall} {
                        lappend pairs [expr {[lindex $output 0] - $at}]
                    }
                    break
                }
            }
        }
        if {[llength $pairs] < 10} {
            return ""
        }
        set steady($direction) [median [lrange $pairs end-9 end]]
    }
    # Match every input edge to its output edge
    set matched {}
    set used {}
    foreach crossing $inputs {
        lassign $crossing at sense
        set expected [expr {$at + $steady($sense)}]
        set hits {}
        set index 0
        foreach output $outputs {
            if {[lindex $output 1] == $sense && abs([lindex $output 0] - $expected) <= $tolerance} {
                lappend hits $index
            }
            incr index
        }
        if {$expected >= $en_fall} {
            break
        }
        lappend matched [expr {[llength $hits] == 1}]
        lappend used $hits
    }
    # Output edges that belong to no input edge
    set stray {}
    set index 0
    foreach output $outputs {
        if {[lsearch -exact [concat {*}$used] $index] < 0} {
            lappend stray [lindex $output 0]
        }
        incr index
    }
    # Walk back from the last input edge while every edge is good
    set first ""
    set good 0
    for {set index [expr {[llength $matched] - 1}]} {$index >= 0} {incr index -1} {
        if {![lindex $matched $index]} {
            break
        }
        set at [lindex $inputs $index 0]
        set clean 1
        foreach time $stray {
            if {$time >= $at} {
                set clean 0
                break
            }
        }
        if {!$clean} {
            break
        }
        set first $at
        incr good
    }
    if {$good < $min_edges} {
        return ""
    }
    return [expr {$first - $en_rise}]
}

# Non-overlap at the switch gates

# For each rising SW edge: N gate falling to the next P gate falling; for each
# falling SW edge: P gate rising to the next N gate rising. Returns {rise fall},
# each the mean over the edges in the window.
proc measure::nonoverlap {times gate_p gate_n level start stop} {
    set p [crossings $times $gate_p $level]
    set n [crossings $times $gate_n $level]
    set rise {}
    foreach at [edges $n -1] {
        if {$at < $start || $at > $stop} {
            continue
        }
        set next [first_in [edges $p -1] [expr {$at - 200e-12}]]
        if {$next ne ""} {
            lappend rise [expr {$next - $at}]
        }
    }
    set fall {}
    foreach at [edges $p 1] {
        if {$at < $start || $at > $stop} {
            continue
        }
        set next [first_in [edges $n 1] [expr {$at - 200e-12}]]
        if {$next ne ""} {
            lappend fall [expr {$next - $at}]
        }
    }
    if {![llength $rise] || ![llength $fall]} {
        error "measure: no switch-gate edges between $start and $stop"
    }
    return [list [average $rise] [average $fall]]
}

# Mean transition time between two levels (10 and 90% of the swing, say)
# of the edges of one direction, 1 rising and -1 falling, that start in the
# window
proc measure::transition_time {times values low high direction start stop} {
    if {$direction > 0} {
        set begin [edges [crossings $times $values $low] 1]
        set end [edges [crossings $times $values $high] 1]
    } else {
        set begin [edges [crossings $times $values $high] -1]
        set end [edges [crossings $times $values $low] -1]
    }
    set found {}
    foreach at $begin {
        if {$at < $start || $at > $stop} {
            continue
        }
        set next [first_in $end $at]
        if {$next ne ""} {
            lappend found [expr {$next - $at}]
        }
    }
    if {![llength $found]} {
        error "measure: no [expr {$direction > 0 ? "rising" : "falling"}] edges between $start and $stop"
    }
    return [average $found]
}

proc measure::first_in {times after} {
    foreach time $times {
        if {$time >= $after} {
            return $time
        }
    }
    return ""
}

proc measure::average {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# The largest magnitude in a window
proc measure::peak {times values start stop} {
    set found ""
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            set size [expr {abs($value)}]
            if {$found eq "" || $size > $found} {
                set found $size
            }
        }
    }
    if {$found eq ""} {
        error "measure: no samples between $start and $stop"
    }
    return $found
}

# The largest magnitude over several windows, given as a flat list of
# start and stop times
proc measure::window_peak {times values windows} {
    if {![llength $windows] || [llength $windows] % 2} {
        error "measure: windows come in start and stop pairs"
    }
    set found 0.0
    foreach {start stop} $windows {
        set found [expr {max($found, [peak $times $values $start $stop])}]
    }
    return $found
}

# Trim search

# The first code whose current lies less than the fraction below that of the
# code before, or the last code where every step falls by more
proc measure::trim_search {currents {fraction 0.01}} {
    if {[llength $currents] < 2} {
        error "measure: a trim search needs at least two codes"
    }
    for {set code 1} {$code < [llength $currents]} {incr code} {
        if {[lindex $currents $code] > (1.0 - $fraction) * [lindex $currents [expr {$code - 1}]]} {
            return $code
        }
    }
    return [expr {[llength $currents] - 1}]
}

# How far the chosen code's value lies below the best of the sweep
proc measure::best_gap {values chosen} {
    return [expr {[tcl::mathfunc::max {*}$values] - [lindex $values $chosen]}]
}

# Device stress

# The kit MOS instances of one subcircuit, as {name drain gate source bulk}
proc measure::mos_devices {path subcircuit} {
    set devices {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq $subcircuit}]
        } elseif {$keyword eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $keyword] && [string match sg13_*mos [lindex $fields 5]]} {
            lappend devices [lrange $fields 0 4]
        }
    }
    if {![llength $devices]} {
        error "measure: $path holds no MOS device in subcircuit $subcircuit"
    }
    return $devices
}

# The voltage of each net from table columns named net_NAME; a grounded net
# takes zero throughout
proc measure::net_voltages {table nets {grounded {}}} {
    set count [llength [column $table time]]
    set voltages [dict create]
    foreach net $nets {
        if {$net in $grounded} {
            dict set voltages $net [lrepeat $count 0.0]
        } else {
            dict set voltages $net [column $table net_$net]
        }
    }
    return $voltages
}

# The largest voltage across any terminal pair of a device over a run, as
# {volts pair signed time}: the magnitude, the pair that set it, the first
# terminal's voltage less the second's, and when
proc measure::stress {times voltages device} {
    lassign $device name drain gate source bulk
    set terminals [dict create drain $drain gate $gate source $source bulk $bulk]
    if {![llength $times]} {
        error "measure: no samples for the stress of $name"
    }
    dict for {terminal net} $terminals {
        if {![dict exists $voltages $net]} {
            error "measure: no voltage of net $net, the $terminal of $name"
        }
        if {[llength [dict get $voltages $net]] != [llength $times]} {
            error "measure: net $net has [llength [dict get $voltages $net]] samples, not [llength $times]"
        }
    }

    set worst [list -1.0 "" 0.0 0.0]
    foreach pair {gate-source gate-drain gate-bulk drain-source drain-bulk source-bulk} {
        lassign [split $pair -] first second
        set high [dict get $voltages [dict get $terminals $first]]
        set low [dict get $voltages [dict get $terminals $second]]
        set largest [lindex $worst 0]
        foreach time $times a $high b $low {
            set difference [expr {$a - $b}]
            if {abs($difference) > $largest} {
                set largest [expr {abs($difference)}]
                set worst [list $largest $pair $difference $time]
            }
        }
    }
    return $worst
}

# The worse of several stress results, the first where they tie
proc measure::worst_stress {results} {
    if {![llength $results]} {
        error "measure: no stress results"
    }
    set worst [lindex $results 0]
    foreach result [lrange $results 1 end] {
        if {[lindex $result 0] > [lindex $worst 0]} {
            set worst $result
        }
    }
    return $worst
}

# The stress of every MOS device of the core over one or more runs, given
# as a dict of run name to a table with net_ columns. Returns a dict of
# device name to its worst result, with the name of its run appended.
proc measure::core_stress {core_path runs {grounded {}}} {
    set devices [mos_devices $core_path core]
    set nets [lsort -unique [concat {*}[lmap device $devices {lrange $device 1 4}]]]
    set voltages [dict map {run table} $runs {
        list [column $table time] [net_voltages $table $nets $grounded]
    }]
    set found [dict create]
    foreach device $devices {
        set results {}
        dict for {run samples} $voltages {
            lappend results [list {*}[stress {*}$samples $device] $run]
        }
        dict set found [lindex $device 0] [worst_stress $results]
    }
    return $found
}

# The judged figure and, beside it, the pair that set it
proc measure::stress_lines {name result} {
    lassign $result volts pair signed time run
    set where [format "%.3f ns" [expr {$time * 1e9}]]
    if {$run ne ""} {
        append where " of $run"
    }
    return [list "stress_v = [format %.3f $volts]" \
        "stress of $name: $pair [format %+.3f $signed] V at $where"]
}

# The lines of every core device's stress, as the benches print them
proc measure::core_stress_report {core_path runs {grounded {}}} {
    set lines {}
    dict for {name result} [core_stress $core_path $runs $grounded] {
        lappend lines {*}[stress_lines $name $result]
    }
    return [join $lines \n]
}

# Shoot-through

# The current through both switches at once: the smaller of the VDDPA current
# in and the VSSPA current out, counted only while both switch gates are past
# their thresholds and zero otherwise. Without the gate test a falling SW
# edge, which charges the SW-to-VDDPA capacitance with the P switch off,
# would count as current through both switches.
proc measure::through_current {supply_in ground_out gate_p gate_n vddpa vsspa threshold_p threshold_n} {
    set lengths [lsort -unique [lmap list [list $supply_in $ground_out $gate_p $gate_n $vddpa $vsspa] {llength $list}]]
    if {[llength $lengths] != 1 || $lengths == 0} {
        error "measure: the currents and gate voltages differ in length or are empty"
    }
    lmap in $supply_in out $ground_out p $gate_p n $gate_n high $vddpa low $vsspa {
        if {$high - $p > $threshold_p && $n - $low > $threshold_n} {
            expr {max(0.0, min($in, $out))}
        } else {
            expr {0.0}
        }
    }
}

# Yield estimate

# Mean and sample sigma (n - 1) of a list of at least two values
proc measure::mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "measure: a sigma needs at least two values"
    }
    set mean [average $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# Standard normal distribution function, by the complementary error
# function of Numerical Recipes (erfcc, fractional error under 1.2e-7)
proc measure::normal_cdf {x} {
    set z [expr {abs($x) / sqrt(2.0)}]
    set t [expr {1.0 / (1.0 + 0.5 * $z)}]
    set erfc [expr {$t * exp(-$z * $z - 1.26551223 + $t * (1.00002368 + $t * (0.37409196 \
        + $t * (0.09678418 + $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398 \
        + $t * (1.48851587 + $t * (-0.82215223 + $t * 0.17087277)))))))))}]
    set upper [expr {0.5 * $erfc}]
    return [expr {$x >= 0 ? 1.0 - $upper : $upper}]
}

# Fraction of a normal distribution outside low to high
proc measure::normal_outside {mean sigma low high} {
    if {$sigma <= 0} {
        error "measure: sigma must be positive"
    }
    return [expr {[normal_cdf [expr {($low - $mean) / $sigma}]] \
        + 1.0 - [normal_cdf [expr {($high - $mean) / $sigma}]]}]
}

# One-sided upper confidence bound of a sigma estimated from count values:
# s sqrt((n - 1) / chi2) with chi2 the (1 - confidence) quantile of the
# chi-square distribution of n - 1 degrees of freedom, by the Wilson-Hilferty
# approximation (within 0.1% of the tables at 31 degrees)
proc measure::sigma_upper {sigma count {confidence 0.9}} {
    if {$count < 2} {
        error "measure: a sigma bound needs at least two values"
    }
    set k [expr {$count - 1.0}]
    set z [normal_quantile [expr {1.0 - $confidence}]]
    set chi2 [expr {$k * (1.0 - 2.0 / (9.0 * $k) + $z * sqrt(2.0 / (9.0 * $k))) ** 3}]
    return [expr {$sigma * sqrt($k / $chi2)}]
}

# Inverse of normal_cdf by bisection
proc measure::normal_quantile {p} {
    if {$p <= 0.0 || $p >= 1.0} {
        error "measure: a quantile needs 0 < p < 1"
    }
    set low -10.0
    set high 10.0
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[normal_cdf $middle] < $p} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Fallout of a part that must hold at every one of several terms (corners
# and edges), each a fraction outside: 1 - product(1 - p)
proc measure::combined_fallout {fractions} {
    if {![llength $fractions]} {
        error "measure: no fractions to combine"
    }
    set good 1.0
    foreach fraction $fractions {
        set good [expr {$good * (1.0 - $fraction)}]
    }
    return [expr {1.0 - $good}]
}

# Both switches off

# The longest time with both switches off, as {seconds start}: both gates
# within their threshold of the off level (the P gate near VDDPA, the N gate
# near VSSPA), the complement of the test in through_current. Only spells
# that start inside one of the windows count, and a spell still running at
# the end of the run ends there. Returns {0.0 ""} where no spell starts in
# a window.
proc measure::both_off {times gate_p gate_n vddpa vsspa threshold_p threshold_n windows} {
    set lengths [lsort -unique [lmap list [list $times $gate_p $gate_n $vddpa $vsspa] {llength $list}]]
    if {[llength $lengths] != 1 || $lengths < 2} {
        error "measure: the times and gate voltages differ in length or hold under two samples"
    }
    if {![llength $windows] || [llength $windows] % 2} {
        error "measure: windows come in start and stop pairs"
    }
    # at or below zero while both switches are off
    set margin [lmap p $gate_p n $gate_n high $vddpa low $vsspa {
        expr {max($high - $p - $threshold_p, $n - $low - $threshold_n)}
    }]
    set spells {}
    set start [expr {[lindex $margin 0] < 0 ? [lindex $times 0] : ""}]
    foreach crossing [crossings $times $margin 0.0] {
        lassign $crossing at direction
        if {$direction < 0} {
            set start $at
        } elseif {$start ne ""} {
            lappend spells [list $start $at]
            set start ""
        }
    }
    if {$start ne ""} {
        lappend spells [list $start [lindex $times end]]
    }
    set longest [list 0.0 ""]
    foreach spell $spells {
        lassign $spell from to
        foreach {window_start window_stop} $windows {
            if {$from >= $window_start && $from <= $window_stop && $to - $from > [lindex $longest 0]} {
                set longest [list [expr {$to - $from}] $from]
            }
        }
    }
    return $longest
}

# Supply rating

# The stress figures of a run log, as {volts device} for each stress_v line
# with the device named on the line after it
proc measure::logged_stress {path} {
    set found {}
    set volts ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^stress_v = (\S+)$} $line -> value]} {
            # string is double takes nan and inf, which no run may print
            if {![regexp {^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
                error "measure: $path line $number: stress_v = '$value' is not a voltage"
            }
            if {$volts ne ""} {
                error "measure: $path line $number: stress_v with no device line before it"
            }
            set volts $value
        } elseif {[regexp {^stress of (\S+):} $line -> device]} {
            if {$volts eq ""} {
                error "measure: $path line $number: device line with no stress_v before it"
            }
            lappend found [list $volts $device]
            set volts ""
        }
    }
    if {$volts ne ""} {
        error "measure: $path ends after a stress_v with no device line"
    }
    if {![llength $found]} {
        error "measure: $path holds no stress figure"
    }
    return $found
}

# The largest stress of a run log, as {volts device}, the first where they tie
proc measure::worst_logged_stress {path} {
    set worst ""
    foreach entry [logged_stress $path] {
        if {$worst eq "" || [lindex $entry 0] > [lindex $worst 0]} {
            set worst $entry
        }
    }
    return $worst
}

# The supplies of a signoff sim run folder named CORNER_vdd_V or
# CORNER_vdd_V_vddpa_W, as {vdd vddpa}; VDDPA follows VDD where not named
proc measure::run_supplies {name} {
    if {![regexp {^\w+?_vdd_([0-9.]+)(?:_vddpa_([0-9.]+))?$} $name -> vdd vddpa]
            || ![string is double -strict $vdd]
            || ($vddpa ne "" && ![string is double -strict $vddpa])} {
        error "measure: run folder $name names no supply"
    }
    if {$vddpa eq ""} {
        set vddpa $vdd
    }
    return [list [expr {double($vdd)}] [expr {double($vddpa)}]]
}

# The largest supply up to which every point holds, from a list of
# {supply worst} pairs; "" where the lowest supply already fails
proc measure::largest_held {points limit} {
    if {![llength $points]} {
        error "measure: no supply points"
    }
    set held ""
    foreach point [lsort -real -index 0 $points] {
        lassign $point supply worst
        if {$worst > $limit} {
            break
        }
        set held $supply
    }
    return $held
}
