# Calibrated figures against a hand calculation or a second simulation
source [file join [file dirname [info script]] common.tcl]

set context [ostic::kit::context sky130hd tt_025C_1v80]
set cell sky130_fd_sc_hd__lpflow_clkinvkapwr_1

# Sweep design of a test, so that it holds whichever design the sweep study picks. The cleanup
# puts the calibration's own design back.
proc pin_design {designs levels slews} {
    set saved [list $::ostic::calibrate::designs $::ostic::calibrate::levels $::ostic::calibrate::sweep_slews]
    set ::ostic::calibrate::designs $designs
    set ::ostic::calibrate::levels $levels
    set ::ostic::calibrate::sweep_slews $slews
    return $saved
}

# a hand deck with the model and netlist paths filled in
proc cell_deck {name file folder} {
    set netlist [file join [tcltest::temporaryDirectory] $folder $name.sp]
    ostic::write_file $netlist "* $name\n[dict get [ostic::run::cell $::context $name] netlist]\n"
    set text [string map [list @MODELS@ [dict get $::context models] @NETLIST@ $netlist] \
        [ostic::read_file [case $file] "hand deck"]]
    set path [file join [tcltest::temporaryDirectory] $folder hand.sp]
    ostic::write_file $path $text
    return $path
}

proc restore_design {saved} {
    lassign $saved ::ostic::calibrate::designs ::ostic::calibrate::levels ::ostic::calibrate::sweep_slews
}

test calibrate-1 "run count of a plan by hand: 4 fast runs per single-stage arc and 10 per two-stage arc, levels x slews x 2 edges per family, 10 baseline runs per arc and its fast ramps" -setup {
    # clkinvkapwr is not listed and takes 4 x 4. isobufsrc A takes its cell family's 5 x 5, and
    # SLEEP/near its own 5 x 7 ahead of the cell family's.
    set saved [pin_design {lpflow_isobufsrc {5 5} lpflow_isobufsrc/SLEEP/near {5 7}} 4 4]
} -body {
    set cells {sky130_fd_sc_hd__lpflow_clkinvkapwr_1 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_clkinvkapwr_4 sky130_fd_sc_hd__lpflow_isobufsrc_8}
    set fast [ostic::calibrate::fast_points $context $cells]
    set configurations [ostic::calibrate::configurations $context $cells]
    set fake [dict create]
    foreach name $cells pins {{A Y} {A Y} {A Y} {A X}} {
        foreach arc [list $pins {SLEEP X}] {
            foreach edge {rise fall} {
                dict set fake $name arcs $arc lines $edge {slope 3000.0 parasitic 1e-15}
            }
        }
    }
    set sweep [ostic::calibrate::sweep_points $context [ostic::calibrate::families $configurations] $configurations $fake]
    # clkinvkapwr: drive 1 (k = 4.0) and drives 2 and 4 are two configurations of one family, swept
    # once on drive 4, so 4 + 4 x 4 x 2 = 36 runs there. isobufsrc_8 is the only member of its two
    # families: 10 + 4 fast runs, 5 x 5 x 2 = 50 on A (far) and 5 x 7 x 2 = 70 on SLEEP (near), 134.
    # The baseline's runs take in the fast ramps that set their step, 4 and 14.
    list [ostic::calibrate::run_counts $context [concat $fast $sweep]] \
        [ostic::calibrate::run_counts $context [ostic::calibrate::baseline_points $context $cells]]
} -cleanup {
    restore_design $saved
} -result {{sky130_fd_sc_hd__lpflow_clkinvkapwr_1 4 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 4 sky130_fd_sc_hd__lpflow_clkinvkapwr_4 36 sky130_fd_sc_hd__lpflow_isobufsrc_8 134} {sky130_fd_sc_hd__lpflow_clkinvkapwr_1 14 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 14 sky130_fd_sc_hd__lpflow_clkinvkapwr_4 14 sky130_fd_sc_hd__lpflow_isobufsrc_8 34}}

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

