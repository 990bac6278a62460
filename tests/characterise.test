source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root model characterise.tcl]
namespace import tcltest::*

set levels {0.4 0.65 0.9 1.15 1.4}
set a_m {0.822 0.808 0.793 0.779 0.764}
set k_a_aux {0.948 0.944 0.940 0.936 0.932}
set vth {0.778 0.812 0.841 0.866 0.887}

proc failure {script} {
    if {[catch {uplevel 1 $script} message options] && [dict get $options -errorcode] eq "MEASURE"} {
        return "failed: $message"
    }
    return "no failure"
}

# error of out against the source, 2 ps apart, decaying from the step at 1 ns
proc decay {amplitude tau {offset 0.0}} {
    set time {}
    set error {}
    for {set i 0} {$i <= 1500} {incr i} {
        set t [expr {$i * 2e-12}]
        lappend time $t
        lappend error [expr {$t < 1e-9 ? $amplitude : $amplitude * exp(-($t - 1e-9) / $tau) + $offset}]
    }
    list $time $error
}

# charge fits

test characterise-1.1 {main charges made from known coefficients are fitted back} -body {
    set charges [lmap v $levels a $a_m t $vth {expr {-3.0e-15 * ($a * 1.8 - $t) + 1.2e-15 * ($v + $t)}}]
    lassign [characterise::main_charge $levels $a_m $vth 1.8 $charges] coefficients residual
    lassign $coefficients a b
    list [expr {abs($a + 3.0e-15) < 1e-21}] [expr {abs($b - 1.2e-15) < 1e-21}] [expr {$residual < 1e-25}]
} -result {1 1 1}

test characterise-1.2 {dummy charges made from known coefficients are fitted back} -body {
    set charges [lmap v $levels k $k_a_aux t $vth {expr {2.1e-15 * ($k * 1.8 - $t) - 0.4e-15 * ($v + $k * 1.8)}}]
    lassign [characterise::dummy_charge $levels $k_a_aux $vth 1.8 $charges] coefficients residual
    lassign $coefficients c d
    list [expr {abs($c - 2.1e-15) < 1e-21}] [expr {abs($d + 0.4e-15) < 1e-21}] [expr {$residual < 1e-25}]
} -result {1 1 1}

test characterise-1.3 {a charge off the model leaves its residual} -body {
    set charges [lmap v $levels a $a_m t $vth {expr {1.0e-15 * ($a * 1.8 - $t) + 1.0e-15 * ($v + $t)}}]
    lset charges 2 [expr {[lindex $charges 2] + 5e-17}]
    lassign [characterise::main_charge $levels $a_m $vth 1.8 $charges] coefficients residual
    expr {$residual > 1e-17 && $residual < 5e-17}
} -result 1

test characterise-1.6 {the fit and the residual of each level give back the charges} -body {
    set charges [lmap v $levels a $a_m t $vth {expr {1.0e-15 * ($a * 1.8 - $t) + 1.0e-15 * ($v + $t)}}]
    lset charges 2 [expr {[lindex $charges 2] + 5e-17}]
    lassign [characterise::main_charge $levels $a_m $vth 1.8 $charges] coefficients residual left
    lassign $coefficients a b
    set worst 0.0
    foreach v $levels m $a_m t $vth q $charges r $left {
        set worst [expr {max($worst, abs($a * ($m * 1.8 - $t) + $b * ($v + $t) + $r - $q))}]
    }
    list [llength $left] [expr {$worst < 1e-27}] [expr {abs([lindex $left 2]) > 2e-17}]
} -result {5 1 1}

test characterise-1.4 {fewer levels than unknowns are refused} -body {
    failure {characterise::main_charge {0.9} {0.79} {0.84} 1.8 {1e-15}}
} -match glob -result {failed: 1 values for 1 rows of 2 unknowns}

test characterise-1.5 {a level without a number is refused} -body {
    failure {characterise::main_charge $levels $a_m [lreplace $vth 1 1 nan] 1.8 {1e-15 1e-15 1e-15 1e-15 1e-15}}
} -result {failed: the main charge fit is given nan}

# settling

test characterise-2.1 {a rising out settles with its time constant} -body {
    lassign [decay -0.25 150e-12] time error
    characterise::settling $time $error 1.05e-9 3e-9 10e-3 0.1e-3
} -match near -result {150e-12 1e-16}

