source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set folder [measure::folder $argv]
    set table [measure::read_table [file join $folder func.dat] [measure::common_columns]]

    # the first three holds are warm-up
    set samples [lrange [measure::hold_samples $table] 3 end]
    if {[llength $samples] == 0} {
        measure::fail "fewer than four complete holds in the record"
    }

    set worst -1.0
    foreach sample $samples {
        lassign $sample start end held input
        set error [expr {$held - $input}]
        measure::note [format "held error at %+.1f mV differential: %+.4f mV" [expr {$input * 1e3}] [expr {$error * 1e3}]]
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
            set level $input
        }
    }
    list err_mv [expr {$worst * 1e3}] worst_level_mv [expr {$level * 1e3}]
}