test calibrate-11 "a two-stage arc's fast curve predicts a third load within 1% on both edges, and its Cpar is the output node's" -body {
    # 36 fF lies between the fast loads of 17 and 178 fF. A straight line through the outer two
    # loads gives isobufsrc_16 A-X fall a Cpar of 72 fF, over five times that of SLEEP-X on the same node.
    set iso sky130_fd_sc_hd__lpflow_isobufsrc_16
    set points [ostic::calibrate::fast_points $context [list $iso]]
    set thirds [list [dict create cell $iso from A to X edge fall tin 1e-12 load 36e-15] \
        [dict create cell $iso from A to X edge rise tin 1e-12 load 36e-15]]
    set results [ostic::run::points $context [concat $points $thirds]]
    set lines [ostic::calibrate::lines $context [list $iso] $points [lrange $results 0 end-2]]
    set checks {}
    foreach edge {fall rise} third [lrange $results end-1 end] {
        lappend checks [close_to [ostic::model::fast [dict get $lines $iso arcs {A X} lines $edge] 36e-15] [dict get $third slew] 0.01]
    }
    # the two edges differ by more than the check's tolerance, so a swap would fail it
    lassign [lrange $results end-1 end] fall rise
    lappend checks [expr {abs([dict get $fall slew] - [dict get $rise slew]) / [dict get $fall slew] > 0.02}]
    set output [dict get $lines $iso arcs {A X} lines fall parasitic]
    set sleep [dict get $lines $iso arcs {SLEEP X} lines fall parasitic]
    lappend checks [expr {$output < 1.5 * $sleep && $sleep < 1.5 * $output}]
} -result {1 1 1 1}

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

test calibrate-12 "fast-ramp loads: the outer two for a single-stage arc, five spread in index for a two-stage arc" -body {
    # Seven loads: indices 0, 1.5, 3, 4.5 and 6 round to 0 2 3 5 6, halves away from zero.
    # Six loads: 0, 1.25, 2.5, 3.75 and 5 round to 0 1 3 4 5. Four are one short of five.
    set plan {}
    foreach point [ostic::calibrate::fast_points $context sky130_fd_sc_hd__lpflow_isobufsrc_16] {
        if {[dict get $point edge] ne "fall"} continue
        dict lappend plan [dict get $point from] [format %.4g [dict get $point load]]
        dict lappend plan tin [format %.4g [dict get $point tin]]
    }
    list [ostic::calibrate::fast_loads {1 2 3 4 5 6 7} 1] [ostic::calibrate::fast_loads {1 2 3 4 5 6 7} 2] \
        [ostic::calibrate::fast_loads {1 2 3 4 5 6} 2] [ostic::calibrate::fast_loads {1 2 3 4 5} 2] \
        [catch {ostic::calibrate::fast_loads {1 2 3 4} 2} message] $message \
        [dict get $plan SLEEP] [dict get $plan A] [lsort -unique [dict get $plan tin]]
} -result {{1 7} {1 3 4 6 7} {1 2 4 5 6} {1 2 3 4 5} 1 {a two-stage arc needs a grid of at least 5 loads, not 4} {5e-16 5.768e-13} {5e-16 5.244e-15 1.698e-14 1.781e-13 5.768e-13} 1e-12}

# Fast-ramp points of isobufsrc_16 and their slews from the lines and curves given, in reverse order
proc iso_fast_runs {context lines} {
    set points [ostic::calibrate::fast_points $context sky130_fd_sc_hd__lpflow_isobufsrc_16]
    set results [lmap point $points {
        dict create slew [ostic::model::fast [dict get $lines [dict get $point from] [dict get $point edge]] [dict get $point load]] \
            capacitance 2e-15
    }]
    return [list [lreverse $points] [lreverse $results]]
}

set iso_lines {
    A {fall {slope 250.0 parasitic 15e-15 floor 40e-12 exponent 0.65} rise {slope 1300.0 parasitic 17e-15 floor 30e-12 exponent 0.8}}
    SLEEP {fall {slope 260.0 parasitic 13e-15} rise {slope 1300.0 parasitic 17e-15}}
}

test calibrate-13 "lines fits a curve to a two-stage arc's five points and a line to a single-stage arc's two, in any order" -body {
    set iso sky130_fd_sc_hd__lpflow_isobufsrc_16
    lassign [iso_fast_runs $context $iso_lines] points results
    set lines [ostic::calibrate::lines $context [list $iso] $points $results]
    set found {}
    foreach pins {{A X} {SLEEP X}} {
        foreach edge {fall rise} {
            set line [dict get $lines $iso arcs $pins lines $edge]
            lappend found [dict map {name value} $line {format %.4g $value}]
        }
    }
    set found
} -result {{slope 250 parasitic 1.5e-14 floor 4e-11 exponent 0.65} {slope 1300 parasitic 1.7e-14 floor 3e-11 exponent 0.8} {slope 260 parasitic 1.3e-14} {slope 1300 parasitic 1.7e-14}}