test characterise-2.2 {a falling out settles with its time constant} -body {
    lassign [decay 0.25 60e-12] time error
    characterise::settling $time $error 1.05e-9 3e-9 10e-3 0.1e-3
} -match near -result {60e-12 1e-16}

test characterise-2.3 {an error that crosses zero is refused} -body {
    lassign [decay 0.25 150e-12 -0.004] time error
    failure {characterise::settling $time $error 1.05e-9 3e-9 10e-3 0.1e-3}
} -match glob -result {failed: the settling after 1.05e-09 s is not exponential *}

test characterise-2.4 {an error that never falls into the window is refused} -body {
    lassign [decay 0.25 150e-12 0.02] time error
    failure {characterise::settling $time $error 1.05e-9 3e-9 10e-3 0.1e-3}
} -result {failed: only 0 points of settling between 0.01 and 0.0001 V after 1.05e-09 s}

# staircase records: hold k holds 0.1 mV times k, so only the third hold at each level fits

proc staircase_record {path differentials} {
    set cycles [expr {$characterise::warmup + $characterise::repeats * [llength $differentials]}]
    set inputs [lrepeat $characterise::warmup 0.0]
    foreach level $differentials {
        lappend inputs {*}[lrepeat $characterise::repeats $level]
    }
    set errors {}
    for {set k 0} {$k < $cycles} {incr k} {
        lappend errors [expr {1e-4 * $k}]
    }
    support::write_table $path [support::record_end $cycles] \
        [support::clocked $cycles $inputs $errors [support::zeros $cycles]]
}

test characterise-3.1 {the third hold at each level is read on both halves} -body {
    set folder [support::folder staircase]
    set table [measure::read_table [staircase_record [file join $folder on.dat] $characterise::differentials]]
    set found {}
    foreach window [characterise::level_holds $table 5] {
        foreach side {p n} {
            lassign [characterise::held_error $table $window $side] level error
            lappend found [format %.3f/%+.2f $level [expr {$error * 1e3}]]
        }
    }
    set found
} -result {0.400/+0.25 1.400/-0.25 0.650/+0.40 1.150/-0.40 0.900/+0.55 0.900/-0.55 1.150/+0.70 0.650/-0.70 1.400/+0.85 0.400/-0.85}

test characterise-3.2 {the run with the dummies disabled is read up to the middle level} -body {
    set found {}
    foreach window [characterise::level_holds $table [characterise::disabled_count]] {
        lappend found [dict get $window level]
    }
    set found
} -result {-1.0 -0.5 0.0}

test characterise-3.3 {a record whose levels come in another order is refused} -body {
    set table [measure::read_table [staircase_record [file join $folder swapped.dat] {-0.5 -1.0 0.0 0.5 1.0}]]
    failure {characterise::level_holds $table 5}
} -result {failed: hold 4 holds -0.5000 V differential, not -1.0 V}

test characterise-3.4 {a record that ends early is refused} -body {
    set table [measure::read_table [staircase_record [file join $folder short.dat] {-1.0 -0.5 0.0}]]
    failure {characterise::level_holds $table 5}
} -result {failed: the record ends before hold 15}

