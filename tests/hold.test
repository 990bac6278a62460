source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import tcltest::*

set cycles 4
set last_rise [support::rise 3]
set last_fall [support::fall 3]
set dummy_high {p 1.7 n 1.6}
set aux_level {p 0.94 n 0.86}

# switch input of each side at 0.5 V and 1.0 V differential, 1 mV inside the source
proc switch_input {side level} {
    set sign [expr {$side eq "p" ? 1 : -1}]
    expr {0.9 + $sign * ($level / 2.0 - 0.001)}
}

proc boosted {side level} {
    expr {0.97 * [switch_input $side $level] + 1.75}
}

# One side of the switch pair, with times in ns after the clk edges. The main
# gate falls over 0.2 ns from cut after the fall and rises over 0.4 ns from on
# after the rise. The dummy gate rises over 0.2 ns from dummy. The boot_aux
# plate is kicked down by kick V over 0.02 ns from plate and rises to top V
# (the aux level unless given) over 0.2 ns from rise, or never if rise is
# none. The aux node falls by drop V over 0.2 ns from node.
proc side {name level timing} {
    set rest [dict get $::aux_level $name]
    set timing [dict merge [list kick 0.1 plate 0.12 top $rest node 0.4 drop 0.1] $timing]
    dict with timing {}
    set gate {}
    set dummy_gate {}
    set bottom {}
    set aux_node {}
    for {set k 0} {$k < $::cycles} {incr k} {
        set next [support::rise [expr {$k + 1}]]
        lappend gate [expr {[support::rise $k] + $on}] 0.4 [boosted $name $level]
        lappend gate [expr {[support::fall $k] + $cut}] 0.2 0.0
        lappend dummy_gate [expr {[support::fall $k] + $dummy}] 0.2 [dict get $::dummy_high $name]
        lappend dummy_gate [expr {$next + 0.2}] 0.2 0.2
        lappend bottom [expr {[support::fall $k] + $plate}] 0.02 [expr {-$kick}]
        if {$rise ne "none"} {
            lappend bottom [expr {[support::fall $k] + $rise}] 0.2 $top
        }
        lappend bottom [expr {$next + 0.2}] 0.2 0.0
        lappend aux_node [expr {[support::fall $k] + $node}] 0.2 [expr {$rest - $drop}]
        lappend aux_node [expr {$next + 0.3}] 0.2 $rest
    }
    dict create \
        in$name [support::constant [switch_input $name $level]] \
        gmain$name [support::steps 0.0 $gate] \
        gdummy$name [support::steps 0.2 $dummy_gate] \
        bot$name [support::steps 0.0 $bottom] \
        aux$name [support::steps $rest $aux_node]
}

proc write_record {path level pedestal p n drop} {
    set levels [lrepeat $::cycles $level]
    set columns [support::clocked $::cycles $levels [lrepeat $::cycles $pedestal] [support::zeros $::cycles]]
    set columns [dict merge $columns [side p $level $p] [side n $level $n]]
    foreach name $drop {
        dict unset columns $name
    }
    support::write_table $path [support::record_end $::cycles] $columns
}

# the record of the hold bench (0.5 V differential) or of the edges bench (1.0 V)
proc hold_record {folder pedestal p n {drop {}} {level 0.5}} {
    write_record [file join $folder hold.dat] $level $pedestal $p $n $drop
    return $folder
}

# expected edge figures of one side, from the waveforms above
proc cut_off {side level cut} {
    set in [switch_input $side $level]
    set share [expr {1.0 - ($in + 0.5) / [boosted $side $level]}]
    expr {$::last_fall + $cut + 0.2 * $share}
}

# the plate reaches 10 mV above the bottom of its kick on its rise
proc order_ps {side level timing} {
    set rest [dict get $::aux_level $side]
    set timing [dict merge [list kick 0.1 top $rest] $timing]
    dict with timing {}
    set draw [expr {$::last_fall + $rise + 0.2 * 0.01 / ($top + $kick)}]
    expr {($draw - [cut_off $side $level $cut]) * 1e3}
}

proc done_ps {timing} {
    dict with timing {}
    expr {($dummy + 0.18 - $cut - 0.1) * 1e3}
}

proc track_ns {side level timing} {
    dict with timing {}
    expr {[cut_off $side $level $cut] - ($::last_rise + $on + 0.36)}
}

# margin and kick depth from the note of one half
proc order_note {result side level} {
    set pattern "^order margin, $side half at $level V: (\\S+) ps to the rise of the boot_aux bottom plate,"
    append pattern { after a kick of (\S+) mV below its level before the hold$}
    foreach line [split [dict get $result stdout] \n] {
        if {[regexp $pattern $line -> value kick]} {
            return [list $value $kick]
        }
    }
    return "no note for $side at $level V"
}

