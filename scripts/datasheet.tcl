# Datasheet of wavbolt, written from the last signoff runs into doc/

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set generator scripts/datasheet.tcl
set output doc/datasheet.md
set plot_folder doc/plots
set work build/datasheet
set whole_macro_benches {cw pulse typ enable start}

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc need {path {what ""}} {
    if {![file exists $path]} {
        fail "$path is missing[expr {$what eq "" ? "" : "; $what"}]"
    }
}

proc read_text {path {what ""}} {
    need $path $what
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Lines of a file, without the empty one after the last newline
proc read_lines {path {what ""}} {
    set lines [split [read_text $path $what] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    return $lines
}

# Plain decimal numbers only, since Tcl would also take NaN, Inf and hex
proc is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# JSON reader, from tcllib

package require json

proc read_json {path {what ""}} {
    set text [read_text $path $what]
    if {[catch {json::json2dict $text} value]} {
        fail "$path is not JSON: $value"
    }
    return $value
}

# TOML reader, for the subset that the configurations use

proc toml_blank {text} {
    while 1 {
        set text [string trimleft $text]
        if {[string index $text 0] ne "#"} {
            return $text
        }
        set end [string first \n $text]
        if {$end < 0} {
            return ""
        }
        set text [string range $text $end end]
    }
}

# Returns the value at the start of text and the text after it
proc toml_value {text} {
    set text [toml_blank $text]
    switch -- [string index $text 0] {
        "\"" {
            if {![regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> body rest]} {
                error "a string does not end"
            }
            return [list [subst -nocommands -novariables $body] $rest]
        }
        "'" {
            if {![regexp {^'([^']*)'(.*)$} $text -> body rest]} {
                error "a string does not end"
            }
            return [list $body $rest]
        }
        "\[" {
            set items {}
            set text [toml_blank [string range $text 1 end]]
            while {[string index $text 0] ne "\]"} {
                if {$text eq ""} {
                    error "an array does not end"
                }
                lassign [toml_value $text] item text
                lappend items $item
                set text [toml_blank $text]
                if {[string index $text 0] eq ","} {
                    set text [toml_blank [string range $text 1 end]]
                } elseif {[string index $text 0] ne "\]"} {
                    error "',' or '\]' was expected in an array"
                }
            }
            return [list $items [string range $text 1 end]]
        }
        "\{" {
            set table [dict create]
            set text [string trimleft [string range $text 1 end]]
            while {[string index $text 0] ne "\}"} {
                if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $text -> key text]} {
                    error "a key was expected in an inline table"
                }
                lassign [toml_value $text] item text
                dict set table $key $item
                set text [string trimleft $text]
                if {[string index $text 0] eq ","} {
                    set text [string trimleft [string range $text 1 end]]
                } elseif {[string index $text 0] ne "\}"} {
                    error "',' or '\}' was expected in an inline table"
                }
            }
            return [list $table [string range $text 1 end]]
        }
        default {
            if {![regexp {^(true|false|[-+]?[0-9][0-9_]*(?:\.[0-9_]+)?(?:[eE][-+]?[0-9]+)?)(.*)$} $text -> value rest]} {
                error "a value was expected"
            }
            return [list [string map {_ ""} $value] $rest]
        }
    }
}

# Returns a dict of top (keys), tables (name to dict) and arrays (name to
# list of dicts). Included files come first, as in signoff.
proc read_toml {path} {
    set lines [read_lines $path]
    set top [dict create]
    set tables [dict create]
    set arrays [dict create]
    set section {top ""}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set number [expr {$index + 1}]
        set line [string trim [lindex $lines $index]]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $line -> name]} {
            dict lappend arrays $name [dict create]
            set section [list array $name]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $line -> name]} {
            if {![dict exists $tables $name]} {
                dict set tables $name [dict create]
            }
            set section [list table $name]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $line -> key text]} {
            fail "$path, line $number: this line was not understood: $line"
        }

        # An array or inline table may go on over several lines
        while 1 {
            if {![catch {toml_value $text} parsed]} {
                break
            }
            if {![regexp {does not end} $parsed] || $index + 1 >= [llength $lines]} {
                fail "$path, line $number: $parsed: $line"
            }
            incr index
            append text \n [lindex $lines $index]
        }
        lassign $parsed value rest
        if {[toml_blank $rest] ne ""} {
            fail "$path, line $number: text after the value: $line"
        }

        lassign $section kind name
        switch $kind {
            top {
                dict set top $key $value
            }
            table {
                dict set tables $name $key $value
            }
            array {
                set entries [dict get $arrays $name]
                set entry [lindex $entries end]
                dict set entry $key $value
                lset entries end $entry
                dict set arrays $name $entries
            }
        }
    }

    set config [dict create top [dict create] tables [dict create] arrays [dict create]]
    foreach included [field $top include] {
        set config [merge_toml $config [read_toml $included]]
    }
    merge_toml $config [dict create top $top tables $tables arrays $arrays]
}

