# Runs every tests/*.test file; exits non-zero when a test fails or a file stops with an error
package require tcltest 2.5
namespace import tcltest::*

# one scratch build for every file, removed afterwards
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ostic-tests-[pid]]
set ::env(OSTIC_BUILD) $scratch
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -tmpdir $scratch {*}$argv
file mkdir $scratch
set failed [runAllTests]
file delete -force $scratch
exit [expr {$failed ? 1 : 0}]
