# Runner and cache, with ngspice
source [file join [file dirname [info script]] common.tcl]

set context [ostic::kit::context sky130hd tt_025C_1v80]
proc inverter_point {edge tin load} {
    return [dict create cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2 from A to Y edge $edge tin $tin load $load]
}
set first [list [inverter_point fall 31e-12 1.11e-15] [inverter_point rise 31e-12 1.11e-15] [inverter_point fall 310e-12 11.1e-15]]

test run-1 "a cold run simulates each point once, duplicates included" -body {
    set before [dict get [ostic::run::counters] simulated]
    set results [ostic::run::points $context [concat $first [lrange $first 0 0]]]
    list [expr {[dict get [ostic::run::counters] simulated] - $before}] [llength $results] \
        [expr {[lindex $results 0] eq [lindex $results 3]}] [dict exists [lindex $results 1] delay]
} -result {3 4 1 1}

test run-2 "one added point reruns one point only" -body {
    set before [ostic::run::counters]
    ostic::run::points $context [concat $first [list [inverter_point rise 310e-12 11.1e-15]]]
    set after [ostic::run::counters]
    list [expr {[dict get $after simulated] - [dict get $before simulated]}] \
        [expr {[dict get $after cached] - [dict get $before cached]}]
} -result {1 3}

test run-3 "an entry without its end marker is run again" -body {
    set cell [ostic::run::cell $context sky130_fd_sc_hd__lpflow_clkinvkapwr_2]
    set key [ostic::deck::key $context $cell [lindex $first 2]]
    set path [ostic::run::cache_path $key]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [expr {[string first "\nend" $text] - 1}]]
    close $channel
    set before [dict get [ostic::run::counters] simulated]
    set result [lindex [ostic::run::points $context [lrange $first 2 2]] 0]
    list [expr {[dict get [ostic::run::counters] simulated] - $before}] [dict exists $result slew] \
        [string match "*\nend\n" [read [set channel [open $path r]]][close $channel]]
} -result {1 1 1}

test run-4 "the key follows the point, not the checkout" -body {
    set cell [ostic::run::cell $context sky130_fd_sc_hd__lpflow_clkinvkapwr_2]
    set a [ostic::deck::key $context $cell [lindex $first 0]]
    set b [ostic::deck::key $context $cell [lindex $first 1]]
    set text [ostic::deck::text $context $cell [lrange $first 0 0] 1]
    list [expr {$a ne $b}] [string match "*$::project_home*" $text] [regexp {set num_threads=1} $text]
} -result {1 0 1}

test run-5 "a simulator that stops half-way voids the rest, each with its deck kept" -body {
    set path $::env(PATH)
    set ::env(PATH) [case crashing]:$path
    try {
        set results [ostic::run::points $context [list [inverter_point fall 47e-12 2.2e-15] \
            [inverter_point fall 47e-12 3.3e-15] [inverter_point fall 47e-12 4.4e-15]]]
    } finally {
        set ::env(PATH) $path
    }
    list [dict exists [lindex $results 0] slew] [dict get [lindex $results 1] void] \
        [dict get [lindex $results 2] void] [file exists [dict get [lindex $results 2] deck]]
} -result {1 {a measure failed: ostic point 1 1.0E-10} {no result line} 1}

test run-6 "a garbled point fails before any run" -body {
    ostic::run::points $context [list [inverter_point fall 47e-12 -2e-15]]
} -returnCodes error -match glob -result {*negative*}

cleanupTests
