# Bandpass delta-sigma bitstream at fs/4 for the wavbolt benches

source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

namespace eval dsm {
    variable record 4096
    variable lead_in 128
    # Dither at the quantiser input, uniform within +-dither
    variable dither 0.02
    # Highest stable input amplitude, full scale being the +-1 output.
    # dsm::find_max_amplitude with its defaults (0.9 up in steps of 0.0025,
    # 65536-bit records after the lead-in, seeds 1 to 4) passed every
    # amplitude up to 1.005 and failed at 1.0075, where the quantiser input
    # reached 2.10 against the 2.04 bound. Tracking was within 0.003 dB up
    # to there. The search took 35 s. Note that the amplitude lies just
    # above the +-1 output levels, so at 0 dB back-off the input's crest
    # samples overshoot full scale.
    variable max_amplitude 1.005
}

# Carrier

proc dsm::check_record {record} {
    if {![string is integer -strict $record] || $record < 16 || ($record & ($record - 1))} {
        error "dsm: the record must be a power of two of at least 16 bits, not $record"
    }
}

proc dsm::carrier_bin {{record 4096}} {
    check_record $record
    return [expr {$record / 4 - 3}]
}

proc dsm::carrier_frequency {{record 4096} {bit_rate 3.6e9}} {
    return [expr {double([carrier_bin $record]) * $bit_rate / $record}]
}

proc dsm::amplitude {backoff_db} {
    variable max_amplitude
    if {$backoff_db ni {0 6 12}} {
        error "dsm: back-off must be 0, 6 or 12 dB, not $backoff_db"
    }
    return [expr {$max_amplitude * 10.0 ** (-$backoff_db / 20.0)}]
}

# Modulator

# Error feedback loop with NTF = 1 + z^-2 and STF = 1. The quantiser sees
# w = u + e(n-2) plus dither, and e = y - w, so y = u + (1 + z^-2) e.
# Returns {bits peak}, peak being the largest quantiser input seen.
#
# The carrier is a cosine at bin carrier_bin of record whose phase is zero
# at bit count - record. Its angle is taken from (n - start) k mod record,
# so every window of record bits holds exactly k periods and the last
# record bits are coherent whatever the lead-in.
proc dsm::modulate {amplitude count seed {record 4096}} {
    variable dither
    check_record $record
    if {![string is double -strict $amplitude] || $amplitude < 0} {
        error "dsm: amplitude must be a number of at least 0, not $amplitude"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "dsm: count must be a positive number of bits, not $count"
    }
    if {![string is integer -strict $seed]} {
        error "dsm: seed must be an integer, not $seed"
    }
    set bin [carrier_bin $record]
    set start [expr {$count - $record}]
    set turn [expr {2.0 * acos(-1) / $record}]
    set spread [expr {2.0 * $dither / 4294967296.0}]
    set state [expr {$seed & 0xffffffff}]
    set e1 0.0
    set e2 0.0
    set peak 0.0
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        set u [expr {$amplitude * cos($turn * ((($n - $start) * $bin) % $record))}]
        set w [expr {$u + $e2}]
        # 32-bit LCG (Numerical Recipes constants)
        set state [expr {(1664525 * $state + 1013904223) & 0xffffffff}]
        set q [expr {$w + $spread * $state - $dither}]
        if {abs($q) > $peak} {
            set peak [expr {abs($q)}]
        }
        if {$q >= 0.0} {
            lappend bits 1
            set e [expr {1.0 - $w}]
        } else {
            lappend bits 0
            set e [expr {-1.0 - $w}]
        }
        set e2 $e1
        set e1 $e
    }
    return [list $bits $peak]
}

proc dsm::stream {backoff_db count {seed 1} {record 4096}} {
    lindex [modulate [amplitude $backoff_db] $count $seed $record] 0
}

proc dsm::levels {bits} {
    lmap bit $bits {expr {2 * $bit - 1}}
}

# Stability search

# Steps the input amplitude up from `from` and returns the last amplitude
# before the first one that fails on any seed. An amplitude fails where the
# quantiser input exceeds 2 + 2 dither, the bound that holds without
# overload at full scale (|u| <= 1 keeps |e| <= 1 + dither), or where the
# carrier of the last length bits is off the input by more than 0.01 dB.
proc dsm::find_max_amplitude {{from 0.9} {step 0.0025} {length 65536} {seeds {1 2 3 4}}} {
    variable dither
    variable record
    variable lead_in
    set limit [expr {2.0 + 2.0 * $dither}]
    set bin [expr {[carrier_bin $record] * $length / $record}]
    set count [expr {$length + $lead_in}]
    set found ""
    for {set index 0} {1} {incr index} {
        set amplitude [format %.6g [expr {$from + $index * $step}]]
        foreach seed $seeds {
            lassign [modulate $amplitude $count $seed $record] bits peak
            set tail [levels [lrange $bits $lead_in end]]
            set carrier [lindex [spectrum::tone $tail $bin] 0]
            if {$peak > $limit || abs(20.0 * log10($carrier / $amplitude)) > 0.01} {
                if {$found eq ""} {
                    error "dsm: the search fails at its first amplitude $amplitude"
                }
                return $found
            }
        }
        set found $amplitude
    }
}

# Command line

proc dsm::main {arguments} {
    variable record
    variable lead_in
    set options [dict create -backoff 0 -count [expr {$record + $lead_in}] -seed 1 -record $record -out ""]
    if {[llength $arguments] % 2} {
        error "dsm: options come in pairs (-backoff 0|6|12 -count N -seed S -record N -out FILE)"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "dsm: unknown option $name (-backoff 0|6|12 -count N -seed S -record N -out FILE)"
        }
        dict set options $name $value
    }
    set bits [stream [dict get $options -backoff] [dict get $options -count] \
        [dict get $options -seed] [dict get $options -record]]
    set path [dict get $options -out]
    if {$path eq ""} {
        puts [join $bits \n]
    } else {
        set channel [open $path w]
        puts $channel [join $bits \n]
        close $channel
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dsm::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
