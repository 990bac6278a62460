source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import tcltest::*

source [file join $support::root meas bench_table.tcl]

set folder [file join $support::cases bench_table]

# The table is read from the logs that `make benches` writes, one a bench.

test bench_table-1.1 {a bench's figures and rows come back from its log} -body {
    bench_table::read_log $folder hold
} -result {{err_mv -0.034 order_ps 90.7 track_ns 9.10} {{row order_margin, met on the schematic: 90.7 ps (at least 20) at tt}}}

test bench_table-1.2 {the table lists each figure and returns 0} -body {
    bench_table::main $folder hold
} -output "bench      figure                   value\nhold       err_mv                   -0.034\nhold       order_ps                 90.7\nhold       track_ns                 9.10\nrow order_margin, met on the schematic: 90.7 ps (at least 20) at tt\n" -result 0

test bench_table-2.1 {a missing log fails} -body {
    bench_table::main $folder {hold clocking}
} -output * -match glob -errorOutput "*clocking: no log*" -result 1

test bench_table-2.2 {a log without figures fails} -body {
    bench_table::read_log $folder power
} -returnCodes error -result "power: its log prints no figures ([file join $folder power.log])"

test bench_table-2.3 {a figure that does not read as name=value fails} -body {
    bench_table::read_log $folder garbled
} -returnCodes error -result "garbled: cannot read the figure 'order ps 90.7'"

test bench_table-2.4 {a bench that exited with an error fails the table, with its figures still listed} -setup {
    set scratch [support::folder bench_status]
    file copy [file join $folder hold.log] [file join $scratch hold.log]
    set channel [open [file join $scratch hold.status] w]
    puts $channel 1
    close $channel
} -body {
    bench_table::main $scratch hold
} -cleanup {
    file delete -force $scratch
} -output "*hold       err_mv*" -match glob -errorOutput "hold: exit 1\n" -result 1

cleanupTests