test calibrate-13b "lines fails on an arc with a fast-ramp point too few or too many, or none" -body {
    set iso sky130_fd_sc_hd__lpflow_isobufsrc_16
    lassign [iso_fast_runs $context $iso_lines] points results
    set outcomes {}
    # in this order A fall at 0.5 fF is the 10th point, and SLEEP rise the 11th and 12th
    lappend outcomes [catch {ostic::calibrate::lines $context [list $iso] [lreplace $points 9 9] [lreplace $results 9 9]} message] $message
    lappend outcomes [catch {ostic::calibrate::lines $context [list $iso] [lreplace $points 10 11] [lreplace $results 10 11]} message] $message
    set extra [list [dict create cell $cell from A to Y edge fall tin 1e-12 load 5e-15] {slew 40e-12 capacitance 2e-15}]
    set points [ostic::calibrate::fast_points $context [list $cell]]
    set results [lmap point $points {dict create slew [expr {5000.0 * ([dict get $point load] + 2e-15)}] capacitance 2e-15}]
    lappend outcomes [catch {ostic::calibrate::lines $context [list $cell] [concat $points [lrange $extra 0 0]] [concat $results [lrange $extra 1 1]]} message] $message
} -result {1 {sky130_fd_sc_hd__lpflow_isobufsrc_16 A X fall: 4 fast-ramp points, not 5} 1 {sky130_fd_sc_hd__lpflow_isobufsrc_16 SLEEP X rise: no fast-ramp points} 1 {sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A Y fall: 3 fast-ramp points, not 2}}

test calibrate-14 "family keys by hand, and a family's reference is its largest drive with the configurations in either order" -body {
    # 16 is neither first nor last, and it sorts below 2 and 4 as a string
    set forward {one {family f drive 2} two {family f drive 16} three {family f drive 4} four {family g drive 1}}
    set backward {four {family g drive 1} three {family f drive 4} two {family f drive 16} one {family f drive 2}}
    set results [list [ostic::calibrate::family_key lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.51] \
        [ostic::calibrate::family_key lpflow_clkinvkapwr/A/pn4.00/single] \
        [catch {ostic::calibrate::family_key lpflow_clkinvkapwr/A/pn4.00} message] $message]
    foreach configurations [list $forward $backward] {
        set families [ostic::calibrate::families $configurations]
        lappend results [dict get $families f] [dict get $families g]
    }
    set results
} -result {lpflow_isobufsrc/SLEEP/far lpflow_clkinvkapwr/A/single 1 {configuration key 'lpflow_clkinvkapwr/A/pn4.00' has no stack position} {reference two configurations {one three two}} {reference four configurations four} {reference two configurations {one three two}} {reference four configurations four}}

test calibrate-15 "one sweep on the family's largest drive spans the c of every cell in the family" -setup {
    # the design listed for the cell family, ahead of 5 x 7 for the rest
    set saved [pin_design {lpflow_clkinvkapwr {4 4}} 5 7]
} -body {
    # clkinvkapwr_16 (Cpar 10 fF) is the reference, and clkinvkapwr_1 (Cpar 0.1 fF, largest grid
    # load 191.355 fF) is in another configuration of its family. Top level: c = 10 / 10.4
    # = 0.961538 at 0.8 x 0.5 fF = 0.4 fF. Bottom level: c = 0.1 / (0.1 + 1.25 x 191.355)
    # = 4.17896e-4, mapped to Cpar 10 fF, 10 x 1.25 x 191.355 / 0.1 = 23919.4 fF. The two inner
    # levels: c = (0.961538^2 x 4.17896e-4)^(1/3) = 0.072834 gives 10 x (1 / 0.072834 - 1)
    # = 127.30 fF, and c = (0.961538 x 4.17896e-4^2)^(1/3) = 5.5170e-3 gives 1802.6 fF.
    # Slews: 10 ps x 150^(i/3) = 10, 53.13, 282.3 and 1500 ps.
    set cells {sky130_fd_sc_hd__lpflow_clkinvkapwr_1 sky130_fd_sc_hd__lpflow_clkinvkapwr_16}
    set configurations [ostic::calibrate::configurations $context $cells]
    set fake [dict create]
    foreach name $cells parasitic {0.1e-15 10e-15} {
        foreach edge {fall rise} {
            dict set fake $name arcs {A Y} lines $edge [dict create slope 3000.0 parasitic $parasitic]
        }
    }
    set points [ostic::calibrate::sweep_points $context [ostic::calibrate::families $configurations] $configurations $fake]
    set loads [lsort -unique -real [lmap point $points {dict get $point load}]]
    list [llength $points] [lsort -unique [lmap point $points {dict get $point cell}]] \
        [lmap load [lrange $loads 0 end-1] {format %.5g $load}] [format %.6g [lindex $loads end]] \
        [lmap tin [lsort -unique -real [lmap point $points {dict get $point tin}]] {format %.4g $tin}]
} -cleanup {
    restore_design $saved
} -result {32 sky130_fd_sc_hd__lpflow_clkinvkapwr_16 {4e-16 1.273e-13 1.8026e-12} 2.39194e-11 {1e-11 5.313e-11 2.823e-10 1.5e-09}}

