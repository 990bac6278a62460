source [file join [file dirname [info script]] measure.tcl]

namespace eval netlist {
    variable mos {
        sky130_fd_pr__nfet_01v8 n sky130_fd_pr__nfet_01v8_lvt n sky130_fd_pr__nfet_01v8_hvt n
        sky130_fd_pr__pfet_01v8 p sky130_fd_pr__pfet_01v8_lvt p sky130_fd_pr__pfet_01v8_hvt p
    }
}

# logical lines

# Model files of the kit are left unread, because the MOS names are taken as
# devices and the kit's own subcircuits behind them must not be expanded.
proc netlist::read_lines {path {title 0} {seen {}}} {
    if {[catch {open $path r} channel]} {
        measure::fail "cannot read $path"
    }
    set text [read $channel]
    close $channel

    # a deck's first line is its title
    set raw [split $text \n]
    if {$title} {
        set raw [lrange $raw 1 end]
    }
    set joined {}
    foreach line $raw {
        set line [string trimright $line "\r"]
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
            continue
        }
        regsub {;.*$} $line {} line
        regsub {\s\$.*$} $line {} line
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] $rest"
        } else {
            lappend joined $line
        }
    }

    set lines {}
    set control 0
    foreach line $joined {
        set lower [string tolower [string trim $line]]
        if {$control} {
            if {[regexp {^\.endc\M} $lower]} {
                set control 0
            }
            continue
        }
        if {[regexp {^\.control\M} $lower]} {
            set control 1
            continue
        }
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+(.*?)\s*$} $line -> target]} {
            set target [string trim $target "\"'"]
            set target [file join [file dirname $path] $target]
            if {[Kit $target]} {
                continue
            }
            set normal [file normalize $target]
            if {$normal ni $seen} {
                lappend seen $normal
                lappend lines {*}[read_lines $target 0 $seen]
            }
            continue
        }
        lappend lines [regsub -all {\s*=\s*} $lower =]
    }
    return $lines
}

proc netlist::Kit {path} {
    set normal [file normalize $path]
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set root [file normalize $::env(PDK_ROOT)]
        if {[string first $root/ $normal] == 0} {
            return 1
        }
    }
    expr {[string first /libs.tech/ $normal] >= 0}
}

# flattening

proc netlist::devices {path} {
    variable subckts
    variable globals
    set subckts [dict create]
    set globals {0 gnd}

    set top {}
    set stack {}
    foreach line [read_lines $path 1] {
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- [lindex $words 0] {
            {^\.subckt$} {
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0 || $word eq "params:"} {
                        break
                    }
                    lappend ports $word
                }
                lappend stack [list [lindex $words 1] $ports {}]
            }
            {^\.ends$} {
                if {[llength $stack] == 0} {
                    measure::fail "$path: .ends without .subckt"
                }
                lassign [lindex $stack end] name ports body
                set stack [lrange $stack 0 end-1]
                if {![dict exists $subckts $name]} {
                    dict set subckts $name [list $ports $body]
                }
            }
            {^\.global$} {
                lappend globals {*}[lrange $words 1 end]
            }
            {^[xm]} {
                if {[llength $stack] > 0} {
                    set frame [lindex $stack end]
                    lset frame 2 [linsert [lindex $frame 2] end $words]
                    lset stack end $frame
                } else {
                    lappend top $words
                }
            }
        }
    }
    if {[llength $stack] > 0} {
        measure::fail "$path: .subckt [lindex $stack end 0] has no .ends"
    }

    set found [Expand $top "" {} {}]
    if {[llength $found] == 0} {
        measure::fail "$path holds no MOS device of the kit"
    }
    return $found
}

proc netlist::Expand {instances prefix ports trail} {
    variable subckts
    variable mos
    set found {}
    foreach words $instances {
        set instance [lindex $words 0]
        if {[string index $instance 0] eq "m"} {
            set model [lindex $words 5]
            set nodes [lrange $words 1 4]
        } else {
            set last [llength $words]
            for {set i 1} {$i < [llength $words]} {incr i} {
                if {[string first = [lindex $words $i]] >= 0} {
                    set last $i
                    break
                }
            }
            set model [lindex $words $last-1]
            set nodes [lrange $words 1 $last-2]
        }

        if {[dict exists $mos $model]} {
            if {[llength $nodes] < 4} {
                measure::fail "$prefix$instance has fewer than four terminals"
            }
            set terminals [lmap node [lrange $nodes 0 3] {Resolve $node $prefix $ports}]
            lappend found [list $prefix$instance [dict get $mos $model] {*}$terminals]
        } elseif {[string index $instance 0] eq "m"} {
            continue
        } elseif {[dict exists $subckts $model]} {
            if {$model in $trail} {
                measure::fail "subcircuit $model instantiates itself"
            }
            lassign [dict get $subckts $model] names body
            if {[llength $names] != [llength $nodes]} {
                measure::fail "$prefix$instance connects [llength $nodes] nodes to the [llength $names] ports of $model"
            }
            set inner [dict create]
            foreach name $names node $nodes {
                dict set inner $name [Resolve $node $prefix $ports]
            }
            lappend found {*}[Expand $body $prefix$instance. $inner [linsert $trail end $model]]
        } elseif {![string match sky130_fd_pr__* $model]} {
            measure::fail "$prefix$instance uses $model, which is not defined"
        }
    }
    return $found
}

