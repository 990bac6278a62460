source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import tcltest::*

# the hand-written case, copied so that a test can change one file
proc stress_case {name {edits {}}} {
    set folder [support::folder $name]
    foreach file {run.sp cells.spice stress.dat} {
        set text [support::read_file [file join $support::cases stress $file]]
        if {[dict exists $edits $file]} {
            set text [string map [dict get $edits $file] $text]
        }
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

proc figures {result} {
    lmap name {vmax_v forward_mv peak_forward_mv} {support::figure $result $name}
}

proc worst {result} {
    lmap line [lrange [split [string trim [dict get $result stdout]] \n] 3 end] {
        string trim [join [lrange [split $line :] 1 end] :]
    }
}

test stress-1.1 {peaks of the case} -body {
    set result [support::run stress [stress_case plain]]
    figures $result
} -result {2.15 200 400}

test stress-1.2 {the worst device, pair and time are named} -body {
    worst $result
} -result {{xth.xcore.xmp |vgs|, 2.15 V at 20 ns} {xth.xcore.xmn source-body, 200 mV at 34.85 ns} {xth.xcore.xmp source-body, 400 mV at 14.1 ns}}

test stress-1.3 {the same peaks with the devices in the other order} -body {
    set nmos "xmn y g a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
    set pmos "xmp y gb vdd nw\n+ sky130_fd_pr__pfet_01v8_lvt w = 2 l = 0.35\n"
    set folder [stress_case swapped [dict create cells.spice [list $nmos$pmos $pmos$nmos]]]
    set result [support::run stress $folder]
    set text [support::read_file [file join $folder cells.spice]]
    list [expr {[string first xmp $text] < [string first xmn $text]}] \
        [figures $result] [lmap line [worst $result] {lindex $line 0}]
} -result {1 {2.15 200 400} {xth.xcore.xmp xth.xcore.xmn xth.xcore.xmp}}

test stress-1.4 {every junction reversed at the phase ends prints 0} -body {
    set result [support::run stress [stress_case reversed [dict create stress.dat {-2.000000000e-01 5.000000000e-01}]]]
    list [figures $result] [string match "*phase end: none*" [dict get $result stdout]]
} -result {{2.15 0 400} 1}

test stress-1.5 {a terminal without a column is refused} -body {
    set result [support::run stress [stress_case unknown [dict create cells.spice {"vdd nw\n" "vdd deepnw\n"}]]]
    list [support::refused $result] [string match "*xth.xcore.deepnw*" [dict get $result stderr]]
} -result {1 1}

test stress-1.6 {a netlist without MOS devices is refused} -body {
    set folder [stress_case nomos]
    set text [support::read_file [file join $folder cells.spice]]
    set text [regsub -all {(?n)^(xmn|xmp).*\n(\+.*\n)?} $text {}]
    set channel [open [file join $folder cells.spice] w]
    puts -nonewline $channel $text
    close $channel
    support::refused [support::run stress $folder]
} -result 1

test stress-1.7 {a missing record is refused} -body {
    set folder [stress_case norecord]
    file delete [file join $folder stress.dat]
    support::refused [support::run stress $folder]
} -result 1

test stress-1.8 {a missing netlist is refused} -body {
    set folder [stress_case nonetlist]
    file delete [file join $folder cells.spice]
    support::refused [support::run stress $folder]
} -result 1

test stress-1.9 {a phase end at or after the settled bound is not judged} -body {
    set folder [stress_case bounded]
    list [figures [support::run stress --settled-before 40 $folder]] \
        [support::refused [support::run stress --settled-before 34 $folder]]
} -result {{2.15 200 400} 1}

test stress-1.10 {a garbled settled bound is refused} -body {
    support::refused [support::run stress --settled-before soon [stress_case garbled]]
} -result 1

# a second record with a higher voltage and a lower junction peak
proc second_record {folder} {
    set text [support::read_file [file join $folder stress.dat]]
    set text [string map {-3.500000000e-01 -4.500000000e-01 " 1.400000000e+00\n" " 1.600000000e+00\n"} $text]
    set channel [open [file join $folder other.dat] w]
    puts -nonewline $channel $text
    close $channel
}

proc peaks {result} {
    lmap name {vmax_v peak_forward_mv} {support::figure $result $name}
}

proc notes {result} {
    lmap line [lsearch -all -inline -not -regexp [split [string trim [dict get $result stdout]] \n] {^\w+ = }] {
        string trim [join [lrange [split $line :] 1 end] :]
    }
}

test stress-2.1 {each figure is the worst of the records, in either order} -body {
    set folder [stress_case records]
    second_record $folder
    set first [support::run stress --peaks-only --record stress.dat --record other.dat $folder]
    set second [support::run stress --peaks-only --record other.dat --record stress.dat $folder]
    list [peaks $first] [peaks $second] [notes $first] [expr {[notes $first] eq [notes $second]}]
} -result {{2.25 400} {2.25 400} {{other.dat: xth.xcore.xmp |vgs|, 2.25 V at 20 ns} {stress.dat: xth.xcore.xmp source-body, 400 mV at 14.1 ns}} 1}

test stress-2.2 {peaks alone need no settled phase end and print no phase-end figure} -body {
    set folder [stress_case peaks]
    set text [support::read_file [file join $folder stress.dat]]
    set lines [split [string trim $text] \n]
    set flat [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lappend flat [lreplace $line 1 1 0.000000000e+00]
    }
    set channel [open [file join $folder stress.dat] w]
    puts $channel [join $flat \n]
    close $channel
    set result [support::run stress --peaks-only $folder]
    list [peaks $result] [dict exists [dict get $result figures] forward_mv] \
        [string match "*phase end*" [dict get $result stdout]] [support::refused [support::run stress $folder]]
} -result {{2.15 400} 0 0 1}

test stress-2.3 {a missing record is refused} -body {
    support::refused [support::run stress --peaks-only --record stress.dat --record other.dat [stress_case lost]]
} -result 1

test stress-2.4 {a record outside the run folder and an unknown option are refused} -body {
    set folder [stress_case options]
    list [support::refused [support::run stress --record ../stress.dat $folder]] \
        [support::refused [support::run stress --peaks $folder]]
} -result {1 1}

support::finish