test calibrate-16 "a configuration's column: its family's sweep slews at 0.8 times its largest drive's smallest grid load" -setup {
    # The family's 4 slews set the column, not its 6 levels nor the 7 slews of an unlisted family.
    # They are 10 ps x 150^(i/3): 10, 53.13, 282.3 and 1500 ps.
    set saved [pin_design {lpflow_clkinvkapwr/A/single {6 4}} 5 7]
} -body {
    set cells {sky130_fd_sc_hd__lpflow_clkinvkapwr_1 sky130_fd_sc_hd__lpflow_clkinvkapwr_16}
    set configurations [ostic::calibrate::configurations $context $cells]
    set points [ostic::calibrate::column_points $context $cells [dict get $configurations lpflow_clkinvkapwr/A/pn4.00/single]]
    set edges {}
    foreach point $points {
        dict lappend edges [dict get $point edge] [format %.4g [dict get $point tin]]
    }
    list [llength $points] [lsort -unique [lmap point $points {dict get $point cell}]] \
        [lsort -unique [lmap point $points {format %.4g [dict get $point load]}]] [dict get $edges fall] \
        [expr {[dict get $edges rise] eq [dict get $edges fall]}]
} -cleanup {
    restore_design $saved
} -result {8 sky130_fd_sc_hd__lpflow_clkinvkapwr_1 4e-16 {1e-11 5.313e-11 2.823e-10 1.5e-09} 1}

test calibrate-17 "screening points by hand, none of them on the fixed sample" -body {
    # clkinvkapwr_1: 1.5 ns at (0.5 + 1.347) / 2 fF and at 71.02 fF, (282.3 + 650.7) / 2 ps at
    # 0.5 fF, and 23.05 ps and (53.13 + 122.5) / 2 ps at (3.630 + 9.781) / 2 fF
    set cells [ostic::cells::default_cells sky130hd]
    set configurations [ostic::calibrate::configurations $context $cells]
    set pairs {}
    foreach point [ostic::calibrate::screen_points $context [dict get $configurations lpflow_clkinvkapwr/A/pn4.00/single]] {
        if {[dict get $point edge] eq "fall"} {
            lappend pairs [list [format %.4g [dict get $point tin]] [format %.4g [dict get $point load]]]
        }
    }
    set screen {}
    dict for {configuration members} $configurations {
        lappend screen {*}[ostic::calibrate::screen_points $context $members]
    }
    # the plan fails when a listed point is among the calibration points, here the last slew
    # interval's midpoint at the smallest load
    set listed [dict create cell $cell from A to Y edge fall tin [expr {(0.650743e-9 + 1.5e-9) / 2}] load 0.5e-15]
    list $pairs [llength $screen] [llength [ostic::validate::plan $context $cells $screen sample]] \
        [catch {ostic::validate::plan $context $cells [concat $screen [list $listed]] sample} message] \
        [string match "sample point * 5e-16 of $cell fall was used by calibration" $message]
} -result {{{1.5e-09 9.236e-16} {1.5e-09 7.102e-14} {4.665e-10 5e-16} {2.305e-11 6.706e-15} {8.78e-11 6.706e-15}} 100 210 1 1}

test calibrate-18 "screening takes each configuration's worst error over the bound, with the points in either order" -body {
    # a and b: tOUTFast = 2 ps/fF x (40 + 10) fF = 100 ps, F = 1, G = 0.7, so 100 ps slew and 70 ps delay.
    # a at 1 ps: slew 103 ps is 3 / 5.15 = 0.5825 of the bound. a at 2 ps: delay 66 ps is
    # 4 / 3.3 = 1.2121 of it. b is exact.
    set line {slope 2000.0 parasitic 10e-15}
    set curves [dict create stages 1 slew {-50.0 0.0 1.0 0.0 0.0} delay {0.7 0 0 0 0 0 0 0}]
    set model [dict create \
        cells [dict create a [dict create arcs [dict create {A Y} [dict create configuration k lines [dict create fall $line]]]] \
            b [dict create arcs [dict create {A Y} [dict create configuration m lines [dict create fall $line]]]]] \
        configurations [dict create k [dict create edges [dict create fall $curves]] m [dict create edges [dict create fall $curves]]]]
    set points [list \
        {cell a from A to Y edge fall tin 1e-12 load 40e-15} \
        {cell a from A to Y edge fall tin 2e-12 load 40e-15} \
        {cell b from A to Y edge fall tin 1e-12 load 40e-15}]
    set results {{delay 70e-12 slew 103e-12} {delay 66e-12 slew 100e-12} {delay 70e-12 slew 100e-12}}
    set limits {arc_error_pct 5 arc_error_ps 2}
    set outcomes {}
    foreach order {{0 1 2} {2 1 0} {0 2}} {
        set screens [ostic::calibrate::screen $model [lmap i $order {lindex $points $i}] [lmap i $order {lindex $results $i}] $limits]
        lappend outcomes [dict map {configuration screen} $screens {
            dict set screen worst [format %.4f [dict get $screen worst]]
        }]
    }
    lappend outcomes [catch {ostic::calibrate::screen $model [lrange $points 0 0] {{delay 70e-12}} $limits}]
} -result {{k {worst 1.2121 points 2 at {delay fall 2e-12 40e-15}} m {worst 0.0000 points 1}} {m {worst 0.0000 points 1} k {worst 1.2121 points 2 at {delay fall 2e-12 40e-15}}} {k {worst 0.5825 points 1 at {slew fall 1e-12 40e-15}} m {worst 0.0000 points 1}} 1}