proc netlist::Resolve {node prefix ports} {
    variable globals
    if {$node in {0 gnd}} {
        return 0
    }
    if {[dict exists $ports $node]} {
        return [dict get $ports $node]
    }
    if {$node in $globals} {
        return $node
    }
    return $prefix$node
}

# node pairs

namespace eval pairs {
    variable table
    variable known
    variable range
}

proc pairs::load {columns} {
    variable table
    variable known
    variable range
    set table $columns
    set known [dict create]
    set range [dict create]
    dict for {node values} $table {
        dict set range $node [measure::extremes $values]
    }
}

# the most that x - y can reach, from the extremes of each node
proc pairs::bound {x y} {
    variable range
    expr {[lindex [dict get $range $x] 0] - [lindex [dict get $range $y] 1]}
}

# highest x - y over the record and the row where it occurs, each pair scanned once
proc pairs::highest {x y} {
    variable table
    variable known
    set key [lsort [list $x $y]]
    if {![dict exists $known $key]} {
        dict set known $key [Scan [dict get $table [lindex $key 0]] [dict get $table [lindex $key 1]]]
    }
    lassign [dict get $known $key] high high_at low low_at
    if {$x eq [lindex $key 0]} {
        return [list $high $high_at]
    }
    list [expr {-$low}] $low_at
}

proc pairs::Scan {a b} {
    set high -Inf
    set low Inf
    set high_at 0
    set low_at 0
    set i 0
    foreach x $a y $b {
        set d [expr {$x - $y}]
        if {$d > $high} {
            set high $d
            set high_at $i
        }
        if {$d < $low} {
            set low $d
            set low_at $i
        }
        incr i
    }
    list $high $high_at $low $low_at
}

# highest x - y at the phase ends, each {time row fraction}
proc pairs::sampled {x y phase_ends} {
    variable table
    set a [dict get $table $x]
    set b [dict get $table $y]
    set best -Inf
    foreach sample $phase_ends {
        lassign $sample t i fraction
        set before [expr {[lindex $a $i] - [lindex $b $i]}]
        set after [expr {[lindex $a $i+1] - [lindex $b $i+1]}]
        set value [expr {$before + ($after - $before) * $fraction}]
        if {$value > $best} {
            set best $value
            set best_at $t
        }
    }
    list $best $best_at
}

# Candidates {device pair x y} are taken in falling order of their bound,
# and the scan stops once no bound can beat the worst found, which spares
# most full passes over a long record.
proc pairs::worst {candidates floor} {
    set ranked [lsort -real -decreasing -index 0 [lmap candidate $candidates {
        linsert $candidate 0 [bound {*}[lrange $candidate 2 3]]
    }]]
    set worst $floor
    set where {}
    foreach candidate $ranked {
        lassign $candidate limit device pair x y
        if {$limit <= $worst} {
            break
        }
        lassign [highest $x $y] value at
        if {$value > $worst} {
            set worst $value
            set where [list $device $pair $at]
        }
    }
    list $worst $where
}

proc junctions {device} {
    lassign $device name type d g s b
    if {$type eq "n"} {
        return [list $name drain-body $b $d $name source-body $b $s]
    }
    list $name drain-body $d $b $name source-body $s $b
}

# worst voltage, junction peak and phase-end bias of one record; each place
# is {device pair seconds}
proc stress_record {path devices nodes settled_before peaks_only} {
    set table [measure::read_table $path [concat clk $nodes]]
    set time [measure::column $table time]
    set clk [measure::column $table clk]
    set columns [dict create 0 [lrepeat [llength $time] 0.0]]
    foreach node $nodes {
        dict set columns $node [measure::column $table $node]
    }
    pairs::load $columns

    # phase ends after the first complete cycle
    set phase_ends {}
    if {!$peaks_only} {
        set level [measure::mid_level $clk]
        set edges [lsort -real [concat \
            [measure::crossings $time $clk $level rise] [measure::crossings $time $clk $level fall]]]
        foreach edge [lrange $edges 3 end] {
            set t [expr {$edge - 0.2e-9}]
            if {$t >= $settled_before} {
                break
            }
            set i [expr {min([lsearch -sorted -real -bisect $time $t], [llength $time] - 2)}]
            set fraction [expr {($t - [lindex $time $i]) / ([lindex $time $i+1] - [lindex $time $i])}]
            lappend phase_ends [list $t $i $fraction]
        }
        if {[llength $phase_ends] == 0} {
            measure::fail "$path: no settled phase ends after the first complete clock cycle"
        }
    }

    # voltage across each device
    set candidates {}
    foreach device $devices {
        lassign $device name type d g s b
        foreach {pair x y} [list vgs $g $s vgd $g $d vds $d $s] {
            lappend candidates [list $name $pair $x $y] [list $name $pair $y $x]
        }
    }
    lassign [pairs::worst $candidates 0.0] vmax vmax_where
    At $time vmax_where

    # body junctions
    set candidates {}
    foreach device $devices {
        foreach {name pair x y} [junctions $device] {
            lappend candidates [list $name $pair $x $y]
        }
    }
    lassign [pairs::worst $candidates 0.0] peak peak_where
    At $time peak_where
    set forward 0.0
    set forward_where {}
    if {!$peaks_only} {
        foreach {name pair x y} [concat {*}$candidates] {
            lassign [pairs::sampled $x $y $phase_ends] value at
            if {$value > $forward} {
                set forward $value
                set forward_where [list $name $pair $at]
            }
        }
    }
    list $vmax $vmax_where $peak $peak_where $forward $forward_where
}

