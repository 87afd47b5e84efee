# Calibration: steps 1 to 5 of the continuous representation and the linear baseline, on our own ngspice runs

namespace eval ostic::calibrate {
    # Below 40 ps the 2 ps absolute bound governs, so fits weigh such points less.
    variable floor 40e-12
    variable levels 5
    variable sweep_slews 7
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

proc ostic::calibrate::pins {arc} {
    return "[dict get $arc from] [dict get $arc to]"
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

# Grid of one arc in SI units, from the kit file that the corner names
proc ostic::calibrate::grid {context cell {from {}}} {
    set header [dict get $context header]
    set grid [ostic::kit::grid [dict get $context grid_file] $cell $from]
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

proc ostic::calibrate::key {point} {
    return [join [list [dict get $point cell] [dict get $point from] [dict get $point to] [dict get $point edge]] |]
}

# Steps 1 to 3: a fast ramp at the smallest and largest load of each arc's grid
proc ostic::calibrate::fast_points {context cells} {
    set points {}
    foreach name $cells {
        set cell [ostic::run::cell $context $name]
        foreach arc [dict get $cell arcs] {
            set grid [grid $context $name [dict get $arc from]]
            set fast [expr {[lindex [dict get $grid slews] 0] / 10.0}]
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
        lappend found([key $point]) [list [dict get $point load] [dict get $result slew]]
    }
    foreach name $cells {
        set cell [ostic::run::cell $context $name]
        foreach arc [dict get $cell arcs] {
            foreach edge {fall rise} {
                set key [join [list $name {*}[pins $arc] $edge] |]
                lassign [lsort -real -index 0 $found($key)] small large
                lassign $small load1 slew1
                lassign $large load2 slew2
                set slope [expr {($slew2 - $slew1) / ($load2 - $load1)}]
                set parasitic [expr {$slew1 / $slope - $load1}]
                if {$slope <= 0 || $parasitic <= 0} {
                    error "$name [pins $arc] $edge: tOUTFast line has slope $slope and Cpar $parasitic"
                }
                dict set parameters $name arcs [pins $arc] lines $edge [dict create slope $slope parasitic $parasitic]
            }
        }
    }
    return $parameters
}

# Input capacitance as charge over swing, from the first run of each pin and input edge.
# The charge between two settled states does not depend on slew or load.
proc ostic::calibrate::capacitances {context points results} {
    set capacitance [dict create]
    foreach point $points result $results {
        set cell [ostic::run::cell $context [dict get $point cell]]
        set arc [ostic::deck::arc $cell [dict get $point from] [dict get $point to]]
        set in_edge [ostic::deck::input_edge [dict get $arc sense] [dict get $point edge]]
        if {![dict exists $capacitance [dict get $point cell] [dict get $point from] $in_edge]} {
            dict set capacitance [dict get $point cell] [dict get $point from] $in_edge [dict get $result capacitance]
        }
    }
    return $capacitance
}

# Step 4 plan: per configuration and edge, sweeps of tIN at loads spread in c over the family's range
proc ostic::calibrate::sweep_points {context configurations cell_parameters} {
    variable levels
    variable sweep_slews
    set points {}
    dict for {configuration members} $configurations {
        set reference [dict get $members reference]
        set cell [ostic::run::cell $context $reference]
        set arc [ostic::deck::arc $cell {*}[dict get $members pins]]
        set from [dict get $arc from]
        foreach edge {fall rise} {
            set reference_parasitic [dict get $cell_parameters $reference arcs [pins $arc] lines $edge parasitic]
            set reference_grid [grid $context $reference $from]
            # The outer levels sit just beyond the grid, so no sweep point lands on a grid load.
            set high [expr {$reference_parasitic / ($reference_parasitic + 0.8 * [lindex [dict get $reference_grid loads] 0])}]
            set low 1.0
            set slow_low Inf
            set slow_high 0
            foreach name [dict get $members cells] {
                set parasitic [dict get $cell_parameters $name arcs [pins $arc] lines $edge parasitic]
                set cell_grid [grid $context $name $from]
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

# samples: dicts of x, c, fast, slew and delay
proc ostic::calibrate::fit_curves {samples {stages 1}} {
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
        lappend rows [ostic::model::delay_basis $x $c $shape $stages]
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
        set model_delay [expr {$fast * [ostic::model::delay_curve $coefficients $x $c $shape $stages]}]
        set worst_slew [expr {max($worst_slew, abs($model_slew - $slew) / max($slew, $floor))}]
        set worst_delay [expr {max($worst_delay, abs($model_delay - $delay) / max(abs($delay), $floor))}]
    }
    return [dict create slew $theta delay $coefficients stages $stages fit_slew $worst_slew fit_delay $worst_delay]
}

# Configurations: arcs grouped by the key of their output stage, the largest drive as reference
proc ostic::calibrate::configurations {context cells} {
    set configurations [dict create]
    foreach name $cells {
        set cell [ostic::run::cell $context $name]
        foreach arc [dict get $cell arcs] {
            set key [dict get $arc configuration]
            lappend groups($key) [list [dict get $cell drive] $name [pins $arc]]
        }
    }
    foreach configuration [lsort [array names groups]] {
        set members [lsort -integer -index 0 $groups($configuration)]
        set names {}
        foreach member $members {
            lappend names [lindex $member 1]
        }
        dict set configurations $configuration [dict create reference [lindex $members end 1] \
            pins [lindex $members end 2] cells $names]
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

# Step 2: tOUT_LH = R tST (1 + k) (CL + Cpar) / (k Cin), so R = k S_rise / S_fall
proc ostic::calibrate::current_ratio {rise_slope fall_slope k} {
    if {$rise_slope <= 0 || $fall_slope <= 0 || $k <= 0} {
        error "R needs positive slopes and k"
    }
    return [expr {$k * $rise_slope / $fall_slope}]
}

# Step 5: DW is a gate's fast slope over that of an inverter with the same input pair,
# tST (1 + k) / Cin for a falling output and R tST (1 + k) / (k Cin) for a rising one.
proc ostic::calibrate::gate_factor {slope edge tst ratio input_capacitance k} {
    if {$tst <= 0 || $ratio <= 0 || $input_capacitance <= 0 || $k <= 0} {
        error "DW needs a positive tST, R, input capacitance and k"
    }
    set inverter [expr {$tst * (1.0 + $k) / $input_capacitance}]
    if {$edge eq "rise"} {
        set inverter [expr {$inverter * $ratio / $k}]
    }
    return [expr {$slope / $inverter}]
}

# Equivalent coupling capacitance of the published delay form: rho1 c = 2 rho0 CM / (CL + Cpar),
# with c = Cpar / (Cpar + CL), so CM = rho1 Cpar / (2 rho0)
proc ostic::calibrate::coupling {rho0 rho1 parasitic} {
    if {$rho0 <= 0 || $parasitic <= 0} {
        error "CM needs a positive large-load ratio and Cpar"
    }
    return [expr {$rho1 * $parasitic / (2.0 * $rho0)}]
}

# Linear baseline f(tIN, CL) = A tIN + B CL + C tIN CL + D, on its own points: the four
# corners of the arc's grid and its middle grid point.
proc ostic::calibrate::baseline_points {context cells} {
    set points {}
    foreach name $cells {
        set cell [ostic::run::cell $context $name]
        foreach arc [dict get $cell arcs] {
            set grid [grid $context $name [dict get $arc from]]
            set slews [dict get $grid slews]
            set loads [dict get $grid loads]
            set middle [list [lindex $slews [expr {[llength $slews] / 2}]] [lindex $loads [expr {[llength $loads] / 2}]]]
            foreach edge {fall rise} {
                foreach pair [list [list [lindex $slews 0] [lindex $loads 0]] [list [lindex $slews 0] [lindex $loads end]] \
                        [list [lindex $slews end] [lindex $loads 0]] [list [lindex $slews end] [lindex $loads end]] $middle] {
                    lappend points [point $name $arc $edge {*}$pair]
                }
            }
        }
    }
    return $points
}

proc ostic::calibrate::fit_baseline {samples} {
    set rows {}
    set delays {}
    set slews {}
    foreach sample $samples {
        lassign $sample tin load delay slew
        lappend rows [list $tin $load [expr {$tin * $load}] 1.0]
        lappend delays $delay
        lappend slews $slew
    }
    return [dict create delay [ostic::numeric::lstsq $rows $delays] slew [ostic::numeric::lstsq $rows $slews]]
}

# Runs per cell of a calibration plan
proc ostic::calibrate::run_counts {points} {
    set counts [dict create]
    foreach point $points {
        dict incr counts [dict get $point cell]
    }
    return $counts
}

proc ostic::calibrate::simulate {context points what} {
    set results [ostic::run::points $context $points]
    check $points $results $what
    return $results
}

proc ostic::calibrate::run {context cells} {
    return [dict merge [model $context $cells] [baseline $context $cells]]
}

# Steps 1 to 5 and the normalised curves
proc ostic::calibrate::model {context cells} {
    # steps 1 to 3
    set fast_points [fast_points $context $cells]
    set fast_results [simulate $context $fast_points "fast-ramp calibration"]
    set cell_parameters [lines $context $cells $fast_points $fast_results]
    dict for {name pins} [capacitances $context $fast_points $fast_results] {
        dict set cell_parameters $name capacitance $pins
    }

    # per cell figures: tST and R of the reference inverters, k of every arc's output stage
    foreach name $cells {
        set cell [ostic::run::cell $context $name]
        dict set cell_parameters $name drive [dict get $cell drive]
        foreach arc [dict get $cell arcs] {
            dict set cell_parameters $name arcs [pins $arc] configuration [dict get $arc configuration]
            dict set cell_parameters $name arcs [pins $arc] sense [dict get $arc sense]
            dict set cell_parameters $name arcs [pins $arc] k [ostic::cells::pn_ratio [dict get $cell netlist] [dict get $arc input]]
        }
        set arc [lindex [dict get $cell arcs] 0]
        if {[dict exists $cell reference]} {
            set capacitance [dict get $cell_parameters $name capacitance [dict get $arc from]]
            set input [expr {([dict get $capacitance rise] + [dict get $capacitance fall]) / 2.0}]
            set line [dict get $cell_parameters $name arcs [pins $arc] lines]
            dict set cell_parameters $name tST [process_time [dict get $line fall slope] $input \
                [dict get $cell_parameters $name arcs [pins $arc] k]]
            dict set cell_parameters $name R [current_ratio [dict get $line rise slope] [dict get $line fall slope] \
                [dict get $cell_parameters $name arcs [pins $arc] k]]
        }
    }

    # step 5: DW of each single-stage gate, against the reference inverters
    set references {}
    dict for {name entry} $cell_parameters {
        if {[dict exists $entry tST]} {
            lappend references [list [dict get $entry tST] [dict get $entry R]]
        }
    }
    if {[llength $references]} {
        set tst [expr {[tcl::mathop::+ {*}[lmap r $references {lindex $r 0}]] / [llength $references]}]
        set ratio [expr {[tcl::mathop::+ {*}[lmap r $references {lindex $r 1}]] / [llength $references]}]
        foreach name $cells {
            set cell [ostic::run::cell $context $name]
            if {[dict exists $cell reference]} continue
            foreach arc [dict get $cell arcs] {
                if {[dict get $arc stages] != 1} continue
                set capacitance [dict get $cell_parameters $name capacitance [dict get $arc from]]
                set input [expr {([dict get $capacitance rise] + [dict get $capacitance fall]) / 2.0}]
                set k [dict get $cell_parameters $name arcs [pins $arc] k]
                foreach edge {fall rise} {
                    set slope [dict get $cell_parameters $name arcs [pins $arc] lines $edge slope]
                    dict set cell_parameters $name arcs [pins $arc] DW $edge [gate_factor $slope $edge $tst $ratio $input $k]
                }
            }
        }
    }

    # step 4
    set configurations [configurations $context $cells]
    set sweep_points [sweep_points $context $configurations $cell_parameters]
    set sweep_results [simulate $context $sweep_points "slow-range calibration"]
    array set samples {}
    foreach point $sweep_points result $sweep_results {
        set arc [dict get $cell_parameters [dict get $point cell] arcs "[dict get $point from] [dict get $point to]"]
        lassign [ostic::model::coordinates [dict get $arc lines [dict get $point edge]] [dict get $point tin] [dict get $point load]] x c fast
        lappend samples([key $point]) [dict create x $x c $c fast $fast slew [dict get $result slew] delay [dict get $result delay]]
    }
    dict for {configuration members} $configurations {
        set reference [dict get $members reference]
        set pins [dict get $members pins]
        set stages [dict get [ostic::deck::arc [ostic::run::cell $context $reference] {*}$pins] stages]
        foreach edge {fall rise} {
            set curves [fit_curves $samples([join [list $reference {*}$pins $edge] |]) $stages]
            # The intercept of a two-stage arc's line is no capacitance, so no CM follows from it.
            if {$stages == 1} {
                lassign [dict get $curves delay] rho0 rho1
                dict set curves coupling [coupling $rho0 $rho1 [dict get $cell_parameters $reference arcs $pins lines $edge parasitic]]
            }
            dict set configurations $configuration edges $edge $curves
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

# The linear baseline on its own points
proc ostic::calibrate::baseline {context cells} {
    set baseline_points [baseline_points $context $cells]
    set baseline_results [simulate $context $baseline_points "baseline"]
    array set baseline_samples {}
    foreach point $baseline_points result $baseline_results {
        lappend baseline_samples([key $point]) [list [dict get $point tin] [dict get $point load] \
            [dict get $result delay] [dict get $result slew]]
    }
    set baseline [dict create]
    foreach key [array names baseline_samples] {
        lassign [split $key |] name from to edge
        dict set baseline $name "$from $to" $edge [fit_baseline $baseline_samples($key)]
    }

    return [dict create baseline $baseline baseline_runs [run_counts $baseline_points] baseline_points $baseline_points]
}
