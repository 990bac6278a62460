package require math::linearalgebra

namespace eval characterise {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable differentials {-1.0 -0.5 0.0 0.5 1.0}
    variable warmup 3
    variable repeats 3
    variable vth_cut 0.5

    # Each level steps in 4 ns into a track phase, once g_main has reached its
    # boost, so that the settling is that of the on-resistance alone. At 1 ns
    # the step met the turn-on of g_main, and out undershot the new level.
    variable step_delay 4e-9
    variable ramp 0.1e-9

    # With the dummies disabled each level steps in 0.2 ns after the hold
    # ends, before g_main rises, so that its first track phase starts from
    # the value held at the level before.
    variable hold_step 0.2e-9

    # A level step within the track phase needs the gate boosted this long
    # before it, and the phase to run on for the drive and settling readings.
    variable boost_lead 1e-9
    variable read_span 3e-9

    # a step in the hold must be over this long before g_main starts to rise
    variable rise_lead 0.2e-9

    # Held values that move less than this from one period to the next at a
    # level have settled. Below it they wander by tens of microvolts with the
    # other half's steps, which is no memory to read.
    variable memory_floor 0.5e-3

    # the settling fit starts this far from the source and ends at the floor,
    # well above the microvolts of integration noise on a held node
    variable fit_high 10e-3
    variable fit_low 0.1e-3

    variable log_errors {(?i)^\s*(error|fatal)\y|\yerror:|aborted|timestep too small|no such (command|vector)|undefined (parameter|vector)|unable to open|cannot open|too (few|many) parameters|is not a valid}
}

source [file join $characterise::root meas measure.tcl]

# The hold measurement ends in its own measure::run, so only the procedures
# above that call are evaluated.
proc characterise::load_procedures {path} {
    set text [read_text $path]
    set main [string first "\nmeasure::run " $text]
    if {$main < 0} {
        measure::fail "$path has no measure::run to stop at"
    }
    set script [info script]
    info script $path
    try {
        uplevel #0 [string range $text 0 $main]
    } finally {
        info script $script
    }
}

proc characterise::read_text {path} {
    if {[catch {open $path r} channel]} {
        measure::fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc characterise::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc characterise::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        measure::fail "SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}

proc characterise::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> value suffix]} {
        measure::fail "$text is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    expr {$value * [dict get $scales [string tolower $suffix]]}
}

characterise::load_procedures [file join $characterise::root meas hold.tcl]

# decks

proc characterise::deck {folder name title body} {
    variable root
    set lines [list "* $title" \
        ".include \"[setting HEADER]\"" \
        ".include \"[setting NETLIST]\"" \
        ".include \"[file join $root spice th_top.spice]\"" \
        ".include \"[file join $root benches fixture.spice]\"" \
        ".options num_threads=1 reltol=1e-7" \
        "" $body ".end"]
    write_text [file join $folder $name.sp] [join $lines \n]\n
}

# levels held by the run with the dummies disabled
proc characterise::disabled_count {} {
    variable differentials
    expr {([llength $differentials] + 1) / 2}
}

# Warm-up at the common mode, then the differential levels from the lowest.
# The two halves are the same circuit, so the run with the dummies disabled
# stops after the middle level, once each single-ended level has been held
# by one half or the other, which saves 6 of 36 simulated periods.
proc characterise::staircase_body {step} {
    variable differentials
    variable warmup
    variable repeats
    variable hold_step
    variable ramp
    set from "step_at"
    set to "step_at+[format %g $ramp]"
    set sources {}
    foreach {side sign} {p 1 n -1} {
        set source "vin$side vin$side 0 pwl(0 {vcm}"
        set last "{vcm}"
        set period $warmup
        foreach level $differentials {
            set next [format {{vcm%+g}} [expr {$sign * $level / 2.0}]]
            append source "\n+ {$period*tper+$from} $last {$period*tper+$to} $next"
            set last $next
            incr period $repeats
        }
        lappend sources "$source)"
    }
    set periods [expr {$warmup + $repeats * [llength $differentials]}]
    set disabled_periods [expr {$warmup + $repeats * [disabled_count]}]

    set nodes {}
    set names {}
    foreach side {p n} {
        foreach {name node} {gmain g_main gdummy g_dummy aux aux bot aux_bot} {
            lappend nodes "v(xth.xhalf$side.$node)"
            lappend names $name$side
        }
    }
    set lets [lmap name $names node $nodes {string cat "let $name = $node"}]

    string cat [join [list \
        ".param enable=1" \
        ".param step_at=[format %g $step]" \
        "vdd vdd 0 {vdd}" \
        "ven en 0 {vdd*enable}" \
        "vclk vclk 0 pulse({vdd} 0 {tper/2} 100p 100p {tper/2-100p} {tper})"] \n] \n [join $sources \n] \n\n \
        "* the time step of the benches that read a held value\n" \
        ".param periods=$periods\n" \
        ".tran 10p {periods*tper+0.5n} 0 20p\n\n" \
        [join [list \
            ".control" \
            "set wr_singlescale" \
            "set wr_vecnames" \
            "option numdgt=9" \
            "save v(clk) v(vinp) v(vinn) v(inp) v(inn) v(outp) v(outn) [join $nodes]" \
            "run" \
            {*}$lets \
            "wrdata staircase_on.dat clk vinp vinn inp inn outp outn [join $names]" \
            "" \
            "* en is static, so the second run starts from an operating point with en low" \
            "alterparam enable=0" \
            "alterparam periods=$disabled_periods" \
            "alterparam step_at=[format %g $hold_step]" \
            "reset" \
            "run" \
            "let gmainp = v(xth.xhalfp.g_main)" \
            "let gmainn = v(xth.xhalfn.g_main)" \
            "wrdata staircase_off.dat clk vinp vinn inp inn outp outn gmainp gmainn" \
            "quit" \
            ".endc"] \n] \n
}