# a place found by row number, given in seconds
proc At {time name} {
    upvar $name where
    if {[llength $where] > 0} {
        lset where 2 [lindex $time [lindex $where 2]]
    }
}

measure::run {
    # phase ends during a moving input are not settled, so the bench can bound them
    set settled_before Inf
    set records {}
    set peaks_only 0
    set arguments $argv
    while {[string match --* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --settled-before {
                set arguments [lassign $arguments settled_before]
                if {![string is double -strict $settled_before] || $settled_before <= 0} {
                    measure::fail "--settled-before takes a time in ns"
                }
                set settled_before [expr {$settled_before * 1e-9}]
            }
            --record {
                set arguments [lassign $arguments record]
                if {$record eq "" || [file tail $record] ne $record} {
                    measure::fail "--record takes a file name in the run folder"
                }
                lappend records $record
            }
            --peaks-only {
                set peaks_only 1
            }
            default {
                measure::fail "unknown option $option"
            }
        }
    }
    if {[llength $records] == 0} {
        set records stress.dat
    }
    set folder [measure::folder $arguments]
    set devices [netlist::devices [file join $folder run.sp]]

    set nodes {}
    foreach device $devices {
        foreach node [lrange $device 2 5] {
            if {$node ne "0" && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }

    # worst of the records, each scanned alone
    set vmax 0.0
    set vmax_where {}
    set peak 0.0
    set peak_where {}
    set forward 0.0
    set forward_where {}
    foreach record $records {
        set result [stress_record [file join $folder $record] $devices $nodes $settled_before $peaks_only]
        lassign $result record_vmax where record_peak peak_at record_forward forward_at
        if {[llength $where] > 0 && $record_vmax > $vmax} {
            set vmax $record_vmax
            set vmax_where [list $record {*}$where]
        }
        if {[llength $peak_at] > 0 && $record_peak > $peak} {
            set peak $record_peak
            set peak_where [list $record {*}$peak_at]
        }
        if {[llength $forward_at] > 0 && $record_forward > $forward} {
            set forward $record_forward
            set forward_where [list $record {*}$forward_at]
        }
    }

    # the record is named where there are several
    foreach name {vmax_where forward_where peak_where} {
        set prefix($name) ""
        if {[llength [set $name]] > 0} {
            set $name [lassign [set $name] record]
            if {[llength $records] > 1} {
                set prefix($name) "$record: "
            }
        }
    }
    if {[llength $vmax_where] > 0} {
        lassign $vmax_where name pair at
        measure::note [format "worst voltage: %s%s |%s|, %.4g V at %.6g ns" \
            $prefix(vmax_where) $name $pair $vmax [expr {$at * 1e9}]]
    }
    if {!$peaks_only && [llength $forward_where] > 0} {
        lassign $forward_where name pair at
        measure::note [format "worst forward bias at a phase end: %s%s %s, %.4g mV at %.6g ns" \
            $prefix(forward_where) $name $pair [expr {$forward * 1e3}] [expr {$at * 1e9}]]
    } elseif {!$peaks_only} {
        measure::note "worst forward bias at a phase end: none, every junction is reversed"
    }
    if {[llength $peak_where] > 0} {
        lassign $peak_where name pair at
        measure::note [format "worst forward bias at any time: %s%s %s, %.4g mV at %.6g ns" \
            $prefix(peak_where) $name $pair [expr {$peak * 1e3}] [expr {$at * 1e9}]]
    } else {
        measure::note "worst forward bias at any time: none, every junction is reversed"
    }
    set figures [list vmax_v $vmax]
    if {!$peaks_only} {
        lappend figures forward_mv [expr {$forward * 1e3}]
    }
    lappend figures peak_forward_mv [expr {$peak * 1e3}]
}