proc merge_toml {config more} {
    dict set config top [dict merge [dict get $config top] [dict get $more top]]
    dict for {name table} [dict get $more tables] {
        dict set config tables $name [dict merge [field [dict get $config tables] $name] $table]
    }
    dict for {name entries} [dict get $more arrays] {
        dict set config arrays $name [concat [field [dict get $config arrays] $name] $entries]
    }
    return $config
}

proc entries {config name} {
    if {[dict exists $config arrays $name]} {
        return [dict get $config arrays $name]
    }
    return {}
}

proc field {entry key {default ""}} {
    if {[dict exists $entry $key]} {
        return [dict get $entry $key]
    }
    return $default
}

# Table cells

proc number {value} {
    if {$value == 0} {
        return 0
    }
    if {abs($value) >= 100} {
        return [format %.0f $value]
    }
    # Below 1 the benches print three decimals, so 0.007 is not 0.00700
    if {abs($value) < 1} {
        return [format %.3g $value]
    }
    return [format %#.3g $value]
}

proc span {values} {
    set low [number [tcl::mathfunc::min {*}$values]]
    set high [number [tcl::mathfunc::max {*}$values]]
    if {$low eq $high} {
        return $low
    }
    return "$low to $high"
}

proc cell {text} {
    string map {| \\|} $text
}

proc row_line {cells} {
    return "| [join [lmap text $cells {cell $text}] { | }] |"
}

proc table {header rows} {
    set lines [list [row_line $header] "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines [row_line $row]
    }
    return [join $lines \n]
}

proc limit_text {spec} {
    set unit [field $spec unit]
    set low [field $spec min]
    set high [field $spec max]
    if {$unit eq "points" && $low eq "" && $high == 1} {
        set unit point
    }
    set suffix [expr {$unit eq "" ? "" : $unit eq "%" ? "%" : " $unit"}]
    if {$low ne "" && $high ne ""} {
        return "$low to $high$suffix"
    }
    if {$low ne ""} {
        return "at least $low$suffix"
    }
    if {$high ne ""} {
        return "at most $high$suffix"
    }
    return "printed"
}

# Sign-off run

# The stamp is written by make signoff before the run starts, so a stamp
# newer than report.json means that the last run did not finish.
proc run_commit {name} {
    set stamp build/signoff-$name.commit
    set report build/signoff/$name/report.json
    need build/signoff/$name "run make signoff first"
    set commit [string trim [read_text $stamp "make signoff writes it before each signoff run"]]
    if {![regexp {^[0-9a-f]{4,40}(-dirty)?$} $commit]} {
        fail "$stamp holds '$commit', which is not a commit"
    }
    need $report "run make signoff first"
    if {[file mtime $stamp] > [file mtime $report]} {
        fail "$stamp is newer than $report, so the last signoff run of $name did not finish"
    }
    return $commit
}

proc commit_words {commit} {
    if {[regsub -- {-dirty$} $commit "" clean]} {
        return "commit $clean with uncommitted changes"
    }
    return "commit $commit"
}

# Rows of a configuration: spec entries with their values and status
proc read_run {name config_path} {
    global whole_macro_benches
    set folder build/signoff/$name
    set commit [run_commit $name]
    set config [read_toml $config_path]
    set report [read_json $folder/report.json "signoff run $config_path writes it"]
    if {![dict exists $report checks spec]} {
        fail "$folder/report.json has no spec check"
    }
    set corners [lmap corner [entries $config corner] {field $corner name}]
    set drawn {}
    foreach entry [entries $config cell] {
        if {[field $entry extracted ""] ne ""} {
            lappend drawn [field $entry name]
        }
    }

    # values.csv: row,where,value,unit,netlist
    set values_path $folder/spec/values.csv
    set lines [read_lines $values_path "signoff run $config_path writes it"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$values_path, line 1: the header is not row,where,value,unit,netlist"
    }
    set values [dict create]
    set netlists [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5 || [string first \" $line] >= 0} {
            fail "$values_path, line $number: this line was not understood: $line"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^(\S+)(?: sample ([0-9]+))?$} $where -> corner sample] || $corner ni $corners} {
            fail "$values_path, line $number: '$where' is no corner of $config_path"
        }
        if {![is_number $value]} {
            fail "$values_path, line $number: '$value' is not a number"
        }
        set place [field [field $values $row] $corner]
        dict set values $row $corner [linsert $place end $value]
        dict set netlists $row $netlist
    }

    # Status of each row
    set items [dict create]
    foreach item [dict get $report checks spec items] {
        dict set items [dict get $item name] $item
    }
    set stretch_notes [dict create]
    foreach note [dict get $report checks spec notes] {
        if {[regexp {^stretch row (\S+), ([^:]+): (.*)$} $note -> row words text]} {
            dict set stretch_notes $row [list $words $text]
        }
    }

    set rows {}
    foreach spec [entries $config spec] {
        set row [field $spec name]
        set figure [field $spec figure]
        set bench [lindex [split $figure .] 0]
        set stretch [expr {[field $spec stretch false] eq "true"}]
        set row_values [field $values $row]

        if {$stretch} {
            if {![dict exists $stretch_notes $row]} {
                fail "$folder/report.json gives no status for the stretch row $row"
            }
            lassign [dict get $stretch_notes $row] words text
            if {![regexp {^(met|missed|not measured)} $words -> status]} {
                fail "$folder/report.json: the stretch row $row is '$words', which the datasheet does not know"
            }
        } else {
            if {![dict exists $items $row]} {
                fail "$folder/report.json gives no status for the row $row"
            }
            set item [dict get $items $row]
            set text [dict get $item text]
            switch [dict get $item status] {
                pass {
                    set status met
                }
                fail {
                    set status [expr {[dict exists $item pending] ? "open" : "missed"}]
                    if {![llength $row_values]} {
                        append status ", not measured"
                    }
                }
                default {
                    fail "$folder/report.json: the row $row is '[dict get $item status]', which the datasheet does not know"
                }
            }
        }
        if {[regexp {([0-9]+) values from .*, ([0-9]+) outside} $text -> count outside]} {
            append status ", $outside of $count values outside"
        }
        if {$stretch} {
            append status " (stretch)"
        }

        # The model bench's device stress comes from its transistor run of
        # the whole macro, not from the model
        if {$bench eq "model" && $figure ne "model.stress_v"} {
            set netlist model
        } elseif {$bench in $whole_macro_benches || $figure eq "model.stress_v"} {
            set netlist [expr {[llength $drawn] ? "extracted" : "schematic"}]
        } elseif {[dict exists $netlists $row]} {
            set netlist [string map {layout extracted configured "configured netlist"} [dict get $netlists $row]]
        } else {
            set netlist "not measured"
        }

        lappend rows [dict create name $row spec $spec values $row_values \
            status $status netlist $netlist stretch $stretch]
    }

    foreach row [dict keys $values] {
        if {$row ni [lmap entry $rows {dict get $entry name}]} {
            fail "$values_path: the row $row is in no \[\[spec\]\] of $config_path"
        }
    }
    return [dict create name $name folder $folder config $config report $report \
        corners $corners rows $rows drawn $drawn commit $commit]
}