# A few periods at the common mode, from which the track window of each half
# is found before the staircase places its level steps.
proc characterise::window_body {} {
    variable warmup
    join [list \
        "vdd vdd 0 {vdd}" \
        "ven en 0 {vdd}" \
        "vclk vclk 0 pulse({vdd} 0 {tper/2} 100p 100p {tper/2-100p} {tper})" \
        "vinp vinp 0 {vcm}" \
        "vinn vinn 0 {vcm}" \
        "" \
        ".tran 10p {$warmup*tper+0.5n} 0 20p" \
        "" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=9" \
        "save v(clk) v(inp) v(inn) v(xth.xhalfp.g_main) v(xth.xhalfn.g_main)" \
        "run" \
        "let gmainp = v(xth.xhalfp.g_main)" \
        "let gmainn = v(xth.xhalfn.g_main)" \
        "wrdata window.dat clk inp inn gmainp gmainn" \
        "quit" \
        ".endc"] \n
}

# A DC clock leaves the boost capacitor of boot_main without charge, so in
# the operating point g_main sits below vdd and MS is nearly off at vcm (at
# ss_cold the noise then fell below the band and read 3 uV). A second device
# of MS's size is therefore placed from inp to outp outside th_top, its gate
# at the level that g_main reaches in the staircase at vcm, to give the track
# phase its conductance. It adds its own gate and junctions to outp.
proc characterise::network_body {mims gate {drives {}}} {
    variable differentials
    variable vth_cut
    set lines [list \
        "vdd vdd 0 {vdd}" \
        "ven en 0 {vdd}" \
        "vclk vclk 0 {vdd}" \
        "vinp vinp 0 {vcm} ac 1" \
        "vinn vinn 0 {vcm}" \
        "" \
        "* track-phase conductance" \
        "xtrack inp track_gate outp 0 sky130_fd_pr__nfet_01v8 w=20 nf=4 l=0.15 ad=2.9 as=4.35 pd=21.16 ps=31.74" \
        "vtrack track_gate 0 [format %.6g $gate]" \
        "" \
        "* MS alone at each level, drain on source, gate at the cut-off threshold"]
    set probes {}
    set index 0
    foreach level $differentials {
        incr index
        set source [format %+g [expr {$level / 2.0}]]
        lappend lines \
            "xms$index ms$index msg$index ms$index 0 sky130_fd_pr__nfet_01v8 w=20 nf=4 l=0.15 ad=2.9 as=4.35 pd=21.16 ps=31.74" \
            "vms$index ms$index 0 {vcm$source}" \
            "vmsg$index msg$index 0 {vcm$source+$vth_cut}"
        lappend probes vth$index "@m.xms$index.msky130_fd_pr__nfet_01v8\[vth\]"
    }
    if {[llength $drives] > 0} {
        lappend lines "" "* MS alone at each level, drain on source, gate at the drive of its track window"
        set index 0
        foreach level $differentials drive $drives {
            incr index
            set source [format %+g [expr {$level / 2.0}]]
            lappend lines \
                "xron$index ron$index rong$index ron$index 0 sky130_fd_pr__nfet_01v8 w=20 nf=4 l=0.15 ad=2.9 as=4.35 pd=21.16 ps=31.74" \
                "vron$index ron$index 0 {vcm$source}" \
                "vrong$index rong$index 0 {vcm$source+[format %.6g $drive]}"
            lappend probes gds$index "@m.xron$index.msky130_fd_pr__nfet_01v8\[gds\]"
        }
    }
    foreach side {p n} {
        lappend probes cgg$side "@m.xcmp$side.msky130_fd_pr__nfet_01v8\[cgg\]"
        set index 0
        foreach mim $mims {
            lappend probes ch$side[incr index] "@c.xth.xhalf$side.$mim.c1\[capacitance\]"
        }
    }
    lappend probes gate v(xth.xhalfp.g_main)

    # KLU breaks .noise
    lappend lines "" ".options sparse" "" ".control" "op"
    foreach {name probe} $probes {
        lappend lines "let $name = $probe"
    }
    lappend lines \
        "print [join [dict keys $probes]]" \
        "noise v(outp) vinp dec 20 1k 100G" \
        "setplot noise2" \
        "print onoise_total" \
        "quit" \
        ".endc"
    join $lines \n
}

# ngspice

proc characterise::simulate {folder name} {
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set status [catch {exec stdbuf -oL ngspice -b $name.sp >& $log} message]
    cd $here
    set text [read_text $log]
    check_log $text $log
    if {$status} {
        measure::fail "ngspice failed on $name.sp: $message"
    }
    return $text
}

proc characterise::check_log {text path} {
    variable log_errors
    foreach line [split $text \n] {
        if {[regexp $log_errors $line]} {
            measure::fail "$path: [string trim $line]"
        }
    }
    if {![regexp -line {^\s*ngspice.* done\s*$} $text]} {
        measure::fail "$path: ngspice did not finish"
    }
}

# last value printed under a name
proc characterise::printed {text name path} {
    set found [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $found] == 0} {
        measure::fail "$path prints no $name"
    }
    set value [lindex $found end]
    if {[catch {expr {abs($value) < 1e300}} finite] || !$finite} {
        measure::fail "$path prints $name as $value"
    }
    return $value
}

