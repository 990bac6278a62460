source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import tcltest::*

proc case {name} {
    file join $support::cases tables $name
}

proc refusal {script args} {
    set folder [support::folder refusal]
    foreach {name source} $args {
        file copy [case $source] [file join $folder $name]
    }
    support::refused [support::run $script $folder]
}

# reading

test table-1.1 {columns come back by name, first of a repeated name} -body {
    set table [measure::read_table [case repeated.dat]]
    list [measure::column $table time] [measure::column $table clk] [measure::column $table xth.xhalfp.xbm.top]
} -result {{0.0 1e-10 2e-10} {1.8 1.8 0.0} {0.5 0.6 0.7}}

test table-1.2 {v(name) answers to name, a branch current keeps its own name} -body {
    set table [measure::read_table [case repeated.dat] {outp v1#branch}]
    list [lsort [dict keys $table]] [measure::column $table outp]
} -result {{outp time v1#branch} {0.9 0.91 0.92}}

test table-1.3 {only the wanted columns are kept} -body {
    lsort [dict keys [measure::read_table [case repeated.dat] {CLK}]]
} -result {clk time}

test table-1.4 {a missing column is refused} -body {
    measure::read_table [case repeated.dat] {outn}
} -returnCodes error -match glob -result {*has no column outn}

test table-1.5 {a missing file is refused} -body {
    measure::read_table [case absent.dat]
} -returnCodes error -match glob -result {cannot read *absent.dat}

test table-1.6 {a field that is not a number is refused} -body {
    measure::read_table [case garbled.dat]
} -returnCodes error -match glob -result {*line 3, field 2 is not a number (1.8e+0x)}

test table-1.7 {a short row is refused even when its wanted fields are there} -body {
    measure::read_table [case short_row.dat] {clk}
} -returnCodes error -match glob -result {*line 4 has 2 fields where the header has 3}

test table-1.8 {a long row is refused} -body {
    measure::read_table [case long_row.dat]
} -returnCodes error -match glob -result {*line 2 has 4 fields where the header has 3}

test table-1.9 {time that does not increase is refused} -body {
    measure::read_table [case time_back.dat]
} -returnCodes error -match glob -result {*time does not increase at line 4}

test table-1.10 {a single row is refused} -body {
    measure::read_table [case one_row.dat]
} -returnCodes error -match glob -result {*fewer than two rows}

test table-1.11 {nan is not a number} -body {
    measure::read_table [case nan.dat]
} -returnCodes error -match glob -result {*field 3 is not a number (nan)}

test table-1.12 {a garbled field in an unwanted column is still refused} -body {
    measure::read_table [case garbled.dat] {outp}
} -returnCodes error -match glob -result {*line 3, field 2 is not a number*}

# points

test point-1.1 {rising and falling crossings interpolate} -body {
    set time {0 1 2 3 4}
    set values {0 2 2 0 0}
    list [measure::crossings $time $values 0.5 rise] [measure::crossings $time $values 0.5 fall]
} -result {0.25 2.75}

test point-1.2 {cross finds the first crossing after a time} -body {
    set time {0 1 2 3 4 5}
    set values {0 1 0 1 0 1}
    list [measure::cross $time $values 0.5 rise 0.6] [measure::cross $time $values 0.5 fall 0]
} -result {2.5 1.5}

test point-1.3 {cross without a crossing is an error} -body {
    measure::cross {0 1 2} {0 1 2} 0.5 rise 1
} -returnCodes error -match glob -result {no rise crossing*}

test point-1.4 {value between samples} -body {
    measure::value_at {0 1 2} {0 10 0} 1.5
} -result 5.0

test point-1.5 {average is time weighted with interpolated ends} -body {
    # area 0.75 on the ramp and 2 on the flat, over 1.5
    measure::average {0 1 3} {0 2 2} 0.5 2
} -match near -result {1.8333333333 1e-9}

test point-1.6 {average over uneven samples} -body {
    measure::average {0 0.1 1 4} {1 1 1 4} 0 4
} -match near -result {2.125 1e-12}

test point-1.7 {average outside the record is an error} -body {
    measure::average {0 1} {0 1} 0.5 1.5
} -returnCodes error -match glob -result {*outside the record}

# windows

set time {0 1 2 3 4 5 6 7 8 9}
set clk  {0 0 2 2 0 0 2 2 0 0}

test window-1.1 {holds run from a falling clk to the next rise} -body {
    measure::holds $time $clk
} -result {{3.5 5.5}}

test window-1.2 {tracks run from a rising clk to the next fall} -body {
    measure::tracks $time $clk
} -result {{1.5 3.5} {5.5 7.5}}

test window-1.3 {an inverted clock swaps holds and tracks} -body {
    set inverted [lmap v $clk {expr {2 - $v}}]
    list [measure::holds $time $inverted] [measure::tracks $time $inverted]
} -result {{{1.5 3.5} {5.5 7.5}} {{3.5 5.5}}}

test window-1.4 {the midpoint follows the clock's own levels} -body {
    measure::holds $time [lmap v $clk {expr {0.4 + $v / 2.0}}]
} -result {{3.5 5.5}}

test window-1.5 {held value is the mean over the last nanosecond} -body {
    set time {0 10e-9 10.1e-9 20e-9 20.1e-9 30e-9 30.1e-9 40e-9}
    set clk  {1.8 1.8 0 0 1.8 1.8 0 0}
    set diff {0.1 0.1 0.3 0.5 0.5 0.5 0.5 0.5}
    # window 19.05 to 20.05 ns: a ramp from 0.4808 to 0.5, then flat
    measure::held $time $clk $diff
} -match near -result {0.4908838 1e-6}

support::finish
