source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import tcltest::*

# a record of tones, given as bin, amplitude and phase
proc tones {count args} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        set value 0.0
        foreach {bin amplitude phase} $args {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $k / $count + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

proc down {db} {
    expr {0.5 * pow(10.0, -$db / 20.0)}
}

proc write_samples {folder samples} {
    set path [file join $folder samples.txt]
    set channel [open $path w]
    foreach value $samples {
        puts $channel [format %.12e $value]
    }
    close $channel
    return $path
}

# library

test spectrum-1.1 {a tone reads its own power} -body {
    lindex [measure::spectrum [tones 64 31 0.5 0.3]] 31
} -match near -result {0.125 1e-12}

test spectrum-1.2 {a record that is not a power of two is refused} -body {
    measure::spectrum [tones 48 5 0.5 0.0]
} -returnCodes error -match glob -result {*not a power of two}

test spectrum-2.1 {a spur 60 dB down} -body {
    measure::sfdr [tones 64 31 0.5 0.3 9 [down 60] 1.1] 31
} -match near -result {60.0 0.1}

test spectrum-2.2 {two spurs, the larger one at the higher bin} -body {
    lassign [measure::spur [tones 64 31 0.5 0.3 5 [down 56] 0.2 20 [down 50] 0.7] 31] db bin
    list [expr {abs($db - 50.0) < 0.1}] $bin
} -result {1 20}

test spectrum-2.3 {two spurs, the larger one at the lower bin} -body {
    lassign [measure::spur [tones 64 31 0.5 0.3 5 [down 50] 0.2 20 [down 56] 0.7] 31] db bin
    list [expr {abs($db - 50.0) < 0.1}] $bin
} -result {1 5}

test spectrum-2.4 {an offset is not a spur} -body {
    measure::sfdr [lmap value [tones 64 31 0.5 0.3 9 [down 60] 1.1] {expr {$value + 0.4}}] 31
} -match near -result {60.0 0.1}

test spectrum-2.5 {SNDR sums every other bin} -body {
    measure::sndr [tones 64 31 0.5 0.3 5 [down 50] 0.2 20 [down 56] 0.7] 31
} -match near -result [list [expr {-10.0 * log10(pow(10, -5.0) + pow(10, -5.6))}] 0.01]

test spectrum-2.6 {a long model record} -body {
    measure::sndr [tones 4096 1911 0.5 0.3 1000 [down 70] 0.0] 1911
} -match near -result {70.0 0.01}

test spectrum-1.3 {a sample that is not a number is refused} -body {
    measure::spectrum [lreplace [tones 64 31 0.5 0.3] 7 7 0.1x]
} -returnCodes error -match glob -result {*not a number*}

test spectrum-2.7 {noise spread over every other bin} -body {
    # 30 tones of equal power standing in for noise 60 dB under the fundamental
    set spec {31 0.5 0.3}
    set each [expr {0.5 * pow(10.0, -60.0 / 20.0) / sqrt(30.0)}]
    set phase 0.0
    for {set bin 1} {$bin < 32} {incr bin} {
        if {$bin == 31} continue
        lappend spec $bin $each [set phase [expr {$phase + 0.7}]]
    }
    measure::sndr [tones 64 {*}$spec] 31
} -match near -result {60.0 0.1}

# held record

# The 32 holds after three warm-up holds carry 15 cycles and a spur at bin 7,
# while the warm-up holds and two holds after the record are far off, to show
# that they are left out.
set record [tones 32 15 0.5 0.3 7 [down 60] 1.1]
set held [concat {0.9 -0.9 0.9} $record {0.9 -0.9}]
set folder [support::folder holds]
set columns [support::clocked 37 $held [support::zeros 37] [support::zeros 37]]
set table [measure::read_table [support::write_table [file join $folder record.dat] [support::record_end 37] $columns 2.0]]

test record-1.1 {the 32 holds after the warm-up give the SFDR and the spur} -body {
    lassign [measure::spur [measure::held_record $table 3 32] 15] db bin
    list [format %.2f $db] $bin
} -result {60.00 7}

test record-1.2 {the record is read from the fourth hold} -body {
    set largest 0.0
    foreach value [measure::held_record $table 3 32] expected $record {
        set largest [expr {max($largest, abs($value - $expected))}]
    }
    expr {$largest < 1e-9}
} -result 1

test record-1.3 {fewer holds than the warm-up and the record need are refused} -body {
    list [catch {measure::held_record $table 6 32} message] $message
} -result {1 {37 complete holds, 38 are needed (6 to warm up and 32 to read)}}

support::finish
