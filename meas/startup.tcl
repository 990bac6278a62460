source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set folder [measure::folder $argv]
    set table [measure::read_table [file join $folder startup.dat] [concat [measure::common_columns] vdd]]
    set time [measure::column $table time]
    set vdd [measure::column $table vdd]

    # supply up
    set final [lindex $vdd end]
    if {$final <= 0.0} {
        measure::fail "the supply does not settle above 0 V"
    }
    set threshold [expr {0.9 * $final}]
    if {[lindex $vdd 0] >= $threshold} {
        set ready [lindex $time 0]
    } else {
        set ready [measure::cross $time $vdd $threshold rise [lindex $time 0]]
    }

    set samples {}
    foreach sample [measure::hold_samples $table] {
        if {[lindex $sample 0] > $ready} {
            lappend samples $sample
        }
    }
    if {[llength $samples] < 5} {
        measure::fail "[llength $samples] complete holds after the supply is up, 5 are needed"
    }

    # the fifth hold stands for the settled value
    set third [lindex $samples 2 2]
    lassign [lindex $samples 4] start end fifth input
    list delta_mv [expr {abs($third - $fifth) * 1e3}] final_err_mv [expr {abs($fifth - $input) * 1e3}]
}
