source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import tcltest::*

namespace eval model {
    variable binary [file join $support::root build model th_model]
    variable cases [file join $support::cases model]
    variable pi [expr {acos(-1.0)}]
    variable tper 20.0115e-9
    variable build_error ""
    variable defaults {points 64 cycles 31 amplitude 0.5 noise 0 seed 1 warmup 4}
}

# make rebuilds the model only when a source has changed
if {[catch {exec make -C $support::root --no-print-directory model 2>@1} output]} {
    set model::build_error $output
}

proc model::case {name} {
    variable cases
    file join $cases $name.txt
}

# a copy of a case with some lines replaced, or removed where the value is empty
proc model::variant {base changes} {
    set lines {}
    foreach line [split [string trimright [support::read_file [case $base]]] \n] {
        set name [lindex $line 0]
        if {[dict exists $changes $name]} {
            if {[dict get $changes $name] ne ""} {
                lappend lines "$name [dict get $changes $name]"
            }
            dict unset changes $name
        } else {
            lappend lines $line
        }
    }
    dict for {name value} $changes {
        lappend lines "$name $value"
    }
    set path [file join [support::folder variant] params.txt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Runs the model and returns its exit status, its messages and the record.
# Arguments are plusargs by name; one given as {} is left off the command line.
proc model::run {params args} {
    variable binary
    variable build_error
    variable defaults
    if {$build_error ne ""} {
        error "make model failed: $build_error"
    }
    set folder [support::folder run]
    set out [file join $folder record.txt]
    set arguments [dict merge [list params $params out $out] $defaults $args]
    set command [list $binary +verilator+quiet]
    dict for {name value} $arguments {
        if {$value ne ""} {
            lappend command +$name=$value
        }
    }
    set status 0
    if {[catch {exec {*}$command 2>@1} messages options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $messages
        }
        set status [lindex $code 2]
    }
    set record {}
    if {[file exists $out]} {
        set record [split [string trim [support::read_file $out]] \n]
    }
    dict create status $status messages $messages record $record written [file exists $out]
}

proc model::record {params args} {
    set result [run $params {*}$args]
    if {[dict get $result status] != 0} {
        error "the model failed: [dict get $result messages]"
    }
    dict get $result record
}

# a failure leaves a message naming the fault and no record
proc model::refused {result pattern} {
    expr {[dict get $result status] != 0
          && ![dict get $result written]
          && [string match $pattern [dict get $result messages]]}
}

proc model::largest_difference {a b} {
    if {[llength $a] != [llength $b]} {
        return "[llength $a] values against [llength $b]"
    }
    set largest 0.0
    foreach x $a y $b {
        set largest [expr {max($largest, abs($x - $y))}]
    }
    return $largest
}

# held p less held n of an ideal pair sampled t_cut after each edge, n skew later
proc model::ideal_samples {points cycles amplitude t_cut {skew 0.0}} {
    variable pi
    variable tper
    set omega [expr {2.0 * $pi * $cycles / ($points * $tper)}]
    set samples {}
    for {set k 0} {$k < $points} {incr k} {
        set t [expr {$k * $tper + $t_cut}]
        lappend samples [expr {$amplitude * (sin($omega * $t) + sin($omega * ($t + $skew)))}]
    }
    return $samples
}

proc model::gain {samples reference} {
    set cross 0.0
    set power 0.0
    foreach y $samples x $reference {
        set cross [expr {$cross + $y * $x}]
        set power [expr {$power + $x * $x}]
    }
    expr {$cross / $power}
}

proc model::scaled {samples factor} {
    lmap value $samples {expr {$value * $factor}}
}

proc model::rms {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    expr {sqrt($sum / [llength $values])}
}

tcltest::customMatch below {apply {{limit actual} {
    expr {[string is double -strict $actual] && $actual <= $limit}
}}}

# ideal switch

test model-1.1 {an ideal switch returns the input samples} -body {
    set record [model::record [model::case ideal]]
    model::largest_difference $record [model::ideal_samples 64 31 0.5 2.8e-10]
} -match below -result 1e-9

test model-1.2 {warm-up periods come ahead of the record} -body {
    set expected [model::ideal_samples 128 7 0.3 2.8e-10]
    set short [model::record [model::case ideal] points 128 cycles 7 amplitude 0.3 warmup 0]
    set long [model::record [model::case ideal] points 128 cycles 7 amplitude 0.3 warmup 9]
    expr {max([model::largest_difference $short $expected], [model::largest_difference $long $expected])}
} -match below -result 1e-9

# tracking

# With a constant on-resistance the track phase is a first-order low pass.
proc model::low_pass {points cycles amplitude t_cut tau} {
    variable pi
    variable tper
    set omega [expr {2.0 * $pi * $cycles / ($points * $tper)}]
    set gain [expr {1.0 / sqrt(1.0 + ($omega * $tau) ** 2)}]
    set shift [expr {atan($omega * $tau)}]
    set samples {}
    for {set k 0} {$k < $points} {incr k} {
        set t [expr {$k * $tper + $t_cut}]
        lappend samples [expr {2.0 * $amplitude * $gain * sin($omega * $t - $shift)}]
    }
    return $samples
}

# the same low pass over a window too short to forget the previous held value
proc model::short_track {points cycles amplitude t_cut tau window warmup} {
    variable pi
    variable tper
    set omega [expr {2.0 * $pi * $cycles / ($points * $tper)}]
    set gain [expr {2.0 * $amplitude / sqrt(1.0 + ($omega * $tau) ** 2)}]
    set shift [expr {atan($omega * $tau)}]
    set decay [expr {exp(-$window / $tau)}]
    set held 0.0
    set samples {}
    for {set k [expr {-$warmup}]} {$k < $points} {incr k} {
        set cut [expr {$k * $tper + $t_cut}]
        set steady_end [expr {$gain * sin($omega * $cut - $shift)}]
        set steady_start [expr {$gain * sin($omega * ($cut - $window) - $shift)}]
        set held [expr {$steady_end + ($held - $steady_start) * $decay}]
        if {$k >= 0} {
            lappend samples $held
        }
    }
    return $samples
}

test model-2.1 {a constant on-resistance tracks as a first-order low pass} -body {
    set record [model::record [model::case rc] points 64 cycles 31]
    model::largest_difference $record [model::low_pass 64 31 0.5 2.8e-10 [expr {80.0 * 1.25e-12}]]
} -match below -result 1e-9

# Steps of 5 ps leave about 1e-8 V of a full-scale step that has not decayed.
test model-2.2 {a short track starts from the previous held value} -body {
    set params [model::variant rc {t_track 3e-10}]
    set record [model::record $params points 64 cycles 31]
    set expected [model::short_track 64 31 0.5 2.8e-10 [expr {80.0 * 1.25e-12}] 3e-10 4]
    set memory [model::largest_difference $expected [model::low_pass 64 31 0.5 2.8e-10 [expr {80.0 * 1.25e-12}]]]
    list [expr {$memory > 1e-3}] [expr {[model::largest_difference $record $expected] < 1e-7}]
} -result {1 1}

# sampling edge

# g_main falls through the input plus a threshold t_cut(v) after the edge,
# t_cut being quadratic in the level here, and the n half's edge comes skew later
proc model::moving_cut {points cycles amplitude skew} {
    variable pi
    variable tper
    set omega [expr {2.0 * $pi * $cycles / ($points * $tper)}]
    set samples {}
    for {set k 0} {$k < $points} {incr k} {
        set held {}
        foreach sign {1.0 -1.0} edge [list [expr {$k * $tper}] [expr {$k * $tper + $skew}]] {
            set t $edge
            for {set i 0} {$i < 20} {incr i} {
                set level [expr {$sign * $amplitude * sin($omega * $t)}]
                set t [expr {$edge + 2.8e-10 + 3.2e-11 * $level ** 2}]
            }
            lappend held [expr {$sign * $amplitude * sin($omega * $t)}]
        }
        lappend samples [expr {[lindex $held 0] - [lindex $held 1]}]
    }
    return $samples
}

test model-3.1 {the cut-off follows the level, and skew_pn delays the n half} -body {
    set record [model::record [model::case edge]]
    set expected [model::moving_cut 64 31 0.5 5e-12]
    set fixed [model::ideal_samples 64 31 0.5 2.8e-10 5e-12]
    list [expr {[model::largest_difference $expected $fixed] > 1e-4}] \
        [expr {[model::largest_difference $record $expected] < 1e-9}]
} -result {1 1}

# charge

# q_main 0 -12.5 fF/V and q_dummy 0 5 fF/V on 1.25 pF
test model-4.1 {a linear pedestal gives its gain error} -body {
    set record [model::record [model::case linear]]
    set expected [model::scaled [model::ideal_samples 64 31 0.5 2.8e-10] [expr {1.0 - 0.01 + 0.004}]]
    model::largest_difference $record $expected
} -match below -result 1e-9

# Charge of -0.125, 0, 0.125, 0.25 and 0.375 fC at the levels, 1e-4 (1 + 4 x)
# on 1.25 pF a side: the pair gains 8e-4 x on 2 x, a gain of 1 + 4e-4.
test model-4.2 {the charge that the two terms leave is added at each level} -body {
    set residual {-1.25e-16 0 1.25e-16 2.5e-16 3.75e-16}
    set reference [model::ideal_samples 64 31 0.5 2.8e-10]
    set expected [model::scaled $reference [expr {1.0 - 0.01 + 0.004 + 4e-4}]]
    lmap name {q_main_residual q_dummy_residual} {
        expr {[model::largest_difference [model::record [model::variant linear [list $name $residual]]] $expected] < 1e-9}
    }
} -result {1 1}

# With q_main -12.5 fC/V on the overdrive and k_track 0.1, each half holds
# 0.001 (v - v_s) more than at the drive of its start, v_s being the input
# t_track before the cut-off; the constant part is common to the pair.
test model-4.3 {the gate drive set at the start of the track phase moves the main charge} -body {
    set record [model::record [model::variant ideal {q_main {-1.25e-14 0} k_track 0.1}]]
    set now [model::ideal_samples 64 31 0.5 2.8e-10]
    set start [model::ideal_samples 64 31 0.5 [expr {2.8e-10 - 9.1e-9}]]
    set expected [lmap x $now x0 $start {expr {$x + 0.001 * ($x - $x0)}}]
    list [expr {[model::largest_difference $now $expected] > 1e-4}] \
        [expr {[model::largest_difference $record $expected] < 1e-9}]
} -result {1 1}

# With k_prev 0.1 and q_main -12.5 fC/V on the overdrive, each half holds
# 0.001 (h - v_s) more than at the drive a_m vdd, h being its held value of
# the period before, from vcm at the first warm-up period.
test model-4.4 {the value held before the track phase moves the drive} -body {
    set record [model::record [model::variant ideal {q_main {-1.25e-14 0} k_prev 0.1}]]
    set omega [expr {2.0 * $model::pi * 31 / (64 * $model::tper)}]
    set expected {}
    set held {p 0.9 n 0.9}
    for {set k -4} {$k < 64} {incr k} {
        set t [expr {$k * $model::tper + 2.8e-10}]
        foreach {side sign} {p 1.0 n -1.0} {
            set v [expr {0.9 + $sign * 0.5 * sin($omega * $t)}]
            set start [expr {0.9 + $sign * 0.5 * sin($omega * ($t - 9.1e-9))}]
            set drive [expr {0.89 * 1.8 - 0.1 * ([dict get $held $side] - $start)}]
            dict set held $side [expr {$v - 0.01 * ($drive - 0.6)}]
        }
        if {$k >= 0} {
            lappend expected [expr {[dict get $held p] - [dict get $held n]}]
        }
    }
    set without [model::record [model::variant ideal {q_main {-1.25e-14 0}}]]
    list [expr {[model::largest_difference $without $expected] > 1e-4}] \
        [expr {[model::largest_difference $record $expected] < 1e-9}]
} -result {1 1}

# A cubic a_m puts k x^3 on each half, with k = q_main(A) vdd c3 / c_h =
# 0.00504 for c3 = -0.28 V^-3, so the differential 2x + 2k x^3 at a = 0.5 V
# has its third harmonic 20 log10((2a + 1.5 k a^3) / (0.5 k a^3)) below the tone.
test model-5.1 {a cubic charge term gives the expected third harmonic} -body {
    set record [model::record [model::case cubic]]
    set k [expr {-1.25e-14 * 1.8 * -0.28 / 1.25e-12}]
    set expected [expr {20.0 * log10((1.0 + 1.5 * $k * 0.125) / (0.5 * $k * 0.125))}]
    lassign [measure::spur $record 31] sfdr bin
    list $bin [expr {abs($sfdr - $expected) < 0.1}] [format %.1f $expected]
} -result {29 1 70.0}

# the model bench's record: 15 cycles in 32 points put the third harmonic, at
# 45 cycles, on bin 13 with the same level below the tone
test model-5.2 {the third harmonic on the 32-point record of 15 cycles} -body {
    set record [model::record [model::case cubic] points 32 cycles 15 warmup 8]
    set k [expr {-1.25e-14 * 1.8 * -0.28 / 1.25e-12}]
    set expected [expr {20.0 * log10((1.0 + 1.5 * $k * 0.125) / (0.5 * $k * 0.125))}]
    lassign [measure::spur $record 15] sfdr bin
    list [llength $record] $bin [expr {abs($sfdr - $expected) < 0.1}]
} -result {32 13 1}

# noise

test model-6.1 {the same seed gives the same noisy record} -body {
    set first [model::record [model::case typical] noise 1 seed 7]
    set second [model::record [model::case typical] noise 1 seed 7]
    expr {$first eq $second && [llength $first] == 64}
} -result 1

test model-6.2 {another seed gives another record} -body {
    set first [model::record [model::case typical] noise 1 seed 7]
    set second [model::record [model::case typical] noise 1 seed 8]
    expr {[model::largest_difference $first $second] > 1e-5}
} -result 1

test model-6.3 {the noise of the pair has sqrt(2) sigma_n} -body {
    set quiet [model::record [model::case typical] points 1024 cycles 477]
    set noisy [model::record [model::case typical] points 1024 cycles 477 noise 1 seed 3]
    set ratio [expr {[model::rms [measure::difference $noisy $quiet]] / (sqrt(2.0) * 6e-5)}]
    expr {abs($ratio - 1.0) < 0.1}
} -result 1

test model-6.4 {without noise the seed does not matter} -body {
    set first [model::record [model::case typical] seed 7]
    set second [model::record [model::case typical] seed 8]
    expr {$first eq $second}
} -result 1

# faults in the input

test model-7.1 {a missing parameter fails} -body {
    model::refused [model::run [model::case missing]] {*gives no c_h*}
} -result 1

test model-7.2 {a garbled value fails} -body {
    model::refused [model::run [model::case garbled]] {*value 3 of ron is not a number (29,5)*}
} -result 1

test model-7.3 {an unknown parameter fails} -body {
    model::refused [model::run [model::variant typical {c_hold 1.25e-12}]] {*unknown parameter c_hold*}
} -result 1

test model-7.4 {a wrong number of values fails} -body {
    model::refused [model::run [model::variant typical {ron {26 28 30 33}}]] {*ron takes 5 values, not 4*}
} -result 1

test model-7.5 {a parameter given twice fails} -body {
    set path [model::variant typical {}]
    set channel [open $path a]
    puts $channel "vdd 1.8"
    close $channel
    model::refused [model::run $path] {*vdd is given twice*}
} -result 1

test model-7.6 {a parameter file that is not there fails} -body {
    model::refused [model::run [file join [support::folder none] params.txt]] {*cannot read the parameter file*}
} -result 1

test model-7.7 {levels that do not rise fail} -body {
    model::refused [model::run [model::variant typical {levels {0.4 0.65 0.9 0.9 1.4}}]] {*levels must rise*}
} -result 1

test model-7.8 {a missing plusarg fails} -body {
    model::refused [model::run [model::case typical] seed {}] {*missing +seed=*}
} -result 1

test model-7.9 {a garbled plusarg fails} -body {
    list [model::refused [model::run [model::case typical] points 6x4] {*+points=6x4 is not a whole number*}] \
        [model::refused [model::run [model::case typical] noise 2] {*+noise= takes 0 or 1*}] \
        [model::refused [model::run [model::case typical] amplitude 0.5V] {*+amplitude=0.5V is not a number*}]
} -result {1 1 1}

support::finish
