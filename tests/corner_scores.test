# Scores of a predicted corner: the grid-only alternative, the arc classes and the grid shifts
source [file join [file dirname [info script]] common.tcl]

set limits {arc_error_pct 5 arc_error_ps 2}
set inverter sky130_fd_sc_hd__lpflow_clkinvkapwr_1

# A grid model with tOUTFast = 1 ps/fF x (9 + 1) fF = 10 ps at 9 fF. Its zero slew terms give
# F = 2 at every x, so its slew is 20 ps and its delay 0.5 x 10 = 5 ps. The isolation cell has
# no configuration in it.
set alternative_model [dict create \
    cells [dict create $inverter {arcs {{A Y} {configuration k lines {rise {slope 1000.0 parasitic 1e-15}}}}} \
        sky130_fd_sc_hd__lpflow_isobufsrc_1 {arcs {{A X} {configuration gate}}}] \
    configurations {k {edges {rise {stages 1 slew {0.0 0.0 0.0 0.0 0.0} delay {0.5 0 0 0 0 0 0 0}}}}}]

proc alternative_record {cell ratios ngspice} {
    lassign $ratios delay_ratio slew_ratio
    lassign $ngspice delay slew
    dict create cell $cell from A to [expr {[string match *isobufsrc* $cell] ? "X" : "Y"}] edge rise tin 2e-11 load 9e-15 \
        delay [dict create model_ratio $delay_ratio ngspice $delay] slew [dict create model_ratio $slew_ratio ngspice $slew]
}

test scores-1 "the alternative's worst per cell, unequal values in both orders" -body {
    # The columns' worst is the first record's slew, 0.80. Against the grid model the first
    # record misses by 0.5 / 2 and 1 / 2, the second by 0 and 5 / 2 = 2.50.
    set first [alternative_record $inverter {0.5 0.8} {5.5e-12 21e-12}]
    set second [alternative_record $inverter {0.2 0.3} {5e-12 25e-12}]
    list [ostic::corner::alternative_rows [list $first $second] $alternative_model $limits] \
        [ostic::corner::alternative_rows [list $second $first] $alternative_model $limits]
} -result {{{sky130_fd_sc_hd__lpflow_clkinvkapwr_1 0.80 2.50}} {{sky130_fd_sc_hd__lpflow_clkinvkapwr_1 0.80 2.50}}}

test scores-2 "a cell whose configuration the grid model lacks has no row" -body {
    ostic::corner::alternative_rows [list [alternative_record $inverter {0.1 0.1} {5e-12 20e-12}] \
        [alternative_record sky130_fd_sc_hd__lpflow_isobufsrc_1 {3.0 3.0} {5e-12 20e-12}]] $alternative_model $limits
} -result {{sky130_fd_sc_hd__lpflow_clkinvkapwr_1 0.10 0.00}}

test scores-3 "the alternative fails on a void sample point" -body {
    ostic::corner::alternative_rows [list [alternative_record $inverter {0.1 0.1} {5e-12 20e-12}] \
        [dict create cell $inverter from A to Y edge rise void "no crossing"]] $alternative_model $limits
} -returnCodes error -result {a void point has no error to compare}

# Nominal tables of one value each, so that the k-factor value is the table's own, and factors
# that leave it unscaled
set class_tables [dict create $inverter [dict create {A Y} {sense negative_unate index_1 {1e-11 1e-10} index_2 {1e-15 1e-14}
    cell_rise {{50e-12 50e-12} {50e-12 50e-12}} rise_transition {{30e-12 30e-12} {30e-12 30e-12}}
    cell_fall {{90e-12 90e-12} {90e-12 90e-12}} fall_transition {{70e-12 70e-12} {70e-12 70e-12}}}]]
set class_factors {cell_rise {0.0 0.0} rise_transition {0.0 0.0} cell_fall {0.0 0.0} fall_transition {0.0 0.0}}

# delay and slew as {ngspice table baseline} in ps
proc class_record {delay slew} {
    set record [dict create cell $::inverter from A to Y sense negative_unate edge rise tin 2e-11 load 2e-15]
    foreach figure {delay slew} values [list $delay $slew] {
        lassign $values ngspice table baseline
        dict set record $figure [dict create ngspice [expr {$ngspice * 1e-12}] table [expr {$table * 1e-12}] \
            baseline [expr {$baseline * 1e-12}]]
    }
    return $record
}

test scores-4 "arc classes: medians and worsts, unequal values in both orders" -body {
    # delay, bound 2.5 ps at 50 ps and 2 ps at 40 ps:
    #   table 6% and 2.5%, 3 / 2.5 = 1.20 and 0.50; k-factor (50 ps) 0% and 25%, 0 and 5.00;
    #   baseline 2% and 5%, 0.40 and 1.00
    # slew, bound 2 ps:
    #   table 3.33% and 15%, 0.50 and 1.50; k-factor (30 ps) 0% and 50%, 0 and 5.00;
    #   baseline 10% and 2.5%, 1.50 and 0.25
    set first [class_record {50 53 49} {30 31 33}]
    set second [class_record {40 41 42} {20 23 20.5}]
    set corner [dict create name tt_100C_1v80 vdd 1.8 temp 100]
    set calibration [dict create base_vdd 1.8 base_temp 25]
    lmap records [list [list $first $second] [list $second $first]] {
        ostic::corner::class_rows $records $class_tables $class_factors $corner $calibration $limits
    }
} -result {{{{lpflow_clkinvkapwr A-Y delay rise} 2 4.25 1.20 12.50 5.00 3.50 1.00} {{lpflow_clkinvkapwr A-Y slew rise} 2 9.17 1.50 25.00 5.00 6.25 1.50}} {{{lpflow_clkinvkapwr A-Y delay rise} 2 4.25 1.20 12.50 5.00 3.50 1.00} {{lpflow_clkinvkapwr A-Y slew rise} 2 9.17 1.50 25.00 5.00 6.25 1.50}}}

