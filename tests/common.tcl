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


# A listed miss is a check that fails today and stands in signoff/pending with its figure. Its
# test returns the figure that it measures, and its expected result is {RECORDED BOUND}: the
# figure on record, with two decimals, and the check's own bound. It passes while the figure
# stays past the bound and within its record, and fails when the figure grows past the record
# or is back within the bound, so that the row is then removed.
proc listed_miss {expected actual} {
    lassign $expected recorded bound
    if {![string is double -strict $actual]} {
        puts "listed miss gave no figure: '$actual'"
        return 0
    }
    if {$actual <= $bound} {
        puts [format "listed miss now passes at %.2f, within its bound of %s: remove its marking and its signoff/pending row" $actual $bound]
        return 0
    }
    if {$actual >= $recorded + 0.005} {
        puts [format "listed miss grew to %.2f, past its recorded %s" $actual $recorded]
        return 0
    }
    puts [format "listed miss, still failing at %.2f against a bound of %s, recorded %s" $actual $bound $recorded]
    return 1
}
customMatch listedMiss listed_miss
