# Calibration: steps 1 to 4 of the continuous representation, on our own ngspice runs

namespace eval ostic::calibrate {
    # Below 40 ps the 2 ps absolute bound governs, so fits weigh such points less.
    variable floor 40e-12
    variable levels 5
    variable sweep_slews 5
    variable start_slew {-0.356675 0.0 0.55 0.0 1.386294}
}

proc ostic::calibrate::geometric {low high count} {
    if {$count == 1} {
        return [list $low]
    }
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {$low * ($high / $low) ** (double($i) / ($count - 1))}]
    }
    return $values
}

proc ostic::calibrate::point {cell arc edge tin load} {
    return [dict create cell $cell from [dict get $arc from] to [dict get $arc to] edge $edge tin $tin load $load]
}

proc ostic::calibrate::check {points results what} {
    set voids {}
    foreach point $points result $results {
        if {[dict exists $result void]} {
            lappend voids "[dict get $point cell] [dict get $point from]->[dict get $point to] [dict get $point edge] tin [dict get $point tin] load [dict get $point load]: [dict get $result void] (deck [dict get $result deck])"
        }
    }
    if {[llength $voids]} {
        error "$what: [llength $voids] void points, none filled in:\n[join $voids \n]"
    }
}

# Grid of a cell in SI units, from the kit file that the corner names
proc ostic::calibrate::grid {context cell} {
    set header [dict get $context header]
    set grid [ostic::kit::grid [dict get $context grid_file] $cell]
    set slews {}
    foreach value [dict get $grid index_1] {
        lappend slews [expr {$value * [dict get $header time_scale]}]
    }
    set loads {}
    foreach value [dict get $grid index_2] {
        lappend loads [expr {$value * [dict get $header capacitance_scale]}]
    }
    return [dict create slews $slews loads $loads]
}

# Steps 1 to 3: fast ramp at the smallest and largest load of each cell's grid
proc ostic::calibrate::fast_points {context cells} {
    set points {}
    foreach name $cells {
        set cell [ostic::run::cell $context $name]
        set grid [grid $context $name]
        set fast [expr {[lindex [dict get $grid slews] 0] / 10.0}]
        foreach arc [dict get $cell arcs] {
            foreach edge {fall rise} {
                foreach load [list [lindex [dict get $grid loads] 0] [lindex [dict get $grid loads] end]] {
                    lappend points [point $name $arc $edge $fast $load]
                }
            }
        }
    }
    return $points
}

proc ostic::calibrate::lines {context cells points results} {
    set parameters [dict create]
    array set found {}
    foreach point $points result $results {
        set key [join [list [dict get $point cell] [dict get $point from] [dict get $point to] [dict get $point edge]] |]
        lappend found($key) [list [dict get $point load] [dict get $result slew] [dict get $result capacitance]]
    }
    foreach name $cells {
        set cell [ostic::run::cell $context $name]
        foreach arc [dict get $cell arcs] {
            set pins "[dict get $arc from] [dict get $arc to]"
            foreach edge {fall rise} {
                set key [join [list $name {*}$pins $edge] |]
                lassign [lsort -real -index 0 $found($key)] small large
                lassign $small load1 slew1 charge1
                lassign $large load2 slew2
                set slope [expr {($slew2 - $slew1) / ($load2 - $load1)}]
                set parasitic [expr {$slew1 / $slope - $load1}]
                if {$slope <= 0 || $parasitic <= 0} {
                    error "$name $pins $edge: tOUTFast line has slope $slope and Cpar $parasitic"
                }
                dict set parameters $name arcs $pins $edge [dict create slope $slope parasitic $parasitic]
                set in_edge [ostic::deck::input_edge [dict get $arc sense] $edge]
                dict set parameters $name capacitance [dict get $arc from] $in_edge $charge1
            }
        }
    }
    return $parameters
}

