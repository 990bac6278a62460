source [file join [file dirname [info script]] measure.tcl]

namespace eval comp {
    variable levels {250 0.25 500 0.5 1000 1.0}
    variable tolerance 1e-3
}

# signed error in mV at each level, from the last hold of a run of at least two at that level
proc comp::level_errors {path} {
    variable levels
    variable tolerance
    set samples [measure::hold_samples [measure::read_table $path [measure::common_columns]]]
    set errors [dict create]
    dict for {tag level} $levels {
        set last -1
        for {set i 0} {$i < [llength $samples]} {incr i} {
            if {abs([lindex $samples $i 3] - $level) <= $tolerance} {
                set last $i
            }
        }
        if {$last < 0} {
            measure::fail "$path has no complete hold at $level V differential"
        }
        if {$last == 0 || abs([lindex $samples $last-1 3] - $level) > $tolerance} {
            measure::fail "$path holds $level V differential for a single hold only"
        }
        lassign [lindex $samples $last] start end held input
        dict set errors $tag [expr {($held - $input) * 1e3}]
    }
    return $errors
}

# least-squares slope of the error in mV against the level in V
proc comp::slope {errors} {
    variable levels
    set count [dict size $levels]
    set mean_x 0.0
    set mean_y 0.0
    dict for {tag level} $levels {
        set mean_x [expr {$mean_x + $level / $count}]
        set mean_y [expr {$mean_y + [dict get $errors $tag] / $count}]
    }
    set sxy 0.0
    set sxx 0.0
    dict for {tag level} $levels {
        set sxy [expr {$sxy + ($level - $mean_x) * ([dict get $errors $tag] - $mean_y)}]
        set sxx [expr {$sxx + ($level - $mean_x) ** 2}]
    }
    expr {$sxy / $sxx}
}

# Below 1 uV, or 1 uV per V, without compensation the ratio would be one of
# rounding noise in the record, so the residual is refused there.
proc comp::residual {on off what} {
    if {abs($off) < 1e-3} {
        measure::fail "the $what without compensation is below 1e-3 ([format %.3g $off])"
    }
    expr {100.0 * abs($on) / abs($off)}
}

measure::run {
    set folder [measure::folder $argv]
    set on [comp::level_errors [file join $folder comp_on.dat]]
    set off [comp::level_errors [file join $folder comp_off.dat]]

    set figures {}
    foreach tag [dict keys $comp::levels] {
        lappend figures err_on_${tag}_mv [dict get $on $tag] err_off_${tag}_mv [dict get $off $tag]
    }
    foreach tag [dict keys $comp::levels] {
        set name [expr {$tag == 500 ? "residual_pct" : "residual_${tag}_pct"}]
        lappend figures $name [comp::residual [dict get $on $tag] [dict get $off $tag] "error at $tag mV"]
    }
    set slope_on [comp::slope $on]
    set slope_off [comp::slope $off]
    lappend figures slope_on_mv_per_v $slope_on slope_off_mv_per_v $slope_off \
        slope_residual_pct [comp::residual $slope_on $slope_off "error slope"]
}