set early {cut 0.1 dummy 0.4 on 0.3 plate 0.11 rise 0.25}
set late {cut 0.15 dummy 0.6 on 0.5 plate 0.17 kick 0.14 rise 0.5 node 0.3}

tcltest::customMatch near3 {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach pair $expected value $actual {
        lassign $pair wanted tolerance
        if {![string is double -strict $value] || abs($value - $wanted) > $tolerance} { return 0 }
    }
    return 1
}}}

# A 0.5 V record whose held differential follows shape (times in ns after the
# clock's fall, values in V from the input) in the last hold and a quick
# settle in the holds before it.
proc settle_record {name shape} {
    set columns [support::clocked $::cycles [lrepeat $::cycles 0.5] [support::zeros $::cycles] [support::zeros $::cycles]]
    set columns [dict merge $columns [side p 0.5 $::early] [side n 0.5 $::late]]
    set offset {}
    for {set k 0} {$k < $::cycles} {incr k} {
        set transitions [expr {$k == $::cycles - 1 ? $shape : {0.0 0.1 0.001 0.1 0.2 0.0}}]
        foreach {t duration value} $transitions {
            lappend offset [expr {[support::fall $k] + $t}] $duration $value
        }
        lappend offset [support::rise [expr {$k + 1}]] 0.1 0.0
    }
    set offset [support::steps 0.0 $offset]
    dict set columns outp [support::sum 1.0 [dict get $columns vinp] 0.5 $offset]
    dict set columns outn [support::sum 1.0 [dict get $columns vinn] -0.5 $offset]
    set folder [support::folder $name]
    support::write_table [file join $folder hold.dat] [support::record_end $::cycles] $columns
    return $folder
}

# pedestal

test hold-1.1 {a held offset of +0.7 mV reads back} -body {
    support::figure [support::run hold [hold_record [support::folder plus] 0.0007 $early $late]] err_mv
} -match near -result {0.7 0.01}

test hold-1.2 {a held offset of -0.7 mV reads back} -body {
    support::figure [support::run hold [hold_record [support::folder minus] -0.0007 $early $late]] err_mv
} -match near -result {-0.7 0.01}

# ratios

test hold-2.1 {gate tracking ratio} -body {
    set result [support::run hold [hold_record [support::folder ratio] 0.0 $early $late]]
    support::figure $result a_m
} -match near -result {0.97 1e-6}

test hold-2.2 {dummy to auxiliary ratio} -body {
    support::figure $result k_a_aux
} -match near -result {1.25 1e-6}

test hold-2.3 {dummy to held output ratio} -body {
    support::figure $result k_a_out
} -match near -result {0.2 1e-6}

test hold-2.4 {the output ratio is taken over the held differential, pedestal included} -body {
    set result [support::run hold [hold_record [support::folder ratio_plus] 0.0007 $early $late]]
    list [support::figure $result k_a_out] [support::figure $result k_a_aux]
} -match near3 -result [list [list [expr {0.1 / 0.5007}] 1e-5] {1.25 1e-6}]

# order margin: p rises first, and on n the aux node moves well ahead of the plate

test hold-3.1 {order margin to the plate rise, p at 0.5 V} -body {
    lindex [order_note $result p 1.150] 0
} -match near -result [list [order_ps p 0.5 $early] 0.01]

test hold-3.2 {order margin to the plate rise, n at 0.5 V, past the earlier aux node move} -body {
    lindex [order_note $result n 0.650] 0
} -match near -result [list [order_ps n 0.5 $late] 0.01]

test hold-3.3 {the kick depth is noted on each side} -body {
    list [lindex [order_note $result p 1.150] 1] [lindex [order_note $result n 0.650] 1]
} -result {100.0 140.0}

test hold-3.4 {the margin of p is the plate rise at 251.9 ps less the cut-off at 184.9 ps} -body {
    lindex [order_note $result p 1.150] 0
} -match near -result [list [expr {(0.25 + 0.2 * 0.01 / 1.04 - 0.1 - 0.2 * (1.0 - 1.649 / 2.864530)) * 1e3}] 0.01]

test hold-3.5 {order margin takes the smallest, here p} -body {
    support::figure $result order_ps
} -match near -result [list [expr {min([order_ps p 0.5 $early], [order_ps n 0.5 $late])}] 0.01]

test hold-3.6 {p is the smaller side here} -body {
    expr {[order_ps p 0.5 $early] < [order_ps n 0.5 $late]}
} -result 1

test hold-3.7 {done time takes the larger side (n)} -body {
    support::figure $result done_ps
} -match near -result [list [done_ps $late] 0.01]

