# Calibrated figures against a hand calculation or a second simulation
source [file join [file dirname [info script]] common.tcl]

set context [ostic::kit::context sky130hd tt_025C_1v80]
set cell sky130_fd_sc_hd__lpflow_clkinvkapwr_1

test calibrate-1 "run count of a plan by hand: 4 fast runs per arc, 70 sweep runs per reference arc, 10 baseline runs per arc" -body {
    set cells {sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_clkinvkapwr_4 sky130_fd_sc_hd__lpflow_isobufsrc_8}
    set fast [ostic::calibrate::fast_points $context $cells]
    set configurations [ostic::calibrate::configurations $context $cells]
    set fake [dict create]
    foreach name $cells pins {{A Y} {A Y} {A X}} {
        foreach arc [list $pins {SLEEP X}] {
            foreach edge {rise fall} {
                dict set fake $name arcs $arc lines $edge {slope 3000.0 parasitic 1e-15}
            }
        }
    }
    set sweep [ostic::calibrate::sweep_points $context $configurations $fake]
    # clkinvkapwr: drive 4 is the reference of both; isobufsrc_8 is the only member of its two configurations
    list [ostic::calibrate::run_counts [concat $fast $sweep]] \
        [ostic::calibrate::run_counts [ostic::calibrate::baseline_points $context $cells]]
} -result {{sky130_fd_sc_hd__lpflow_clkinvkapwr_2 4 sky130_fd_sc_hd__lpflow_clkinvkapwr_4 74 sky130_fd_sc_hd__lpflow_isobufsrc_8 148} {sky130_fd_sc_hd__lpflow_clkinvkapwr_2 10 sky130_fd_sc_hd__lpflow_clkinvkapwr_4 10 sky130_fd_sc_hd__lpflow_isobufsrc_8 20}}

test calibrate-1b "the largest drive is a configuration's reference, with the cells in either order" -body {
    # 16 is neither first nor last, and it sorts below 2 and 4 as a string
    set results {}
    foreach drives {{4 16 2} {2 16 4}} {
        set cells [lmap drive $drives {format sky130_fd_sc_hd__lpflow_clkinvkapwr_%d $drive}]
        dict for {configuration members} [ostic::calibrate::configurations $context $cells] {
            lappend results [dict get $members reference] [lmap name [dict get $members cells] {string range $name end-1 end}]
        }
    }
    set results
} -result {sky130_fd_sc_hd__lpflow_clkinvkapwr_16 {_2 _4 16} sky130_fd_sc_hd__lpflow_clkinvkapwr_16 {_2 _4 16}}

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
    set capacitance [ostic::calibrate::capacitances $context $points $results]
    # fall: S = 48 ps / 8 fF = 6 ps/fF, Cpar = 18 / 6 - 2 = 1 fF; rise: S = 5 ps/fF, Cpar = 2 fF
    set fall [dict get $lines $cell arcs {A Y} lines fall]
    set rise [dict get $lines $cell arcs {A Y} lines rise]
    lmap value [list [dict get $fall slope] [dict get $fall parasitic] [dict get $rise slope] [dict get $rise parasitic] \
        [dict get $capacitance $cell A rise] [dict get $capacitance $cell A fall]] {format %.4g $value}
} -result {6000 1e-15 5000 2e-15 2e-15 3e-15}

test calibrate-2b "a falling or flat tOUTFast line fails" -body {
    # rise at 2 and 10 fF: 20 to 12 ps gives S = -1 ps/fF, 20 to 20 ps gives S = 0 and Cpar = Inf
    set cells [list $cell]
    set points [list \
        [dict create cell $cell from A to Y edge fall tin 1e-12 load 2e-15] \
        [dict create cell $cell from A to Y edge fall tin 1e-12 load 10e-15] \
        [dict create cell $cell from A to Y edge rise tin 1e-12 load 2e-15] \
        [dict create cell $cell from A to Y edge rise tin 1e-12 load 10e-15]]
    set outcomes {}
    foreach {small large} {20e-12 12e-12 20e-12 20e-12} {
        set results [list {slew 18e-12 capacitance 2e-15} {slew 66e-12 capacitance 2e-15} \
            [list slew $small capacitance 3e-15] [list slew $large capacitance 3e-15]]
        lappend outcomes [catch {ostic::calibrate::lines $context $cells $points $results} message] $message
    }
    set outcomes
} -match glob -result {1 {* A Y rise: tOUTFast line has slope -99* and Cpar -*} 1 {* A Y rise: tOUTFast line has slope 0.0 and Cpar Inf}}

