package require tcltest

namespace eval support {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable period 20.0
}

source [file join $support::root meas measure.tcl]

# Run alone, a test file would write into the work tree, so its scratch
# folder is moved to /tmp and removed at the end.
tcltest::configure {*}$::argv
if {[file normalize [tcltest::temporaryDirectory]] eq [file normalize [pwd]]} {
    set support::own_scratch [file join /tmp muntrackhold-tests-[pid]]
    file mkdir $support::own_scratch
    tcltest::configure -tmpdir $support::own_scratch
}

# waveforms, as flat {time value ...} lists in ns, held flat outside

proc support::steps {start transitions} {
    set points [list 0.0 $start]
    set value $start
    foreach {t duration next} $transitions {
        lappend points $t $value [expr {$t + $duration}] $next
        set value $next
    }
    return $points
}

proc support::at {points t} {
    set t0 [lindex $points 0]
    set v0 [lindex $points 1]
    if {$t <= $t0} {
        return $v0
    }
    foreach {t1 v1} [lrange $points 2 end] {
        if {$t <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

proc support::breaks {points} {
    set times {}
    foreach {t v} $points {
        lappend times $t
    }
    return $times
}

# weighted sum of waveforms, exact because it breaks wherever any of them does
proc support::sum {args} {
    set times {}
    foreach {weight points} $args {
        lappend times {*}[breaks $points]
    }
    set result {}
    foreach t [lsort -real -unique $times] {
        set value 0.0
        foreach {weight points} $args {
            set value [expr {$value + $weight * [at $points $t]}]
        }
        lappend result $t $value
    }
    return $result
}

proc support::constant {value} {
    list 0.0 $value
}

# Times are kept on a 1 fs grid so that no two rows print alike.
proc support::write_table {path end columns {step 0.5}} {
    set grid {}
    for {set t 0.0} {$t <= $end} {set t [expr {$t + $step}]} {
        lappend grid [expr {round($t * 1e6)}]
    }
    lappend grid [expr {round($end * 1e6)}]
    foreach {name points} $columns {
        foreach t [breaks $points] {
            if {$t <= $end} {
                lappend grid [expr {round($t * 1e6)}]
            }
        }
    }
    set grid [lsort -integer -unique $grid]

    set channel [open $path w]
    puts $channel " [join [concat time [dict keys $columns]] {  }]"
    foreach femtoseconds $grid {
        set t [expr {$femtoseconds * 1e-6}]
        set row [list [format %.9e [expr {$femtoseconds * 1e-15}]]]
        foreach {name points} $columns {
            lappend row [format %.9e [at $points $t]]
        }
        puts $channel " [join $row {  }]"
    }
    close $channel
    return $path
}

# clocking: track while clk is high, rising at rise(k), falling half a period later

proc support::rise {k} {
    variable period
    expr {2.0 + $k * $period}
}

proc support::fall {k} {
    variable period
    expr {2.0 + $k * $period + $period / 2.0}
}

proc support::clock_wave {cycles {high 1.8}} {
    set transitions {}
    for {set k 0} {$k <= $cycles} {incr k} {
        lappend transitions [expr {[rise $k] - 0.05}] 0.1 $high
        if {$k < $cycles} {
            lappend transitions [expr {[fall $k] - 0.05}] 0.1 0.0
        }
    }
    steps 0.0 $transitions
}

proc support::record_end {cycles} {
    expr {[rise $cycles] + 2.0}
}

# A clocked record: the input differential moves to levels(k) early in track
# k, the output follows it with error track_errors(k) at the end of the track
# and with hold_errors(k) through hold k.
proc support::clocked {cycles levels hold_errors track_errors {common 0.9}} {
    set input {}
    set error {}
    for {set k 0} {$k < $cycles} {incr k} {
        lappend input [expr {[rise $k] + 2.0}] 0.2 [lindex $levels $k]
        lappend error [expr {[rise $k] + 0.2}] 0.2 [lindex $track_errors $k]
        lappend error [fall $k] 0.1 [lindex $hold_errors $k]
        lappend error [rise [expr {$k + 1}]] 0.1 0.0
    }
    set differential [steps [lindex $levels 0] $input]
    set offset [steps 0.0 $error]
    set vinp [sum 1.0 [constant $common] 0.5 $differential]
    set vinn [sum 1.0 [constant $common] -0.5 $differential]
    dict create \
        clk [clock_wave $cycles] \
        vinp $vinp \
        vinn $vinn \
        outp [sum 1.0 $vinp 0.5 $offset] \
        outn [sum 1.0 $vinn -0.5 $offset]
}

proc support::zeros {count} {
    lrepeat $count 0.0
}

# running the scripts

proc support::folder {name} {
    set path [file join [tcltest::temporaryDirectory] [file rootname [file tail [info script]]]-$name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc support::run {script args} {
    variable root
    set scratch [folder scratch]
    file mkdir $scratch
    set out [file join $scratch stdout]
    set err [file join $scratch stderr]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root meas $script.tcl] {*}$args > $out 2> $err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            error $message
        }
    }
    set result [dict create status $status stdout [read_file $out] stderr [read_file $err]]
    set figures [dict create]
    foreach line [split [dict get $result stdout] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    dict set result figures $figures
    return $result
}

proc support::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc support::figure {result name} {
    if {[dict get $result status] != 0} {
        return "failed: [string trim [dict get $result stderr]]"
    }
    if {![dict exists $result figures $name]} {
        return "no $name in: [dict get $result stdout]"
    }
    dict get $result figures $name
}

# a failure prints a reason and no figure
proc support::refused {result} {
    expr {[dict get $result status] != 0
          && [dict size [dict get $result figures]] == 0
          && [string trim [dict get $result stderr]] ne ""}
}

tcltest::customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}

proc support::finish {} {
    set prefix [file rootname [file tail [info script]]]-
    foreach path [glob -nocomplain -directory [tcltest::temporaryDirectory] $prefix*] {
        file delete -force $path
    }
    tcltest::cleanupTests
    if {[info exists support::own_scratch]} {
        file delete -force $support::own_scratch
    }
}
