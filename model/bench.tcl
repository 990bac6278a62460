source [file join [file dirname [file normalize [info script]]] .. meas measure.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

# the record of benches/record.sp
set points 32
set cycles 15
set warmup_holds 3

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        measure::fail "$name is not set; the model bench runs under signoff"
    }
    return $::env($name)
}

# A program that fails, or whose output names an error, stops the bench.
proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        measure::fail "[file tail [lindex $args 0]] failed, see $log: [lindex [split $message \n] 0]"
    }
}

# the transistor record, on the circuit of this run, started in the background:
# it shares nothing with the characterisation, so the two run side by side on
# two cores, one thread each, and the bench waits for it once the model has run
proc transistor_start {folder header netlist} {
    set channel [open [file join $::root benches record.sp] r]
    set lines [split [read $channel] \n]
    close $channel

    set deck [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\""]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> target]} {
            set line ".include \"[file normalize [file join $::root benches $target]]\""
        }
        lappend deck $line
    }
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $deck \n]
    close $channel

    set here [pwd]
    cd $folder
    set pipe [open [list | ngspice -b run.sp >& run.log] w]
    cd $here
    return $pipe
}

# ends the background run when the bench stops before it has waited for it
proc transistor_stop {pipe} {
    foreach id [pid $pipe] {
        catch {exec kill $id}
    }
    catch {close $pipe}
}

proc transistor_wait {pipe folder} {
    set failed [catch {close $pipe} message]
    set log [file join $folder run.log]
    if {[catch {open $log r} channel]} {
        measure::fail "the transistor record left no log ($log)"
    }
    set text [read $channel]
    close $channel
    if {$failed || [regexp -line {^\s*(Error|ERROR|Fatal)\M|simulation\(s\) aborted|Timestep too small} $text]} {
        measure::fail "the transistor record failed, see $log"
    }
}

proc samples_of {path} {
    set channel [open $path r]
    set samples [regexp -all -inline {\S+} [read $channel]]
    close $channel
    return $samples
}

# the block runs at this corner, the model built on their parameters and its two records
proc model_figures {folder} {
    global root
    # block runs at this corner
    run_logged [file join $folder characterise.log] tclsh [file join $root model characterise.tcl]
    set params [file join $folder model.params]
    if {![file exists $params]} {
        measure::fail "the characterisation wrote no $params"
    }
    set sigma ""
    foreach line [split [read [set channel [open $params r]]] \n] {
        if {[lindex $line 0] eq "sigma_n"} {
            set sigma [lindex $line 1]
        }
    }
    close $channel
    if {![string is double -strict $sigma] || $sigma <= 0.0} {
        measure::fail "$params gives no kT/C noise (sigma_n)"
    }
    set noise [dict create]
    if {[catch {
        set channel [open [file join $folder noise.txt] r]
        foreach line [split [string trim [read $channel]] \n] {
            dict set noise [lindex $line 0] [lindex $line 1]
        }
        close $channel
    }] || ![dict exists $noise estimate] || ![dict exists $noise floor]} {
        measure::fail "the characterisation wrote no noise estimate and kT/C floor ([file join $folder noise.txt])"
    }
    measure::note "kT/C noise of one half: the larger of an estimate from .noise of the track-phase network (not a periodic noise analysis) and kT/C on the held node"

    # the model, built for this run alone
    set build [file join $folder model]
    run_logged [file join $folder verilator.log] verilator --binary -j 1 --top-module th_model \
        -Mdir $build -o th_model {*}[lsort [glob [file join $root model *.sv]]]
    set model [file join $build th_model]

    # the transistors' record, 32 points and 15 cycles, 1 Vpp a side, noise off
    set short [file join $folder model_32.txt]
    run_logged [file join $folder model_32.log] $model +verilator+quiet +params=$params +out=$short \
        +points=$::points +cycles=$::cycles +amplitude=0.5 +noise=0 +seed=1 +warmup=8
    lassign [measure::spur [samples_of $short] $::cycles] model_sfdr model_spur

    # 4096-point record at bin 1911 (23.3142 MHz), kT/C noise on
    set long [file join $folder model_4096.txt]
    run_logged [file join $folder model_4096.log] $model +verilator+quiet +params=$params +out=$long \
        +points=4096 +cycles=1911 +amplitude=0.5 +noise=1 +seed=1 +warmup=8
    set sndr [measure::sndr [samples_of $long] 1911]

    dict create sndr $sndr sigma $sigma noise $noise model_sfdr $model_sfdr model_spur $model_spur
}

measure::run {
    set folder [setting SIGNOFF_DIR]
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]

    # the same record on the transistors, beside the characterisation
    set transistors [file join $folder transistors]
    set pipe [transistor_start $transistors $header $netlist]
    if {[catch {model_figures $folder} figures options]} {
        transistor_stop $pipe
        return -options $options $figures
    }
    transistor_wait $pipe $transistors
    set table [measure::read_table [file join $transistors record.dat] [measure::common_columns]]
    set held [measure::held_record $table $warmup_holds $points]
    lassign [measure::spur $held $cycles] transistor_sfdr transistor_spur
    dict with figures {}

    list sndr_db $sndr ktc_rms_uv [expr {$sigma * 1e6}] \
        ktc_estimate_uv [expr {[dict get $noise estimate] * 1e6}] ktc_floor_uv [expr {[dict get $noise floor] * 1e6}] \
        sfdr_delta_db [expr {$model_sfdr - $transistor_sfdr}] \
        model_sfdr_db $model_sfdr model_spur_bin $model_spur \
        transistor_sfdr_db $transistor_sfdr transistor_spur_bin $transistor_spur
}
