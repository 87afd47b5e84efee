# Bench plan, ratios and the result of a side, without ngspice
source [file join [file dirname [info script]] common.tcl]

set context [ostic::kit::context sky130hd tt_025C_1v80]

# The kit's tt_025C_1v80 index grids, read off the Liberty file by hand (ns and pF)
set kit_slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
set kit_loads(clkinvkapwr) {0.0005 0.00134725 0.00363017 0.00978149 0.0263562 0.0710169 0.191355}
set kit_loads(isobufsrc) {0.0005 0.00117076 0.00274138 0.00641901 0.0150303 0.0351939 0.0824074}

proc on_list {value list scale} {
    foreach entry $list {
        if {[close_to $value [expr {$entry * $scale}] 1e-5]} {
            return 1
        }
    }
    return 0
}

# Points per arc and edge, duplicates, and points off the hand-read grid
proc plan_summary {points loads} {
    set counts [dict create]
    foreach point $points {
        dict incr counts "[dict get $point from]-[dict get $point to] [dict get $point edge]"
    }
    set off 0
    foreach point $points {
        if {![on_list [dict get $point tin] $::kit_slews 1e-9] || ![on_list [dict get $point load] $loads 1e-12]} {
            incr off
        }
    }
    set duplicates [expr {[llength $points] - [llength [lsort -unique $points]]}]
    return [list [llength $points] [lsort -stride 2 $counts] $duplicates $off]
}

test bench-1 "direct plan of clkinvkapwr_1: one arc, 2 x 7 x 7 = 98 points on the kit grid" -body {
    plan_summary [ostic::bench::direct_points $context sky130_fd_sc_hd__lpflow_clkinvkapwr_1] $kit_loads(clkinvkapwr)
} -result {98 {{A-Y fall} 49 {A-Y rise} 49} 0 0}

test bench-2 "direct plan of isobufsrc_1: two arcs, 2 x 2 x 7 x 7 = 196 points on the kit grid" -body {
    plan_summary [ostic::bench::direct_points $context sky130_fd_sc_hd__lpflow_isobufsrc_1] $kit_loads(isobufsrc)
} -result {196 {{A-X fall} 49 {A-X rise} 49 {SLEEP-X fall} 49 {SLEEP-X rise} 49} 0 0}

test bench-3 "direct plan of the default cells: 5 x 98 + 5 x 196 = 1470 points, each cell's runs with the fast ramps that set their step" -body {
    set points [ostic::bench::direct_points $context [ostic::cells::default_cells sky130hd]]
    set per_cell [ostic::calibrate::run_counts $context $points]
    list [llength $points] [llength [lsort -unique $points]] \
        [dict get $per_cell sky130_fd_sc_hd__lpflow_clkinvkapwr_16] [dict get $per_cell sky130_fd_sc_hd__lpflow_isobufsrc_16]
} -result {1470 1470 102 210}

test bench-4 "ratio by hand, unequal figures in both orders" -body {
    # 760 / 1470 = 0.517007 and 1470 / 760 = 1.934211; 312.5 s / 625 s = 0.5
    lmap pair {{760 1470} {1470 760} {312.5 625} {625 312.5} {0 98}} {format %.6f [ostic::bench::ratio {*}$pair]}
} -result {0.517007 1.934211 0.500000 2.000000 0.000000}

test bench-5 "a garbled count or time fails the ratio" -body {
    set failures {}
    foreach pair {{abc 1470} {760 12s} {760 {}} {-5 10} {NaN 10} {10 Inf} {0x10 10} {{ 5} 10} {760 0}} {
        lappend failures [catch {ostic::bench::ratio {*}$pair}]
    }
    set failures
} -result {1 1 1 1 1 1 1 1 1}

test bench-6 "a garbled count names the figure" -body {
    ostic::bench::ratio 760 12s
} -returnCodes error -result {direct figure '12s' is not a count or a time}

# A side's result as a child writes it
proc side_result {side args} {
    if {$side eq "direct"} {
        set parts {direct {runs {a 98 b 196} wall 120000}}
    } else {
        set parts {model {runs {a 74 b 4} stages {a {fast 4 sweep 70} b {fast 4}} wall 39000} baseline {runs {a 10 b 10} wall 10000}}
    }
    set result [dict create side $side workers 3 parts $parts counters {simulated 294 cached 0 void 0}]
    foreach {path value} $args {
        dict set result {*}$path $value
    }
    return $result
}