# netlist

# Capacitance on out in th_half: the MIM instances whose value ngspice reads
# at the corner, and the sum of the plain capacitors of the extracted wiring.
proc characterise::out_capacitors {path} {
    set text [string map [list "\n+" " "] [string tolower [read_text $path]]]
    set inside 0
    set out ""
    set mims {}
    set wiring 0.0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        if {[lindex $words 0] eq ".subckt"} {
            if {[lindex $words 1] eq "th_half"} {
                set inside 1
                set out [lindex $words 3]
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            break
        }
        set name [lindex $words 0]
        if {[string index $name 0] eq "c" && [llength $words] >= 4} {
            lassign $words name a b value
            if {($a eq $out) != ($b eq $out)} {
                set wiring [expr {$wiring + [number [regsub {^c=} $value {}]]}]
            }
        } elseif {[string index $name 0] eq "x"} {
            set model [lsearch -exact $words sky130_fd_pr__cap_mim_m3_1]
            if {$model > 1 && $out in [lrange $words 1 $model-1]} {
                lappend mims $name
            }
        }
    }
    if {!$inside} {
        measure::fail "$path has no th_half"
    }
    if {[llength $mims] == 0} {
        measure::fail "$path has no MIM capacitor on $out in th_half"
    }
    dict create mims $mims wiring $wiring
}

proc characterise::source_resistance {} {
    variable root
    set path [file join $root benches fixture.spice]
    if {![regexp -line -nocase {^rinp\s+\S+\s+\S+\s+(\S+)} [read_text $path] -> value]} {
        measure::fail "$path has no source resistor rinp"
    }
    number $value
}

# fits

# Time constant of a decaying error, from a least-squares line through its
# logarithm. The window opens where the magnitude first falls below high after
# the given time, and closes where it falls below low or at the end time.
proc characterise::settling {time error after end high low} {
    set ts {}
    set logs {}
    set sign 0
    foreach t $time e $error {
        if {$t < $after} {
            continue
        }
        if {$t > $end} {
            break
        }
        set magnitude [expr {abs($e)}]
        if {[llength $ts] == 0 && $magnitude > $high} {
            continue
        }
        if {$magnitude < $low} {
            break
        }
        set s [expr {$e > 0 ? 1 : -1}]
        if {$sign != 0 && $s != $sign} {
            measure::fail "the settling error changes sign at [format %.6g $t] s"
        }
        set sign $s
        lappend ts $t
        lappend logs [expr {log($magnitude)}]
    }
    if {[llength $ts] < 10} {
        measure::fail "only [llength $ts] points of settling between [format %.3g $high] and [format %.3g $low] V after [format %.6g $after] s"
    }
    lassign [line $ts $logs] slope intercept
    if {$slope >= 0.0} {
        measure::fail "the error does not decay after [format %.6g $after] s"
    }
    set sum 0.0
    foreach t $ts y $logs {
        set sum [expr {$sum + ($y - $intercept - $slope * $t) ** 2}]
    }
    set residual [expr {sqrt($sum / [llength $ts])}]
    if {$residual > 0.05} {
        measure::fail "the settling after [format %.6g $after] s is not exponential (rms [format %.3f $residual] in the logarithm)"
    }
    expr {-1.0 / $slope}
}

proc characterise::line {xs ys} {
    set n [llength $xs]
    set mean_x 0.0
    set mean_y 0.0
    foreach x $xs y $ys {
        set mean_x [expr {$mean_x + $x / $n}]
        set mean_y [expr {$mean_y + $y / $n}]
    }
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    if {$sxx == 0.0} {
        measure::fail "a line through points at one abscissa"
    }
    set slope [expr {$sxy / $sxx}]
    list $slope [expr {$mean_y - $slope * $mean_x}]
}

# coefficients of the least-squares solution of rows * coefficients = values,
# the rms of the residual, and the residual of each value
proc characterise::least_squares {rows values} {
    if {[llength $rows] != [llength $values] || [llength $rows] < [llength [lindex $rows 0]]} {
        measure::fail "[llength $values] values for [llength $rows] rows of [llength [lindex $rows 0]] unknowns"
    }
    foreach row $rows value $values {
        require_numbers "the fit" [concat $row $value]
    }
    set coefficients [math::linearalgebra::leastSquaresSVD $rows $values]
    set residuals [lmap row $rows value $values {
        set fitted 0.0
        foreach x $row c $coefficients {
            set fitted [expr {$fitted + $x * $c}]
        }
        expr {$value - $fitted}
    }]
    set sum 0.0
    foreach residual $residuals {
        set sum [expr {$sum + $residual ** 2}]
    }
    list $coefficients [expr {sqrt($sum / [llength $values])}] $residuals
}

