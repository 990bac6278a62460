source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set folder [measure::folder $argv]
    set table [measure::read_table [file join $folder settle.dat] [measure::common_columns]]
    set time [measure::column $table time]
    set output [measure::difference [measure::column $table outp] [measure::column $table outn]]
    set input [measure::difference [measure::column $table vinp] [measure::column $table vinn]]

    # the first three periods are warm-up
    set windows [lrange [measure::tracks $time [measure::column $table clk]] 2 end]
    if {[llength $windows] == 0} {
        measure::fail "no complete track phase after the first three periods"
    }

    set worst -1.0
    foreach window $windows {
        set end [lindex $window 1]
        set error [expr {abs([measure::value_at $time $output $end] - [measure::value_at $time $input $end])}]
        if {$error > $worst} {
            set worst $error
        }
    }
    list err_mv [expr {$worst * 1e3}]
}
