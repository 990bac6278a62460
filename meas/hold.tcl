source [file join [file dirname [info script]] measure.tcl]

# a rise of the boot_aux bottom plate larger than this draws charge from CA
set draw_step 0.01

# a quarter of an LSB of 10 bits over 2 V differential
set settle_band 0.49e-3

# First rise of a node by a step above its running minimum, as {time
# minimum}, or "" if it does not rise that far by the end. The minimum runs
# from the lowest sample between the start and the reference time.
proc first_rise {time values step start reference end} {
    set i [expr {max(0, [lsearch -sorted -real -bisect $time $start])}]
    set j [expr {max($i, [lsearch -sorted -real -bisect $time $reference])}]
    set lowest_index $i
    for {set k $i} {$k <= $j} {incr k} {
        if {[lindex $values $k] < [lindex $values $lowest_index]} {
            set lowest_index $k
        }
    }

    set last_time [lindex $time $lowest_index]
    set last [lindex $values $lowest_index]
    set lowest $last
    foreach t [lrange $time $lowest_index+1 end] v [lrange $values $lowest_index+1 end] {
        if {$t > $end} {
            break
        }
        if {$v - $lowest >= $step} {
            set target [expr {$lowest + $step}]
            return [list [expr {$last_time + ($target - $last) * ($t - $last_time) / ($v - $last)}] $lowest]
        }
        set lowest [expr {min($lowest, $v)}]
        set last_time $t
        set last $v
    }
    return ""
}

proc side_edges {table side start end track_start} {
    set time [measure::column $table time]
    set gate [measure::column $table gmain$side]
    set input [measure::column $table in$side]
    set dummy [measure::column $table gdummy$side]
    set bottom [measure::column $table bot$side]
    set search [expr {$start - 2e-9}]
    set before [list [expr {$start - 1.5e-9}] [expr {$start - 0.5e-9}]]
    set last [list [expr {$end - 1e-9}] $end]

    # main switch cut-off
    set cut [measure::cross $time [measure::difference $gate $input] 0.5 fall $search]

    # Charge drawn from CA can only flow through MBON and MBIN into the boot_aux
    # bottom plate and lift it, so neither the kick of the plate below ground nor
    # a move of the aux node counts. The running minimum starts at the cut-off, or
    # at the plate's lowest point since the clock edge when that comes earlier, so
    # that a rise ahead of the cut-off reads as a negative margin. It does not start
    # at the clock edge itself, because coupling lifts the plate by about 12 mV just
    # ahead of the cut-off while the aux node rises with it.
    set rise [first_rise $time $bottom $::draw_step $start $cut $end]
    if {$rise eq ""} {
        measure::fail "bot$side never rises [expr {$::draw_step * 1e3}] mV above its lowest level within the hold"
    }
    lassign $rise draw lowest
    set kick [expr {max(0.0, [measure::average $time $bottom {*}$before] - $lowest)}]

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
        kick [expr {$kick * 1e3}] \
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

# Time after start from which values stay within band of final up to end,
# where the last band crossing is interpolated. It must come before the
# final nanosecond, which sets the final value.
proc settle_time {time values start end final band} {
    set first [expr {[lsearch -sorted -real -bisect $time $start] + 1}]
    set last [lsearch -sorted -real -bisect $time $end]
    if {[lindex $time $last] == $end} {
        incr last -1
    }
    set times [concat $start [lrange $time $first $last] $end]
    set points [concat [measure::value_at $time $values $start] [lrange $values $first $last] \
        [measure::value_at $time $values $end]]

    set outside -1
    set k 0
    foreach value $points {
        if {abs($value - $final) > $band} {
            set outside $k
        }
        incr k
    }
    if {$outside < 0} {
        return 0.0
    }
    if {$outside == [llength $points] - 1} {
        set settled $end
    } else {
        set t0 [lindex $times $outside]
        set t1 [lindex $times $outside+1]
        set v0 [lindex $points $outside]
        set v1 [lindex $points $outside+1]
        set edge [expr {$v0 > $final ? $final + $band : $final - $band}]
        set settled [expr {$t0 + ($edge - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
    }
    if {$settled >= $end - 1e-9} {
        measure::fail [format "the held differential does not stay within %.2f mV of its final value before the last nanosecond of the hold" \
            [expr {$band * 1e3}]]
    }
    expr {$settled - $start}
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

    # Gate tracking before the hold: the differential gain of g_main over the
    # switch input. It is not the boost over vdd that the model's parameter
    # a_m is, and a loss of boost that is the same at every level barely
    # moves it.
    set from [expr {$start - 1.5e-9}]
    set to [expr {$start - 0.5e-9}]
    lappend figures a_m [gain $table gmain in $from $to "the switch input differential is zero before the hold"]

    if {$dummies} {
        set from [expr {$end - 1e-9}]
        lappend figures k_a_aux [gain $table gdummy aux $from $end "the auxiliary differential is zero in the hold"]
        lappend figures k_a_out [gain $table gdummy out $from $end "the held differential is zero in the hold"]

        # settling of the held differential from the sampling edge
        set time [measure::column $table time]
        set output [measure::difference [measure::column $table outp] [measure::column $table outn]]
        lappend figures settle_ns [expr {[settle_time $time $output $start $end $held $settle_band] * 1e9}]

        # order margin over both halves, each at its own level of this record
        set edges [record_edges $table]
        set order Inf
        foreach side {p n} {
            set side_edges [dict get $edges $side]
            set order [expr {min($order, [dict get $side_edges order])}]
            measure::note [format "order margin, %s half at %.3f V: %.2f ps to the rise of the boot_aux bottom plate, after a kick of %.1f mV below its level before the hold" \
                $side [dict get $side_edges level] [dict get $side_edges order] [dict get $side_edges kick]]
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
