package require math::fourier

namespace eval measure {
    variable notes {}
}

proc measure::fail {message} {
    return -code error -errorcode MEASURE $message
}

# tables

proc measure::read_table {path {wanted {}}} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    fconfigure $channel -buffersize 1048576
    try {
        if {[gets $channel header] < 0} {
            fail "$path is empty"
        }
        set names [regexp -all -inline {\S+} [string tolower $header]]
        if {[lindex $names 0] ne "time"} {
            fail "$path does not start with a time column"
        }

        # first occurrence wins, and v(x) also answers to x
        set index [dict create]
        set position 0
        foreach name $names {
            if {![dict exists $index $name]} {
                dict set index $name $position
            }
            incr position
        }
        dict for {name position} $index {
            if {[regexp {^v\((.+)\)$} $name -> bare] && ![dict exists $index $bare]} {
                dict set index $bare $position
            }
        }

        if {[llength $wanted] == 0} {
            set wanted [dict keys $index]
        }
        set kept [dict create 0 time]
        foreach name [string tolower $wanted] {
            if {![dict exists $index $name]} {
                fail "$path has no column $name"
            }
            dict lappend kept [dict get $index $name] $name
        }
        set positions [lsort -integer [dict keys $kept]]
        set lists [Collect $channel $path [llength $names] $positions]
    } finally {
        close $channel
    }

    set table [dict create]
    foreach position $positions values $lists {
        foreach name [lsort -unique [dict get $kept $position]] {
            dict set table $name $values
        }
    }
    return $table
}

# The row loop is generated for the columns in hand, because one scan into
# plain variables is several times faster than splitting every line.
proc measure::Collect {channel path count positions} {
    set format " "
    set variables {}
    set start {}
    set body {}
    set results {}
    for {set position 0} {$position < $count} {incr position} {
        if {$position in $positions} {
            append format "%g "
            lappend variables v$position
            append start "set l$position {}\n"
            append body "lappend l$position \$v$position\n"
            append results " \$l$position"
        } else {
            append format "%*g "
        }
    }
    append format "%n"

    proc [namespace current]::Rows {channel path format} [string map [list \
            @START@ $start @VARIABLES@ $variables @BODY@ $body \
            @RESULTS@ $results @COUNT@ $count] {
        @START@
        set line_number 1
        set rows 0
        set previous -Inf
        while {[gets $channel line] >= 0} {
            incr line_number
            set end -1
            scan $line $format @VARIABLES@ end
            if {$end != [string length $line]} {
                if {[string trim $line] eq ""} {
                    continue
                }
                RowError $path $line_number $line @COUNT@
            }
            if {$v0 <= $previous} {
                fail "$path: time does not increase at line $line_number"
            }
            set previous $v0
            incr rows
            @BODY@
        }
        if {$rows < 2} {
            fail "$path has fewer than two rows"
        }
        list @RESULTS@
    }]
    return [Rows $channel $path $format]
}

proc measure::RowError {path line_number line count} {
    if {[catch {llength $line} found]} {
        fail "$path: line $line_number cannot be split into fields"
    }
    if {$found != $count} {
        fail "$path: line $line_number has $found fields where the header has $count"
    }
    set position 0
    foreach field $line {
        incr position
        if {[scan $field "%g%n" number end] != 2 || $end != [string length $field]} {
            fail "$path: line $line_number, field $position is not a number ($field)"
        }
    }
    fail "$path: line $line_number cannot be read"
}

proc measure::column {table name} {
    set name [string tolower $name]
    if {![dict exists $table $name]} {
        fail "no column $name"
    }
    return [dict get $table $name]
}

proc measure::difference {a b} {
    lmap x $a y $b {expr {$x - $y}}
}

# a plain loop, because max and min over a long expanded list are slow
proc measure::extremes {values} {
    set high -Inf
    set low Inf
    foreach value $values {
        if {$value > $high} {
            set high $value
        }
        if {$value < $low} {
            set low $value
        }
    }
    list $high $low
}

proc measure::mid_level {values} {
    lassign [extremes $values] high low
    expr {($high + $low) / 2.0}
}

# points and windows

proc measure::crossings {time values level direction} {
    if {$direction ni {rise fall}} {
        fail "unknown direction $direction"
    }
    set found {}
    set last_time [lindex $time 0]
    set last [lindex $values 0]
    foreach t [lrange $time 1 end] v [lrange $values 1 end] {
        if {$direction eq "rise" ? ($last < $level && $v >= $level) : ($last > $level && $v <= $level)} {
            lappend found [expr {$last_time + ($level - $last) * ($t - $last_time) / ($v - $last)}]
        }
        set last_time $t
        set last $v
    }
    return $found
}

proc measure::cross {time values level direction after} {
    set start [expr {max(0, [lsearch -sorted -real -bisect $time $after])}]
    set time [lrange $time $start end]
    set values [lrange $values $start end]
    foreach t [crossings $time $values $level $direction] {
        if {$t > $after} {
            return $t
        }
    }
    fail "no $direction crossing of [format %.4g $level] after [format %.6g $after] s"
}

