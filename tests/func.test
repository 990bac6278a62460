source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import tcltest::*

set levels {-0.9 -0.6 -0.3 -0.75 0.25 0.5 0.75 0.95}

# errors in V per hold, the first three being warm-up
proc func_record {name hold_errors {track_errors {}}} {
    set cycles [llength $hold_errors]
    if {$track_errors eq ""} {
        set track_errors [support::zeros $cycles]
    }
    set folder [support::folder $name]
    set columns [support::clocked $cycles [lrange $::levels 0 $cycles-1] $hold_errors $track_errors]
    support::write_table [file join $folder func.dat] [support::record_end $cycles] $columns
    return $folder
}

test func-1.1 {a held offset of +0.7 mV reads back} -body {
    support::figure [support::run func [func_record plus [lrepeat 8 0.0007]]] err_mv
} -match near -result {0.7 0.01}

test func-1.2 {a held offset of -0.7 mV reads back as a magnitude at its level} -body {
    set result [support::run func [func_record minus [concat {0 0 0} [lrepeat 5 -0.0007]]]]
    list [support::figure $result err_mv] [support::figure $result worst_level_mv]
} -result {0.7 -750}

test func-2.1 {the worst hold wins, early in the record} -body {
    set result [support::run func [func_record early {0.005 0.005 0.005 0.0004 -0.0013 0.0009 0.0011 -0.0002}]]
    list [support::figure $result err_mv] [support::figure $result worst_level_mv]
} -result {1.3 250}

test func-2.2 {the worst hold wins, late in the record} -body {
    set result [support::run func [func_record late {0.005 0.005 0.005 -0.0002 0.0011 0.0009 -0.0013 0.0004}]]
    list [support::figure $result err_mv] [support::figure $result worst_level_mv]
} -result {1.3 750}

test func-2.3 {warm-up holds are left out} -body {
    support::figure [support::run func [func_record warm {0.009 0.008 0.007 0.0001 0.0001 0.0001 0.0001 0.0002}]] err_mv
} -match near -result {0.2 1e-6}

test func-2.4 {a positive worst beats a smaller negative one} -body {
    set result [support::run func [func_record positive {0 0 0 0.0004 0.0013 -0.0012 0.0001 0.0002}]]
    list [support::figure $result err_mv] [support::figure $result worst_level_mv]
} -result {1.3 250}

test func-2.5 {a negative worst beats a smaller positive one} -body {
    set result [support::run func [func_record negative {0 0 0 0.0004 -0.0013 0.0012 0.0001 0.0002}]]
    list [support::figure $result err_mv] [support::figure $result worst_level_mv]
} -result {1.3 250}

# signed errors in the log

proc logged {result} {
    lmap line [split [string trim [dict get $result stdout]] \n] {
        if {![regexp {^held error at (\S+) mV differential: (\S+) mV$} $line -> level error]} {
            continue
        }
        list $level $error
    }
}

test func-2.6 {each counted hold is logged with its signed error at its level} -body {
    logged [support::run func [func_record signed {0.005 0.005 0.005 0.0004 -0.0013 0.0009 0.0011 -0.0002}]]
} -result {{-750.0 +0.4000} {+250.0 -1.3000} {+500.0 +0.9000} {+750.0 +1.1000} {+950.0 -0.2000}}

test func-2.7 {the staircase of the bench, nine levels from -1.0 to +1.0 V} -body {
    set nine {-1.0 -1.0 -1.0 -1.0 -0.75 -0.5 -0.25 0.0 0.25 0.5 0.75 1.0}
    set errors {0 0 0 0.0005 -0.0002 -0.0004 -0.0004 -0.0004 -0.0004 -0.0004 -0.0006 -0.0009}
    set folder [support::folder nine]
    set columns [support::clocked 12 $nine $errors [support::zeros 12]]
    support::write_table [file join $folder func.dat] [support::record_end 12] $columns
    set result [support::run func $folder]
    list [support::figure $result err_mv] [support::figure $result worst_level_mv] \
        [lmap pair [logged $result] {lindex $pair 0}]
} -result {0.9 1000 {-1000.0 -750.0 -500.0 -250.0 +0.0 +250.0 +500.0 +750.0 +1000.0}}

test func-3.1 {an inverted clock takes the track phases as holds} -body {
    set folder [func_record inverted [lrepeat 8 0.0007] [lrepeat 8 0.0003]]
    set normal [support::figure [support::run func $folder] err_mv]

    # flip the clk column of the same record
    set table [measure::read_table [file join $folder func.dat]]
    set channel [open [file join $folder func.dat] w]
    puts $channel "time clk vinp vinn outp outn"
    foreach t [dict get $table time] clk [dict get $table clk] vinp [dict get $table vinp] \
            vinn [dict get $table vinn] outp [dict get $table outp] outn [dict get $table outn] {
        puts $channel [format "%.9e %.9e %.9e %.9e %.9e %.9e" $t [expr {1.8 - $clk}] $vinp $vinn $outp $outn]
    }
    close $channel
    list $normal [support::figure [support::run func $folder] err_mv]
} -result {0.7 0.3}

test func-4.1 {three holds are not enough} -body {
    support::refused [support::run func [func_record short {0.001 0.001 0.001}]]
} -result 1

test func-4.2 {a missing output column is refused} -body {
    set folder [support::folder columns]
    set columns [support::clocked 5 [lrange $levels 0 4] [support::zeros 5] [support::zeros 5]]
    dict unset columns outn
    support::write_table [file join $folder func.dat] [support::record_end 5] $columns
    support::refused [support::run func $folder]
} -result 1

test func-4.3 {a garbled line is refused} -body {
    set folder [func_record garbled [lrepeat 5 0.0]]
    set text [support::read_file [file join $folder func.dat]]
    set lines [split $text \n]
    lset lines 20 [string map {e-01 e-0l} [lindex $lines 20]]
    set channel [open [file join $folder func.dat] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    set result [support::run func $folder]
    list [support::refused $result] [string match "*line 21*" [dict get $result stderr]]
} -result {1 1}

support::finish
