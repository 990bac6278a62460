package require tcltest

# scratch tables go outside the work tree
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] muntrackhold-tests-[pid]]
file mkdir $scratch
tcltest::configure -testdir [file dirname [file normalize [info script]]] -tmpdir $scratch {*}$argv

set failed [tcltest::runAllTests]
file delete -force $scratch
exit $failed
