source [file join [file dirname [info script]] measure.tcl]

proc side_edges {table side start end track_start} {
    set time [measure::column $table time]
    set gate [measure::column $table gmain$side]
    set input [measure::column $table in$side]
    set dummy [measure::column $table gdummy$side]
    set search [expr {$start - 2e-9}]
    set before [list [expr {$start - 1.5e-9}] [expr {$start - 0.5e-9}]]
    set last [list [expr {$end - 1e-9}] $end]

    # main switch cut-off
    set cut [measure::cross $time [measure::difference $gate $input] 0.5 fall $search]

    # dummy swing
    set low [measure::average $time $dummy {*}$before]
    set high [measure::average $time $dummy {*}$last]
    if {$high <= $low} {
        measure::fail "gdummy$side does not rise into the hold"
    }
    set dummy_start [measure::cross $time $dummy [expr {$low + 0.1 * ($high - $low)}] rise $search]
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
        order [expr {($dummy_start - $cut) * 1e12}] \
        done [expr {($dummy_done - $gate_half) * 1e12}] \
        track [expr {($cut - $on) * 1e9}]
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
        lappend columns gdummyp gdummyn auxp auxn
    }
    set table [measure::read_table [file join $folder hold.dat] $columns]
    set time [measure::column $table time]
    set clk [measure::column $table clk]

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

        set p [side_edges $table p $start $end $track_start]
        set n [side_edges $table n $start $end $track_start]
        lappend figures \
            order_ps [expr {min([dict get $p order], [dict get $n order])}] \
            done_ps [expr {max([dict get $p done], [dict get $n done])}] \
            track_ns [expr {min([dict get $p track], [dict get $n track])}]
    }
    set figures
}
