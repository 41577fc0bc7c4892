# Tests of scripts/spectrum.tcl against records of known spectrum

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spectrum.tcl]

# Record makers

proc cosine {count bin amplitude {degrees 0.0}} {
    set turn [expr {2.0 * acos(-1) / $count}]
    set phase [expr {$degrees * acos(-1) / 180.0}]
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        lappend values [expr {$amplitude * cos($turn * $bin * $n + $phase)}]
    }
    return $values
}

# +-1 square wave of period samples, high for the first half
proc square {count period} {
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        lappend values [expr {$n % $period < $period / 2 ? 1.0 : -1.0}]
    }
    return $values
}

proc add {a b} {
    lmap x $a y $b {expr {$x + $y}}
}

# Direct DFT by its definition
proc direct_dft {re im} {
    set count [llength $re]
    set turn [expr {2.0 * acos(-1) / $count}]
    set out_re {}
    set out_im {}
    for {set k 0} {$k < $count} {incr k} {
        set sum_re 0.0
        set sum_im 0.0
        for {set n 0} {$n < $count} {incr n} {
            set c [expr {cos($turn * $k * $n)}]
            set s [expr {-sin($turn * $k * $n)}]
            set x [lindex $re $n]
            set y [lindex $im $n]
            set sum_re [expr {$sum_re + $x * $c - $y * $s}]
            set sum_im [expr {$sum_im + $x * $s + $y * $c}]
        }
        lappend out_re $sum_re
        lappend out_im $sum_im
    }
    return [list $out_re $out_im]
}

proc largest_difference {a b} {
    set worst 0.0
    foreach x $a y $b {
        set worst [expr {max($worst, abs($x - $y))}]
    }
    return $worst
}

proc sum {values} {
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return $total
}

# FFT

test fft-direct {the FFT of a 32-point complex record matches a direct DFT} -body {
    expr {srand(7)}
    set re [lmap n [lrepeat 32 0] {expr {rand() - 0.5}}]
    set im [lmap n [lrepeat 32 0] {expr {rand() - 0.5}}]
    lassign [spectrum::fft $re $im] fast_re fast_im
    lassign [direct_dft $re $im] slow_re slow_im
    expr {max([largest_difference $fast_re $slow_re], [largest_difference $fast_im $slow_im]) < 1e-12}
} -result 1

test fft-real-direct {the FFT of a 64-point real record matches a direct DFT} -body {
    set re [add [cosine 64 5 0.8 20.0] [cosine 64 17 0.3]]
    lassign [spectrum::fft $re] fast_re fast_im
    lassign [direct_dft $re [lrepeat 64 0.0]] slow_re slow_im
    expr {max([largest_difference $fast_re $slow_re], [largest_difference $fast_im $slow_im]) < 1e-12}
} -result 1

test fft-one-point {a one-point record is its own transform} -body {
    spectrum::fft {2.5}
} -result {2.5 0.0}

test fft-large {a 32768-point FFT finds its tone and runs within 10 s} -body {
    set values [cosine 32768 8167 1.0]
    set microseconds [lindex [time {lassign [spectrum::fft $values] re im}] 0]
    set peak [expr {hypot([lindex $re 8167], [lindex $im 8167]) / 16384.0}]
    list [format %.9f $peak] [expr {$microseconds < 10e6}]
} -result {1.000000000 1}

# One bin

test tone-amplitude-phase {a 0.7 cosine at 30 degrees in bin 5 of 64} -body {
    lassign [spectrum::tone [cosine 64 5 0.7 30.0] 5] amplitude phase
    list [format %.9f $amplitude] [format %.6f $phase]
} -result {0.700000000 30.000000}

test tone-sine-phase {a sine is a cosine at -90 degrees} -body {
    set values [cosine 256 61 1.5 -90.0]
    lassign [spectrum::tone $values 61] amplitude phase
    list [format %.9f $amplitude] [format %.6f $phase]
} -result {1.500000000 -90.000000}

test tone-other-bin {a tone puts nothing into another bin of a coherent record} -body {
    expr {[lindex [spectrum::tone [cosine 64 5 0.7] 6] 0] < 1e-12}
} -result 1

test tone-dc {the DC bin gives the mean} -body {
    format %.9f [lindex [spectrum::tone [lrepeat 16 0.25] 0] 0]
} -result 0.250000000

test square-fundamental {a +-1 square wave has a fundamental of 4/pi} -body {
    # (4/P)/sin(pi/P) for a period of P samples, 4/pi within 3e-5 at P = 256
    set amplitude [lindex [spectrum::tone [square 4096 256] 16] 0]
    expr {abs($amplitude - 4.0 / acos(-1)) < 1e-4}
} -result 1