# Step 4 plan: per configuration and edge, sweeps of tIN at loads spread in c over the family's range
proc ostic::calibrate::sweep_points {context configurations cell_parameters} {
    variable levels
    variable sweep_slews
    set points {}
    dict for {configuration members} $configurations {
        set reference [dict get $members reference]
        set cell [ostic::run::cell $context $reference]
        foreach arc [dict get $cell arcs] {
            set pins "[dict get $arc from] [dict get $arc to]"
            foreach edge {fall rise} {
                set reference_line [dict get $cell_parameters $reference arcs $pins $edge]
                set reference_parasitic [dict get $reference_line parasitic]
                set reference_grid [grid $context $reference]
                # The outer levels sit just beyond the grid, so no sweep point lands on a grid load.
                set high [expr {$reference_parasitic / ($reference_parasitic + 0.8 * [lindex [dict get $reference_grid loads] 0])}]
                set low 1.0
                set slow_low Inf
                set slow_high 0
                foreach name [dict get $members cells] {
                    set parasitic [dict get $cell_parameters $name arcs $pins $edge parasitic]
                    set cell_grid [grid $context $name]
                    set low [expr {min($low, $parasitic / ($parasitic + 1.25 * [lindex [dict get $cell_grid loads] end]))}]
                    set slow_low [expr {min($slow_low, [lindex [dict get $cell_grid slews] 0])}]
                    set slow_high [expr {max($slow_high, [lindex [dict get $cell_grid slews] end])}]
                }
                foreach share [geometric $high $low $levels] {
                    set load [expr {$reference_parasitic * (1.0 - $share) / $share}]
                    foreach tin [geometric $slow_low $slow_high $sweep_slews] {
                        lappend points [point $reference $arc $edge $tin $load]
                    }
                }
            }
        }
    }
    return $points
}

# Fits of the normalised curves

proc ostic::calibrate::slew_residuals {samples theta} {
    set residuals {}
    foreach sample $samples {
        lassign $sample x c shape weight
        set model [ostic::model::slew_curve $theta $x $c]
        lappend residuals [expr {$weight * (log($model) - log($shape))}]
    }
    return $residuals
}

proc ostic::calibrate::fit_curves {samples} {
    variable floor
    variable start_slew

    # normalised slew, on log error
    set slew_samples {}
    foreach sample $samples {
        dict with sample {}
        lappend slew_samples [list $x $c [expr {$slew / $fast}] [expr {min(1.0, $slew / $floor)}]]
    }
    lassign [ostic::numeric::levenberg [list ostic::calibrate::slew_residuals $slew_samples] $start_slew] theta
    # normalised delay, linear in its coefficients once F is known
    set rows {}
    set values {}
    set weights {}
    foreach sample $samples {
        dict with sample {}
        set shape [ostic::model::slew_curve $theta $x $c]
        lappend rows [ostic::model::delay_basis $x $c $shape]
        lappend values [expr {$delay / $fast}]
        lappend weights [expr {$fast / max(abs($delay), $floor)}]
    }
    set coefficients [ostic::numeric::lstsq $rows $values $weights]

    # worst fit error on the calibration points themselves
    set worst_slew 0.0
    set worst_delay 0.0
    foreach sample $samples {
        dict with sample {}
        set shape [ostic::model::slew_curve $theta $x $c]
        set model_slew [expr {$fast * $shape}]
        set model_delay [expr {$fast * [ostic::model::delay_curve $coefficients $x $c $shape]}]
        set worst_slew [expr {max($worst_slew, abs($model_slew - $slew) / max($slew, $floor))}]
        set worst_delay [expr {max($worst_delay, abs($model_delay - $delay) / max(abs($delay), $floor))}]
    }
    return [dict create slew $theta delay $coefficients fit_slew $worst_slew fit_delay $worst_delay]
}

# Configurations: cells grouped by configuration key, the largest drive as reference
proc ostic::calibrate::configurations {context cells} {
    set configurations [dict create]
    foreach name $cells {
        set cell [ostic::run::cell $context $name]
        set key [dict get $cell configuration]
        lappend groups($key) [list [dict get $cell drive] $name]
    }
    foreach configuration [lsort [array names groups]] {
        set members [lsort -integer -index 0 $groups($configuration)]
        set names {}
        foreach member $members {
            lappend names [lindex $member 1]
        }
        dict set configurations $configuration [dict create reference [lindex $members end 1] cells $names]
    }
    return $configurations
}