test calibrate-2c "a tOUTFast line with Cpar at or below zero fails" -body {
    # rise: 6 ps at 2 fF and 46 ps at 10 fF give S = 5 ps/fF and Cpar = 6 / 5 - 2 = -0.8 fF,
    # 3 ps at 1 fF and 6 ps at 2 fF give S = 3 ps/fF and Cpar = 3 / 3 - 1 = 0
    set cells [list $cell]
    set outcomes {}
    foreach {small large small_load large_load} {6e-12 46e-12 2e-15 10e-15 3e-12 6e-12 1e-15 2e-15} {
        set points [list \
            [dict create cell $cell from A to Y edge fall tin 1e-12 load 2e-15] \
            [dict create cell $cell from A to Y edge fall tin 1e-12 load 10e-15] \
            [dict create cell $cell from A to Y edge rise tin 1e-12 load $small_load] \
            [dict create cell $cell from A to Y edge rise tin 1e-12 load $large_load]]
        set results [list {slew 18e-12 capacitance 2e-15} {slew 66e-12 capacitance 2e-15} \
            [list slew $small capacitance 3e-15] [list slew $large capacitance 3e-15]]
        lappend outcomes [catch {ostic::calibrate::lines $context $cells $points $results} message] $message
    }
    set outcomes
} -match glob -result {1 {* A Y rise: tOUTFast line has slope 5000* and Cpar -8*e-16} 1 {* A Y rise: tOUTFast line has slope 3000.0 and Cpar 0.0}}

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
        set line [dict get $lines $cell arcs {A Y} lines $edge]
        set predicted [expr {[dict get $line slope] * ($load + [dict get $line parasitic])}]
        lappend checks [close_to $predicted [dict get $second slew] 0.01]
    }
    # the two edges differ by more than the check's tolerance, so a swap would fail it
    set fall [dict get $lines $cell arcs {A Y} lines fall slope]
    set rise [dict get $lines $cell arcs {A Y} lines rise slope]
    lappend checks [expr {abs($fall - $rise) / $fall > 0.02}]
} -result {1 1 1}

test calibrate-4 "pin capacitance of each input edge is its own run's, and a second simulation's within 0.5%" -body {
    set cells [list $cell]
    set points [ostic::calibrate::fast_points $context $cells]
    set results [ostic::run::points $context $points]
    set capacitance [ostic::calibrate::capacitances $context $points $results]
    set seconds [ostic::run::points $context [list \
        [dict create cell $cell from A to Y edge fall tin 400e-12 load 30e-15] \
        [dict create cell $cell from A to Y edge rise tin 400e-12 load 30e-15]]]

    # Both input edges settle to the same charge. At 400 ps and 30 fF they give 2.4521 fF rising
    # and 2.4525 fF falling, while the fast runs give 2.4536 and 2.4570 fF. The fast runs sit up to
    # 0.19% from the slow ones and only 0.14% apart, so no tolerance against the second simulation
    # separates a swap. That comparison catches a charge that moves with slew or load, and a swap
    # is caught by matching each edge to the first fast run whose input moved that way (A rises
    # when Y falls).
    set own [dict create]
    foreach point $points result $results {
        if {![dict exists $own [dict get $point edge]]} {
            dict set own [dict get $point edge] [dict get $result capacitance]
        }
    }
    set checks {}
    foreach in_edge {rise fall} out_edge {fall rise} second $seconds {
        lappend checks [expr {[dict get $capacitance $cell A $in_edge] == [dict get $own $out_edge]}] \
            [close_to [dict get $capacitance $cell A $in_edge] [dict get $second capacitance] 0.005]
    }
    lappend checks [expr {[dict get $own fall] != [dict get $own rise]}]
} -result {1 1 1 1 1}

test calibrate-5 "tST by hand from S, the input capacitance and the P/N ratio" -body {
    # tST = S_fall Cin / (1 + k): 6 ps/fF x 2.5 fF / (1 + 4) = 3 ps
    list [format %.4g [ostic::calibrate::process_time 6000.0 2.5e-15 4.0]] \
        [catch {ostic::calibrate::process_time 6000.0 0 4.0}]
} -result {3e-12 1}