test calibrate-19 "a configuration's first stage time is S Cpar of its reference cell's line, per edge" -body {
    # fall: 0.25 ps/fF x 15 fF = 3.75 ps, rise: 1.3 ps/fF x 17 fF = 22.1 ps
    set parameters [dict create c [dict create arcs [dict create {A X} [dict create lines [dict get $iso_lines A]]]]]
    list [format %.4g [ostic::calibrate::first_time $parameters c {A X} fall]] [format %.4g [ostic::calibrate::first_time $parameters c {A X} rise]]
} -result {3.75e-12 2.21e-11}

# clkinvkapwr_1 (k = 4.0) and clkinvkapwr_2 (3.57): one family, swept on drive 2, with drive 1 on a column
set pair {sky130_fd_sc_hd__lpflow_clkinvkapwr_1 sky130_fd_sc_hd__lpflow_clkinvkapwr_2}

# Where a column's curves part from its reference's, other than by its own shifts of the terms given
proc curve_changes {edge own base slew_terms delay_terms} {
    set changes {}
    foreach curve {slew delay} terms [list $slew_terms $delay_terms] {
        set moved {}
        foreach value [dict get $own $curve] was [dict get $base $curve] term [lsearch -all [dict get $own $curve] *] {
            if {$term in $terms} {
                lappend moved [expr {$value - $was}]
            } elseif {$value != $was} {
                lappend changes "$edge $curve $term"
            }
        }
        if {[llength [dict get $own shifts $curve]] != [llength $moved]} {
            lappend changes "$edge $curve shifts [dict get $own shifts $curve]"
        }
        foreach shift [dict get $own shifts $curve] difference $moved {
            if {abs($shift - $difference) > 1e-12} {
                lappend changes "$edge $curve shift $shift against $difference"
            }
        }
        if {[dict get $own shifted $curve] ne $terms} {
            lappend changes "$edge $curve shifted [dict get $own shifted $curve]"
        }
    }
    if {[dict exists $own coupling]} {
        lappend changes "$edge coupling"
    }
    return $changes
}

test calibrate-20 "a calibration of two configurations of one family: its stages, runs and shared curves" -body {
    # runs by hand with the design of clkinvkapwr, 4 levels x 4 slews: 4 fast each, the sweep of
    # 4 x 4 x 2 edges = 32 on drive 2, and on drive 1 a column of 4 slews x 2 edges = 8 and
    # 5 screening points x 2 edges = 10, and 4 pin capacitance runs each, so 40 and 26 runs
    set model [ostic::calibrate::model $context $pair]
    set configurations [dict get $model configurations]
    set reference [dict get $configurations lpflow_clkinvkapwr/A/pn3.57/single]
    set column [dict get $configurations lpflow_clkinvkapwr/A/pn4.00/single]
    set kept {}
    foreach edge {fall rise} {
        lappend kept {*}[curve_changes $edge [dict get $column edges $edge] [dict get $reference edges $edge] {0} {4 5}]
    }
    list [dict get $model families] [dict get $reference source] [dict get $column source] [dict exists $reference screen] \
        [dict get $column screen points] [dict get $column cells] [dict get $model run_stages] [dict get $model runs] \
        [llength [dict get $model points]] $kept
} -result {{lpflow_clkinvkapwr/A/single {reference lpflow_clkinvkapwr/A/pn3.57/single configurations {lpflow_clkinvkapwr/A/pn4.00/single lpflow_clkinvkapwr/A/pn3.57/single}}} reference column 0 10 sky130_fd_sc_hd__lpflow_clkinvkapwr_1 {sky130_fd_sc_hd__lpflow_clkinvkapwr_1 {fast 4 column 8 screen 10 pin 4} sky130_fd_sc_hd__lpflow_clkinvkapwr_2 {fast 4 sweep 32 pin 4}} {sky130_fd_sc_hd__lpflow_clkinvkapwr_1 26 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 40} 66 {}}