proc result_table {run} {
    set corners [dict get $run corners]
    set lines {}
    foreach stretch {0 1} {
        foreach row [dict get $run rows] {
            if {[dict get $row stretch] != $stretch} {
                continue
            }
            set spec [dict get $row spec]
            set label [dict get $row name]
            set samples [field $spec samples]
            if {$samples ne ""} {
                append label " ($samples samples)"
            }
            set required [field $spec corners $corners]
            set cells [list $label [limit_text $spec]]
            set found [dict get $row values]
            foreach corner $corners {
                if {[dict exists $found $corner]} {
                    lappend cells [span [dict get $found $corner]]
                } elseif {![llength $found]} {
                    lappend cells "not measured"
                } elseif {$corner ni $required} {
                    lappend cells "not required"
                } else {
                    lappend cells "not measured"
                }
            }
            lappend cells [dict get $row status] [dict get $row netlist]
            lappend lines $cells
        }
    }
    table [list Row Limit {*}$corners Status Netlist] $lines
}

proc definition_rows {run} {
    set lines {}
    foreach row [dict get $run rows] {
        set spec [dict get $row spec]
        set about [field $spec about [dict get $row name]]
        set about "[string toupper [string index $about 0]][string range $about 1 end]"
        if {[dict exists $spec corners] && [llength [dict get $spec corners]] < [llength [dict get $run corners]]} {
            append about " ([join [dict get $spec corners] {, }] only"
            if {[dict exists $spec reason]} {
                append about ", because [dict get $spec reason]"
            }
            append about ")"
        }
        lappend lines [list [dict get $row name] [field $spec figure] $about]
    }
    return $lines
}

