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

# script

test sfdr-1.1 {a sample file gives SFDR and SNDR} -body {
    set folder [support::folder samples]
    set path [write_samples $folder [tones 64 31 0.5 0.3 9 [down 60] 1.1]]
    set result [support::run sfdr --samples $path]
    list [support::figure $result sfdr_db] [support::figure $result sndr_db]
} -result {60 60}

test sfdr-1.2 {a sample file of the wrong length is refused} -body {
    set folder [support::folder wrong]
    support::refused [support::run sfdr --samples [write_samples $folder [tones 63 31 0.5 0.3]]]
} -result 1

test sfdr-1.3 {a sample file shorter than the points asked for is refused} -body {
    set folder [support::folder fewer]
    support::refused [support::run sfdr --points 64 --samples [write_samples $folder [tones 32 15 0.5 0.3]]]
} -result 1

test sfdr-1.4 {a garbled sample is refused} -body {
    set folder [support::folder garbled]
    set path [write_samples $folder [tones 64 31 0.5 0.3]]
    set channel [open $path a]
    puts $channel "0.1 0.2"
    close $channel
    support::refused [support::run sfdr --samples $path]
} -result 1

test sfdr-1.5 {a missing sample file is refused} -body {
    set folder [support::folder missing]
    support::refused [support::run sfdr --samples [file join $folder none.txt]]
} -result 1

test sfdr-1.6 {a 4096-point record with its tone at bin 1911} -body {
    set folder [support::folder long]
    set path [write_samples $folder [tones 4096 1911 0.5 0.3 1500 [down 70] 0.4]]
    set result [support::run sfdr --points 4096 --bin 1911 --samples $path]
    list [support::figure $result sfdr_db] [support::figure $result sndr_db]
} -result {70 70}

# The held values of the last 64 holds carry the tone and a spur at bin 7,
# while the three holds ahead of them are far off to show they are left out.
set record [tones 64 31 0.5 0.3 7 [down 60] 1.1]
set held [concat {0.9 -0.9 0.9} $record]
set folder [support::folder holds]
set columns [support::clocked 67 $held [support::zeros 67] [support::zeros 67]]
support::write_table [file join $folder sfdr.dat] [support::record_end 67] $columns 2.0

test sfdr-2.1 {the last 64 held values give the SFDR and the spur} -body {
    set result [support::run sfdr $folder]
    list [support::figure $result sfdr_db] [support::figure $result spur_bin]
} -result {60 7}

test sfdr-2.2 {a shorter record and another bin} -body {
    set short [tones 32 13 0.5 0.3 3 [down 50] 0.0]
    set columns [support::clocked 35 [concat {0 0 0} $short] [support::zeros 35] [support::zeros 35]]
    set other [support::folder short]
    support::write_table [file join $other sfdr.dat] [support::record_end 35] $columns 2.0
    set result [support::run sfdr --points 32 --bin 13 $other]
    list [support::figure $result sfdr_db] [support::figure $result spur_bin]
} -result {50 3}

test sfdr-2.3 {fewer holds than points are refused} -body {
    support::refused [support::run sfdr --points 128 $folder]
} -result 1

support::finish
