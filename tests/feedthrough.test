source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import tcltest::*

tcltest::customMatch near3 {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach pair $expected value $actual {
        lassign $pair wanted tolerance
        if {![string is double -strict $value] || abs($value - $wanted) > $tolerance} { return 0 }
    }
    return 1
}}}

# A record in which the input differential ramps by changes(k) within hold k
# and the held differential drifts by shares(k) (in %) of that, both from
# 1 ns after the clock's fall over 8 ns, so that the read part of the hold
# (3 ns after the fall to 0.5 ns before the rise) sees the same share. A
# settling tail of tail V ends 2.5 ns after the fall of every hold.
proc feedthrough_record {name changes shares {tail 0.0}} {
    set cycles [expr {[llength $changes] + 3}]
    set input {}
    set drift {}
    set settling {}
    for {set k 0} {$k < $cycles} {incr k} {
        lappend settling [support::fall $k] 0.1 $tail
        lappend settling [expr {[support::fall $k] + 2.0}] 0.5 0.0
    }
    set level 0.0
    set held 0.0
    for {set k 3} {$k < $cycles} {incr k} {
        set change [lindex $changes [expr {$k - 3}]]
        set share [lindex $shares [expr {$k - 3}]]
        set level [expr {$level + $change}]
        set held [expr {$held + $share / 100.0 * $change}]
        lappend input [expr {[support::fall $k] + 1.0}] 8.0 $level
        lappend drift [expr {[support::fall $k] + 1.0}] 8.0 $held
    }
    set differential [support::steps 0.0 $input]
    set offset [support::sum 1.0 [support::steps 0.0 $drift] 1.0 [support::steps 0.0 $settling]]
    set vinp [support::sum 1.0 [support::constant 0.9] 0.5 $differential]
    set vinn [support::sum 1.0 [support::constant 0.9] -0.5 $differential]
    set columns [dict create \
        clk [support::clock_wave $cycles] \
        vinp $vinp \
        vinn $vinn \
        outp [support::sum 1.0 [support::constant 0.9] 0.5 $offset] \
        outn [support::sum 1.0 [support::constant 0.9] -0.5 $offset]]
    set folder [support::folder $name]
    support::write_table [file join $folder feedthrough.dat] [support::record_end $cycles] $columns
    return $folder
}

test feedthrough-1.1 {a known drift reads as its share of the input's change} -body {
    set result [support::run feedthrough [feedthrough_record known {0.8 -0.6 0.4} {0.3 0.3 0.3}]]
    list [support::figure $result share_pct] [support::figure $result signed_pct] [support::figure $result drift_mv]
} -match near3 -result {{0.3 1e-6} {0.3 1e-6} {1.77 1e-6}}

test feedthrough-1.2 {a drift of the other sign reads as its size, the sign kept apart} -body {
    set result [support::run feedthrough [feedthrough_record other {0.8 -0.6 0.4} {-0.2 -0.1 -0.05}]]
    list [support::figure $result share_pct] [support::figure $result signed_pct]
} -match near3 -result {{0.2 1e-6} {-0.2 1e-6}}

test feedthrough-1.3 {the largest share counts, in whichever hold it comes} -body {
    set result [support::run feedthrough [feedthrough_record largest {0.8 -0.6 0.4} {0.01 -0.07 0.02}]]
    list [support::figure $result share_pct] [support::figure $result signed_pct]
} -match near3 -result {{0.07 1e-6} {-0.07 1e-6}}

test feedthrough-1.4 {a hold whose input barely moves gives no share} -body {
    set result [support::run feedthrough [feedthrough_record still {0.8 -0.6 0.05} {0.3 0.3 5.0}]]
    support::figure $result share_pct
} -match near3 -result {{0.3 1e-6}}

test feedthrough-1.5 {a settling tail that ends 2.5 ns after the clock's fall is not read} -body {
    set result [support::run feedthrough [feedthrough_record tail {0.8 -0.6 0.4} {0.3 0.3 0.3} 0.002]]
    list [support::figure $result share_pct] [support::figure $result drift_mv]
} -match near3 -result {{0.3 1e-6} {1.77 1e-6}}

test feedthrough-2.1 {a missing file is refused} -body {
    support::refused [support::run feedthrough [support::folder empty]]
} -result 1

test feedthrough-2.2 {a garbled file is refused} -setup {
    set folder [support::folder garbled]
    set channel [open [file join $folder feedthrough.dat] w]
    puts $channel " time  clk  vinp  vinn  outp  outn"
    puts $channel " 0.0  1.8  0.9  0.9  0.9"
    puts $channel " 1e-9  1.8  0.9  0.9  0.9  zero"
    close $channel
} -body {
    support::refused [support::run feedthrough $folder]
} -result 1

test feedthrough-2.3 {a record too short for two holds after the warm-up is refused} -body {
    support::refused [support::run feedthrough [feedthrough_record short {0.8} {0.3}]]
} -result 1

test feedthrough-2.4 {an input that does not move is refused} -body {
    support::refused [support::run feedthrough [feedthrough_record flat {0.0 0.0} {0.3 0.3}]]
} -result 1

support::finish
