source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import tcltest::*

set cycles 4
set last_rise [support::rise 3]
set last_fall [support::fall 3]
set switch_input {p 1.149 n 0.651}
set dummy_high {p 1.7 n 1.6}

proc boosted {side} {
    expr {0.97 * [dict get $::switch_input $side] + 1.75}
}

# One side of the switch pair. The main gate falls over 0.2 ns starting cut
# ns after the clk fall and rises over 0.4 ns starting on ns after the clk
# rise, and the dummy gate rises over 0.2 ns starting dummy ns after the fall.
proc side {name cut dummy on} {
    set gate {}
    set dummy_gate {}
    for {set k 0} {$k < $::cycles} {incr k} {
        lappend gate [expr {[support::rise $k] + $on}] 0.4 [boosted $name]
        lappend gate [expr {[support::fall $k] + $cut}] 0.2 0.0
        lappend dummy_gate [expr {[support::fall $k] + $dummy}] 0.2 [dict get $::dummy_high $name]
        lappend dummy_gate [expr {[support::rise [expr {$k + 1}]] + 0.2}] 0.2 0.2
    }
    dict create \
        in$name [support::constant [dict get $::switch_input $name]] \
        gmain$name [support::steps 0.0 $gate] \
        gdummy$name [support::steps 0.2 $dummy_gate]
}

proc hold_record {folder pedestal p n {drop {}}} {
    set levels [lrepeat $::cycles 0.5]
    set columns [support::clocked $::cycles $levels [lrepeat $::cycles $pedestal] [support::zeros $::cycles]]
    set columns [dict merge $columns [side p {*}$p] [side n {*}$n] \
        [dict create auxp [support::constant 0.94] auxn [support::constant 0.86]]]
    foreach name $drop {
        dict unset columns $name
    }
    support::write_table [file join $folder hold.dat] [support::record_end $::cycles] $columns
    return $folder
}

# expected edge figures of one side, from the waveforms above
proc cut_off {side cut} {
    set in [dict get $::switch_input $side]
    set share [expr {1.0 - ($in + 0.5) / [boosted $side]}]
    expr {$::last_fall + $cut + 0.2 * $share}
}

proc order_ps {side cut dummy on} {
    expr {($::last_fall + $dummy + 0.02 - [cut_off $side $cut]) * 1e3}
}

proc done_ps {side cut dummy on} {
    expr {($dummy + 0.18 - $cut - 0.1) * 1e3}
}

proc track_ns {side cut dummy on} {
    expr {[cut_off $side $cut] - ($::last_rise + $on + 0.36)}
}

# pedestal

test hold-1.1 {a held offset of +0.7 mV reads back} -body {
    set result [support::run hold [hold_record [support::folder plus] 0.0007 {0.1 0.4 0.3} {0.15 0.6 0.5}]]
    support::figure $result err_mv
} -match near -result {0.7 0.01}

test hold-1.2 {a held offset of -0.7 mV reads back} -body {
    set result [support::run hold [hold_record [support::folder minus] -0.0007 {0.1 0.4 0.3} {0.15 0.6 0.5}]]
    support::figure $result err_mv
} -match near -result {-0.7 0.01}

# ratios

test hold-2.1 {gate tracking ratio} -body {
    set result [support::run hold [hold_record [support::folder ratio] 0.0 {0.1 0.4 0.3} {0.15 0.6 0.5}]]
    support::figure $result a_m
} -match near -result {0.97 1e-6}

test hold-2.2 {dummy to auxiliary ratio} -body {
    support::figure $result k_a_aux
} -match near -result {1.25 1e-6}

# edges, with the worse side first on p, then on n

set early {0.1 0.4 0.3}
set late {0.15 0.6 0.5}

test hold-3.1 {order margin takes the smaller side (p)} -body {
    set result [support::run hold [hold_record [support::folder order_p] 0.0 $early $late]]
    support::figure $result order_ps
} -match near -result [list [expr {min([order_ps p {*}$early], [order_ps n {*}$late])}] 0.01]

test hold-3.2 {the p side is the smaller one here} -body {
    expr {[order_ps p {*}$early] < [order_ps n {*}$late]}
} -result 1

test hold-3.3 {done time takes the larger side (n)} -body {
    support::figure $result done_ps
} -match near -result [list [done_ps n {*}$late] 0.01]

test hold-3.4 {track time takes the smaller side (p)} -body {
    support::figure $result track_ns
} -match near -result [list [expr {min([track_ns p {*}$early], [track_ns n {*}$late])}] 1e-5]

test hold-3.5 {order margin takes the smaller side (n)} -body {
    set result [support::run hold [hold_record [support::folder order_n] 0.0 $late $early]]
    support::figure $result order_ps
} -match near -result [list [order_ps n {*}$early] 0.01]

test hold-3.6 {done time takes the larger side (p)} -body {
    support::figure $result done_ps
} -match near -result [list [done_ps p {*}$late] 0.01]

test hold-3.7 {a dummy edge ahead of the cut-off gives a negative margin} -body {
    set swapped {0.3 0.1 0.3}
    set result [support::run hold [hold_record [support::folder swapped] 0.0 $swapped $late]]
    expr {[support::figure $result order_ps] < 0}
} -result 1

test hold-3.8 {a dummy edge ahead of the cut-off reads its own size} -body {
    support::figure $result order_ps
} -match near -result [list [order_ps p 0.3 0.1 0.3] 0.01]

# options and refusals

test hold-4.1 {without dummies only the error and the ratio are printed} -body {
    set plain [hold_record [support::folder plain] 0.0007 $early $late {gdummyp gdummyn auxp auxn}]
    set result [support::run hold --no-dummy $plain]
    list [lsort [dict keys [dict get $result figures]]] [support::figure $result err_mv]
} -match glob -result {{a_m err_mv} 0.7*}

test hold-4.2 {a missing dummy column is refused} -body {
    support::refused [support::run hold $plain]
} -result 1

test hold-4.3 {a missing file is refused} -body {
    support::refused [support::run hold [support::folder empty]]
} -result 1

test hold-4.4 {the run folder comes from SIGNOFF_DIR} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) [hold_record [support::folder environment] -0.0007 $early $late]
} -body {
    support::figure [support::run hold] err_mv
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -match near -result {-0.7 0.01}

test hold-4.5 {a record with no complete hold is refused} -body {
    set folder [support::folder flat]
    support::write_table [file join $folder hold.dat] 10.0 [dict create \
        clk [support::constant 1.8] vinp [support::constant 1.15] vinn [support::constant 0.65] \
        outp [support::constant 1.15] outn [support::constant 0.65] inp [support::constant 1.15] \
        inn [support::constant 0.65] gmainp [support::constant 2.9] gmainn [support::constant 2.4]]
    support::refused [support::run hold --no-dummy $folder]
} -result 1

support::finish
