# Time step rule and its study
source [file join [file dirname [info script]] common.tcl]

set context [ostic::kit::context sky130hd tt_025C_1v80]
set inverter [ostic::cells::cell sky130hd sky130_fd_sc_hd__lpflow_clkinvkapwr_1]
set slew_rule {kind slew share 0.1 ladder 4 fast 100}

proc step_of {rule cell point {ramp 1e-12}} {
    set saved $ostic::deck::step_rule
    set ostic::deck::step_rule $rule
    try {
        return [ostic::deck::maximum_step $cell $point $ramp]
    } finally {
        set ostic::deck::step_rule $saved
    }
}

proc row {name worst timepoints} {
    return [dict create name $name worst [dict create cell [dict create delay $worst slew 0.0 capacitance 0.0]] timepoints $timepoints]
}

test step-1 "the maximum step is the share of tOUTFast, rounded down to a quarter octave from 1 ps" -body {
    set point [dict create cell [dict get $inverter name] from A to Y edge fall tin 1e-10 load 1e-15]
    lmap tof {20e-12 30e-12 19.99e-12 1.5e-9} {
        format %.4g [expr {[step_of $::slew_rule $::inverter [dict merge $point [list tof $tof]]] * 1e12}]
    }
} -result {2 2.828 1.682 128}

test step-2 "a fast ramp keeps a hundredth of the guessed output edge, 10 kOhm over the drive into load and 2 fF per drive" -body {
    set point [dict create cell [dict get $inverter name] from A to Y edge fall tin 1e-12 load 1e-15 fast 1]
    # (1 fF + 2 fF) x 10 kOhm = 30 ps, a hundredth is 0.3 ps; the ramp is below the guess
    format %.4g [expr {[step_of $::slew_rule $::inverter $point 1.667e-12] * 1e12}]
} -result 0.3

test step-3 "a point with no tOUTFast that is not a fast ramp fails in the deck writer" -body {
    step_of $::slew_rule $::inverter [dict create cell [dict get $inverter name] from A to Y edge fall tin 1e-10 load 1e-15]
} -returnCodes error -match glob -result {*has no expected output slew (tof)*}

test step-4 "a negative or unreadable tOUTFast fails" -body {
    set point [dict create cell [dict get $inverter name] from A to Y edge fall tin 1e-10 load 1e-15]
    list [catch {step_of $::slew_rule $::inverter [dict merge $point {tof -1e-12}]} one] $one \
        [catch {step_of $::slew_rule $::inverter [dict merge $point {tof abc}]}]
} -result {1 {point of sky130_fd_sc_hd__lpflow_clkinvkapwr_1 has an expected output slew '-1e-12', not a positive time} 1}

test step-5 "the rule enters the cache key" -body {
    set point [dict create cell [dict get $inverter name] from A to Y edge fall tin 1e-10 load 1e-15 tof 20e-12]
    set saved $ostic::deck::step_rule
    set first [ostic::deck::key $context $inverter $point]
    set ostic::deck::step_rule {kind slew share 0.1 ladder 4 fast 50}
    set second [ostic::deck::key $context $inverter $point]
    set ostic::deck::step_rule $saved
    expr {$first ne $second}
} -result 1

test step-5b "the deck names its rule on its second line and sets the rule's trtol" -body {
    set point [dict create cell [dict get $inverter name] from A to Y edge fall tin 1e-10 load 1e-15 tof 20e-12]
    set saved $ostic::deck::step_rule
    set ostic::deck::step_rule {kind slew share 0.1 ladder 4 fast 100 trtol 0.5}
    try {
        set text [ostic::deck::text $context $inverter [list $point]]
    } finally {
        set ostic::deck::step_rule $saved
    }
    list [lindex [split $text \n] 1] [regexp -line {^\.option scale=1e-6 trtol=0\.5$} $text] [regexp -line {^tran 2e-12 \S+ 0 2e-12$} $text]
} -result {{* step: 0.1 of tOUTFast at the load, rounded down to 1 ps times a power of 2^(1/4); fast ramps 1/100 of the guessed output edge; trtol 0.5} 1 1}

test step-6 "a point without tOUTFast takes its arc's tOUTFast at its load from its cell's fast ramps at its corner, and its count takes them in" -body {
    set name sky130_fd_sc_hd__lpflow_clkinvkapwr_2
    set point [dict create cell $name from A to Y edge rise tin 2e-10 load 7e-15]
    lassign [lindex [ostic::run::resolve [list [list $context $point]]] 0] - resolved
    # the same line fitted here from the fast ramps' own runs
    set fast [ostic::calibrate::fast_points $context [list $name]]
    set lines [ostic::calibrate::lines $context [list $name] $fast [ostic::run::points $context $fast]]
    set expected [ostic::model::fast [dict get $lines $name arcs {A Y} lines rise] 7e-15]
    set keys [dict get [ostic::run::cell_keys $context [list $point]] $name]
    list [close_to [dict get $resolved tof] $expected 1e-12] [expr {$expected > 5e-12 && $expected < 100e-12}] \
        [llength $keys] [llength $fast]
} -result {1 1 5 4}

