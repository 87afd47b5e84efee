# Calibrated figures against a hand calculation or a second simulation
source [file join [file dirname [info script]] common.tcl]

set context [ostic::kit::context sky130hd tt_025C_1v80]
set cell sky130_fd_sc_hd__lpflow_clkinvkapwr_1

test calibrate-1 "run count of a plan by hand: 4 fast runs per cell and 50 sweep runs per reference" -body {
    set cells {sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_clkinvkapwr_4}
    set fast [ostic::calibrate::fast_points $context $cells]
    set configurations [ostic::calibrate::configurations $context $cells]
    set fake [dict create]
    foreach name $cells {
        foreach edge {rise fall} {
            dict set fake $name arcs {A Y} $edge {slope 3000.0 parasitic 1e-15}
        }
    }
    set sweep [ostic::calibrate::sweep_points $context $configurations $fake]
    # fast: 2 edges x 2 loads; sweep: 2 edges x 5 load levels x 5 slews on the reference (drive 4)
    ostic::calibrate::run_counts [concat $fast $sweep]
} -result {sky130_fd_sc_hd__lpflow_clkinvkapwr_2 4 sky130_fd_sc_hd__lpflow_clkinvkapwr_4 54}

test calibrate-2 "the tOUTFast line by hand from two points, in either order" -body {
    set cells [list $cell]
    set points [list \
        [dict create cell $cell from A to Y edge fall tin 1e-12 load 10e-15] \
        [dict create cell $cell from A to Y edge fall tin 1e-12 load 2e-15] \
        [dict create cell $cell from A to Y edge rise tin 1e-12 load 2e-15] \
        [dict create cell $cell from A to Y edge rise tin 1e-12 load 10e-15]]
    set results [list {slew 66e-12 capacitance 2e-15} {slew 18e-12 capacitance 2e-15} \
        {slew 20e-12 capacitance 3e-15} {slew 60e-12 capacitance 3e-15}]
    set lines [ostic::calibrate::lines $context $cells $points $results]
    # fall: S = 48 ps / 8 fF = 6 ps/fF, Cpar = 18 / 6 - 2 = 1 fF; rise: S = 5 ps/fF, Cpar = 2 fF
    set fall [dict get $lines $cell arcs {A Y} fall]
    set rise [dict get $lines $cell arcs {A Y} rise]
    lmap value [list [dict get $fall slope] [dict get $fall parasitic] [dict get $rise slope] [dict get $rise parasitic] \
        [dict get $lines $cell capacitance A rise] [dict get $lines $cell capacitance A fall]] {format %.4g $value}
} -result {6000 1e-15 5000 2e-15 2e-15 3e-15}

test calibrate-3 "a calibrated line predicts a second simulation at a third load within 1%" -body {
    set cells [list $cell]
    set points [ostic::calibrate::fast_points $context $cells]
    set results [ostic::run::points $context $points]
    set lines [ostic::calibrate::lines $context $cells $points $results]
    set load 20e-15
    set seconds [ostic::run::points $context [list \
        [dict create cell $cell from A to Y edge fall tin 1e-12 load $load] \
        [dict create cell $cell from A to Y edge rise tin 1e-12 load $load]]]
    set checks {}
    foreach edge {fall rise} second $seconds {
        set line [dict get $lines $cell arcs {A Y} $edge]
        set predicted [expr {[dict get $line slope] * ($load + [dict get $line parasitic])}]
        lappend checks [close_to $predicted [dict get $second slew] 0.01]
    }
    # the two edges differ by more than the check's tolerance, so a swap would fail it
    set fall [dict get $lines $cell arcs {A Y} fall slope]
    set rise [dict get $lines $cell arcs {A Y} rise slope]
    lappend checks [expr {abs($fall - $rise) / $fall > 0.02}]
} -result {1 1 1}

test calibrate-4 "pin capacitance equals a second simulation at another slew and load within 1%" -body {
    set cells [list $cell]
    set points [ostic::calibrate::fast_points $context $cells]
    set lines [ostic::calibrate::lines $context $cells $points [ostic::run::points $context $points]]
    set seconds [ostic::run::points $context [list \
        [dict create cell $cell from A to Y edge fall tin 400e-12 load 30e-15] \
        [dict create cell $cell from A to Y edge rise tin 400e-12 load 30e-15]]]
    set checks {}
    foreach in_edge {rise fall} second $seconds {
        lappend checks [close_to [dict get $lines $cell capacitance A $in_edge] [dict get $second capacitance] 0.01]
    }
    set checks
} -result {1 1}

test calibrate-5 "tST by hand from S, the input capacitance and the P/N ratio" -body {
    # tST = S_fall Cin / (1 + k): 6 ps/fF x 2.5 fF / (1 + 4) = 3 ps
    list [format %.4g [ostic::calibrate::process_time 6000.0 2.5e-15 4.0]] \
        [catch {ostic::calibrate::process_time 6000.0 0 4.0}]
} -result {3e-12 1}

test calibrate-6 "a void calibration point stops the calibration" -body {
    set point [dict create cell $cell from A to Y edge fall tin 1e-12 load 1e-15]
    ostic::calibrate::check [list $point] [list {void "a measure failed" deck build/void/x.sp}] "fast-ramp calibration"
} -returnCodes error -match glob -result {fast-ramp calibration: 1 void points, none filled in:*}

test calibrate-7 "the fast ramp acts as a step where tOUTFast is smallest" -body {
    set fast16 sky130_fd_sc_hd__lpflow_clkinvkapwr_16
    set results [ostic::run::points $context [list \
        [dict create cell $fast16 from A to Y edge fall tin 1e-12 load 0.5e-15] \
        [dict create cell $fast16 from A to Y edge fall tin 2e-12 load 0.5e-15] \
        [dict create cell $fast16 from A to Y edge rise tin 1e-12 load 0.5e-15] \
        [dict create cell $fast16 from A to Y edge rise tin 2e-12 load 0.5e-15]]]
    list [close_to [dict get [lindex $results 0] slew] [dict get [lindex $results 1] slew] 0.001] \
        [close_to [dict get [lindex $results 2] slew] [dict get [lindex $results 3] slew] 0.001]
} -result {1 1}

cleanupTests
