# Scores of a predicted corner: the arc classes
source [file join [file dirname [info script]] common.tcl]

set limits {arc_error_pct 5 arc_error_ps 2}
set inverter sky130_fd_sc_hd__lpflow_clkinvkapwr_1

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

cleanupTests