test step-7 "one point at the reference step agrees with a deck written by hand" -body {
    set name sky130_fd_sc_hd__lpflow_clkinvkapwr_2
    set cell [ostic::run::cell $context $name]
    set text [string map [list @MODELS@ [dict get $context models] @NETLIST@ [dict get [ostic::deck::netlist_file $cell] path]] \
        [ostic::read_file [case step_reference.sp] "hand deck"]]
    set folder [file join [tcltest::temporaryDirectory] step]
    ostic::write_file [file join $folder hand.sp] $text
    set output [exec ngspice -b [file join $folder hand.sp] 2>@1]
    regexp -line {^hand (\S+) (\S+) (\S+) (\S+) (\S+)} $output -> tin tout tlow thigh charge
    set saved $ostic::deck::step_rule
    set ostic::deck::step_rule $ostic::step::reference
    try {
        set flow [lindex [ostic::run::points $context [list [dict create cell $name from A to Y edge fall tin 100e-12 load 5e-15]]] 0]
    } finally {
        set ostic::deck::step_rule $saved
    }
    list [close_to [dict get $flow delay] [expr {$tout - $tin}] 1e-4] [close_to [dict get $flow slew] [expr {$tlow - $thigh}] 1e-4] \
        [close_to [dict get $flow capacitance] [expr {abs($charge) / 1.8}] 1e-4] [expr {$tlow > $thigh}]
} -result {1 1 1 1}

test step-8 "analysis costs are running totals, taken apart per point" -body {
    set output "ostic point 0 1 2 3 4 5 6\nTotal analysis time (seconds) = 0.5\nTransient timepoints = 100\nostic point 1 1 2 3 4 5 6\nTotal analysis time (seconds) = 1.25\nTransient timepoints = 400"
    ostic::step::costs $output 2
} -result {{0.5 100} {0.75 300}}

test step-9 "a deck with a missing or garbled cost line fails" -body {
    list [catch {ostic::step::costs "Total analysis time (seconds) = 0.5\nTransient timepoints = 100" 2}] \
        [catch {ostic::step::costs "Total analysis time (seconds) = abc\nTransient timepoints = 100" 1}]
} -result {1 1}

test step-10 "the choice is the cheapest candidate within the limit, whatever the order" -body {
    set rows [list [row today 0.05 100] [row "share 0.1" 0.08 500] [row "share 0.2" 0.09 300] [row "share 0.5" 0.1001 100]]
    list [ostic::step::choose $rows 0.1] [ostic::step::choose [lreverse $rows] 0.1] \
        [ostic::step::choose [list [row "share 0.5" 0.1001 100]] 0.1]
} -result {{share 0.2} {share 0.2} {}}

test step-11 "the worst is the greatest in either order, and charge is held to the percentage alone" -body {
    set worst [dict create a {delay 0.2 slew 0.7} b {capacitance 0.4}]
    set limits {arc_error_pct 5 arc_error_ps 2}
    list [ostic::step::worst_of $worst] [ostic::step::worst_of [dict create b {capacitance 0.4} a {slew 0.7 delay 0.2}]] \
        [format %.3f [ostic::step::ratio capacitance 1.01e-15 1e-15 $limits]] \
        [format %.3f [ostic::step::ratio delay 101e-12 100e-12 $limits]]
} -result {0.7 0.7 0.200 0.200}

test step-12 "the level shifter's input swings to LOWLVPWR, and a garbled level fails" -body {
    set cell [ostic::step::shifter_entry sky130hd 1.2]
    ostic::run::add_cell sky130hd lsbuf_test $cell
    set point [dict create cell lsbuf_test from A to X edge rise tin 1e-10 load 1e-15 tof 10e-12]
    set text [ostic::deck::text $context $cell [list $point]]
    list [regexp -line {^vlowlvpwr LOWLVPWR 0 1\.2$} $text] [regexp -line {^vvpwr VPWR 0 1\.8$} $text] \
        [regexp {pulse\] = \[ 0 1\.2 } $text] [catch {ostic::cells::supply_level "volts x" 1.8}]
} -result {1 1 1 1}

cleanupTests