test calibrate-20b "a two-stage column on our runs differs from its reference's curves only in a0, beta and h1 to h3, on its own t1" -body {
    # isobufsrc_4 holds the reference of the A/near family and isobufsrc_2 a column on it. The
    # steps are those of the calibration, without screening, so the column's curves are kept.
    set cells {sky130_fd_sc_hd__lpflow_isobufsrc_2 sky130_fd_sc_hd__lpflow_isobufsrc_4}
    set fast [ostic::calibrate::fast_points $context $cells]
    set parameters [ostic::calibrate::lines $context $cells $fast [ostic::calibrate::simulate $context $fast "fast-ramp calibration"]]
    set configurations [ostic::calibrate::configurations $context $cells]
    set reference [dict get $configurations lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25]
    set column [dict get $configurations lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25]
    set points [concat [ostic::calibrate::sweep sky130_fd_sc_hd__lpflow_isobufsrc_4 {A X} $cells $context $parameters] \
        [ostic::calibrate::column_points $context $cells $column]]
    set samples [ostic::calibrate::samples $parameters $points [ostic::calibrate::simulate $context $points "two-stage column"]]
    set curves [ostic::calibrate::own_curves $parameters $reference $samples $context]
    set changes {}
    foreach edge {fall rise} {
        set first [ostic::calibrate::first_time $parameters sky130_fd_sc_hd__lpflow_isobufsrc_2 {A X} $edge]
        set own [ostic::calibrate::fit_column [dict get $curves $edge] \
            [dict get $samples sky130_fd_sc_hd__lpflow_isobufsrc_2|A|X|$edge] $first]
        lappend changes {*}[curve_changes $edge $own [dict get $curves $edge] {0} {3 8 9 10}]
        # the column takes the reference's scale on its own S Cpar
        set scaled [expr {[dict get $curves $edge first_stage_scale] * $first}]
        if {[dict get $own first_stage_time] != $scaled || $scaled == [dict get $curves $edge first_stage_time]} {
            lappend changes "$edge t1 [dict get $own first_stage_time]"
        }
    }
    list [dict get $reference reference] [dict get $column reference] $changes
} -result {sky130_fd_sc_hd__lpflow_isobufsrc_4 sky130_fd_sc_hd__lpflow_isobufsrc_2 {}}

test calibrate-21 "a shared configuration gets its own sweep when its screening points or its column pass the limit" -body {
    # 0.8 itself stays shared, and 0.81 on either figure, in either order, does not
    set cases {{worst 0.79 column 0.2} {worst 0.8 column 0.8} {worst 0.81 column 0.2} {worst 0.2 column 0.81}}
    list {*}[lmap screen $cases {ostic::calibrate::own_sweep $screen}] [catch {ostic::calibrate::own_sweep {worst 0.2}}]
} -result {0 0 1 1 1}

test calibrate-21b "in a calibration, a column whose larger figure is 0.79 of the bound is kept, one at 0.81 gets its own sweep" -body {
    # Scaling both bounds of the limits by one factor scales every screening figure by its inverse.
    # The own sweep's smallest level is the column (8 runs), so it adds 32 - 8 = 24 runs.
    set limits [ostic::validate::limits [file join $project_home signoff ostic.limits.toml]]
    set screen [dict get [ostic::calibrate::model $context $pair $limits] configurations lpflow_clkinvkapwr/A/pn4.00/single screen]
    set larger [expr {max([dict get $screen worst], [dict get $screen column])}]
    set outcomes {}
    foreach target {0.79 0.81} {
        set scaled [dict map {name value} $limits {expr {$value * $larger / $target}}]
        set model [ostic::calibrate::model $context $pair $scaled]
        set column [dict get $model configurations lpflow_clkinvkapwr/A/pn4.00/single]
        set screen [dict get $column screen]
        lappend outcomes [format %.3f [expr {max([dict get $screen worst], [dict get $screen column])}]] [dict get $column source] \
            [dict exists $column edges fall shifts] [dict get $model run_stages sky130_fd_sc_hd__lpflow_clkinvkapwr_1]
    }
    set outcomes
} -result {0.790 column 1 {fast 4 column 8 screen 10 pin 4} 0.810 own 0 {fast 4 column 8 screen 10 own 24 pin 4}}