test calibrate-8 "R and DW by hand" -body {
    # R = k S_rise / S_fall = 3.57 x 3.5 / 3.4; the inverter of a pair with k = 1.54 and
    # Cin = 2.4 fF has S_fall = 3.3 ps x 2.54 / 2.4 fF and S_rise = R times that over k
    set ratio [ostic::calibrate::current_ratio 3500.0 3400.0 3.57]
    set fall [ostic::calibrate::gate_factor 3600.0 fall 3.3e-12 $ratio 2.4e-15 1.54]
    set rise [ostic::calibrate::gate_factor 12000.0 rise 3.3e-12 $ratio 2.4e-15 1.54]
    set inverter_fall [expr {3.3e-12 * 2.54 / 2.4e-15}]
    list [format %.4f $ratio] [format %.4f $fall] [format %.4f [expr {3600.0 / $inverter_fall}]] \
        [format %.4f $rise] [format %.4f [expr {12000.0 / ($inverter_fall * 3.57 * 3500.0 / 3400.0 / 1.54)}]]
} -result {3.6750 1.0308 1.0308 1.4398 1.4398}

test calibrate-8b "R from the report's figures of clkinvkapwr_1, and CM by hand" -body {
    # R = 4.0 x 6.212 / 6.766 = 3.6725; CM = rho1 Cpar / (2 rho0) = 0.14 x 1 fF / 1.4 = 0.1 fF
    list [format %.4f [ostic::calibrate::current_ratio 6212.0 6766.0 4.0]] \
        [format %.4g [ostic::calibrate::coupling 0.7 0.14 1e-15]] \
        [catch {ostic::calibrate::coupling 0.0 0.14 1e-15}]
} -result {3.6725 1e-16 1}

test calibrate-9 "the baseline recovers a plane by hand, and its coefficients keep their places" -body {
    # f = 2e-10 + 0.3 tIN + 4000 CL + 5e12 tIN CL at the four corners and a middle point
    set samples {}
    foreach {tin load} {1e-11 5e-16 1e-11 2e-13 1.5e-9 5e-16 1.5e-9 2e-13 1.2e-10 1e-14} {
        set value [expr {2e-10 + 0.3 * $tin + 4000.0 * $load + 5e12 * $tin * $load}]
        lappend samples [list $tin $load $value [expr {2.0 * $value}]]
    }
    set fit [ostic::calibrate::fit_baseline $samples]
    list [lmap value [dict get $fit delay] {format %.4g $value}] [lmap value [dict get $fit slew] {format %.4g $value}]
} -result {{0.3 4000 5e+12 2e-10} {0.6 8000 1e+13 4e-10}}

test calibrate-10 "the baseline on calibration points alone, two lines, is rank-deficient" -body {
    # fast-ramp points at one slew over loads and a slew sweep at one load leave C undetermined
    set samples {}
    foreach load {5e-16 1e-14 1e-13 2e-13} {
        lappend samples [list 1e-12 $load 1e-11 1e-11]
    }
    foreach tin {1e-11 1e-10 5e-10 1.5e-9} {
        lappend samples [list $tin 1e-14 2e-11 2e-11]
    }
    ostic::calibrate::fit_baseline $samples
} -returnCodes error -match glob -result {*rank-deficient or badly conditioned}

test calibrate-11 "a two-stage arc's fast line predicts a third load within 1% (listed miss, error in %)" -match listedMiss -body {
    # signoff/pending spec:method:two_stage_fast_line: the line through A is not straight in CL
    set iso sky130_fd_sc_hd__lpflow_isobufsrc_16
    set cells [list $iso]
    set points [ostic::calibrate::fast_points $context $cells]
    set results [ostic::run::points $context [concat $points [list [dict create cell $iso from A to X edge fall tin 1e-12 load 36e-15]]]]
    set lines [ostic::calibrate::lines $context $cells $points [lrange $results 0 end-1]]
    set line [dict get $lines $iso arcs {A X} lines fall]
    set predicted [expr {[dict get $line slope] * (36e-15 + [dict get $line parasitic])}]
    set measured [dict get [lindex $results end] slew]
    expr {100.0 * abs($predicted - $measured) / $measured}
} -result {9.72 1.0}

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