test characterise-3.5 {three periods warm up ahead of the first level, three holds a level} -body {
    set body [characterise::staircase_body 4e-9]
    regexp {vinp vinp 0 pwl\(0 \S+\n\+ .(\d+)\*tper} $body -> first
    regexp {\.tran 10p .(\d+)\*tper} [characterise::window_body] -> window
    list $first $window {*}[regexp -all -inline {periods=\d+} $body]
} -result {3 3 periods=18 periods=12}

# netlist

test characterise-4.1 {capacitance on out: the MIM by name, the wiring summed, other cells ignored} -body {
    set path [file join [support::folder netlist] cells.spice]
    characterise::write_text $path [join {
        "* cells"
        ".subckt other out vss"
        "C1 out vss 1p"
        ".ends other"
        ".subckt th_half in out ck_main ck_dummy vdd vss"
        "X15 out vss sky130_fd_pr__cap_mim_m3_1 l=24.35 w=24.35"
        "X16 aux vss sky130_fd_pr__cap_mim_m3_1 l=10.34"
        "+ w=10.34"
        "Cw1 aux out 5.9902e-16"
        "Cw2 out vss 57.829f"
        "Cw3 in vss 3.3451e-15"
        ".ends th_half"
    } \n]
    set capacitors [characterise::out_capacitors $path]
    list [dict get $capacitors mims] [format %.5e [dict get $capacitors wiring]]
} -result {x15 5.84280e-14}

test characterise-4.2 {a th_half without a MIM on out is refused} -body {
    characterise::write_text $path ".subckt th_half in out ck_main ck_dummy vdd vss\nCw2 out vss 57.829f\n.ends th_half\n"
    failure {characterise::out_capacitors $path}
} -result "failed: $path has no MIM capacitor on out in th_half"

test characterise-4.3 {SPICE numbers with scale suffixes} -body {
    lmap text {1.5f 2meg 3.3n 47 1e-12} {format %.6g [characterise::number $text]}
} -result {1.5e-15 2e+06 3.3e-09 47 1e-12}

# ngspice output

set clean "Circuit: * deck\nvth1 = 7.78e-01\ncggp = 2.3e-15\nngspice-45 done\n"

test characterise-5.1 {a printed value is read} -body {
    characterise::check_log $clean network.log
    characterise::printed $clean cggp network.log
} -result 2.3e-15

test characterise-5.2 {a value that was not printed is refused} -body {
    failure {characterise::printed $clean vth2 network.log}
} -result {failed: network.log prints no vth2}

test characterise-5.3 {a garbled value is refused} -body {
    failure {characterise::printed "vth1 = 7.78e-01.5\n" vth1 network.log}
} -result {failed: network.log prints vth1 as 7.78e-01.5}

test characterise-5.4 {an error line in the log is refused} -body {
    failure {characterise::check_log "Error: unknown subckt: xth\nngspice-45 done\n" run.log}
} -result {failed: run.log: Error: unknown subckt: xth}

test characterise-5.5 {a log that stops before ngspice is done is refused} -body {
    failure {characterise::check_log "Circuit: * deck\nvth1 = 7.78e-01\n" run.log}
} -result {failed: run.log: ngspice did not finish}

# gate drive within a track phase

# input from 0.9 V to 1.15 V in 0.1 ns at 4 ns, the gate 1.3 V above it less
# 0.08 of the input's rise
proc drive_record {} {
    set time {}
    set input {}
    set gate {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 10e-12}]
        set v [expr {$t <= 4e-9 ? 0.9 : $t >= 4.1e-9 ? 1.15 : 0.9 + 0.25 * ($t - 4e-9) / 0.1e-9}]
        lappend time $t
        lappend input $v
        lappend gate [expr {$v + 1.3 - 0.08 * ($v - 0.9)}]
    }
    list $time $gate $input
}

test characterise-7.1 {the gate's share of the input step within a track phase is read} -body {
    lassign [characterise::drive_follow {*}[drive_record] 4e-9 9e-9] k drive
    list [format %.6f $k] [format %.6f $drive]
} -result {0.080000 1.280000}

test characterise-7.2 {a track phase that ends before the drive is read is refused} -body {
    failure {characterise::drive_follow {*}[drive_record] 4e-9 6e-9}
} -result {failed: the track phase ends 2e-09 s after the level step, before the drive is read}

# a held value of 0.4 V before the first track phase at 0.9 V, in which the
# gate stands 1.3 V above the input less 0.012 of the 0.5 V difference, and
# 1.3 V in the third
proc start_record {} {
    set time {}
    foreach name {gate input out source} {
        set $name {}
    }
    for {set i 0} {$i <= 6000} {incr i} {
        set t [expr {$i * 10e-12}]
        lappend time $t
        lappend input 0.9
        lappend source 0.9
        lappend out [expr {$t < 10.5e-9 ? 0.4 : 0.9}]
        lappend gate [expr {0.9 + ($t < 30e-9 ? 1.3 + 0.012 * 0.5 : 1.3)}]
    }
    list $time $gate $input $out $source
}

test characterise-7.3 {the drive's share of the value held before the track phase is read} -body {
    format %.6f [characterise::start_follow {*}[start_record] 30e-9 50e-9 59e-9 10e-9]
} -result 0.012000

