source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import tcltest::*

# The supply ramps over 20 to 40 ns, so it reaches 90 % at 38 ns and hold 2
# (starting at 52 ns) is the first one counted.
proc startup_record {name hold_errors} {
    set cycles [llength $hold_errors]
    set folder [support::folder $name]
    set columns [support::clocked $cycles [lrepeat $cycles 0.5] $hold_errors [support::zeros $cycles]]
    dict set columns vdd [support::steps 0.0 {20.0 20.0 1.8}]
    support::write_table [file join $folder startup.dat] [support::record_end $cycles] $columns
    return $folder
}

set errors {0.006 0.005 0.004 0.003 0.0012 0.001 -0.0003 0.002 0.0025}

test startup-1.1 {holds are counted from the supply reaching 90 %} -body {
    set result [support::run startup [startup_record counted $errors]]
    list [support::figure $result delta_mv] [support::figure $result final_err_mv]
} -result {1.5 0.3}

test startup-1.2 {fewer than five holds after power-up are refused} -body {
    support::refused [support::run startup [startup_record short [lrange $errors 0 5]]]
} -result 1

test startup-1.3 {a missing supply column is refused} -body {
    set folder [startup_record novdd [lrange $errors 0 3]]
    set columns [support::clocked 4 [lrepeat 4 0.5] [support::zeros 4] [support::zeros 4]]
    support::write_table [file join $folder startup.dat] [support::record_end 4] $columns
    support::refused [support::run startup $folder]
} -result 1

support::finish
