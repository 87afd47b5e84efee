# Shared set-up of the test files
package require tcltest 2.5
namespace import -force tcltest::*

set tests_home [file dirname [file normalize [info script]]]
set project_home [file dirname $tests_home]
if {![info exists ::env(OSTIC_BUILD)]} {
    set ::env(OSTIC_BUILD) [file join [tcltest::temporaryDirectory] ostic-build]
}
lappend auto_path [file join $project_home lib]
package require ostic

proc case {name} {
    return [file join $::tests_home cases $name]
}

proc close_to {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}]
}


# A listed miss is a check that fails today and stands in signoff/pending. Its test passes
# while the check still fails and fails once the check passes, so that the row is removed.
proc listed_miss {expected actual} {
    if {$expected eq $actual} {
        puts "listed miss now passes: remove its test marking and its signoff/pending row"
        return 0
    }
    puts "listed miss, still failing: expected $expected, got $actual"
    return 1
}
customMatch listedMiss listed_miss