test characterise-7.4 {a value held at the level itself is refused} -body {
    failure {characterise::start_follow {*}[start_record] 30e-9 50e-9 59e-9 20e-9}
} -match glob -result {failed: the value held before 3e-08 s stands only * V from the level}

# track window and the place of the level steps

# g_main over two periods at a constant 0.9 V input: a gate that rises in
# 0.4 ns from 1 ns after the clock and falls 0.5 ns after it, or one that
# rises for a whole nanosecond and falls at once
proc window_record {path lead ramp fall_after} {
    set transitions {}
    for {set k 0} {$k < 3} {incr k} {
        lappend transitions [expr {[support::rise $k] + $lead}] $ramp 2.4
        lappend transitions [expr {[support::rise $k] + $fall_after}] 0.1 0.0
    }
    set gate [support::steps 0.0 $transitions]
    set input [support::constant 0.9]
    support::write_table $path [support::record_end 2] \
        [dict create clk [support::clock_wave 2] inp $input inn $input gmainp $gate gmainn $gate]
    measure::read_table $path {clk inp inn gmainp gmainn}
}

proc window_figures {windows} {
    set found {}
    foreach name {peak rise open on cut fall} {
        set value [dict get $windows p $name]
        lappend found $name [format %.4f [expr {$name eq "peak" ? $value : $value * 1e9}]]
    }
    set found
}

test characterise-8.1 {a long track window is found from the clock's rise} -body {
    set folder [support::folder window]
    window_figures [characterise::track_windows [window_record [file join $folder long.dat] 1.0 0.4 10.5]]
} -result {peak 2.4000 rise 1.0400 open 1.2333 on 1.3600 cut 10.5417 fall 10.0000}

test characterise-8.2 {a short track window is found from the clock's rise} -body {
    window_figures [characterise::track_windows [window_record [file join $folder short.dat] 0.8 1.0 1.8]]
} -result {peak 2.4000 rise 0.9000 open 1.3833 on 1.7000 cut 1.8417 fall 10.0000}

test characterise-8.3 {a long window takes the level step within the track phase} -body {
    characterise::step_place [characterise::track_windows [window_record [file join $folder long.dat] 1.0 0.4 10.5]]
} -result {track 4e-9}

test characterise-8.4 {a short window takes the level step in the hold} -body {
    characterise::step_place [characterise::track_windows [window_record [file join $folder short.dat] 0.8 1.0 1.8]]
} -result {hold 2e-10}

test characterise-8.5 {a short window whose gate rises at once leaves no place for a step} -body {
    failure {characterise::step_place [characterise::track_windows [window_record [file join $folder early.dat] 0.3 1.0 1.8]]}
} -result {failed: the track window holds no level step, and g_main rises before a step in the hold is over}

test characterise-8.6 {a gate that stays up through the period is refused} -body {
    failure {characterise::track_windows [window_record [file join $folder stuck.dat] 1.0 0.4 30.0]}
} -match glob -result {failed: g_main does not fall through the input plus 0.5 V before *}

# memory of the held values

test characterise-9.1 {held values that rise toward a limit give the memory and the limit} -body {
    lassign [characterise::memory [lmap k {1 2 3} {expr {1.0 - 0.2 * 0.3 ** $k}}]] m limit
    format {%.6f %.6f} $m $limit
} -result {0.300000 1.000000}

test characterise-9.2 {held values that fall toward a limit give the memory and the limit} -body {
    lassign [characterise::memory [lmap k {1 2 3} {expr {0.4 + 0.5 * 0.05 ** $k}}]] m limit
    format {%.6f %.6f} $m $limit
} -result {0.050000 0.400000}

test characterise-9.3 {held values that have settled carry no memory} -body {
    characterise::memory {1.0 1.0003 0.9999}
} -result {0.0 0.9999}

test characterise-9.7 {held values that move once past the floor are read} -body {
    failure {characterise::memory {1.0 1.0003 1.0009}}
} -result {failed: the held values do not approach a limit (ratio 2.0000 from one period to the next)}

test characterise-9.4 {held values that move away are refused} -body {
    failure {characterise::memory {1.0 1.01 1.03}}
} -result {failed: the held values do not approach a limit (ratio 2.0000 from one period to the next)}