# Plot inputs, checked line by line and rewritten for gnuplot

# An empty header takes any first line that does not start with a number
proc numeric_table {path header separator columns {what ""}} {
    set lines [read_lines $path $what]
    if {![llength $lines]} {
        fail "$path is empty"
    }
    set first [string trim [lindex $lines 0]]
    if {$header eq ""} {
        if {[is_number [lindex [regexp -all -inline {\S+} $first] 0]]} {
            fail "$path, line 1: a header line was expected"
        }
    } elseif {$first ne $header} {
        fail "$path, line 1: the header is not $header"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {$separator eq "space"} {
            set fields [regexp -all -inline {\S+} $line]
        } else {
            set fields [split $line $separator]
        }
        set fields [lrange $fields 0 $columns-1]
        set numbers 0
        foreach field $fields {
            incr numbers [is_number [string trim $field]]
        }
        if {$numbers < $columns} {
            fail "$path, line $number: this line was not understood: $line"
        }
        lappend rows [lmap field $fields {string trim $field}]
    }
    if {[llength $rows] < 2} {
        fail "$path holds fewer than two rows"
    }
    return $rows
}

proc write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

set sweep_header code,ivddpa_ma,drain_eff_pct,nol_rise_ps,nol_fall_ps

proc read_sweep {path} {
    global sweep_header
    set rows [numeric_table $path $sweep_header , 5 "the cw bench writes it in each run folder"]
    set codes [lmap row $rows {lindex $row 0}]
    set code 0
    foreach row $rows {
        if {[lindex $row 0] != $code} {
            fail "$path holds the codes $codes, not 0 to 15"
        }
        incr code
    }
    if {$code != 16} {
        fail "$path holds the codes $codes, not 0 to 15"
    }
    lmap row $rows {lreplace $row 1 1}
}

# Inputs

set gnuplot [auto_execok gnuplot]
if {$gnuplot eq ""} {
    fail "gnuplot is not installed (Debian's gnuplot-nox serves it)"
}

set whole [read_run wavbolt signoff/wavbolt.toml]
# Drawn blocks signed off alone: configuration name, what it holds, picture
# and the make target that draws the picture
set blocks {
    core {cells core words {final drivers and switches} picture core_layout.png target core-png}
    nol {cells nol words {non-overlap generator} picture nol_layout.png target nol-png}
    dac {cells dac words {bias mirror and trim DAC} picture dac_layout.png target dac-png}
    drivers {cells {drvp drvn} words {gate pre-driver chains} picture drivers_layout.png target drivers-png}
}
set block_runs [dict create]
dict for {name block} $blocks {
    dict set block_runs $name [read_run $name signoff/$name.toml]
}
set limits [read_toml signoff/wavbolt.limits.toml]
set corner_entries [entries $limits corner]
if {![llength $corner_entries]} {
    fail "signoff/wavbolt.limits.toml names no corner"
}