test hold-3.8 {track time takes the smaller side} -body {
    support::figure $result track_ns
} -match near -result [list [expr {min([track_ns p 0.5 $early], [track_ns n 0.5 $late])}] 1e-5]

test hold-3.9 {order margin takes the smaller side, here n} -body {
    set result [support::run hold [hold_record [support::folder order_n] 0.0 $late $early]]
    support::figure $result order_ps
} -match near -result [list [order_ps n 0.5 $early] 0.01]

test hold-3.10 {n is the smaller side here} -body {
    expr {[order_ps n 0.5 $early] < [order_ps p 0.5 $late]}
} -result 1

test hold-3.11 {done time takes the larger side, here p} -body {
    support::figure $result done_ps
} -match near -result [list [done_ps $late] 0.01]

# the edges bench: the same reading of a record at 1.0 V differential

set tight {cut 0.1 dummy 0.4 on 0.3 plate 0.11 rise 0.23}

test hold-4.1 {a 1.0 V record gives the margin of its smaller side} -body {
    set result [support::run hold [hold_record [support::folder ends] 0.0 $tight $late {} 1.0]]
    support::figure $result order_ps
} -match near -result [list [expr {min([order_ps p 1.0 $tight], [order_ps n 1.0 $late])}] 0.01]

test hold-4.2 {a 1.0 V record is read at its own levels, 1.4 and 0.4 V a side} -body {
    list [expr {abs([lindex [order_note $result p 1.400] 0] - [order_ps p 1.0 $tight]) < 0.01}] \
        [lindex [order_note $result n 0.400] 1]
} -result {1 140.0}

test hold-4.3 {done and track times of a 1.0 V record come from that record} -body {
    list [expr {abs([support::figure $result done_ps] - [done_ps $late]) < 0.01}] \
        [expr {abs([support::figure $result track_ns] - min([track_ns p 1.0 $tight], [track_ns n 1.0 $late])) < 1e-5}]
} -result {1 1}

# kick, rise and aux node

set kicked {cut 0.1 dummy 0.4 on 0.3 plate 0.19 kick 0.3 rise 0.4}

test hold-5.1 {a plate kicked 300 mV below ground after the cut-off counts only from its rise} -body {
    set result [support::run hold [hold_record [support::folder kicked] 0.0 $kicked $late]]
    list [expr {abs([support::figure $result order_ps] - [order_ps p 0.5 $kicked]) < 0.01}] \
        [expr {[support::figure $result order_ps] > 200}] [lindex [order_note $result p 1.150] 1]
} -result {1 1 300.0}

test hold-5.2 {a plate rise ahead of the cut-off gives a negative margin of its own size} -body {
    set swapped {cut 0.3 dummy 0.4 on 0.3 plate 0.05 rise 0.1}
    set result [support::run hold [hold_record [support::folder swapped] 0.0 $swapped $late]]
    list [expr {[support::figure $result order_ps] < -250}] \
        [expr {abs([support::figure $result order_ps] - [order_ps p 0.5 $swapped]) < 0.01}]
} -result {1 1}

test hold-5.3 {an aux node moving ahead of the plate no longer sets the margin} -body {
    set node_first {cut 0.1 dummy 0.4 on 0.3 plate 0.11 rise 0.5 node 0.2}
    set result [support::run hold [hold_record [support::folder node_first] 0.0 $node_first $late]]
    set margin [lindex [order_note $result p 1.150] 0]
    list [expr {abs($margin - [order_ps p 0.5 $node_first]) < 0.01}] [expr {$margin > 300}]
} -result {1 1}

test hold-5.4 {a plate that rises without a kick notes a kick of 0 mV} -body {
    set unkicked {cut 0.1 dummy 0.4 on 0.3 kick 0.0 rise 0.25}
    set result [support::run hold [hold_record [support::folder unkicked] 0.0 $unkicked $late]]
    list [expr {abs([support::figure $result order_ps] - [order_ps p 0.5 $unkicked]) < 0.01}] \
        [lindex [order_note $result p 1.150] 1]
} -result {1 0.0}

# settling from the sampling edge

test hold-7.1 {a tail from +3 mV down to +0.5 mV over 4 ns enters the band at +0.99 mV} -body {
    set result [support::run hold [settle_record settle_down {0.0 0.1 0.003 0.1 4.0 0.0005}]]
    support::figure $result settle_ns
} -match near -result [list [expr {0.1 + 4.0 * (3.0 - 0.99) / 2.5}] 1e-4]

test hold-7.2 {a tail from -3 mV up to +0.5 mV enters the band from below, at +0.01 mV} -body {
    set result [support::run hold [settle_record settle_up {0.0 0.1 -0.003 0.1 4.0 0.0005}]]
    support::figure $result settle_ns
} -match near -result [list [expr {0.1 + 4.0 * 3.01 / 3.5}] 1e-4]