proc characterise::require_numbers {what values} {
    foreach value $values {
        if {[catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            measure::fail "$what is given $value"
        }
    }
}

# main charge = A (a_m vdd - vth) + B (v + vth)
proc characterise::main_charge {levels a_m vth vdd charges} {
    require_numbers "the main charge fit" [concat $levels $a_m $vth $vdd $charges]
    set rows [lmap v $levels a $a_m t $vth {list [expr {$a * $vdd - $t}] [expr {$v + $t}]}]
    least_squares $rows $charges
}

# dummy charge = C (k_a_aux vdd - vth) + D (v + k_a_aux vdd)
proc characterise::dummy_charge {levels k_a_aux vth vdd charges} {
    require_numbers "the dummy charge fit" [concat $levels $k_a_aux $vth $vdd $charges]
    set rows [lmap v $levels k $k_a_aux t $vth {list [expr {$k * $vdd - $t}] [expr {$v + $k * $vdd}]}]
    least_squares $rows $charges
}

# staircase records

# The third hold at each of the first count levels as {level start end
# track}, track being the start of the track phase before it, the track
# phase of the level step as {step step_end}, the start of the first hold at
# the level as first, the end of the hold before it as before, and the end
# of every hold at the level as ends.
proc characterise::level_holds {table count} {
    variable differentials
    variable warmup
    variable repeats
    set time [measure::column $table time]
    set clk [measure::column $table clk]
    set samples [measure::hold_samples $table]
    set tracks [measure::tracks $time $clk]
    set windows {}
    set index 0
    foreach level [lrange $differentials 0 $count-1] {
        set first [expr {$warmup + $repeats * $index}]
        set last [expr {$first + $repeats - 1}]
        if {$last >= [llength $samples]} {
            measure::fail "the record ends before hold [expr {$last + 1}]"
        }
        for {set k $first} {$k <= $last} {incr k} {
            lassign [lindex $samples $k] start end held input
            if {abs($input - $level) > 1e-3} {
                measure::fail "hold [expr {$k + 1}] holds [format %.4f $input] V differential, not $level V"
            }
        }
        lassign [track_before $tracks [lindex $samples $first 0]] step step_end
        lassign [lindex $samples $last] start end
        lassign [track_before $tracks $start] track
        set ends [lmap sample [lrange $samples $first $last] {lindex $sample 1}]
        lappend windows [dict create level $level start $start end $end track $track step $step step_end $step_end \
            first [lindex $samples $first 0] before [lindex $samples $first-1 1] ends $ends]
        incr index
    }
    return $windows
}

proc characterise::track_before {tracks time} {
    set found ""
    foreach window $tracks {
        if {[lindex $window 1] <= $time + 1e-12} {
            set found $window
        }
    }
    if {$found eq ""} {
        measure::fail "no track phase before [format %.6g $time] s"
    }
    return $found
}

proc characterise::side_figures {table window side vdd} {
    variable vth_cut
    variable step_delay
    variable ramp
    variable fit_high
    variable fit_low
    set time [measure::column $table time]
    dict with window {}
    set last [list [expr {$end - 1e-9}] $end]
    set before [list [expr {$start - 1.5e-9}] [expr {$start - 0.5e-9}]]
    set source [measure::average $time [measure::column $table vin$side] {*}$last]
    set held [measure::average $time [measure::column $table out$side] {*}$last]
    set input [measure::column $table in$side]
    set gate [measure::column $table gmain$side]
    set a_m [expr {([measure::average $time $gate {*}$before] - [measure::average $time $input {*}$before]) / $vdd}]
    set k_a_aux [expr {([measure::average $time [measure::column $table gdummy$side] {*}$last]
                        - [measure::average $time [measure::column $table aux$side] {*}$last]) / $vdd}]
    set cut [measure::cross $time [measure::difference $gate $input] $vth_cut fall [expr {$start - 2e-9}]]

    # settling of out toward the source after the level step
    set error [measure::difference [measure::column $table out$side] [measure::column $table vin$side]]
    set tau [settling $time $error [expr {$step + $step_delay + $ramp}] $step_end $fit_high $fit_low]

    set edges [side_edges $table $side $start $end $track]
    lassign [drive_follow $time $gate $input [expr {$step + $step_delay}] $step_end] k_track settle_drive
    dict create side $side level $source error [expr {$held - $source}] a_m $a_m k_a_aux $k_a_aux \
        t_cut [expr {$cut - $start}] tau $tau track [expr {[dict get $edges track] * 1e-9}] \
        order [expr {[dict get $edges order] * 1e-12}] k_track $k_track settle_drive $settle_drive
}

# Within a track phase the gate follows the input with a gain of 1 - k: the
# change of g_main less the input across the level step, over the step, from
# the last nanosecond before it and a nanosecond 2 ns after it. Returns k and
# g_main less the input after the step, the drive under which out settles.
proc characterise::drive_follow {time gate input at end} {
    variable ramp
    set before [list [expr {$at - 1e-9}] [expr {$at - 0.1e-9}]]
    set after [list [expr {$at + $ramp + 2e-9}] [expr {$at + $ramp + 3e-9}]]
    if {[lindex $after 1] > $end} {
        measure::fail "the track phase ends [format %.3g [expr {$end - $at}]] s after the level step, before the drive is read"
    }
    set drive [measure::difference $gate $input]
    set step [expr {[measure::average $time $input {*}$after] - [measure::average $time $input {*}$before]}]
    if {abs($step) < 1e-3} {
        measure::fail "the input steps by [format %.3g $step] V, too little to read the drive against"
    }
    set settled [measure::average $time $drive {*}$after]
    list [expr {-($settled - [measure::average $time $drive {*}$before]) / $step}] $settled
}

# The drive that a track phase starts with depends also on the value held
# before it, as the channel of MS forms between the input and that value: k
# of the drive for each volt that the held value stands above the input, from
# the first track phase at a level that the input entered in the hold,
# against the third. Each drive is read from 1.5 to 0.5 ns before its hold,
# as a_m is.
proc characterise::start_follow {time gate input out source first start end before} {
    set drive [measure::difference $gate $input]
    set first_drive [measure::average $time $drive [expr {$first - 1.5e-9}] [expr {$first - 0.5e-9}]]
    set settled_drive [measure::average $time $drive [expr {$start - 1.5e-9}] [expr {$start - 0.5e-9}]]
    set held [measure::average $time $out [expr {$before - 1e-9}] $before]
    set level [measure::average $time $source [expr {$end - 1e-9}] $end]
    if {abs($held - $level) < 1e-3} {
        measure::fail "the value held before [format %.6g $first] s stands only [format %.3g [expr {$held - $level}]] V from the level"
    }
    expr {-($first_drive - $settled_drive) / ($held - $level)}
}

# track window

# g_main between two times: its peak, where it leaves ground (10 % of the
# peak), where it rises through the input plus vth_cut (open), where it
# reaches 90 % of the peak, and its cut-off, where it falls through the input
# plus vth_cut.
proc characterise::gate_window {time gate input from to} {
    variable vth_cut
    set first [expr {[lsearch -sorted -real -bisect $time $from] + 1}]
    set last [lsearch -sorted -real -bisect $time $to]
    lassign [measure::extremes [lrange $gate $first $last]] peak
    if {$peak eq "-Inf" || $peak <= $vth_cut} {
        measure::fail "g_main does not rise between [format %.6g $from] and [format %.6g $to] s"
    }
    set drive [measure::difference $gate $input]
    set rise [measure::cross $time $gate [expr {0.1 * $peak}] rise $from]
    set open [measure::cross $time $drive $vth_cut rise $from]
    set on [measure::cross $time $gate [expr {0.9 * $peak}] rise $from]
    if {[catch {measure::cross $time $drive $vth_cut fall $on} cut] || $cut >= $to} {
        measure::fail "g_main does not fall through the input plus $vth_cut V before [format %.6g $to] s"
    }
    dict create peak $peak rise $rise open $open on $on cut $cut
}

# The window of each half in the last whole period of the window run, in
# seconds from the clock's rise, with the clock's fall as fall.
proc characterise::track_windows {table} {
    set time [measure::column $table time]
    set clk [measure::column $table clk]
    set level [measure::mid_level $clk]
    set rises [measure::crossings $time $clk $level rise]
    if {[llength $rises] < 2} {
        measure::fail "the window run holds no whole clock period"
    }
    lassign [lrange $rises end-1 end] from to
    set fall [expr {[measure::cross $time $clk $level fall $from] - $from}]
    set windows [dict create]
    foreach side {p n} {
        set edges [gate_window $time [measure::column $table gmain$side] [measure::column $table in$side] $from $to]
        dict set windows $side [dict map {name value} $edges {
            expr {$name eq "peak" ? $value : $value - $from}
        }]
        dict set windows $side fall $fall
    }
    return $windows
}

# Where the level steps of the staircase go. Within the track phase, 4 ns
# after the clock's rise, where the gate has been boosted for boost_lead and
# the phase runs on for read_span; otherwise in the hold, before g_main rises,
# as in the run with the dummies disabled. Returns {track step} or {hold step}.
proc characterise::step_place {windows} {
    variable step_delay
    variable hold_step
    variable ramp
    variable boost_lead
    variable read_span
    variable rise_lead
    set within 1
    set before 1
    dict for {side window} $windows {
        dict with window {}
        if {$on + $boost_lead > $step_delay || $step_delay + $ramp + $read_span > min($cut, $fall)} {
            set within 0
        }
        if {$hold_step + $ramp + $rise_lead > $rise} {
            set before 0
        }
    }
    if {$within} {
        return [list track [expr {double($step_delay)}]]
    }
    if {$before} {
        return [list hold [expr {double($hold_step)}]]
    }
    measure::fail "the track window holds no level step, and g_main rises before a step in the hold is over"
}

# When out does not settle within the track window, the held values of one
# half at one level approach their limit by a share m of the distance each
# period. From the last three: {m limit}, m being 0 where they have settled.
proc characterise::memory {held} {
    variable memory_floor
    if {[llength $held] < 3} {
        measure::fail "[llength $held] held values, three are needed for the memory"
    }
    lassign [lrange $held end-2 end] first second third
    set earlier [expr {$second - $first}]
    set later [expr {$third - $second}]
    if {abs($earlier) < $memory_floor && abs($later) < $memory_floor} {
        return [list 0.0 $third]
    }
    set m [expr {$later / $earlier}]
    if {$m <= 0.0 || $m >= 1.0} {
        measure::fail "the held values do not approach a limit (ratio [format %.4f $m] from one period to the next)"
    }
    list $m [expr {$third + $later * $m / (1.0 - $m)}]
}

proc characterise::held_values {table window side} {
    set time [measure::column $table time]
    set out [measure::column $table out$side]
    lmap end [dict get $window ends] {
        measure::average $time $out [expr {$end - 1e-9}] $end
    }
}

# One half at one level when the level steps in the hold, from the track
# phase ahead of the last hold. Such a gate rises and falls without a level
# to read, so the track window is the time that it stands above the input
# plus vth_cut, and its drive is read from 90 % of its peak to the cut-off.
# The error is the share of the limit that one period adds, so that a model
# which tracks with memory m holds the measured limit. The time constant
# follows once t_track is known.
proc characterise::side_figures_short {table window side vdd} {
    set time [measure::column $table time]
    dict with window {}
    set last [list [expr {$end - 1e-9}] $end]
    set source [measure::average $time [measure::column $table vin$side] {*}$last]
    set input [measure::column $table in$side]
    set gate [measure::column $table gmain$side]
    lassign [memory [held_values $table $window $side]] m limit

    set edges [gate_window $time $gate $input $track [expr {$end - 1e-9}]]
    set on [dict get $edges on]
    set cut [dict get $edges cut]
    set drive [measure::average $time [measure::difference $gate $input] $on $cut]
    set k_a_aux [expr {([measure::average $time [measure::column $table gdummy$side] {*}$last]
                        - [measure::average $time [measure::column $table aux$side] {*}$last]) / $vdd}]

    # first draw on CA after the cut-off
    set draw [first_rise $time [measure::column $table bot$side] $::draw_step $start $cut $end]
    if {$draw eq ""} {
        measure::fail "bot$side never rises [expr {$::draw_step * 1e3}] mV above its lowest level within the hold"
    }

    dict create side $side level $source error [expr {($limit - $source) * (1.0 - $m)}] a_m [expr {$drive / $vdd}] \
        k_a_aux $k_a_aux t_cut [expr {$cut - $start}] track [expr {$cut - [dict get $edges open]}] \
        order [expr {[lindex $draw 0] - $cut}] k_track 0.0 settle_drive $drive memory $m
}

# the same share for the run with the dummies disabled, as {level error}
proc characterise::held_error_short {table window side} {
    set time [measure::column $table time]
    set end [dict get $window end]
    set source [measure::average $time [measure::column $table vin$side] [expr {$end - 1e-9}] $end]
    lassign [memory [held_values $table $window $side]] m limit
    list $source [expr {($limit - $source) * (1.0 - $m)}]
}

# start_follow with each drive read over the gate's own track window, in the
# track phase of the level step and in the one ahead of the last hold
proc characterise::start_follow_short {table window side} {
    set time [measure::column $table time]
    set gate [measure::column $table gmain$side]
    set input [measure::column $table in$side]
    set drive [measure::difference $gate $input]
    dict with window {}
    set drives {}
    foreach from [list $step $track] to [list [lindex $ends 0] $end] {
        set edges [gate_window $time $gate $input $from [expr {$to - 1e-9}]]
        lappend drives [measure::average $time $drive [dict get $edges on] [dict get $edges cut]]
    }
    lassign $drives first_drive settled_drive
    set held [measure::average $time [measure::column $table out$side] [expr {$before - 1e-9}] $before]
    set level [measure::average $time [measure::column $table vin$side] [expr {$end - 1e-9}] $end]
    if {abs($held - $level) < 1e-3} {
        measure::fail "the value held before [format %.6g $first] s stands only [format %.3g [expr {$held - $level}]] V from the level"
    }
    expr {-($first_drive - $settled_drive) / ($held - $level)}
}

proc characterise::held_error {table window side} {
    set time [measure::column $table time]
    set end [dict get $window end]
    set source [measure::average $time [measure::column $table vin$side] [expr {$end - 1e-9}] $end]
    set held [measure::average $time [measure::column $table out$side] [expr {$end - 1e-9}] $end]
    list $source [expr {$held - $source}]
}

proc characterise::clock_period {table} {
    set time [measure::column $table time]
    set clk [measure::column $table clk]
    set rises [measure::crossings $time $clk [measure::mid_level $clk] rise]
    if {[llength $rises] < 2} {
        measure::fail "the clock rises fewer than two times"
    }
    expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}
}