set pending {}
set number 0
foreach line [read_lines signoff/pending] {
    incr number
    if {[regexp {^\s*(#|$)} $line]} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
        fail "signoff/pending, line $number: this line was not understood: $line"
    }
    lappend pending [list "`$key`" [string trim $reason]]
}

set block_areas [dict create]
dict for {name block} $blocks {
    need doc/[dict get $block picture] "make [dict get $block target] draws it"
    set words {}
    foreach cell [dict get $block cells] {
        foreach figure [list $cell.area_um2 $cell.wiring_fF] {
            if {![dict exists [dict get $block_runs $name report] figures $figure]} {
                fail "build/signoff/$name/report.json has no figure $figure"
            }
        }
        set area [format %.0f [dict get $block_runs $name report figures $cell.area_um2]]
        set wiring [format %.0f [dict get $block_runs $name report figures $cell.wiring_fF]]
        lappend words "the layout of $cell takes $area um2 and its extracted wiring adds $wiring fF"
    }
    dict set block_areas $name [join $words {, and }]
}

file mkdir $work
file delete {*}[glob -nocomplain -directory $work *]

# One nominal cw run a process; corners of the same process share its sweep
# because the trim runs at 27 C and 1.2 V.
set sweep_corners {}
set sharing {}
foreach entry $corner_entries {
    set process [field $entry process]
    if {[dict exists $sweep_corners $process]} {
        lappend sharing "[field $entry name] shares the sweep of [dict get $sweep_corners $process]"
    } else {
        dict set sweep_corners $process [field $entry name]
    }
}
set cw_folder build/signoff/wavbolt/spec/cw
need $cw_folder "the cw bench writes its runs there"
dict for {process corner} $sweep_corners {
    need $cw_folder/$corner "the cw bench writes its run at $corner there"
    write_data $work/sweep_$corner.dat [read_sweep $cw_folder/$corner/sweep.csv]
}
set samples [lsort -dictionary [glob -nocomplain -tails -type d -directory $cw_folder tt_sample_*]]
foreach sample $samples {
    write_data $work/sweep_$sample.dat [read_sweep $cw_folder/$sample/sweep.csv]
}

set spectrum_path build/signoff/wavbolt/spec/model/tt/spectrum_12db.csv
set rows [numeric_table $spectrum_path freq_hz,dbm , 2 "the model bench writes it"]
write_data $work/spectrum.dat [lmap row $rows {list [expr {[lindex $row 0] / 1e6}] [lindex $row 1]}]

set pulse_path build/signoff/wavbolt/spec/pulse/tt/pulse_sw.dat
set pulse_rows [numeric_table $pulse_path "" space 2 "the pulse bench writes it"]

set tt_vdd ""
foreach entry $corner_entries {
    if {[field $entry name] eq "tt"} {
        set tt_vdd [field $entry vdd]
    }
}
if {$tt_vdd eq ""} {
    fail "signoff/wavbolt.limits.toml has no corner tt"
}

# The isolated 1 starts at the first rising half-supply crossing and the
# isolated 0 at the second falling one; each is drawn from its own start
set half [expr {$tt_vdd / 2.0}]
set crossings {}
set previous ""
foreach row $pulse_rows {
    lassign $row time level
    if {$previous ne ""} {
        lassign $previous time0 level0
        if {($level0 < $half) != ($level < $half)} {
            set at [expr {$time0 + ($time - $time0) * ($half - $level0) / ($level - $level0)}]
            lappend crossings [list $at [expr {$level >= $half ? 1 : -1}]]
        }
    }
    set previous $row
}
set rising {}
set falling {}
foreach crossing $crossings {
    lassign $crossing at direction
    if {$direction > 0} {
        lappend rising $at
    } else {
        lappend falling $at
    }
}
if {[llength $rising] < 1 || [llength $falling] < 2} {
    fail "$pulse_path: SW does not cross half supply as an isolated 1 and an isolated 0 would"
}
foreach {name start} [list high [lindex $rising 0] low [lindex $falling 1]] {
    set points {}
    foreach row $pulse_rows {
        set offset [expr {([lindex $row 0] - $start) * 1e12}]
        if {$offset >= -150 && $offset <= 450} {
            lappend points [list $offset [lindex $row 1]]
        }
    }
    write_data $work/pulse_$name.dat $points
}

# Plots

if {[llength [dict get $whole drawn]]} {
    set macro_netlist extracted
} else {
    set macro_netlist schematic
}
set colours {tt "#1f4e9c" ss "#c0392b" ff "#2e8b57"}
proc colour {corner} {
    global colours
    field $colours $corner "#555555"
}

set efficiency_curves {}
set overlap_curves {}
foreach sample $samples {
    lappend efficiency_curves "'$work/sweep_$sample.dat' using 1:2 with lines lw 0.5 lc rgb '#b0b0b0' notitle"
    lappend overlap_curves "'$work/sweep_$sample.dat' using 1:3 with lines lw 0.5 lc rgb '#b0b0b0' notitle" \
        "'$work/sweep_$sample.dat' using 1:4 with lines lw 0.5 lc rgb '#b0b0b0' notitle"
}
if {[llength $samples]} {
    lappend efficiency_curves "NaN with lines lw 0.5 lc rgb '#b0b0b0' title 'tt samples'"
}
dict for {process corner} $sweep_corners {
    set style "lc rgb '[colour $corner]' lw 1.5"
    lappend efficiency_curves "'$work/sweep_$corner.dat' using 1:2 with linespoints pt 7 ps 0.4 $style title '$corner'"
    lappend overlap_curves "'$work/sweep_$corner.dat' using 1:3 with linespoints pt 7 ps 0.4 $style title '$corner rise'" \
        "'$work/sweep_$corner.dat' using 1:4 with linespoints pt 7 ps 0.4 dt 2 $style title '$corner fall'"
}

set script "set terminal pngcairo size 640,400 font 'DejaVu Sans,9'
set grid lc rgb '#e0e0e0'
set key bottom right

set output '$work/trim.png'
set multiplot layout 1,2 title 'Trim sweep at 27 C and 1.2 V, cw bench, $macro_netlist core'
set xlabel 'trim code'
set xrange \[0:15\]
set xtics 0,3,15
set ylabel 'drain efficiency (%)'
plot [join $efficiency_curves ", \\\n    "]
set ylabel 'non-overlap (ps)'
set key bottom right font ',8' spacing 0.9
plot [join $overlap_curves ", \\\n    "]
unset multiplot
set key default
set key top right

set output '$work/spectrum.png'
set title 'Output spectrum, 12 dB back-off, model at tt'
set xlabel 'frequency (MHz)'
set ylabel 'power in each bin (dBm)'
set autoscale x
set xtics autofreq
set arrow 1 from 900, graph 0 to 900, graph 1 nohead dt 3 lc rgb '#808080'
plot '$work/spectrum.dat' using 1:2 with lines lw 1 lc rgb '[colour tt]' notitle
unset arrow 1

set output '$work/pulse.png'
set title 'Isolated pulses at SW, code 15, pulse bench at tt, $macro_netlist core'
set xlabel 'time from the leading edge (ps)'
set ylabel 'SW (V)'
set offsets graph 0, graph 0, graph 0.05, graph 0.05
set arrow 2 from graph 0, first $half to graph 1, first $half nohead dt 3 lc rgb '#808080'
set key right center
plot '$work/pulse_high.dat' using 1:2 with lines lw 1.5 lc rgb '[colour tt]' title 'isolated 1', \\
    '$work/pulse_low.dat' using 1:2 with lines lw 1.5 lc rgb '[colour ss]' title 'isolated 0'
"
set channel [open $work/plots.gp w]
puts $channel $script
close $channel

# Any word from gnuplot means a curve or a setting was dropped, so it fails
if {[catch {exec {*}$gnuplot $work/plots.gp < /dev/null 2>@1} said] || [string trim $said] ne ""} {
    fail "gnuplot on $work/plots.gp: $said"
}
set plots {trim.png spectrum.png pulse.png}
foreach plot $plots {
    if {![file size $work/$plot]} {
        fail "gnuplot wrote no $work/$plot"
    }
}

# Document

set whole_commit [dict get $whole commit]
set block_folders [lmap name [dict keys $blocks] {string cat build/signoff/$name}]
set same_commit 1
dict for {name run} $block_runs {
    if {[dict get $run commit] ne $whole_commit} {
        set same_commit 0
    }
}
if {$same_commit} {
    set origin "the signoff runs of [commit_words $whole_commit] in build/signoff/wavbolt, [join $block_folders {, }]"
} else {
    set origin "the signoff runs in build/signoff/wavbolt ([commit_words $whole_commit]), [join [lmap name [dict keys $blocks] {string cat build/signoff/$name " (" [commit_words [dict get $block_runs $name commit]] ")"}] {, }]"
}
set whole_verdict [dict get $whole report verdict]

set vdd_values [lmap entry $corner_entries {field $entry vdd}]
set temp_values [lmap entry $corner_entries {field $entry temp}]
set supply "[tcl::mathfunc::min {*}$vdd_values] to [tcl::mathfunc::max {*}$vdd_values] V"
set temperature "[tcl::mathfunc::min {*}$temp_values] to [tcl::mathfunc::max {*}$temp_values] C"

set corner_rows {}
foreach entry $corner_entries {
    lappend corner_rows [list [field $entry name] [field $entry process] [field $entry vdd] [field $entry temp] \
        [field $entry res typical] [field $entry cap typical] [field $entry hbt typical]]
}

set drawn_cells [dict get $whole drawn]
if {[llength $drawn_cells]} {
    set netlist_note "Rows marked extracted come from the whole-macro benches ([join $whole_macro_benches {, }]), which simulate the extractions of the drawn blocks ([join $drawn_cells {, }]) and every other block on its schematic. The marking is read from the \[\[cell\]\] entries of signoff/wavbolt.toml. Note that the netlist column of signoff's own values.csv reads \"schematic\" for these rows, because signoff prints that for every configuration of kind models."
} else {
    set netlist_note "signoff/wavbolt.toml has no drawn \[\[cell\]\] entry, so the whole-macro benches ([join $whole_macro_benches {, }]) simulate every block on its schematic."
}
append netlist_note " Rows marked model come from the model bench."

set sample_words [expr {[llength $samples] ? " The thin grey lines are the [llength $samples] mismatch samples at tt." : ""}]
set sharing_words [expr {[llength $sharing] ? " The corner [join $sharing {, and the corner }], because the trim runs at 27 C and 1.2 V for each process." : ""}]

# Each drawn block's own rows and picture
set block_results {}
set block_layouts {}
set definitions [definition_rows $whole]
dict for {name block} $blocks {
    set run [dict get $block_runs $name]
    set words [dict get $block words]
    lappend block_results "The rows of the $words ([join [dict get $block cells] { and }]) come from the signoff run of [commit_words [dict get $run commit]] in build/signoff/$name, which ended SIGNOFF [dict get $run report verdict]. Its bench is simulated on the extraction of the drawn block, so these rows are marked extracted.\n\n[result_table $run]"
    lappend block_layouts "### [string toupper [string index $words 0]][string range $words 1 end] ([join [dict get $block cells] { and }])\n\n!\[$words layout\]([dict get $block picture])\n\n[string toupper [string index [dict get $block_areas $name] 0]][string range [dict get $block_areas $name] 1 end]. The picture is drawn by `make [dict get $block target]`.\n"
    set definitions [concat $definitions [definition_rows $run]]
}
set block_results [join $block_results "\n\n"]
set block_layouts [join $block_layouts "\n"]

set document "*Generated by `make datasheet` ($generator) from $origin. Edit the generator, not this file.*

# wavbolt datasheet

wavbolt is a voltage-mode class-D output macro for IHP SG13G2. It takes a 1-bit bandpass delta-sigma bitstream at 3.6 Gb/s on a 100 ohm differential input and switches an sg13_lv class-D stage. The switch node SW drives an external series resonator (15 nH at Q = 20, 2.08 pF) into 50 ohm, and the carrier sits at fs/4 = 900 MHz. The NMOS and PMOS switches get separate gate paths (dual-input drive), and the 4-bit code on TRIM sets the non-overlap between their gates. The code is chosen once for each part at 27 C and 1.2 V.

## Ports

[table {Port Direction Description} {
    {{INP, INN} in {Bitstream, 300 mV p-p differential at the pins (600 mV p-p open circuit from 50 ohm on each pin), 0.8 V common mode. INP above INN is a 1 and drives SW high.}}
    {EN in {High enables. Low powers the receiver and bias outputs down and holds SW low.}}
    {{TRIM[3:0]} in {Non-overlap trim code. Code 0 gives the least non-overlap and 8 is the untrimmed default.}}
    {IBIAS in {10 uA drawn out of the pin whenever VDD is up. Below about 6 uA (ff, -40 C) the start-up aid has no off state and biases the mirrors in bursts.}}
    {SW out {Switch node, to the series resonator}}
    {{VDDPA, VSSPA} supply {Output switches only. Drain efficiency counts VDDPA alone.}}
    {{VDD, VSS} supply {Everything else, final drivers included}}
}]

## Operating conditions

The macro runs from one supply of $supply over $temperature, with VDD and VDDPA at the same voltage. It is signed off at the corners below (signoff/wavbolt.limits.toml). Resistors, capacitors and HBTs are at the kit's typical values where no corner is given.

[table {Corner Process {VDD (V)} {Temperature (C)} Resistors Capacitors HBTs} $corner_rows]

## Results

The whole-macro rows come from the signoff run of [commit_words $whole_commit] in build/signoff/wavbolt, which ended SIGNOFF $whole_verdict. Each cell holds the value at that corner, in the unit of the limit. A row with mismatch samples gives the range over its samples, and a bench that prints several values at one place (both edges, or high and low pulses) gives the range over them. Open means missed and on the list of open items below, and not required means that the row leaves the corner out. Stretch rows come last and gate nothing.

[result_table $whole]

$netlist_note

$block_results

The rows measure the following.

[table {Row Figure Measures} $definitions]

## Trim curve

!\[drain efficiency and non-overlap against trim code\](plots/trim.png)

Drain efficiency and non-overlap at the switch gates against the trim code, from the sweep of the nominal cw run at each process corner ($macro_netlist). Solid lines are the rising edge of SW and dashed lines the falling edge.$sharing_words$sample_words

## Output spectrum

!\[output spectrum at 12 dB back-off\](plots/spectrum.png)

Output spectrum of the 12 dB back-off stream from the model at tt (model). The dotted line marks the 900 MHz carrier.

## Isolated pulse

!\[isolated pulse at SW\](plots/pulse.png)

Isolated high and low pulses at SW from the pulse bench at tt and code 15 ($macro_netlist), each drawn from its leading half-supply crossing. The pulse width is measured at half supply, the dotted line.

## Device stress rating

The kit's sg13_lv cards bound every terminal pair at 1.6 V. At the ff process and -40 C the stress rows miss at 1.32 V (the results above), because the turning-off switch's gate charge moves SW past a rail while both switches are off. The table below, written by `make rating` (schematic rx and d2c, the drawn blocks extracted, nominal part), gives the worst terminal pair of the core's devices on each bench as the supplies are lowered, and the largest supply at which every row holds.

[read_text doc/rating.md {the rating table (make rating)}]

## Layout

Each wiring figure is signoff's pex figure for the netlist that the benches simulate, so for the core, nol and dac it includes the gate fringe capacitors that scripts/merge_fingers.tcl adds to the devices it merges.

$block_layouts
## Open items

Every line of signoff/pending, the project's list of items not met or not built yet.

[table {Item Reason} $pending]
"

# Outputs, moved into place only once everything is written

file mkdir $plot_folder
foreach plot $plots {
    file rename -force $work/$plot $plot_folder/$plot
}
set channel [open $output.new w]
puts -nonewline $channel $document
close $channel
file rename -force $output.new $output
puts "datasheet: wrote $output and [join [lmap plot $plots {file join $plot_folder $plot}] {, }] from $origin"
