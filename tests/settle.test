source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import tcltest::*

# a 2 V differential step at every cycle
proc settle_record {name track_errors} {
    set cycles [llength $track_errors]
    set levels [lmap k [lrange {0 1 2 3 4 5 6 7 8 9} 0 $cycles-1] {expr {$k % 2 ? 1.0 : -1.0}}]
    set folder [support::folder $name]
    set columns [support::clocked $cycles $levels [lrepeat $cycles 0.002] $track_errors]
    support::write_table [file join $folder settle.dat] [support::record_end $cycles] $columns
    return $folder
}

test settle-1.1 {the worst track end wins, early in the record} -body {
    support::figure [support::run settle [settle_record early {0.05 0.05 -0.0008 0.0002 0.0005 0.0001}]] err_mv
} -match near -result {0.8 1e-6}

test settle-1.2 {the worst track end wins, late in the record} -body {
    support::figure [support::run settle [settle_record late {0.05 0.05 0.0001 0.0005 0.0002 -0.0008}]] err_mv
} -match near -result {0.8 1e-6}

test settle-1.3 {the error is taken at the clk fall, not in the hold} -body {
    support::figure [support::run settle [settle_record fall {0 0 0.0003 0.0003 0.0003 0.0003}]] err_mv
} -match near -result {0.3 1e-6}

test settle-2.1 {two whole tracks, both warm-up, are not enough} -body {
    support::refused [support::run settle [settle_record short {0 0}]]
} -result 1

test settle-2.2 {a missing file is refused} -body {
    support::refused [support::run settle [support::folder empty]]
} -result 1

support::finish
