set usage "usage: tclsh crossings/table.tcl RESULTS OUTPUT"
if {[llength $argv] != 2} {
    puts stderr $usage
    exit 2
}
lassign $argv results output

set configuration crossings/crossings.toml
set row_files {signoff/muntrackhold.limits.toml signoff/muntrackhold.toml}

# columns: bench, figure, heading
set columns {
    hold err_mv {hold err (mV)}
    hold a_m {a_m}
    hold k_a_aux {k a_aux}
    hold order_ps {order 0.5 V (ps)}
    edges order_ps {order 1.0 V (ps)}
    comp err_on_250_mv {on 0.25 V (mV)}
    comp err_off_250_mv {off 0.25 V (mV)}
    comp err_on_500_mv {on 0.5 V (mV)}
    comp err_off_500_mv {off 0.5 V (mV)}
    comp err_on_1000_mv {on 1.0 V (mV)}
    comp err_off_1000_mv {off 1.0 V (mV)}
    comp slope_residual_pct {slope residual (%)}
    stress vmax_v {vmax (V)}
    stress forward_mv {forward (mV)}
    stress aux_mv {aux (mV)}
    stress peak_forward_mv {peak forward (mV)}
    restart vmax_v {restart (V)}
    restart peak_forward_mv {restart peak (mV)}
    feedthrough share_pct {feed-through (%)}
    clocking nonoverlap_ps {non-overlap (ps)}
    clocking nonoverlap2_ps {non-overlap 2 (ps)}
    clocking order_ps {driver order (ps)}
    clocking edge_ps {edge (ps)}
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# [[corner]] and [[spec]] tables of a configuration, as lists of key-value dicts
proc toml_tables {path kind} {
    set tables {}
    set inside 0
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {[regexp {^\[} $line]} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set current [dict create]
        } elseif {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set current $key [string trim [string trim $value] \"]
        }
    }
    if {$inside} {
        lappend tables $current
    }
    return $tables
}

# every "name = number" line of a log
proc printed {path} {
    set figures [dict create]
    if {![file exists $path]} {
        return $figures
    }
    foreach line [split [read_file $path] \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc cell {value} {
    if {abs($value) >= 100 || $value == round($value)} {
        return [format %.1f $value]
    }
    format %.4g $value
}

# rows that judge each figure, and the corners of those that name theirs
set judged [dict create]
set row_corners [dict create]
foreach path $row_files {
    foreach row [toml_tables $path spec] {
        dict lappend judged [dict get $row figure] [dict get $row name]
        if {[dict exists $row corners]} {
            dict set row_corners [dict get $row name] [regexp -all -inline {[^\s\[\]",]+} [dict get $row corners]]
        }
    }
}

set corners [toml_tables $configuration corner]
if {[llength $corners] == 0} {
    puts stderr "$configuration lists no corner"
    exit 1
}

# run record
set run [dict create]
foreach line [split [read_file [file join $results run.txt]] \n] {
    if {[regexp {^(\w+)\s+(.*)$} $line -> key value]} {
        dict set run $key $value
    }
}
foreach key {date commit changes seconds} {
    if {![dict exists $run $key]} {
        puts stderr "[file join $results run.txt] has no $key"
        exit 1
    }
}

set benches {}
foreach {bench figure heading} $columns {
    if {$bench ni $benches} {
        lappend benches $bench
    }
}
set broken 0
set misses {}
set lines {}
set netlist ""
set schematic_cells {}

foreach corner $corners {
    set name [dict get $corner name]
    set label [format "%s, %s V, %s C" [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
    if {[dict exists $corner res]} {
        append label ", R and C [dict get $corner res]"
    }
    set values [dict create]
    set missed [dict create]
    foreach bench $benches {
        set folder [file join $results $name $bench]
        set figures [dict merge [printed [file join $folder run.log]] [printed [file join $folder post.log]]]
        set summary ""
        if {[file exists [file join $folder sim.log]]} {
            set summary [read_file [file join $folder sim.log]]
        }
        if {[dict size $figures] == 0} {
            set broken 1
            lappend misses "$bench at $label printed no figure"
        }
        if {[regexp -line {^Not a sign-off\. (\w+) of ([^;]+);} $summary -> netlist listed]} {
            set schematic_cells [regexp -all -inline {\w+} $listed]
        }
        foreach line [split $summary \n] {
            if {[regexp {^row (\w+), (\w+) on the} $line -> row status] && $status ni {met measured}
                    && (![dict exists $row_corners $row] || $name in [dict get $row_corners $row])} {
                dict set missed $row $status
                lappend misses "$row $status at $label"
            }
        }
        dict set values $bench $figures
    }

    set cells [list $label]
    foreach {bench figure heading} $columns {
        if {![dict exists $values $bench $figure]} {
            lappend cells "not printed"
            continue
        }
        set text [cell [dict get $values $bench $figure]]
        set rows {}
        if {[dict exists $judged $bench.$figure]} {
            set rows [dict get $judged $bench.$figure]
        }
        foreach row $rows {
            if {[dict exists $missed $row]} {
                set text "**$text** ($row [dict get $missed $row])"
            }
        }
        lappend cells $text
    }
    lappend lines "| [join $cells { | }] |"
}

set headings [concat Crossing [lmap {bench figure heading} $columns {set heading}]]
set minutes [expr {round([dict get $run seconds] / 60.0)}]
if {$netlist eq ""} {
    set netlist "unknown netlist"
}

set channel [open $output w]
puts $channel "Generated by crossings/table.tcl from the runs of `make crossings`, not edited by hand."
puts $channel ""
puts $channel "# Corner crossings"
puts $channel ""
puts $channel "The shortest bench of each block (clocking for phase_gen and drivers, hold for th_half) and the edges, comp, stress, restart and feedthrough benches were run once by `signoff sim crossings/crossings.toml BENCH --corner NAME --samples 0` at the corners where the specification's ranges of process, supply, temperature and passives cross. A figure in bold missed the row named beside it. Rows that name their corners, those stated at typical only, are not judged here. Rows and figures come from the same benches as in the sign-off configuration, and the order margin is the smaller of both halves, at 0.5 V differential in the hold bench and at 1.0 V in the edges bench."
puts $channel ""
set changes [expr {[dict get $run changes] eq "none" ? "no uncommitted changes" : "uncommitted changes"}]
set extracted [lmap cell {phase_gen drivers th_half} {expr {$cell in $schematic_cells ? [continue] : $cell}}]
set source "the [string tolower $netlist] netlists of [join $schematic_cells { and }]"
if {[llength $extracted] > 0} {
    append source " and the extracted layout of [join $extracted {, }]"
}
puts $channel "Run on [dict get $run date] from commit [dict get $run commit] with $changes, on $source, [llength $corners] corners in about $minutes min with one lane of runs for each bench."
puts $channel ""
puts $channel "| [join $headings { | }] |"
puts $channel "|[string repeat ---| [llength $headings]]"
puts $channel [join $lines \n]
puts $channel ""
puts $channel "The comp columns give the signed held error with the dummies enabled (on) and disabled (off) at each differential level."
if {[llength $misses] > 0} {
    puts $channel ""
    puts $channel "Missed or not run:"
    puts $channel ""
    foreach miss $misses {
        puts $channel "- $miss"
    }
}
close $channel
exit $broken
