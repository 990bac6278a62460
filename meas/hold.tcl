source [file join [file dirname [info script]] measure.tcl]

# a move on the auxiliary side larger than this draws charge from CA
set draw_step 0.01

# first time after a given one that a node lies a step away from a level, or "" if never
proc departure {time values level step after} {
    set i [expr {max(0, [lsearch -sorted -real -bisect $time $after])}]
    set last_time [lindex $time $i]
    set last [expr {[lindex $values $i] - $level}]
    foreach t [lrange $time $i+1 end] v [lrange $values $i+1 end] {
        set offset [expr {$v - $level}]
        if {$t > $after && abs($offset) >= $step} {
            set target [expr {$offset > 0 ? $step : -$step}]
            if {abs($last) >= $step} {
                return $t
            }
            return [expr {$last_time + ($target - $last) * ($t - $last_time) / ($offset - $last)}]
        }
        set last_time $t
        set last $offset
    }
    return ""
}

proc side_edges {table side start end track_start} {
    set time [measure::column $table time]
    set gate [measure::column $table gmain$side]
    set input [measure::column $table in$side]
    set dummy [measure::column $table gdummy$side]
    set aux [measure::column $table aux$side]
    set bottom [measure::column $table bot$side]
    set search [expr {$start - 2e-9}]
    set before [list [expr {$start - 1.5e-9}] [expr {$start - 0.5e-9}]]
    set last [list [expr {$end - 1e-9}] $end]

    # main switch cut-off
    set cut [measure::cross $time [measure::difference $gate $input] 0.5 fall $search]

    # first draw on CA, through the boot_aux bottom plate or on the aux node itself
    set plate [departure $time $bottom [measure::average $time $bottom {*}$before] $::draw_step $search]
    set node [departure $time $aux [measure::value_at $time $aux $cut] $::draw_step $cut]
    if {$plate eq "" && $node eq ""} {
        measure::fail "neither bot$side nor aux$side moves by [expr {$::draw_step * 1e3}] mV in the hold"
    }
    if {$node eq "" || ($plate ne "" && $plate <= $node)} {
        set draw $plate
        set drawn_by "boot_aux bottom plate"
    } else {
        set draw $node
        set drawn_by "aux node"
    }

    # dummy swing
    set low [measure::average $time $dummy {*}$before]
    set high [measure::average $time $dummy {*}$last]
    if {$high <= $low} {
        measure::fail "gdummy$side does not rise into the hold"
    }
    set dummy_done [measure::cross $time $dummy [expr {$low + 0.9 * ($high - $low)}] rise $search]

    # main gate levels
    set boosted [measure::average $time $gate {*}$before]
    set gate_low [measure::average $time $gate {*}$last]
    if {$boosted <= $gate_low} {
        measure::fail "gmain$side does not fall into the hold"
    }
    set gate_half [measure::cross $time $gate [expr {($boosted + $gate_low) / 2.0}] fall $search]
    set on [measure::cross $time $gate [expr {0.9 * $boosted}] rise $track_start]
    if {$on >= $cut} {
        measure::fail "gmain$side does not reach 90 % of its boosted level before the cut-off"
    }

    dict create \
        order [expr {($draw - $cut) * 1e12}] \
        drawn_by $drawn_by \
        done [expr {($dummy_done - $gate_half) * 1e12}] \
        track [expr {($cut - $on) * 1e9}]
}

# edges of both halves in the last complete hold of a record
proc record_edges {table} {
    set time [measure::column $table time]
    set clk [measure::column $table clk]
    set samples [measure::hold_samples $table]
    if {[llength $samples] == 0} {
        measure::fail "no complete hold in the record"
    }
    lassign [lindex $samples end] start end held input

    # track phase ahead of the hold
    set track_start ""
    foreach rise [measure::crossings $time $clk [measure::mid_level $clk] rise] {
        if {$rise < $start} {
            set track_start $rise
        }
    }
    if {$track_start eq ""} {
        measure::fail "no track phase ahead of the last hold"
    }

    set edges [dict create]
    foreach side {p n} {
        set side_edges [side_edges $table $side $start $end $track_start]
        dict set side_edges level [measure::value_at $time [measure::column $table vin$side] $end]
        dict set edges $side $side_edges
    }
    return $edges
}

# differential gain from one pair of columns to another, averaged over a window
proc gain {table output input from to zero_message} {
    set time [measure::column $table time]
    set numerator [measure::average $time \
        [measure::difference [measure::column $table ${output}p] [measure::column $table ${output}n]] $from $to]
    set denominator [measure::average $time \
        [measure::difference [measure::column $table ${input}p] [measure::column $table ${input}n]] $from $to]
    if {$denominator == 0.0} {
        measure::fail $zero_message
    }
    expr {$numerator / $denominator}
}

measure::run {
    set dummies 1
    set arguments {}
    foreach argument $argv {
        if {$argument eq "--no-dummy"} {
            set dummies 0
        } else {
            lappend arguments $argument
        }
    }
    set folder [measure::folder $arguments]
    set columns [concat [measure::common_columns] inp inn gmainp gmainn]
    if {$dummies} {
        lappend columns gdummyp gdummyn auxp auxn botp botn
    }
    set table [measure::read_table [file join $folder hold.dat] $columns]

    # last complete hold
    set samples [measure::hold_samples $table]
    if {[llength $samples] == 0} {
        measure::fail "no complete hold in the record"
    }
    lassign [lindex $samples end] start end held input
    set figures [list err_mv [expr {($held - $input) * 1e3}]]

    # gate tracking before the hold
    set from [expr {$start - 1.5e-9}]
    set to [expr {$start - 0.5e-9}]
    lappend figures a_m [gain $table gmain in $from $to "the switch input differential is zero before the hold"]

    if {$dummies} {
        set from [expr {$end - 1e-9}]
        lappend figures k_a_aux [gain $table gdummy aux $from $end "the auxiliary differential is zero in the hold"]

        # order margin over both halves at both levels, the other figures at 0.5 V differential
        set edges [record_edges $table]
        set full [record_edges [measure::read_table [file join $folder hold_full.dat] $columns]]
        set order Inf
        foreach record [list $edges $full] {
            foreach side {p n} {
                set side_edges [dict get $record $side]
                set order [expr {min($order, [dict get $side_edges order])}]
                measure::note [format "order margin, %s half at %.3f V: %.4g ps to the first move of the %s" \
                    $side [dict get $side_edges level] [dict get $side_edges order] [dict get $side_edges drawn_by]]
            }
        }
        set p [dict get $edges p]
        set n [dict get $edges n]
        lappend figures \
            order_ps $order \
            done_ps [expr {max([dict get $p done], [dict get $n done])}] \
            track_ns [expr {min([dict get $p track], [dict get $n track])}]
    }
    set figures
}