proc measure::value_at {time values t} {
    set last [expr {[llength $time] - 1}]
    if {$t < [lindex $time 0] || $t > [lindex $time $last]} {
        fail "time [format %.6g $t] s lies outside the record"
    }
    set i [expr {min([lsearch -sorted -real -bisect $time $t], $last - 1)}]
    set t0 [lindex $time $i]
    set t1 [lindex $time $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

proc measure::average {time values t0 t1} {
    if {$t1 < $t0} {
        fail "window [format %.6g $t0] to [format %.6g $t1] s is reversed"
    }
    set first [value_at $time $values $t0]
    set final [value_at $time $values $t1]
    if {$t1 == $t0} {
        return $first
    }

    set i [expr {[lsearch -sorted -real -bisect $time $t0] + 1}]
    set j [lsearch -sorted -real -bisect $time $t1]
    if {[lindex $time $j] == $t1} {
        incr j -1
    }
    set area 0.0
    set last_time $t0
    set last $first
    foreach t [lrange $time $i $j] v [lrange $values $i $j] {
        set area [expr {$area + ($t - $last_time) * ($v + $last) / 2.0}]
        set last_time $t
        set last $v
    }
    set area [expr {$area + ($t1 - $last_time) * ($final + $last) / 2.0}]
    expr {$area / ($t1 - $t0)}
}

proc measure::Windows {time clk open close} {
    set level [mid_level $clk]
    set starts [crossings $time $clk $level $open]
    set ends [crossings $time $clk $level $close]
    set windows {}
    set k 0
    foreach start $starts {
        while {$k < [llength $ends] && [lindex $ends $k] <= $start} {
            incr k
        }
        if {$k == [llength $ends]} {
            break
        }
        lappend windows [list $start [lindex $ends $k]]
    }
    return $windows
}

proc measure::holds {time clk} {
    Windows $time $clk fall rise
}

proc measure::tracks {time clk} {
    Windows $time $clk rise fall
}

proc measure::held {time clk diff} {
    lmap window [holds $time $clk] {
        lassign $window start end
        average $time $diff [expr {$end - 1e-9}] $end
    }
}

# held samples

proc measure::common_columns {} {
    list time clk vinp vinn outp outn
}

# every complete hold as {start end held input}, the last two averaged over
# the final nanosecond of the hold
proc measure::hold_samples {table} {
    set time [column $table time]
    set clk [column $table clk]
    set output [difference [column $table outp] [column $table outn]]
    set input [difference [column $table vinp] [column $table vinn]]
    lmap window [holds $time $clk] {
        lassign $window start end
        set from [expr {$end - 1e-9}]
        list $start $end [average $time $output $from $end] [average $time $input $from $end]
    }
}

# held differential values of the points holds after the first skipped ones
proc measure::held_record {table skipped points} {
    set samples [hold_samples $table]
    set needed [expr {$skipped + $points}]
    if {[llength $samples] < $needed} {
        fail "[llength $samples] complete holds, $needed are needed ($skipped to warm up and $points to read)"
    }
    lmap sample [lrange $samples $skipped $needed-1] {lindex $sample 2}
}

# spectra

proc measure::spectrum {samples} {
    set n [llength $samples]
    if {$n < 2 || ($n & ($n - 1)) != 0} {
        fail "an FFT record of $n samples is not a power of two"
    }
    foreach sample $samples {
        if {![string is double -strict $sample]} {
            fail "the record holds a sample that is not a number: $sample"
        }
    }
    set bins [math::fourier::dft $samples]

    # one-sided power, so a tone of amplitude a reads a*a/2 at any bin
    set power {}
    set scale [expr {1.0 / (double($n) * $n)}]
    for {set k 0} {$k <= $n / 2} {incr k} {
        lassign [lindex $bins $k] real imaginary
        set magnitude [expr {($real ** 2 + $imaginary ** 2) * $scale}]
        lappend power [expr {$k == 0 || $k == $n / 2 ? $magnitude : 2.0 * $magnitude}]
    }
    return $power
}

proc measure::Fundamental {power bin} {
    set top [expr {[llength $power] - 1}]
    if {![string is integer -strict $bin] || $bin < 1 || $bin > $top} {
        fail "fundamental bin $bin lies outside 1 to $top"
    }
    set signal [lindex $power $bin]
    if {$signal <= 0.0} {
        fail "the fundamental bin $bin holds no power"
    }
    return $signal
}

proc measure::spur {samples bin} {
    set power [spectrum $samples]
    set signal [Fundamental $power $bin]
    set worst 0.0
    set worst_bin 0
    for {set k 1} {$k < [llength $power]} {incr k} {
        if {$k != $bin && [lindex $power $k] > $worst} {
            set worst [lindex $power $k]
            set worst_bin $k
        }
    }
    if {$worst_bin == 0} {
        fail "the record has no spur at all"
    }
    list [expr {10.0 * log10($signal / $worst)}] $worst_bin
}

proc measure::sfdr {samples bin} {
    lindex [spur $samples $bin] 0
}

proc measure::sndr {samples bin} {
    set power [spectrum $samples]
    set signal [Fundamental $power $bin]
    set rest 0.0
    for {set k 1} {$k < [llength $power]} {incr k} {
        if {$k != $bin} {
            set rest [expr {$rest + [lindex $power $k]}]
        }
    }
    if {$rest <= 0.0} {
        fail "the record has no noise or distortion at all"
    }
    expr {10.0 * log10($signal / $rest)}
}

# scripts

proc measure::folder {arguments} {
    if {[llength $arguments] > 1} {
        fail "unexpected arguments: $arguments"
    }
    if {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        fail "no run folder given and SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

proc measure::note {text} {
    variable notes
    lappend notes $text
}

# Figures are printed only once every one of them is known, so a failing
# check never leaves a partial set behind for the sign-off parser.
proc measure::run {body} {
    variable notes
    set script [file rootname [file tail $::argv0]]
    if {[catch {uplevel #0 $body} figures options]} {
        if {[dict get $options -errorcode] eq "MEASURE"} {
            puts stderr "$script: $figures"
        } else {
            puts stderr "$script: [dict get $options -errorinfo]"
        }
        exit 1
    }
    set lines {}
    foreach {name value} $figures {
        if {[catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            puts stderr "$script: $name is not a finite number ($value)"
            exit 1
        }
        lappend lines [format "%s = %.6g" $name $value]
    }
    puts [join [concat $lines $notes] \n]
    exit 0
}
