source [file join [file dirname [info script]] measure.tcl]

proc last_hold_error {path} {
    set samples [measure::hold_samples [measure::read_table $path [measure::common_columns]]]
    if {[llength $samples] == 0} {
        measure::fail "no complete hold in $path"
    }
    lassign [lindex $samples end] start end held input
    expr {($held - $input) * 1e3}
}

measure::run {
    set folder [measure::folder $argv]
    set on [last_hold_error [file join $folder comp_on.dat]]
    set off [last_hold_error [file join $folder comp_off.dat]]
    if {$off == 0.0} {
        measure::fail "the error without compensation is exactly zero"
    }
    list err_on_mv $on err_off_mv $off residual_pct [expr {100.0 * abs($on) / abs($off)}]
}
