source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import tcltest::*

# the bench's order: 0.5 V for five holds, then 0.25 V and 1.0 V for three holds each
set bench_levels [concat [lrepeat 5 0.5] [lrepeat 3 0.25] [lrepeat 3 1.0]]

# held errors in V at 0.25, 0.5 and 1.0 V, placed on every hold at that level
proc comp_file {folder name levels errors {early {}}} {
    set holds [lmap level $levels {dict get $errors $level}]
    foreach {index error} $early {
        lset holds $index $error
    }
    set cycles [llength $levels]
    set columns [support::clocked $cycles $levels $holds [support::zeros $cycles]]
    support::write_table [file join $folder $name] [support::record_end $cycles] $columns
}

set on {0.25 0.0001 0.5 0.0002 1.0 0.0006}
set off {0.25 -0.0004 0.5 -0.0016 1.0 -0.0024}

proc comp_case {name {levels {}} {on {}} {off {}}} {
    foreach variable {levels on off} global {bench_levels on off} {
        if {[set $variable] eq ""} {
            set $variable [set ::$global]
        }
    }
    set folder [support::folder $name]
    comp_file $folder comp_on.dat $levels $on
    comp_file $folder comp_off.dat $levels $off
    return $folder
}

set levels_names {err_on_250_mv err_off_250_mv err_on_500_mv err_off_500_mv err_on_1000_mv err_off_1000_mv}
set residual_names {residual_250_pct residual_pct residual_1000_pct}

# slopes of the errors above: on 0.2 / (7 / 24), off -0.73333 / (7 / 24) in mV per V
set slope_on [expr {0.2 / (7.0 / 24.0)}]
set slope_off [expr {-0.7333333333 / (7.0 / 24.0)}]

# known answers

test comp-1.1 {signed errors at each level} -body {
    set result [support::run comp [comp_case known]]
    lmap name $levels_names {support::figure $result $name}
} -result {0.1 -0.4 0.2 -1.6 0.6 -2.4}

test comp-1.2 {residual at each level} -body {
    lmap name $residual_names {support::figure $result $name}
} -result {25 12.5 25}

test comp-1.3 {slope of the error with the dummies enabled} -body {
    support::figure $result slope_on_mv_per_v
} -match near -result [list $slope_on 1e-4]

test comp-1.4 {slope of the error with the dummies disabled} -body {
    support::figure $result slope_off_mv_per_v
} -match near -result [list $slope_off 1e-4]

test comp-1.5 {slope residual} -body {
    support::figure $result slope_residual_pct
} -match near -result [list [expr {100.0 * abs($slope_on / $slope_off)}] 1e-3]

test comp-1.6 {the slope residual is 27.27 %, a magnitude} -body {
    support::figure $result slope_residual_pct
} -match near -result {27.27 0.01}

test comp-1.7 {a compensated slope of the other sign gives the same magnitude} -body {
    set result [support::run comp [comp_case sign {} {0.25 -0.0001 0.5 -0.0002 1.0 -0.0006}]]
    list [support::figure $result slope_residual_pct] [support::figure $result err_on_1000_mv]
} -match glob -result {27.27* -0.6}

# picking holds

test comp-2.1 {warm-up holds at 0.5 V are left out, the last hold at each level counts} -body {
    set folder [support::folder warm]
    comp_file $folder comp_on.dat $bench_levels $on {0 0.005 1 0.004 2 0.003 5 0.002 8 0.001}
    comp_file $folder comp_off.dat $bench_levels $off {0 -0.005 3 -0.004 6 -0.003 9 -0.002}
    set result [support::run comp $folder]
    lmap name $levels_names {support::figure $result $name}
} -result {0.1 -0.4 0.2 -1.6 0.6 -2.4}

test comp-2.2 {levels are found by value, with 1.0 V first} -body {
    set reversed [concat [lrepeat 3 1.0] [lrepeat 3 0.25] [lrepeat 5 0.5]]
    set result [support::run comp [comp_case reversed $reversed]]
    concat [lmap name $levels_names {support::figure $result $name}] [support::figure $result residual_pct]
} -result {0.1 -0.4 0.2 -1.6 0.6 -2.4 12.5}

test comp-2.3 {errors that grow toward 0.25 V turn the slopes over} -body {
    set result [support::run comp [comp_case falling {} \
        {0.25 0.0006 0.5 0.0002 1.0 0.0001} {0.25 -0.0024 0.5 -0.0016 1.0 -0.0004}]]
    list [expr {[support::figure $result slope_on_mv_per_v] < 0}] \
        [expr {[support::figure $result slope_off_mv_per_v] > 0}] \
        [support::figure $result residual_250_pct] [support::figure $result residual_1000_pct]
} -result {1 1 25 25}

# refusals

test comp-3.1 {a zero error without dummies is refused} -body {
    support::refused [support::run comp [comp_case zero {} {} {0.25 -0.0004 0.5 0.0 1.0 -0.0024}]]
} -result 1

test comp-3.2 {a flat error without dummies is refused} -body {
    support::refused [support::run comp [comp_case flat {} {} {0.25 -0.0004 0.5 -0.0004 1.0 -0.0004}]]
} -result 1

test comp-3.3 {a missing record is refused} -body {
    set folder [comp_case missing]
    file delete [file join $folder comp_off.dat]
    support::refused [support::run comp $folder]
} -result 1

test comp-3.4 {a record without the 1.0 V level is refused} -body {
    set short [concat [lrepeat 5 0.5] [lrepeat 3 0.25]]
    set result [support::run comp [comp_case short $short]]
    list [support::refused $result] [string match "*no complete hold at 1.0 V*" [dict get $result stderr]]
} -result {1 1}

test comp-3.5 {a level held for one hold only is refused} -body {
    set single [concat [lrepeat 5 0.5] 1.0 [lrepeat 3 0.25]]
    set result [support::run comp [comp_case single $single]]
    list [support::refused $result] [string match "*1.0 V differential for a single hold*" [dict get $result stderr]]
} -result {1 1}

test comp-3.6 {a garbled line is refused} -body {
    set folder [comp_case garbled]
    set path [file join $folder comp_on.dat]
    set lines [split [support::read_file $path] \n]
    lset lines 40 [string map {e- x-} [lindex $lines 40]]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    set result [support::run comp $folder]
    list [support::refused $result] [string match "*line 41*" [dict get $result stderr]]
} -result {1 1}

support::finish