test calibrate-30 "the late share is a line in c through the runs about a break, and too few runs fail" -body {
    # 0.5, 0.54 and 0.58 at c = 0.2, 0.6 and 1.0 lie on 0.48 + 0.1 c; two runs are too few
    set samples [lmap pair {{0.2 0.5} {0.6 0.54} {1.0 0.58}} {dict create c [lindex $pair 0] late [lindex $pair 1]}]
    list [lmap value [ostic::calibrate::measured_late $samples] {format %.4f $value}] \
        [catch {ostic::calibrate::measured_late [lrange $samples 0 1]} message] $message \
        [lmap value [ostic::calibrate::measured_late [lrange $samples 1 2] 2 "fast-ramp runs"] {format %.4f $value}] \
        [catch {ostic::calibrate::measured_late [lrange $samples 0 0] 2 "fast-ramp runs"} message] $message
} -result {{0.4800 0.1000} 1 {2 bend runs about the upper break, too few to measure the late share on} {0.4800 0.1000} 1 {1 fast-ramp runs, too few to measure the late share on}}

test calibrate-31 "bend runs sit about the break points, and a run just past the family's slowest input is left out" -body {
    # A flat slew and a constant delay g = 0.5 (ramp 5/3, late 0.6): xa = 0.12 and xb = 1.32 at
    # any c. On 2 ps/fF with Cpar 10 fF, 10 fF gives tOUTFast = 40 ps: the window run at
    # 0.72 x 40 ps and the upper runs at 0.9, 1, 1.15 and 1.4 times 52.8 ps. The slowest input
    # of isobufsrc 8 and 16 is 1.5 ns, which 1.4 xb reaches at a tOUTFast of 811.7 ps, so at
    # 395.8 fF (tOUTFast 811.6 ps: 584.4, 964.2, 1071.3, 1232.0 and 1499.8 ps) the last run stays
    # and at 395.9 fF (1500.3 ps) it is left out.
    set context [ostic::kit::context sky130hd tt_025C_1v80]
    set cell sky130_fd_sc_hd__lpflow_isobufsrc_16
    set family [list sky130_fd_sc_hd__lpflow_isobufsrc_8 $cell]
    set members [dict create reference $cell pins {SLEEP X}]
    set lines [dict create $cell [dict create arcs [dict create {SLEEP X} [dict create lines [dict create rise {slope 2000.0 parasitic 10e-15}]]]]]
    set curves [dict create stages 1 slew {-50.0 0.0 0.5 0.0 0.0} delay {0.5 0 0 0 0 0 0 0}]
    set setup [dict create ramp [expr {5.0 / 3.0}] late {0.6 0.0} early {0.6 0.0}]
    set outcomes {}
    foreach load {10e-15 395.8e-15 395.9e-15} {
        set placed [ostic::calibrate::bend_points $context $lines $members $family rise $curves [list $load] $setup]
        lappend outcomes [lmap point [concat [dict get $placed window] [dict get $placed upper]] {format %.5g [expr {[dict get $point tin] * 1e12}]}]
    }
    set outcomes
} -result {{28.8 47.52 52.8 60.72 73.92} {584.35 964.18 1071.3 1232 1499.8} {584.5 964.42 1071.6 1232.3}}