test characterise-9.5 {held values that swing about a level are refused} -body {
    failure {characterise::memory {1.0 1.01 1.005}}
} -result {failed: the held values do not approach a limit (ratio -0.5000 from one period to the next)}

# holds at each level of the run with the dummies disabled approach E (1 +
# 10 m^k) differential, so one period adds E (1 - m) of the limit
proc memory_record {path m} {
    set differentials {-1.0 -0.5 0.0}
    set cycles [expr {$characterise::warmup + $characterise::repeats * [llength $differentials]}]
    set inputs [lrepeat $characterise::warmup 0.0]
    set errors [lrepeat $characterise::warmup 0.0]
    foreach level $differentials error {2e-3 4e-3 6e-3} {
        for {set k 1} {$k <= $characterise::repeats} {incr k} {
            lappend inputs $level
            lappend errors [expr {$error * (1.0 + 10.0 * $m ** $k)}]
        }
    }
    support::write_table $path [support::record_end $cycles] \
        [support::clocked $cycles $inputs $errors [support::zeros $cycles]]
}

test characterise-9.6 {each level of a record with memory gives the share that one period adds} -body {
    set folder [support::folder memory]
    set table [measure::read_table [memory_record [file join $folder off.dat] 0.3]]
    set found {}
    foreach window [characterise::level_holds $table [characterise::disabled_count]] {
        foreach side {p n} {
            lassign [characterise::held_error_short $table $window $side] level error
            lappend found [format %.3f/%+.3f $level [expr {$error * 1e3}]]
        }
    }
    set found
} -result {0.400/+0.700 1.400/-0.700 0.650/+1.400 1.150/-1.400 0.900/+2.100 0.900/-2.100}

# the whole script, with an ngspice that writes a given log and table

proc run_with {folder log table {status 0}} {
    set bin [file join $folder bin]
    set run [file join $folder run]
    file mkdir $bin $run
    set fake [file join $bin ngspice]
    characterise::write_text $fake [join [list \
        "#!/bin/sh" \
        "printf '%s' '$log'" \
        [expr {$table eq "" ? "" : "printf '%s' '$table' > \$(sed -n 's/^wrdata \\(\[^ \]*\\).*/\\1/p' \"\$2\" | head -n 1)"}] \
        "exit $status"] \n]\n
    file attributes $fake -permissions 0755
    characterise::write_text [file join $folder header.spice] "* header\n"
    characterise::write_text [file join $folder cells.spice] \
        ".subckt th_half in out ck_main ck_dummy vdd vss\nX15 out vss sky130_fd_pr__cap_mim_m3_1 l=24.35 w=24.35\n.ends th_half\n"

    set settings [list PATH "$bin:$::env(PATH)" SIGNOFF_DIR $run SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $folder cells.spice] SIGNOFF_CORNER tt SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27]
    set saved {}
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set status 0
    try {
        exec [info nameofexecutable] [file join $support::root model characterise.tcl] > [file join $folder stdout] 2> [file join $folder stderr]
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        foreach {name value} $settings {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset ::env($name)
            }
        }
    }
    list $status [string trim [support::read_file [file join $folder stdout]]] \
        [string trim [support::read_file [file join $folder stderr]]]
}

set columns {time clk vinp vinn inp inn outp outn gmainp gmainn gdummyp gdummyn auxp auxn botp botn}
set garbled " [join $columns]\n [join [lrepeat 16 0]]\n 1e-9 x1.8 [join [lrepeat 14 0]]\n"

test characterise-6.1 {a garbled table from ngspice fails the script with no figure} -body {
    lassign [run_with [support::folder garbled] "ngspice-45 done\n" $garbled] status out err
    list $status $out [string match "characterise: */window.dat: line 3, field 2 is not a number (x1.8)" $err]
} -result {1 {} 1}

test characterise-6.2 {a missing table fails the script} -body {
    lassign [run_with [support::folder missing] "ngspice-45 done\n" ""] status out err
    list $status $out [string match "characterise: cannot read */window.dat" $err]
} -result {1 {} 1}

test characterise-6.3 {an ngspice error fails the script} -body {
    lassign [run_with [support::folder error] "Error: unknown subckt: th_top\n" "" 1] status out err
    list $status $out [string match "characterise: */window.log: Error: unknown subckt: th_top" $err]
} -result {1 {} 1}

support::finish
