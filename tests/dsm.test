# Tests of the bitstream generator scripts/dsm.tcl

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts dsm.tcl]
source $script

set record 4096
set count [expr {$record + 128}]
set carrier [dsm::carrier_bin $record]

proc tail {bits} {
    global record
    dsm::levels [lrange $bits end-[expr {$record - 1}] end]
}

# Mean power per bin in dB over centre +- half, leaving out the bins from
# skip_low to skip_high
proc band_level {powers centre half {skip_low -1} {skip_high -1}} {
    set sum 0.0
    set bins 0
    for {set k [expr {$centre - $half}]} {$k <= $centre + $half} {incr k} {
        if {$k >= $skip_low && $k <= $skip_high} {
            continue
        }
        set sum [expr {$sum + [lindex $powers $k]}]
        incr bins
    }
    return [expr {10.0 * log10($sum / $bins)}]
}

proc differences {a b} {
    set found 0
    foreach x $a y $b {
        if {$x != $y} {
            incr found
        }
    }
    return $found
}

# Carrier

test carrier-bin {the carrier sits 3 bins below fs/4} -body {
    list [dsm::carrier_bin] [dsm::carrier_bin 4096] [dsm::carrier_bin 16384]
} -result {1021 1021 4093}

test carrier-frequency {1021/4096 of 3.6 Gb/s is 897.36 MHz} -body {
    list [format %.5f [expr {[dsm::carrier_frequency] / 1e6}]] \
        [format %.5f [expr {[dsm::carrier_frequency 4096 1.8e9] / 1e6}]]
} -result {897.36328 448.68164}

test carrier-record {a record that is not a power of two fails} -body {
    dsm::carrier_bin 4000
} -returnCodes error -result {dsm: the record must be a power of two of at least 16 bits, not 4000}

test amplitude-backoff {the back-offs scale the highest stable amplitude} -body {
    lmap backoff {0 6 12} {format %.6f [expr {[dsm::amplitude $backoff] / $dsm::max_amplitude}]}
} -result {1.000000 0.501187 0.251189}

# Bits

test bits-only-binary {a stream holds count bits of 0 and 1 only} -body {
    set bits [dsm::stream 0 $count 1]
    list [llength $bits] [lsort -unique $bits]
} -result {4224 {0 1}}

test bits-same-seed {the same seed gives the same stream} -body {
    expr {[dsm::stream 6 $count 5] eq [dsm::stream 6 $count 5]}
} -result 1

test bits-other-seed {another seed gives another stream} -body {
    # seeds 1 and 2 differ in 50 to 66 bits of 4224 at the three back-offs
    lmap backoff {0 6 12} {expr {[differences [dsm::stream $backoff $count 1] [dsm::stream $backoff $count 2]] >= 20}}
} -result {1 1 1}

test bits-default-seed {the default seed is 1} -body {
    expr {[dsm::stream 12 256] eq [dsm::stream 12 256 1]}
} -result 1

# Carrier tracking

# Measured on the last 4096 of 4224 bits, seeds 1, 2, 3 and 7: within
# 0.004 dB and 0.015 degrees at every back-off.
test tracking {the carrier of the stream is the input within 0.02 dB and 0.1 degree} -body {
    set out {}
    foreach backoff {0 6 12} {
        foreach seed {1 3} {
            lassign [spectrum::tone [tail [dsm::stream $backoff $count $seed]] $carrier] amplitude phase
            set error [expr {20.0 * log10($amplitude / [dsm::amplitude $backoff])}]
            lappend out [expr {abs($error) < 0.02 && abs($phase) < 0.1}]
        }
    }
    set out
} -result {1 1 1 1 1 1}

test tracking-odd-lead-in {the last record is coherent after a lead-in of 1000 bits} -body {
    # The bins next to the carrier measured 62 to 79 dB below it over seeds
    # 1, 2, 3 and 7
    set out {}
    foreach backoff {0 6 12} {
        set values [tail [dsm::stream $backoff [expr {$record + 1000}] 2]]
        set powers [spectrum::power $values]
        set side [expr {[lindex $powers [expr {$carrier - 1}]] + [lindex $powers [expr {$carrier + 1}]]}]
        lassign [spectrum::tone $values $carrier] amplitude phase
        lappend out [expr {10.0 * log10([lindex $powers $carrier] / $side) > 50 && abs($phase) < 0.1}]
    }
    set out
} -result {1 1 1}