# Step 1: tOUT_HL = tST (1 + k) (CL + Cpar) / Cin, so tST = S_fall Cin / (1 + k)
proc ostic::calibrate::process_time {fall_slope input_capacitance ratio} {
    if {$fall_slope <= 0 || $input_capacitance <= 0 || $ratio <= 0} {
        error "tST needs a positive slope, input capacitance and P/N ratio"
    }
    return [expr {$fall_slope * $input_capacitance / (1.0 + $ratio)}]
}

# Runs per cell of a calibration plan
proc ostic::calibrate::run_counts {points} {
    set counts [dict create]
    foreach point $points {
        dict incr counts [dict get $point cell]
    }
    return $counts
}

proc ostic::calibrate::run {context cells} {
    # steps 1 to 3
    set fast_points [fast_points $context $cells]
    set fast_results [ostic::run::points $context $fast_points]
    check $fast_points $fast_results "fast-ramp calibration"
    set cell_parameters [lines $context $cells $fast_points $fast_results]

    # per cell figures: configuration ratio, tST and R
    foreach name $cells {
        set cell [ostic::run::cell $context $name]
        set output [lindex [dict get $cell ports] end]
        set ratio [ostic::cells::pn_ratio [dict get $cell netlist] $output]
        dict set cell_parameters $name configuration [dict get $cell configuration]
        dict set cell_parameters $name drive [dict get $cell drive]
        dict set cell_parameters $name pn_ratio $ratio
        set arc [lindex [dict get $cell arcs] 0]
        set pins "[dict get $arc from] [dict get $arc to]"
        set capacitance [dict get $cell_parameters $name capacitance [dict get $arc from]]
        set input [expr {([dict get $capacitance rise] + [dict get $capacitance fall]) / 2.0}]
        set fall_slope [dict get $cell_parameters $name arcs $pins fall slope]
        set rise_slope [dict get $cell_parameters $name arcs $pins rise slope]
        dict set cell_parameters $name tST [process_time $fall_slope $input $ratio]
        dict set cell_parameters $name R [expr {$rise_slope / $fall_slope}]
    }

    # step 4
    set configurations [configurations $context $cells]
    set sweep_points [sweep_points $context $configurations $cell_parameters]
    set sweep_results [ostic::run::points $context $sweep_points]
    check $sweep_points $sweep_results "slow-range calibration"
    foreach point $sweep_points result $sweep_results {
        set line [dict get $cell_parameters [dict get $point cell] arcs "[dict get $point from] [dict get $point to]" [dict get $point edge]]
        lassign [ostic::model::coordinates $line [dict get $point tin] [dict get $point load]] x c fast
        set key [join [list [dict get $point cell] [dict get $point from] [dict get $point to] [dict get $point edge]] |]
        lappend samples($key) [dict create x $x c $c fast $fast slew [dict get $result slew] delay [dict get $result delay]]
    }
    dict for {configuration members} $configurations {
        set reference [dict get $members reference]
        foreach arc [dict get [ostic::run::cell $context $reference] arcs] {
            set pins "[dict get $arc from] [dict get $arc to]"
            foreach edge {fall rise} {
                set curves [fit_curves $samples([join [list $reference {*}$pins $edge] |])]
                # equivalent coupling capacitance of the published delay form, rho1 c = 2 rho0 CM / (CL + Cpar)
                lassign [dict get $curves delay] rho0 rho1
                set parasitic [dict get $cell_parameters $reference arcs $pins $edge parasitic]
                dict set curves coupling [expr {$rho1 * $parasitic / (2.0 * $rho0)}]
                dict set configurations $configuration arcs $pins $edge $curves
            }
        }
    }

    set points [concat $fast_points $sweep_points]
    return [dict create \
        corner [dict get $context corner] \
        cells $cell_parameters \
        configurations $configurations \
        runs [run_counts $points] \
        points $points]
}
