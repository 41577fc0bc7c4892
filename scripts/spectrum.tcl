# Sampled spectra for the bitstream checks

namespace eval spectrum {}

# Input checks

proc spectrum::check_length {values} {
    set count [llength $values]
    if {$count == 0} {
        error "spectrum: the record is empty"
    }
    if {$count & ($count - 1)} {
        error "spectrum: the record holds $count samples, not a power of two"
    }
    return $count
}

proc spectrum::check_bin {bin count} {
    if {![string is integer -strict $bin]} {
        error "spectrum: bin '$bin' is not an integer"
    }
    set last [expr {$count / 2}]
    if {$bin < 0 || $bin > $last} {
        error "spectrum: bin $bin lies outside 0 to $last"
    }
}

# FFT

# Forward transform, X(k) = sum of x(n) exp(-j 2 pi k n / N), iterative
# radix 2. Takes the real and imaginary parts as lists (im empty for a real
# record) and returns {re im}.
proc spectrum::fft {re {im {}}} {
    set count [check_length $re]
    if {![llength $im]} {
        set im [lrepeat $count 0.0]
    } elseif {[llength $im] != $count} {
        error "spectrum: [llength $re] real and [llength $im] imaginary samples"
    }
    set re [lmap value $re {expr {double($value)}}]
    set im [lmap value $im {expr {double($value)}}]

    # Bit-reversed order
    set j 0
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $re $i]
            lset re $i [lindex $re $j]
            lset re $j $swap
            set swap [lindex $im $i]
            lset im $i [lindex $im $j]
            lset im $j $swap
        }
        set bit [expr {$count >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # Twiddle factors
    set cosines {}
    set sines {}
    set turn [expr {2.0 * acos(-1) / $count}]
    for {set i 0} {$i < $count / 2} {incr i} {
        lappend cosines [expr {cos($turn * $i)}]
        lappend sines [expr {-sin($turn * $i)}]
    }

    # Butterflies
    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        set stride [expr {$count / $size}]
        for {set offset 0} {$offset < $half} {incr offset} {
            set wr [lindex $cosines [expr {$offset * $stride}]]
            set wi [lindex $sines [expr {$offset * $stride}]]
            for {set a $offset} {$a < $count} {incr a $size} {
                set b [expr {$a + $half}]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $b [expr {$ar - $tr}]
                lset im $b [expr {$ai - $ti}]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
            }
        }
    }
    return [list $re $im]
}

# Windows

# Periodic (DFT-even) windows, so that a coherent sine stays within the
# main lobe: bin k alone for rectangular, k-1 to k+1 for hann and k-3 to k+3
# for blackman_harris (4-term, -92 dB sidelobes).
proc spectrum::window {name count} {
    switch -- $name {
        rectangular {
            set terms {1.0}
        }
        hann {
            set terms {0.5 0.5}
        }
        blackman_harris {
            set terms {0.35875 0.48829 0.14128 0.01168}
        }
        default {
            error "spectrum: unknown window '$name' (rectangular, hann or blackman_harris)"
        }
    }
    set turn [expr {2.0 * acos(-1) / $count}]
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        set sign 1.0
        set order 0
        foreach term $terms {
            set value [expr {$value + $sign * $term * cos($turn * $order * $n)}]
            set sign [expr {-$sign}]
            incr order
        }
        lappend values $value
    }
    return $values
}

# Main-lobe half width in bins of a coherent sine under each window
proc spectrum::lobe {name} {
    switch -- $name {
        rectangular {return 0}
        hann {return 1}
        blackman_harris {return 3}
        default {
            error "spectrum: unknown window '$name' (rectangular, hann or blackman_harris)"
        }
    }
}

# Power spectra

# One-sided power spectrum of a real record, bins 0 to N/2. Each bin holds
# its share of the mean square of the record, scaled by the window's own
# mean square, so that a sum over bins is a power. A sine of amplitude A
# gives A^2/2 summed over its main lobe under every window.
proc spectrum::power {values {name rectangular}} {
    set count [check_length $values]
    set weights [window $name $count]
    set windowed {}
    set energy 0.0
    foreach value $values weight $weights {
        lappend windowed [expr {$value * $weight}]
        set energy [expr {$energy + $weight * $weight}]
    }
    lassign [fft $windowed] re im
    set scale [expr {1.0 / ($count * $energy)}]
    set half [expr {$count / 2}]
    set powers {}
    for {set k 0} {$k <= $half} {incr k} {
        set square [expr {[lindex $re $k] ** 2 + [lindex $im $k] ** 2}]
        if {$k > 0 && $k < $half} {
            set square [expr {2.0 * $square}]
        }
        lappend powers [expr {$scale * $square}]
    }
    return $powers
}

# Sum of the bins from low to high, both included
proc spectrum::band_power {powers low high} {
    set count [llength $powers]
    if {$low < 0 || $high >= $count || $low > $high} {
        error "spectrum: band $low to $high lies outside bins 0 to [expr {$count - 1}]"
    }
    set sum 0.0
    foreach value [lrange $powers $low $high] {
        set sum [expr {$sum + $value}]
    }
    return $sum
}

# Signal to noise ratio in dB within carrier +- band bins. The carrier is
# its bin and lobe bins either side (0 for a coherent record without a
# window), and the noise is every other bin of the band.
proc spectrum::snr {powers carrier band {lobe 0}} {
    set last [expr {[llength $powers] - 1}]
    check_bin $carrier [expr {2 * $last}]
    if {$band <= $lobe} {
        error "spectrum: a band of $band bins leaves no noise bins beside a lobe of $lobe"
    }
    set low [expr {$carrier - $band}]
    set high [expr {$carrier + $band}]
    if {$low < 0 || $high > $last} {
        error "spectrum: band $low to $high lies outside bins 0 to $last"
    }
    set signal [band_power $powers [expr {$carrier - $lobe}] [expr {$carrier + $lobe}]]
    set noise [expr {[band_power $powers $low $high] - $signal}]
    if {$signal <= 0} {
        error "spectrum: no power in carrier bin $carrier"
    }
    if {$noise <= 0} {
        error "spectrum: no noise within $band bins of bin $carrier"
    }
    return [expr {10.0 * log10($signal / $noise)}]
}

# One bin

# Amplitude and phase (degrees, of a cosine) of bin k of a coherent record,
# by a direct sum over the record. The angle is taken from k n mod N, so it
# stays exact over long records.
proc spectrum::tone {values bin} {
    set count [check_length $values]
    check_bin $bin $count
    set turn [expr {2.0 * acos(-1) / $count}]
    set re 0.0
    set im 0.0
    set n 0
    foreach value $values {
        set angle [expr {$turn * (($n * $bin) % $count)}]
        set re [expr {$re + $value * cos($angle)}]
        set im [expr {$im - $value * sin($angle)}]
        incr n
    }
    set scale [expr {$bin == 0 || 2 * $bin == $count ? 1.0 / $count : 2.0 / $count}]
    return [list [expr {$scale * hypot($re, $im)}] [expr {atan2($im, $re) * 180.0 / acos(-1)}]]
}

proc spectrum::db {ratio} {
    if {$ratio <= 0} {
        error "spectrum: no level in dB for $ratio"
    }
    return [expr {10.0 * log10($ratio)}]
}