proc characterise::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    expr {$sum / [llength $values]}
}

proc characterise::minimum {values} {
    lindex [measure::extremes $values] 1
}

# parameter file

proc characterise::parameter_text {parameters} {
    set lines {}
    foreach {name values} $parameters {
        lappend lines [join [concat $name [lmap value $values {format %.9g $value}]]]
    }
    return [join $lines \n]\n
}

proc characterise::figures {parameters} {
    set figures {}
    foreach {name values} $parameters {
        if {[llength $values] == 1} {
            lappend figures model_$name $values
        } else {
            set index 0
            foreach value $values {
                lappend figures model_${name}_[incr index] $value
            }
        }
    }
    return $figures
}

# the record of one half at a single-ended level
proc characterise::pick {halves side level} {
    set found {}
    foreach half $halves {
        if {[dict get $half side] eq $side && abs([dict get $half level] - $level) <= 1e-3} {
            lappend found $half
        }
    }
    if {[llength $found] != 1} {
        measure::fail "[llength $found] holds of the $side half at [format %.3f $level] V where one is expected"
    }
    lindex $found 0
}

proc characterise::main {} {
    variable differentials
    set folder [setting DIR]
    set vdd [setting VDD]
    set temp [setting TEMP]
    set netlist [setting NETLIST]

    # track window, which places the level steps
    deck $folder window "muntrackhold characterisation, track window at the common mode" [window_body]
    simulate $folder window
    set windows [track_windows [measure::read_table [file join $folder window.dat] {clk inp inn gmainp gmainn}]]
    lassign [step_place $windows] place step
    dict for {side window} $windows {
        measure::note [format "track window of the %s half: g_main leaves ground %.3f ns and reaches 90 %% of its peak %.3f ns after the clock rises, and cuts off %.3f ns after it" \
            $side [expr {[dict get $window rise] * 1e9}] [expr {[dict get $window on] * 1e9}] [expr {[dict get $window cut] * 1e9}]]
    }
    if {$place eq "hold"} {
        measure::note "the track window is too short for a level step within it: the levels step in the hold, the on-resistance is read from the memory of the held values, and k_track is not read (written as 0)"
    }

    # staircase
    set capacitors [out_capacitors $netlist]
    set mims [dict get $capacitors mims]
    deck $folder staircase "muntrackhold characterisation, staircase with the dummies enabled and disabled" [staircase_body $step]
    simulate $folder staircase

    # each half at each differential level
    set on [measure::read_table [file join $folder staircase_on.dat] {
        clk vinp vinn inp inn outp outn gmainp gmainn gdummyp gdummyn auxp auxn botp botn}]
    set halves {}
    foreach window [level_holds $on [llength $differentials]] {
        foreach side {p n} {
            if {$place eq "track"} {
                lappend halves [side_figures $on $window $side $vdd]
            } else {
                lappend halves [side_figures_short $on $window $side $vdd]
            }
        }
    }
    set tper [clock_period $on]
    unset on
    set tracks [lmap half $halves {dict get $half track}]
    set t_track [minimum $tracks]

    # With memory m a period, the model's track window of t_track leaves the
    # share m of the distance when the time constant is t_track / ln(1/m).
    # Such a window moves with the level, and the model has one, so it is the
    # longest and each level's on-resistance carries the shorter window of
    # its own: with the shortest, a level that settles further in a longer
    # window would need less than the source resistance.
    if {$place eq "hold"} {
        set t_track [lindex [measure::extremes $tracks] 0]
        set halves [lmap half $halves {
            set m [dict get $half memory]
            dict set half tau [expr {$m > 0.0 ? $t_track / log(1.0 / $m) : 0.0}]
        }]
        measure::note "memory [join [lmap half $halves {format %.4f [dict get $half memory]}] {, }] of the held values a period at the levels, p and n in turn"
    }

    # errors with the dummies disabled, as {level error}, and the drive's
    # dependence on the value held before the track phase
    set off [measure::read_table [file join $folder staircase_off.dat] {clk vinp vinn inp inn outp outn gmainp gmainn}]
    set disabled {}
    set previous {}
    set time [measure::column $off time]
    foreach window [level_holds $off [disabled_count]] {
        foreach side {p n} {
            if {$place eq "track"} {
                lappend disabled [held_error $off $window $side]
                lappend previous [start_follow $time [measure::column $off gmain$side] [measure::column $off in$side] \
                    [measure::column $off out$side] [measure::column $off vin$side] \
                    [dict get $window first] [dict get $window start] [dict get $window end] [dict get $window before]]
            } else {
                lappend disabled [held_error_short $off $window $side]
                lappend previous [start_follow_short $off $window $side]
            }
        }
    }
    unset off time
    measure::note "k_prev [join [lmap k $previous {format %.4f $k}] {, }] at the levels with the dummies disabled, p and n in turn"


    # each single-ended level is held once by either half
    set vcm [mean [lmap half $halves {dict get $half level}]]
    set per_level [dict create]
    set skews {}
    foreach x $differentials {
        set level [expr {$vcm + $x / 2.0}]
        set p [pick $halves p $level]
        set n [pick $halves n $level]
        foreach name {level error a_m k_a_aux t_cut tau k_track} {
            dict lappend per_level $name [expr {([dict get $p $name] + [dict get $n $name]) / 2.0}]
        }
        dict lappend per_level settling [list [dict get $p tau] [dict get $p settle_drive] [dict get $n tau] [dict get $n settle_drive] \
            [expr {[dict exists $p memory] && [dict get $p memory] == 0.0}] [expr {[dict exists $n memory] && [dict get $n memory] == 0.0}]]
        set errors {}
        foreach pair $disabled {
            lassign $pair source error
            if {abs($source - $level) <= 1e-3} {
                lappend errors $error
            }
        }
        if {[llength $errors] == 0} {
            measure::fail "no hold at [format %.3f $level] V with the dummies disabled"
        }
        dict lappend per_level error_off [mean $errors]
        lappend skews [expr {[dict get $p t_cut] - [dict get $n t_cut]}]
        measure::note [format "%.3f V: held error %+.4f mV (p) and %+.4f mV (n) with the dummies enabled, %+.4f mV disabled, MS cut-off %.2f ps (p) and %.2f ps (n) after the clock edge, settling %.2f ps (p) and %.2f ps (n) at a drive of %.4f V (p) and %.4f V (n), k_track %.4f (p) and %.4f (n)" \
            $level [expr {[dict get $p error] * 1e3}] [expr {[dict get $n error] * 1e3}] [expr {[mean $errors] * 1e3}] \
            [expr {[dict get $p t_cut] * 1e12}] [expr {[dict get $n t_cut] * 1e12}] \
            [expr {[dict get $p tau] * 1e12}] [expr {[dict get $n tau] * 1e12}] \
            [dict get $p settle_drive] [dict get $n settle_drive] [dict get $p k_track] [dict get $n k_track]]
    }
    set levels [dict get $per_level level]

    # track-phase network at vcm, with g_main as boosted there
    set middle [lsearch -real -exact $differentials 0.0]
    if {$middle < 0} {
        measure::fail "the staircase has no level at vcm"
    }
    set gate [expr {$vcm + [lindex [dict get $per_level a_m] $middle] * $vdd}]
    # In the hold placement a half that settles within its window gives no
    # time constant, and takes the channel resistance of MS at its drive.
    set drives {}
    if {$place eq "hold"} {
        set drives [lmap a [dict get $per_level a_m] {expr {$a * $vdd}}]
    }
    deck $folder network "muntrackhold characterisation, track-phase network and main-switch threshold" [network_body $mims $gate $drives]
    set network [file join $folder network.log]
    set text [simulate $folder network]
    set vth {}
    for {set i 1} {$i <= [llength $differentials]} {incr i} {
        lappend vth [printed $text vth$i $network]
    }

    # c_out is read, not fitted: the MIM on out as ngspice evaluates it at the
    # corner, the extracted wiring on out and the comparator's gate capacitance
    # at vcm. The junctions and overlaps of MS and MD stay in the fitted ron.
    set ch 0.0
    foreach side {p n} {
        set index 0
        foreach mim $mims {
            set ch [expr {$ch + [printed $text ch$side[incr index] $network] / 2.0}]
        }
    }
    set comparator [expr {([printed $text cggp $network] + [printed $text cggn $network]) / 2.0}]
    set c_out [expr {$ch + [dict get $capacitors wiring] + $comparator}]
    set rs [source_resistance]
    # Each half settles at the drive it has after its step, which differs
    # between a step up and a step down; its on-resistance is taken to the
    # drive a_m vdd of a track phase that starts at the level, in proportion
    # to the overdrive over the threshold of MS.
    set index 0
    set ron [lmap settling [dict get $per_level settling] a [dict get $per_level a_m] t $vth {
        lassign $settling tau_p drive_p tau_n drive_n settled_p settled_n
        incr index
        set fresh [expr {$a * $vdd - $t}]
        if {$fresh <= 0.0 || $drive_p <= $t || $drive_n <= $t} {
            measure::fail "MS has no overdrive over its threshold of [format %.3f $t] V"
        }
        set sum 0.0
        foreach tau [list $tau_p $tau_n] drive [list $drive_p $drive_n] settled [list $settled_p $settled_n] {
            if {$settled} {
                set sum [expr {$sum + 1.0 / [printed $text gds$index $network]}]
            } else {
                set sum [expr {$sum + ($tau / $c_out - $rs) * ($drive - $t) / $fresh}]
            }
        }
        expr {$sum / 2.0}
    }]
    foreach r $ron {
        if {$r < 0.0} {
            measure::fail "a negative on-resistance: [join [lmap r $ron {format %.1f $r}] {, }] ohm over the levels"
        }
    }
    measure::note [format "c_out %.2f fF: MIM %.2f fF, wiring %.2f fF, comparator %.2f fF" \
        [expr {$c_out * 1e15}] [expr {$ch * 1e15}] [expr {[dict get $capacitors wiring] * 1e15}] [expr {$comparator * 1e15}]]

    # charges, on the same capacitance in the hold
    set c_h $c_out
    set main_charges [lmap error [dict get $per_level error_off] {expr {$c_h * $error}}]
    set dummy_charges [lmap on [dict get $per_level error] off [dict get $per_level error_off] {expr {$c_h * ($on - $off)}}]
    lassign [main_charge $levels [dict get $per_level a_m] $vth $vdd $main_charges] q_main main_residual main_left
    lassign [dummy_charge $levels [dict get $per_level k_a_aux] $vth $vdd $dummy_charges] q_dummy dummy_residual dummy_left
    measure::note [format "charge fits: rms residual %.3f fC of main charges up to %.3f fC, %.3f fC of dummy charges up to %.3f fC" \
        [expr {$main_residual * 1e15}] [expr {[lindex [measure::extremes [lmap q $main_charges {expr {abs($q)}}]] 0] * 1e15}] \
        [expr {$dummy_residual * 1e15}] [expr {[lindex [measure::extremes [lmap q $dummy_charges {expr {abs($q)}}]] 0] * 1e15}]]

    # Noise: the estimate from .noise of the track-phase network, but never
    # less than kT/C on c_out, which a switch of any resistance leaves there
    # (the estimate reads below it where its band or its operating point falls short).
    set estimate [printed $text onoise_total $network]
    set kelvin [expr {$temp + 273.15}]
    set floor [expr {sqrt(1.380649e-23 * $kelvin / $c_out)}]
    set sigma_n [expr {max($estimate, $floor)}]
    measure::note [format "sigma_n %.2f uV: the larger of the estimate from .noise of the track-phase network, %.2f uV, and kT/C on c_out, %.2f uV, with the second switch's gate at %.3f V and g_main at %.3f V in the operating point" \
        [expr {$sigma_n * 1e6}] [expr {$estimate * 1e6}] [expr {$floor * 1e6}] $gate [printed $text gate $network]]
    write_text [file join $folder noise.txt] [format "estimate %.6e\nfloor %.6e\n" $estimate $floor]

    set parameters [list \
        vdd $vdd \
        vcm $vcm \
        tper $tper \
        rs $rs \
        c_out $c_out \
        levels $levels \
        ron $ron \
        t_cut [dict get $per_level t_cut] \
        vth_cut $characterise::vth_cut \
        t_track $t_track \
        a_m [dict get $per_level a_m] \
        k_a_aux [dict get $per_level k_a_aux] \
        vth $vth \
        k_track [mean [dict get $per_level k_track]] \
        k_prev [mean $previous] \
        order_margin [minimum [lmap half $halves {dict get $half order}]] \
        c_h $c_h \
        q_main $q_main \
        q_dummy $q_dummy \
        q_main_residual $main_left \
        q_dummy_residual $dummy_left \
        sigma_n $sigma_n \
        skew_pn [mean $skews]]
    write_text [file join $folder model.params] [parameter_text $parameters]
    figures $parameters
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    measure::run characterise::main
}
