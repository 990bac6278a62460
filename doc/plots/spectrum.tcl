source [file join [file dirname [file normalize [info script]]] .. .. meas measure.tcl]

# spectrum of a held record in dB below its largest bin, one line per bin
measure::run {
    lassign $argv samples_path bin output
    if {[llength $argv] != 3} {
        measure::fail "usage: tclsh doc/plots/spectrum.tcl SAMPLES BIN OUTPUT"
    }
    set channel [open $samples_path r]
    set samples [regexp -all -inline {\S+} [read $channel]]
    close $channel
    set power [measure::spectrum $samples]
    set signal [lindex $power $bin]
    if {$signal <= 0.0} {
        measure::fail "bin $bin of $samples_path holds no power"
    }
    set n [llength $samples]
    set channel [open $output w]
    for {set k 1} {$k < [llength $power]} {incr k} {
        set level [expr {max([lindex $power $k], 1e-30)}]
        puts $channel [format "%.6f %.3f" [expr {49.9712 * $k / $n}] [expr {10.0 * log10($level / $signal)}]]
    }
    close $channel
    list sndr_db [measure::sndr $samples $bin]
}