# The largest drive's columns at the nine grid points are made with its lines carried by the
# forms (t = V / (V - VT)) and the nominal curves with planted shifts, each quadratic in dV and
# dT, so the fit must give every planted form back.
set largest sky130_fd_sc_hd__lpflow_clkinvkapwr_16
set grid_calibration [dict create largest $largest base_vdd 1.8 base_temp 25 \
    base_figures {S_fall 1.8 S_rise 1.5} forms {S_fall {0.0 0.8 1.0 0.0 0.0} S_rise {0.0 0.6 1.0 0.0 0.0}} \
    ratios {Cpar_fall {0.0 0.0 0.0 0.0 0.0} Cpar_rise {0.5 0.0 0.0 0.0 0.0} Cin {0.0 0.0 0.0 0.0 0.0}}]
set grid_nominal [dict create \
    cells [dict create $largest {capacitance {} arcs {{A Y} {configuration k
        lines {fall {slope 1000.0 parasitic 2e-15} rise {slope 1500.0 parasitic 3e-15}}}}}] \
    configurations {
        k {family lpflow_clkinvkapwr edges {
            fall {stages 1 slew {-0.35 0.1 0.55 0.05 1.4} delay {0.6 0.1 0.0 0.5 0.3 0.4 0.0 0.0}}
            rise {stages 1 slew {-0.3 0.0 0.6 0.0 1.3} delay {0.7 0.0 0.0 0.45 0.3 0.35 0.0 0.0}}}}}]
# a second family with the same curves, which only its family keeps out of the grid model
dict set grid_nominal configurations gate [dict create family lpflow_isobufsrc edges [dict get $grid_nominal configurations k edges]]

# Planted shifts of slew term 0 and delay terms 4 and 5, as coefficients of dV, dT, dV^2, dT^2
# and dV x dT with dT in units of 100 K
set planted {
    fall {slew {{0.3 0.1 0.2 0.04 0.0}} delay {{0.1 -0.05 0.0 0.0 0.0} {0.05 0.02 0.0 0.0 0.0}}}
    rise {slew {{-0.2 0.05 0.0 0.0 0.1}} delay {{0.4 0.1 0.0 0.0 -0.2} {-0.1 0.03 0.0 0.0 0.0}}}
}

set points {}
foreach vdd {1.60 1.80 1.95} {
    foreach temp {-40 25 125} {
        set volts [expr {$vdd - 1.8}]
        set degrees [expr {($temp - 25) / 100.0}]
        set basis [list $volts $degrees [expr {$volts ** 2}] [expr {$degrees ** 2}] [expr {$volts * $degrees}]]

        # carried lines and shifted curves
        set lines [ostic::corner::lines $grid_calibration [dict get $grid_nominal cells $largest arcs {A Y} lines] $vdd $temp]
        set shifted [dict create cells [dict create $largest [dict create arcs [dict create {A Y} [dict create configuration k lines $lines]]]]]
        foreach edge {fall rise} {
            set curves [dict get $grid_nominal configurations k edges $edge]
            foreach figure {slew delay} terms {{0} {4 5}} {
                set shifts [lmap form [dict get $planted $edge $figure] {ostic::numeric::dot $form $basis}]
                dict set curves $figure [ostic::calibrate::shift [dict get $curves $figure] $terms $shifts]
            }
            dict set shifted configurations k edges $edge $curves
        }

        # one column per edge at 5 fF
        set column {}
        set results {}
        foreach edge {fall rise} {
            foreach tin {1e-11 5e-11 2e-10 6e-10 1.5e-9} {
                lappend column [dict create cell $largest from A to Y edge $edge tin $tin load 5e-15]
                lappend results [ostic::model::predict $shifted $largest A Y $edge $tin 5e-15]
            }
        }
        lappend points [dict create vdd $vdd temp $temp column $column column_results $results]
    }
}
dict set grid_calibration points $points

test scores-5 "grid shifts fitted on the grid and applied between its points" -body {
    # At 1.7 V and 75 C, dV = -0.1 and dT = 0.5:
    #   fall slew term 0: -0.35 - 0.03 + 0.05 + 0.002 + 0.01 = -0.318
    #   rise delay term 4: 0.3 - 0.04 + 0.05 + 0.01 = 0.32, term 5: 0.35 + 0.01 + 0.015 = 0.375
    set shifts [ostic::corner::grid_shifts $grid_calibration $grid_nominal]
    set model [ostic::corner::grid_model $grid_calibration $grid_nominal $shifts 1.7 75]
    list [dict keys [dict get $model configurations]] \
        [lmap value [dict get $model configurations k edges fall slew] {format %.4f $value}] \
        [lmap value [dict get $model configurations k edges rise delay] {format %.4f $value}]
} -result {k {-0.3180 0.1000 0.5500 0.0500 1.4000} {0.7000 0.0000 0.0000 0.4500 0.3200 0.3750 0.0000 0.0000}}

cleanupTests
