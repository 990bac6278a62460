source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import tcltest::*

proc comp_file {folder name pedestal} {
    set columns [support::clocked 4 [lrepeat 4 0.5] [lrepeat 4 $pedestal] [support::zeros 4]]
    support::write_table [file join $folder $name] [support::record_end 4] $columns
}

test comp-1.1 {residual of the compensated error} -body {
    set folder [support::folder residual]
    comp_file $folder comp_on.dat 0.0002
    comp_file $folder comp_off.dat -0.0016
    set result [support::run comp $folder]
    lmap name {err_on_mv err_off_mv residual_pct} {support::figure $result $name}
} -result {0.2 -1.6 12.5}

test comp-1.2 {a zero error without dummies is refused} -body {
    set folder [support::folder zero]
    comp_file $folder comp_on.dat 0.0002
    comp_file $folder comp_off.dat 0.0
    support::refused [support::run comp $folder]
} -result 1

test comp-1.3 {a missing record is refused} -body {
    set folder [support::folder missing]
    comp_file $folder comp_on.dat 0.0002
    support::refused [support::run comp $folder]
} -result 1

support::finish