test bench-7 "a side's result reads back" -body {
    set result [ostic::bench::read_side [side_result direct] direct]
    list [dict get $result workers] [dict get $result parts direct runs b]
} -result {3 196}

test bench-8 "a garbled or missing result fails" -body {
    set failures {}
    foreach text [list "" "run: 3 decks" "side direct workers" [side_result direct parts {direct runs b} 19x] \
            [side_result direct parts {direct wall} 12s] [side_result direct workers three] [side_result flow] \
            [side_result direct parts {sweep {runs {a 1} wall 1}}] [dict remove [side_result direct] counters]] {
        lappend failures [catch {ostic::bench::read_side $text direct}]
    }
    set failures
} -result {1 1 1 1 1 1 1 1 1}

test bench-9 "a void direct point fails the run and names its deck" -setup {
    rename ostic::run::points real_points
    proc ostic::run::points {context points} {
        set results [lrepeat [llength $points] {delay 1e-11 slew 2e-11 capacitance 1e-15}]
        lset results 7 {void "no output crossing" deck /scratch/void/abc.sp}
        return $results
    }
} -body {
    ostic::bench::direct $context sky130_fd_sc_hd__lpflow_clkinvkapwr_1
} -cleanup {
    rename ostic::run::points {}
    rename real_points ostic::run::points
} -returnCodes error -match glob -result {direct characterisation: 1 void points*A->Y fall tin 2.30506*e-11 load *no output crossing (deck /scratch/void/abc.sp)}

test bench-10 "summary totals and ratios by hand" -body {
    # model 78 runs in 39 s, baseline 20 in 10 s, direct 294 in 120 s:
    # 78 / 294 = 0.265, 39 / 120 = 0.325; 20 / 294 = 0.068, 10 / 120 = 0.083; 98 / 294 = 0.333, 49 / 120 = 0.408
    ostic::bench::summary [dict create corner tt_025C_1v80 cells {a b} flow [side_result flow] direct [side_result direct]]
} -result {bench: model calibration 78 runs in 39.0 s, over direct 0.265 in runs and 0.325 in wall time
bench: linear baseline 20 runs in 10.0 s, over direct 0.068 in runs and 0.083 in wall time
bench: model and baseline 98 runs in 49.0 s, over direct 0.333 in runs and 0.408 in wall time
bench: direct full tables 294 runs in 120.0 s, over direct 1.000 in runs and 1.000 in wall time}

test bench-11 "report: first line and a cell's row by hand" -body {
    set lines [split [ostic::bench::markdown [dict create corner tt_025C_1v80 cells {a b} \
        flow [side_result flow] direct [side_result direct]] "bin/ostic bench -corner tt_025C_1v80" abc1234] \n]
    # a: 4 fast-ramp and 70 sweep runs, 74 over 98 direct = 0.755; b: 4 over 196 = 0.020
    list [string match "Generated by `bin/ostic bench -corner tt_025C_1v80` at commit abc1234, with 3 workers on * cores." [lindex $lines 0]] \
        [lsearch -inline -glob $lines "| cell |*"] [lsearch -inline -glob $lines "| a |*"] [lsearch -inline -glob $lines "| b |*"] \
        [lsearch -inline -glob $lines "| model calibration |*"]
} -result {1 {| cell | fast-ramp | sweep | bend | column | screening | own sweep | pin capacitance | model calibration | baseline | direct | model over direct |} {| a | 4 | 70 | 0 | 0 | 0 | 0 | 0 | 74 | 10 | 98 | 0.755 |} {| b | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 10 | 196 | 0.020 |} {| model calibration | 78 | 39.0 | 0.265 | 0.325 |}}

test bench-12 "a flow result without model stages, or with stages that miss the runs, fails" -body {
    set failures {}
    foreach change {
        {{parts model stages} {}}
        {{parts model stages a} {fast 4 sweep 69}}
        {{parts model stages a} {fast 4 sweeps 70}}
        {{parts model stages c} {fast 4}}
        {{parts model stages} a}
    } {
        lappend failures [catch {ostic::bench::read_side [side_result flow {*}$change] flow}]
    }
    set result [side_result flow]
    dict unset result parts model stages
    lappend failures [catch {ostic::bench::read_side $result flow} message] $message
} -result {1 1 1 1 1 1 {flow side: the model part has no run stages}}

test bench-13 "stages that miss the model runs name the cell and both figures" -body {
    ostic::bench::read_side [side_result flow {parts model stages a} {fast 4 sweep 69}] flow
} -returnCodes error -result {flow side: model runs of a: the stages add up to 73 runs, not to the total of 74}

cleanupTests
