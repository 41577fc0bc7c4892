# Yield estimate of the trimmed non-overlap from a make yield run
#
#   tclsh scripts/yield.tcl build/yield [SAMPLES]

lassign $argv folder count
if {$folder eq ""} {
    puts stderr "yield: usage: tclsh scripts/yield.tcl FOLDER [SAMPLES]"
    exit 2
}
if {$count eq ""} {
    set count 32
}

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set low 5.0
set high 25.0
set processes {tt {tt} ss {ss ss_cold} ff {ff}}
set runs [file join $folder spec cw]

# Both non-overlaps at the corner and the chosen code of one cw run
proc corner_figures {run} {
    set figures [measure::read_counted_figures [file join $run command.log] {code 1 nol_ps 2}]
    return [list [dict get $figures code] {*}[dict get $figures nol_ps]]
}

# Both non-overlaps of one code at 27 C and 1.2 V, from the run's sweep table
proc trim_point {run code} {
    set path [file join $run sweep.csv]
    set lines [split [string trim [measure::read_text $path]] \n]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "yield: $path: '$line' is not a row of five fields"
        }
        if {[lindex $fields 0] == $code} {
            return [lrange $fields 3 4]
        }
    }
    error "yield: $path has no row for code $code"
}

if {[catch {
    set table {}
    foreach corner {tt ss ss_cold ff} {
        lassign [corner_figures [file join $runs $corner]] code rise fall
        lassign [trim_point [file join $runs $corner] $code] trim_rise trim_fall
        set samples [lsort -dictionary [glob -nocomplain -directory $runs -type d ${corner}_sample_*]]
        if {[llength $samples] != $count} {
            error "yield: [llength $samples] sample runs of $corner under $runs, not $count"
        }
        set edges {{} {}}
        set drifts {{} {}}
        foreach sample $samples {
            lassign [corner_figures $sample] sample_code sample_rise sample_fall
            lassign [trim_point $sample $sample_code] sample_trim_rise sample_trim_fall
            lset edges 0 end+1 $sample_rise
            lset edges 1 end+1 $sample_fall
            lset drifts 0 end+1 [expr {$sample_rise - $sample_trim_rise}]
            lset drifts 1 end+1 [expr {$sample_fall - $sample_trim_fall}]
        }
        dict set table $corner [list $code $rise $fall [expr {$rise - $trim_rise}] [expr {$fall - $trim_fall}] $edges $drifts]
    }
} message]} {
    puts stderr $message
    exit 1
}

puts "Trimmed non-overlap at each corner: the nominal part, then $count fixed-seed samples"
puts "(drift: the corner less the same part's sweep reading at 27 C and 1.2 V with the same code;"
puts "at tt the corner is the trim point, so its drift is how far the sweep, read 2 periods after"
puts "each code step, lies from the steady value)"
puts ""
puts [format "%-8s %-5s %5s %9s %9s %9s %9s %10s %9s %8s %8s" corner edge code nominal drift mean sigma "sigma 90%" "drift" outside "p out"]
puts [format "%-8s %-5s %5s %9s %9s %9s %9s %10s %9s %8s %8s" "" "" "" (ps) (ps) (ps) (ps) (ps) "mean (ps)" "" (%)]
set fractions [dict create]
foreach corner {tt ss ss_cold ff} {
    lassign [dict get $table $corner] code rise fall rise_drift fall_drift edges drifts
    foreach edge {rise fall} index {0 1} nominal [list $rise $fall] drift [list $rise_drift $fall_drift] {
        set values [lindex $edges $index]
        lassign [measure::mean_sigma $values] mean sigma
        set upper [measure::sigma_upper $sigma [llength $values]]
        set outside [llength [lmap value $values {expr {$value < $low || $value > $high ? 1 : [continue]}}]]
        set fraction [measure::normal_outside $mean $sigma $low $high]
        dict lappend fractions $corner $fraction
        puts [format "%-8s %-5s %5d %9.2f %9.2f %9.2f %9.2f %10.2f %9.2f %8s %8.2f" $corner $edge $code \
            $nominal $drift $mean $sigma $upper [measure::average [lindex $drifts $index]] \
            "$outside/[llength $values]" [expr {100.0 * $fraction}]]
    }
}

puts ""
puts "Estimated fallout of each process (normal approximation, an estimate from $count samples):"
puts "1 - product(1 - p) over its corners and both edges, each p the share outside $low to $high ps"
foreach {process corners} $processes {
    set terms {}
    foreach corner $corners {
        lappend terms {*}[dict get $fractions $corner]
    }
    puts [format "  %-3s (%s): %.2f%%" $process [join $corners ", "] [expr {100.0 * [measure::combined_fallout $terms]}]]
}