test square-third {the third harmonic of a square wave is a third of its fundamental} -body {
    set values [square 4096 256]
    set ratio [expr {[lindex [spectrum::tone $values 48] 0] / [lindex [spectrum::tone $values 16] 0]}]
    expr {abs($ratio - 1.0 / 3.0) < 1e-3}
} -result 1

# Power spectra

test power-parseval {the bins of a rectangular spectrum sum to the mean square} -body {
    format %.9f [sum [spectrum::power [square 1024 32]]]
} -result 1.000000000

test power-sine-rectangular {a coherent sine has A^2/2 in its own bin} -body {
    set powers [spectrum::power [cosine 1024 100 0.5]]
    list [format %.9f [lindex $powers 100]] [expr {[sum $powers] - [lindex $powers 100] < 1e-20}]
} -result {0.125000000 1}

test power-sine-hann {under a Hann window a coherent sine has A^2/2 over bins k-1 to k+1 and nothing beyond} -body {
    set powers [spectrum::power [cosine 1024 100 0.5] hann]
    set lobe [spectrum::band_power $powers 99 101]
    list [format %.9f $lobe] [expr {[sum $powers] - $lobe < 1e-20}]
} -result {0.125000000 1}

test power-sine-blackman-harris {under a Blackman-Harris window the lobe is k-3 to k+3} -body {
    set powers [spectrum::power [cosine 1024 100 0.5] blackman_harris]
    set lobe [spectrum::band_power $powers 97 103]
    list [format %.9f $lobe] [expr {[sum $powers] - $lobe < 1e-20}] [spectrum::lobe blackman_harris]
} -result {0.125000000 1 3}

test power-hann-leakage {an incoherent sine leaks far less under Hann than without a window} -body {
    set values [cosine 1024 100.5 1.0]
    set plain [lindex [spectrum::power $values] 140]
    set hann [lindex [spectrum::power $values hann] 140]
    expr {10.0 * log10($plain / $hann) > 40}
} -result 1

test power-bins {a spectrum of N samples has N/2 + 1 bins} -body {
    llength [spectrum::power [lrepeat 64 1.0]]
} -result 33

# Signal to noise ratio

test snr-two-tones {a tone 40 dB down within the band gives 40 dB} -body {
    set values [add [cosine 1024 100 1.0] [cosine 1024 105 0.01]]
    format %.6f [spectrum::snr [spectrum::power $values] 100 10]
} -result 40.000000

test snr-outside-band {a tone outside the band is not counted} -body {
    set values [add [add [cosine 1024 100 1.0] [cosine 1024 105 0.01]] [cosine 1024 120 0.5]]
    format %.6f [spectrum::snr [spectrum::power $values] 100 10]
} -result 40.000000

test snr-hann-lobe {under Hann the carrier lobe is the signal} -body {
    set values [add [cosine 1024 100 1.0] [cosine 1024 106 0.01]]
    format %.6f [spectrum::snr [spectrum::power $values hann] 100 10 1]
} -result 40.000000

# Errors

test error-length {a length that is not a power of two fails} -body {
    spectrum::fft [lrepeat 12 1.0]
} -returnCodes error -result {spectrum: the record holds 12 samples, not a power of two}

test error-length-power {the power spectrum checks the length too} -body {
    spectrum::power [lrepeat 1000 1.0] hann
} -returnCodes error -result {spectrum: the record holds 1000 samples, not a power of two}

test error-empty {an empty record fails} -body {
    spectrum::fft {}
} -returnCodes error -result {spectrum: the record is empty}

test error-bin-high {a bin above N/2 fails} -body {
    spectrum::tone [lrepeat 64 1.0] 40
} -returnCodes error -result {spectrum: bin 40 lies outside 0 to 32}

test error-bin-negative {a negative bin fails} -body {
    spectrum::tone [lrepeat 64 1.0] -1
} -returnCodes error -result {spectrum: bin -1 lies outside 0 to 32}

test error-snr-band {a band past the spectrum's end fails} -body {
    spectrum::snr [spectrum::power [cosine 64 30 1.0]] 30 4
} -returnCodes error -result {spectrum: band 26 to 34 lies outside bins 0 to 32}

test error-window {an unknown window fails} -body {
    spectrum::power [lrepeat 16 1.0] hamming
} -returnCodes error -match glob -result {spectrum: unknown window 'hamming'*}

cleanupTests