# Noise shaping

# Hann window with the carrier's bins 1020 to 1022 left out, seed 1, mean
# level of bins 1024 +- 16 against 512 +- 16 and 1536 +- 16. The rise
# measured 24.0 and 23.3 dB at 0 dB back-off, 44.1 and 43.7 dB at 6 dB and
# 41.2 and 40.6 dB at 12 dB.
test notch-fs4 {the noise is at least 20 dB lower at fs/4 than near fs/8 and 3fs/8} -body {
    set out {}
    foreach backoff {0 6 12} {
        set powers [spectrum::power [tail [dsm::stream $backoff $count 1]] hann]
        set lobe [spectrum::lobe hann]
        set notch [band_level $powers [expr {$record / 4}] 16 [expr {$carrier - $lobe}] [expr {$carrier + $lobe}]]
        set low [band_level $powers [expr {$record / 8}] 16]
        set high [band_level $powers [expr {3 * $record / 8}] 16]
        lappend out [expr {$low - $notch > 20}] [expr {$high - $notch > 20}]
    }
    set out
} -result {1 1 1 1 1 1}

# Measured 37.3, 38.5 and 34.7 dB, seed 1
test snr-in-band {the SNR within 32 bins (28 MHz) of the carrier is at least 30 dB} -body {
    lmap backoff {0 6 12} {
        set powers [spectrum::power [tail [dsm::stream $backoff $count 1]] hann]
        expr {[spectrum::snr $powers $carrier 32 [spectrum::lobe hann]] > 30}
    }
} -result {1 1 1}

# Highest stable amplitude

test stable-amplitude {a short search ends at the stored amplitude} -body {
    expr {[dsm::find_max_amplitude 0.995 0.0025 16384 {1 2 3}] == $dsm::max_amplitude}
} -result 1

test stable-start-fails {a search that starts above the stable range fails} -body {
    dsm::find_max_amplitude 1.05 0.0025 4096 {1}
} -returnCodes error -result {dsm: the search fails at its first amplitude 1.05}

# Rejected input

test backoff-rejected {a back-off of 3 dB fails} -body {
    dsm::stream 3 100
} -returnCodes error -result {dsm: back-off must be 0, 6 or 12 dB, not 3}

test backoff-amplitude-rejected {the amplitude takes the same back-offs} -body {
    dsm::amplitude 18
} -returnCodes error -result {dsm: back-off must be 0, 6 or 12 dB, not 18}

test count-rejected {a count of no bits fails} -body {
    dsm::stream 0 0
} -returnCodes error -result {dsm: count must be a positive number of bits, not 0}

test seed-rejected {a seed that is no integer fails} -body {
    dsm::stream 0 16 abc
} -returnCodes error -result {dsm: seed must be an integer, not abc}

# Command line

test command-file {-out writes the stream one bit a line} -body {
    set channel [file tempfile path dsm_bits.txt]
    close $channel
    exec [info nameofexecutable] $script -backoff 6 -count 4224 -seed 1 -out $path
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    expr {$lines eq [dsm::stream 6 4224 1]}
} -cleanup {
    file delete $path
} -result 1

test command-stdout {without -out the stream goes to stdout} -body {
    set text [exec [info nameofexecutable] $script -backoff 12 -count 300 -seed 4]
    expr {[split $text \n] eq [dsm::stream 12 300 4]}
} -result 1

test command-backoff-rejected {a back-off of 3 dB exits non-zero with the message} -body {
    set code [catch {exec [info nameofexecutable] $script -backoff 3 -count 16} message options]
    list $code [lindex [dict get $options -errorcode] 0] $message
} -result {1 CHILDSTATUS {dsm: back-off must be 0, 6 or 12 dB, not 3}}

test command-unknown-option {an unknown option exits non-zero} -body {
    set code [catch {exec [info nameofexecutable] $script -level 3} message options]
    list $code [lindex [dict get $options -errorcode] 0]
} -result {1 CHILDSTATUS}

cleanupTests