test calibrate-40 "two pin runs per input pin and input edge, at the kit's second and fifth slews and smallest load, and a grid too short fails" -body {
    set iso sky130_fd_sc_hd__lpflow_isobufsrc_1
    set points [ostic::calibrate::pin_points $context [list $iso]]
    set saved $ostic::calibrate::pin_runs
    set ostic::calibrate::pin_runs {far 1 delay 7}
    try {
        set short [list [catch {ostic::calibrate::pin_points $context [list $iso]} message] $message]
    } finally {
        set ostic::calibrate::pin_runs $saved
    }
    list [lmap point $points {list [dict get $point from] [dict get $point threshold] [dict get $point edge] \
        [format %.4g [expr {[dict get $point tin] * 1e12}]] [format %.4g [expr {[dict get $point load] * 1e15}]]}] {*}$short
} -result {{{SLEEP far fall 23.05 0.5} {SLEEP far rise 23.05 0.5} {SLEEP delay fall 282.3 0.5} {SLEEP delay rise 282.3 0.5} {A far fall 23.05 0.5} {A far rise 23.05 0.5} {A delay fall 282.3 0.5} {A delay rise 282.3 0.5}} 1 {sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP: the kit's grid has 7 slews, and the pin runs take slew index 7}}

test calibrate-41 "the pin capacitance of an input edge is the greater of its two runs' charges, in either order of the runs" -body {
    # A rises when Y falls. Rising input: far 2.3 fF against delay 2.6 fF; falling input: far
    # 1.9 fF against delay 1.7 fF. The delay run's far figure and the far run's delay figure
    # are the larger ones and must not be taken.
    set inverter sky130_fd_sc_hd__lpflow_clkinvkapwr_1
    set points [list [dict create cell $inverter from A to Y edge fall tin 23e-12 load 0.5e-15 threshold far] \
        [dict create cell $inverter from A to Y edge rise tin 23e-12 load 0.5e-15 threshold far] \
        [dict create cell $inverter from A to Y edge fall tin 282e-12 load 0.5e-15 threshold delay] \
        [dict create cell $inverter from A to Y edge rise tin 282e-12 load 0.5e-15 threshold delay]]
    set results [list {pin_far 2.3e-15 pin_delay 9e-15} {pin_far 1.9e-15 pin_delay 9e-15} \
        {pin_far 9e-15 pin_delay 2.6e-15} {pin_far 9e-15 pin_delay 1.7e-15}]
    set forward [ostic::calibrate::pin_capacitances $context $points $results]
    set backward [ostic::calibrate::pin_capacitances $context [lreverse $points] [lreverse $results]]
    list [dict get $forward $inverter A] [dict get $backward $inverter A]
} -result {{fall 1.9e-15 rise 2.6e-15} {fall 1.9e-15 rise 2.6e-15}}

test calibrate-42 "a pin without both runs of both input edges, also beside a pin with all four, a run without its figure, or a run of no threshold fails" -body {
    set inverter sky130_fd_sc_hd__lpflow_clkinvkapwr_1
    set far [dict create cell $inverter from A to Y edge fall tin 23e-12 load 0.5e-15 threshold far]
    set delay [dict create cell $inverter from A to Y edge fall tin 282e-12 load 0.5e-15 threshold delay]
    list [catch {ostic::calibrate::pin_capacitances $context [list $far $delay] {{pin_far 2.3e-15} {pin_delay 2.6e-15}}} message] $message \
        [catch {ostic::calibrate::pin_capacitances $context [list $far [dict replace $far edge rise]] {{pin_far 2.3e-15} {pin_far 1.9e-15}}} message] $message \
        [catch {ostic::calibrate::pin_capacitances $context [list $far $delay] {{pin_far 2.3e-15} {pin_far 2.6e-15}}}] \
        [catch {ostic::calibrate::pin_capacitances $context [list [dict remove $far threshold]] {{pin_far 2.3e-15}}} message] $message \
        [catch {ostic::calibrate::pin_capacitances $context [lmap {pins threshold edge} {
            {A X} far fall {A X} far rise {SLEEP X} far fall {SLEEP X} far rise {SLEEP X} delay fall {SLEEP X} delay rise} {
                dict create cell sky130_fd_sc_hd__lpflow_isobufsrc_1 from [lindex $pins 0] to X edge $edge tin 23e-12 load 0.5e-15 threshold $threshold
            }] [lrepeat 6 {pin_far 1e-15 pin_delay 1e-15}]} message] $message
} -result {1 {sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A: no pin capacitance run to the far threshold of the fall input edge} 1 {sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A: no pin capacitance run to the delay threshold of the fall input edge} 1 1 {pin run of sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A names no threshold} 1 {sky130_fd_sc_hd__lpflow_isobufsrc_1 A: no pin capacitance run to the delay threshold of the fall input edge}}

test calibrate-43 "the pin capacitance of each input edge agrees with a deck written for the test within 0.2%" -body {
    set inverter sky130_fd_sc_hd__lpflow_clkinvkapwr_1
    set deck [cell_deck $inverter pin_reference.sp pin]
    set output [exec ngspice -b $deck 2>@1]
    set charges [dict create]
    foreach name {far_rise far_fall delay_rise delay_fall} {
        if {![regexp -line "^hand $name (\\S+)" $output -> value]} {
            error "the hand deck printed no $name charge: $output"
        }
        dict set charges $name [expr {abs($value)}]
    }
    # charge to the 80% or 20% crossing over 0.8 x 1.8 V, and to the 50% crossing over 0.9 V
    set hand [dict create]
    foreach edge {rise fall} {
        dict set hand $edge [expr {max([dict get $charges far_$edge] / 1.44, [dict get $charges delay_$edge] / 0.9)}]
    }
    set points [ostic::calibrate::pin_points $context [list $inverter]]
    set flow [dict get [ostic::calibrate::pin_capacitances $context $points [ostic::run::points $context $points]] $inverter A]
    list [close_to [dict get $flow rise] [dict get $hand rise] 0.002] [close_to [dict get $flow fall] [dict get $hand fall] 0.002] \
        [expr {[dict get $charges delay_rise] / 0.9 > [dict get $charges far_rise] / 1.44}] \
        [expr {[dict get $charges far_fall] / 1.44 > [dict get $charges delay_fall] / 0.9}]
} -result {1 1 1 1}

cleanupTests
