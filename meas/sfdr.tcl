source [file join [file dirname [info script]] measure.tcl]

proc read_samples {path} {
    if {[catch {open $path r} channel]} {
        measure::fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set samples {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[scan $line "%g%n" value end] != 2 || $end != [string length $line]} {
            measure::fail "$path: line $line_number is not a single number"
        }
        lappend samples $value
    }
    return $samples
}

measure::run {
    set points 64
    set bin 31
    set samples_file ""
    set arguments {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set argument [lindex $argv $i]
        switch -- $argument {
            --points - --bin - --samples {
                if {$i + 1 >= [llength $argv]} {
                    measure::fail "$argument needs a value"
                }
                set value [lindex $argv [incr i]]
                if {$argument eq "--samples"} {
                    set samples_file $value
                } elseif {![string is integer -strict $value] || $value < 1} {
                    measure::fail "$argument takes a positive integer, not $value"
                } elseif {$argument eq "--points"} {
                    set points $value
                    set points_given 1
                } else {
                    set bin $value
                }
            }
            default {
                lappend arguments $argument
            }
        }
    }

    if {$samples_file ne ""} {
        if {[llength $arguments] > 0} {
            measure::fail "unexpected arguments: $arguments"
        }
        set samples [read_samples $samples_file]
        if {[info exists points_given] && [llength $samples] != $points} {
            measure::fail "$samples_file holds [llength $samples] samples, not $points"
        }
        list sfdr_db [measure::sfdr $samples $bin] sndr_db [measure::sndr $samples $bin]
    } else {
        set folder [measure::folder $arguments]
        set table [measure::read_table [file join $folder sfdr.dat] [measure::common_columns]]
        set held [lmap sample [measure::hold_samples $table] {lindex $sample 2}]
        if {[llength $held] < $points} {
            measure::fail "[llength $held] complete holds, $points are needed"
        }
        lassign [measure::spur [lrange $held end-[expr {$points - 1}] end] $bin] sfdr spur_bin
        list sfdr_db $sfdr spur_bin $spur_bin
    }
}