test hold-7.3 {a bump that leaves the band again sets the time, not the first entry} -body {
    set result [support::run hold [settle_record settle_bump {0.0 0.1 0.002 0.1 1.0 0.0 5.0 0.1 0.001 5.1 0.1 0.0}]]
    support::figure $result settle_ns
} -match near -result {5.151 1e-4}

test hold-7.4 {a pedestal inside the band settles at the sampling edge} -body {
    set result [support::run hold [settle_record settle_inside {0.0 0.1 0.0003}]]
    support::figure $result settle_ns
} -match near -result {0.0 1e-9}

test hold-7.5 {a tail that enters the band only in the last nanosecond is refused} -body {
    set result [support::run hold [settle_record settle_late {0.0 0.1 0.003 0.1 8.9 0.001 9.0 0.2 0.0}]]
    list [support::refused $result] [string match "*does not stay within 0.49 mV*" [dict get $result stderr]]
} -result {1 1}

test hold-7.6 {a step within the last nanosecond is refused} -body {
    set result [support::run hold [settle_record settle_step {0.0 0.1 0.003 9.8 0.05 0.0}]]
    list [support::refused $result] [string match "*does not stay within 0.49 mV*" [dict get $result stderr]]
} -result {1 1}

# options and refusals

test hold-6.1 {without dummies only the error and the ratio are printed} -body {
    set plain [support::folder plain]
    write_record [file join $plain hold.dat] 0.5 0.0007 $early $late {gdummyp gdummyn auxp auxn botp botn}
    set result [support::run hold --no-dummy $plain]
    list [lsort [dict keys [dict get $result figures]]] [support::figure $result err_mv]
} -match glob -result {{a_m err_mv} 0.7*}

test hold-6.2 {a missing dummy column is refused} -body {
    support::refused [support::run hold $plain]
} -result 1

test hold-6.3 {a missing plate column is refused} -body {
    support::refused [support::run hold [hold_record [support::folder noplate] 0.0 $early $late botn]]
} -result 1

test hold-6.5 {a garbled line in the record is refused} -body {
    set folder [hold_record [support::folder garbled] 0.0 $early $late]
    set path [file join $folder hold.dat]
    set lines [split [support::read_file $path] \n]
    lset lines 30 [string map {e+00 e+0O} [lindex $lines 30]]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    set result [support::run hold $folder]
    list [support::refused $result] [string match "*hold.dat: line 31*" [dict get $result stderr]]
} -result {1 1}

test hold-6.6 {a plate that never rises after its kick is refused} -body {
    set still {cut 0.1 dummy 0.4 on 0.3 plate 0.11 rise none}
    set result [support::run hold [hold_record [support::folder still] 0.0 $still $late]]
    list [support::refused $result] [string match "*botp never rises 10*" [dict get $result stderr]]
} -result {1 1}

test hold-6.7 {a plate that rises by only 5 mV is refused} -body {
    set short {cut 0.1 dummy 0.4 on 0.3 plate 0.11 rise 0.25 top -0.095}
    set result [support::run hold [hold_record [support::folder short] 0.0 $late $short]]
    list [support::refused $result] [string match "*botn never rises 10*" [dict get $result stderr]]
} -result {1 1}

test hold-6.8 {a missing file is refused} -body {
    support::refused [support::run hold [support::folder empty]]
} -result 1

test hold-6.9 {the run folder comes from SIGNOFF_DIR} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) [hold_record [support::folder environment] -0.0007 $early $late]
} -body {
    support::figure [support::run hold] err_mv
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -match near -result {-0.7 0.01}

test hold-6.10 {a record with no complete hold is refused} -body {
    set folder [support::folder flat]
    support::write_table [file join $folder hold.dat] 10.0 [dict create \
        clk [support::constant 1.8] vinp [support::constant 1.15] vinn [support::constant 0.65] \
        outp [support::constant 1.15] outn [support::constant 0.65] inp [support::constant 1.15] \
        inn [support::constant 0.65] gmainp [support::constant 2.9] gmainn [support::constant 2.4]]
    support::refused [support::run hold --no-dummy $folder]
} -result 1

test hold-6.11 {a missing held output column is refused} -body {
    set result [support::run hold [hold_record [support::folder noout] 0.0 $early $late outn]]
    list [support::refused $result] [string match "*has no column outn*" [dict get $result stderr]]
} -result {1 1}

test hold-6.12 {a held differential of zero gives no output ratio} -body {
    set result [support::run hold [hold_record [support::folder zero] 0.0 $early $late {} 0.0]]
    list [support::refused $result] [string match "*held differential is zero*" [dict get $result stderr]]
} -result {1 1}

support::finish
