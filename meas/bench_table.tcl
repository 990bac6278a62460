# The figures of the benches that `make benches` ran side by side at tt, as
# one table: each bench's first output line of signoff sim ("BENCH tt:
# name=value, ...") and its row lines. A bench that failed, left no log or
# printed no figures makes the table fail.
#   tclsh meas/bench_table.tcl FOLDER BENCH...

namespace eval bench_table {}

proc bench_table::read_log {folder bench} {
    set path [file join $folder $bench.log]
    if {[catch {open $path r} channel]} {
        error "$bench: no log $path"
    }
    set lines [split [read $channel] \n]
    close $channel
    set figures {}
    set rows {}
    foreach line $lines {
        if {[regexp "^$bench \\S+: (.*)$" $line -> list]} {
            foreach pair [split $list ,] {
                if {![regexp {^\s*([A-Za-z0-9_]+)=(\S+)\s*$} $pair -> name value]} {
                    error "$bench: cannot read the figure '[string trim $pair]'"
                }
                lappend figures $name $value
            }
        } elseif {[string match "row *" $line]} {
            lappend rows $line
        }
    }
    if {![llength $figures]} {
        error "$bench: its log prints no figures ($path)"
    }
    list $figures $rows
}

proc bench_table::status {folder bench} {
    set path [file join $folder $bench.status]
    if {[catch {open $path r} channel]} {
        return "no exit status"
    }
    set status [string trim [read $channel]]
    close $channel
    expr {$status eq "0" ? "" : "exit $status"}
}

proc bench_table::main {folder benches} {
    set failed 0
    set table {}
    set rows {}
    foreach bench $benches {
        if {[catch {read_log $folder $bench} read]} {
            puts stderr $read
            set failed 1
            continue
        }
        lassign $read figures bench_rows
        foreach {name value} $figures {
            lappend table [format "%-10s %-24s %s" $bench $name $value]
        }
        lappend rows {*}$bench_rows
        if {[set status [status $folder $bench]] ne ""} {
            puts stderr "$bench: $status"
            set failed 1
        }
    }
    puts [format "%-10s %-24s %s" bench figure value]
    puts [join $table \n]
    if {[llength $rows]} {
        puts [join $rows \n]
    }
    return $failed
}


if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh meas/bench_table.tcl FOLDER BENCH..."
        exit 2
    }
    exit [bench_table::main [lindex $argv 0] [lrange $argv 1 end]]
}
