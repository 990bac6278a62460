source [file join [file dirname [info script]] measure.tcl]

namespace eval feedthrough {
    # read from this long after the clock's fall (the sampling edge), to this
    # long before its rise, each end averaged over this span
    variable after 3e-9
    variable before 0.5e-9
    variable span 0.2e-9
    # holds before this time warm up
    variable warmup 60e-9
    # a hold counts where the input moves by at least this share of the
    # largest move, so that no share is read from a hold near a turn of the sine
    variable least 0.25
}

# Each hold after the warm-up as {start change_out change_in}: the held
# differential's change and the source's differential change from `after`
# past the clock's fall to `before` ahead of its rise.
proc feedthrough::drifts {table} {
    variable after
    variable before
    variable span
    variable warmup
    set time [measure::column $table time]
    set output [measure::difference [measure::column $table outp] [measure::column $table outn]]
    set input [measure::difference [measure::column $table vinp] [measure::column $table vinn]]
    set drifts {}
    foreach window [measure::holds $time [measure::column $table clk]] {
        lassign $window start end
        if {$start < $warmup} {
            continue
        }
        set from [expr {$start + $after}]
        set to [expr {$end - $before}]
        if {$to - $span <= $from + $span} {
            measure::fail "the hold from [format %.6g $start] s is too short to read"
        }
        set out_change [expr {[measure::average $time $output [expr {$to - $span}] $to]
                              - [measure::average $time $output $from [expr {$from + $span}]]}]
        set in_change [expr {[measure::average $time $input [expr {$to - $span}] $to]
                             - [measure::average $time $input $from [expr {$from + $span}]]}]
        lappend drifts [list $start $out_change $in_change]
    }
    if {[llength $drifts] < 2} {
        measure::fail "[llength $drifts] holds after the warm-up, at least two are needed"
    }
    return $drifts
}

# The largest drift as a share of the input's change over the same time,
# in %, over the holds whose input moves by at least `least` of the largest
# move: {share signed_share drift_mv}, the signed share at that hold and the
# largest drift of any hold.
proc feedthrough::share {drifts} {
    variable least
    set largest 0.0
    set drift 0.0
    foreach hold $drifts {
        lassign $hold start out_change in_change
        set largest [expr {max($largest, abs($in_change))}]
        set drift [expr {max($drift, abs($out_change))}]
    }
    if {$largest < 1e-3} {
        measure::fail "the input moves by [format %.3g $largest] V at most within a hold, too little to read a share"
    }
    set share -1.0
    foreach hold $drifts {
        lassign $hold start out_change in_change
        if {abs($in_change) < $least * $largest} {
            continue
        }
        set this [expr {100.0 * $out_change / $in_change}]
        if {abs($this) > $share} {
            set share [expr {abs($this)}]
            set signed $this
        }
        measure::note [format "hold from %.3f ns: held differential %+.4f mV for an input change of %+.4f V, %+.4f %%" \
            [expr {$start * 1e9}] [expr {$out_change * 1e3}] $in_change $this]
    }
    list $share $signed [expr {$drift * 1e3}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    measure::run {
        set folder [measure::folder $argv]
        set table [measure::read_table [file join $folder feedthrough.dat] [measure::common_columns]]
        lassign [feedthrough::share [feedthrough::drifts $table]] share signed drift
        list share_pct $share signed_pct $signed drift_mv $drift
    }
}
