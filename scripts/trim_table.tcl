# Table of a make trim run: one row a mismatch sample, then the worst of each
#
#   tclsh scripts/trim_table.tcl build/trim CORNER

lassign $argv folder corner
if {$folder eq "" || $corner eq ""} {
    puts stderr "trim_table: usage: tclsh scripts/trim_table.tcl FOLDER CORNER"
    exit 2
}

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set runs [lsort -dictionary [glob -nocomplain -directory [file join $folder spec trim] -type d ${corner}_sample_*]]
if {[llength $runs] != 8} {
    puts stderr "trim_table: [llength $runs] sample runs under [file join $folder spec trim], not 8"
    exit 1
}

set rows {}
if {[catch {
    foreach run $runs {
        regexp {_sample_(\d+)$} $run -> sample
        set figures [measure::read_counted_figures [file join $run command.log] {code 1 nol_ps 2 drain_eff_pct 1 trim_gap_pts 1}]
        lassign [dict get $figures nol_ps] rise fall
        lappend rows [list $sample [dict get $figures code] $rise $fall \
            [dict get $figures drain_eff_pct] [dict get $figures trim_gap_pts]]
    }
} message]} {
    puts stderr $message
    exit 1
}

puts "Trim search at process $corner, 27 C and 1.2 V, 8 mismatch samples"
puts ""
puts [format "%-8s %5s %16s %16s %14s %10s" sample code "nol rise (ps)" "nol fall (ps)" "drain eff (%)" "gap (pts)"]
foreach row $rows {
    puts [format "%-8s %5d %16.2f %16.2f %14.2f %10.3f" {*}$row]
}

# Worst of each
set codes [lmap row $rows {lindex $row 1}]
set nols [concat [lmap row $rows {lindex $row 2}] [lmap row $rows {lindex $row 3}]]
set effs [lmap row $rows {lindex $row 4}]
set gaps [lmap row $rows {lindex $row 5}]
puts ""
puts [format "worst    code %d to %d, non-overlap %.2f to %.2f ps (limit 5 to 25), drain efficiency %.2f%%, gap %.3f points (limit 1)" \
    [tcl::mathfunc::min {*}$codes] [tcl::mathfunc::max {*}$codes] \
    [tcl::mathfunc::min {*}$nols] [tcl::mathfunc::max {*}$nols] \
    [tcl::mathfunc::min {*}$effs] [tcl::mathfunc::max {*}$gaps]]
