# steps 6 and 7

namespace eval ostic::sensitivity {
    # calibration grid
    variable supplies {1.60 1.70 1.80 1.95}
    variable temperatures {-40 -5 25 75 125}
}

# corner name in kit form
proc ostic::sensitivity::corner_name {process vdd temp} {
    set degrees [expr {round($temp)}]
    if {abs($temp - $degrees) > 1e-9} {
        error "temperature $temp C is not a whole degree"
    }
    set millivolts [expr {round($vdd * 1000.0)}]
    if {$millivolts % 10 != 0 || abs($vdd * 1000.0 - $millivolts) > 1e-6} {
        error "supply $vdd V is not a whole hundredth of a volt"
    }
    if {$degrees < -99 || $degrees > 999} {
        error "temperature $temp C has no name in the kit's form"
    }
    # An if rather than expr, because expr would read 025 back as an octal number.
    if {$degrees < 0} {
        set degrees_text [format n%02d [expr {-$degrees}]]
    } else {
        set degrees_text [format %03d $degrees]
    }
    return [format "%s_%sC_%dv%02d" $process $degrees_text [expr {$millivolts / 1000}] [expr {($millivolts % 1000) / 10}]]
}

# inverter figures at a corner
proc ostic::sensitivity::measure {context cells} {
    set points [ostic::calibrate::fast_points $context $cells]
    set results [ostic::calibrate::simulate $context $points "fast-ramp runs at [dict get $context corner name]"]
    set lines [ostic::calibrate::lines $context $cells $points $results]
    set capacitance [ostic::calibrate::capacitances $context $points $results]
    set measured [dict create]
    foreach cell $cells {
        dict set measured $cell [inverter $context $cell $lines $capacitance]
    }
    return $measured
}

proc ostic::sensitivity::inverter {context cell lines capacitance} {
    set entry [ostic::run::cell $context $cell]
    if {[llength [dict get $entry arcs]] != 1 || [dict get [lindex [dict get $entry arcs] 0] stages] != 1} {
        error "$cell is not an inverter, so it gives no tST and R"
    }
    set arc [lindex [dict get $entry arcs] 0]
    set pins [ostic::calibrate::pins $arc]
    set k [ostic::cells::pn_ratio [dict get $entry netlist] [dict get $arc input]]
    set input [expr {([dict get $capacitance $cell [dict get $arc from] rise] + [dict get $capacitance $cell [dict get $arc from] fall]) / 2.0}]
    set fall [dict get $lines $cell arcs $pins lines fall slope]
    set rise [dict get $lines $cell arcs $pins lines rise slope]
    return [dict create tST [ostic::calibrate::process_time $fall $input $k] R [ostic::calibrate::current_ratio $rise $fall $k] \
        S_fall $fall S_rise $rise Cin $input k $k]
}

# The parameters are ln K, VT0 in V, alpha, XT and d in mV/K, so that all are of order 1
# for the fit.
proc ostic::sensitivity::time_form {parameters vdd temp} {
    lassign $parameters log_scale threshold alpha exponent millivolts
    set scale [expr {exp($log_scale)}]
    set drift [expr {$millivolts * 1e-3}]
    set kelvin [expr {$temp + 273.15}]
    set overdrive [expr {$vdd - ($threshold - $drift * ($kelvin - 298.15))}]
    if {$overdrive <= 0} {
        error "no overdrive at $vdd V and $temp C with VT0 $threshold V and d $drift V/K"
    }
    return [expr {$scale * $vdd * ($kelvin / 298.15) ** $exponent / $overdrive ** $alpha}]
}

proc ostic::sensitivity::time_residuals {samples theta} {
    set residuals {}
    foreach sample $samples {
        lassign $sample vdd temp value
        lappend residuals [expr {log([time_form $theta $vdd $temp]) - log($value)}]
    }
    return $residuals
}

# time form fit
proc ostic::sensitivity::fit_time {samples} {
    if {[llength $samples] < 6} {
        error "the time form has five parameters and needs at least six points, not [llength $samples]"
    }
    # starting parameters
    lassign [lindex $samples 0] vdd temp value
    set start [list 0.0 0.45 1.3 1.5 1.0]
    lset start 0 [expr {log($value / [time_form $start $vdd $temp])}]
    lassign [ostic::numeric::levenberg [list ostic::sensitivity::time_residuals $samples] $start 400] theta
    return $theta
}

# grid fits and predicted corners
proc ostic::sensitivity::run {kit calibration others nominal predicted} {
    set cell [dict get $calibration inverter]
    set points [dict get $calibration points]
    set forms [dict get $calibration forms]
    set rows [lmap point $points {compare $point $forms}]

    # predicted corners
    set base_context [ostic::kit::context $kit $nominal]
    set base [measure $base_context $others]
    set predicted_rows {}
    set lines {}
    foreach name $predicted {
        set context [ostic::kit::context $kit $name]
        set vdd [dict get $context corner vdd]
        set temp [dict get $context corner temp]
        set measured [measure $context [concat [list $cell] $others]]
        lappend predicted_rows [compare [dict merge [dict create corner $name vdd $vdd temp $temp] [dict get $measured $cell]] $forms]
        foreach other $others {
            set line [dict create corner $name cell $other]
            foreach figure {S_fall S_rise} {
                set scale [ostic::corner::form_ratio $calibration $figure $vdd $temp]
                dict set line $figure [expr {100.0 * ([dict get $base $other $figure] * $scale / [dict get $measured $other $figure] - 1.0)}]
            }
            lappend lines $line
        }
    }
    return [dict create cell $cell forms $forms points $rows predicted $predicted_rows lines $lines nominal $nominal]
}

# measured against fitted
proc ostic::sensitivity::compare {point forms} {
    dict with point {}
    foreach figure {S_fall S_rise tST} {
        dict set point fitted_$figure [time_form [dict get $forms $figure] $vdd $temp]
        dict set point error_$figure [expr {100.0 * ([dict get $point fitted_$figure] / [dict get $point $figure] - 1.0)}]
    }
    dict set point fitted_R [expr {$k * [dict get $point fitted_S_rise] / [dict get $point fitted_S_fall]}]
    dict set point error_R [expr {100.0 * ([dict get $point fitted_R] / $R - 1.0)}]
    return $point
}

# drift of the nominal curves
proc ostic::sensitivity::drift {kit process cell parameters limits} {
    variable supplies
    variable temperatures
    set rows {}
    foreach vdd $supplies {
        foreach temp $temperatures {
            set name [corner_name $process $vdd $temp]
            set context [ostic::kit::context $kit $name]
            set fast [ostic::calibrate::fast_points $context [list $cell]]
            set arc [lindex [dict get [ostic::run::cell $context $cell] arcs] 0]
            set grid [ostic::calibrate::grid $context $cell [dict get $arc from]]
            set loads [dict get $grid loads]
            set column {}
            foreach edge {fall rise} {
                foreach load [list [lindex $loads 0] [lindex $loads [expr {[llength $loads] / 2}]]] {
                    foreach tin [ostic::calibrate::geometric [lindex [dict get $grid slews] 0] [lindex [dict get $grid slews] end] 7] {
                        lappend column [ostic::calibrate::point $cell $arc $edge $tin $load]
                    }
                }
            }
            set results [ostic::calibrate::simulate $context [concat $fast $column] "drift runs at $name"]
            set lines [ostic::calibrate::lines $context [list $cell] $fast [lrange $results 0 [llength $fast]-1]]
            set pins [ostic::calibrate::pins $arc]
            set model $parameters
            dict set model cells $cell arcs $pins lines [dict get $lines $cell arcs $pins lines]
            set row [dict create corner $name vdd $vdd temp $temp runs [expr {[llength $fast] + [llength $column]}]]
            foreach figure {slew delay} {
                dict set row $figure [dict create worst 0.0 at {}]
            }
            foreach point $column result [lrange $results [llength $fast] end] {
                set predicted [ostic::model::predict $model $cell {*}$pins [dict get $point edge] [dict get $point tin] [dict get $point load]]
                foreach figure {slew delay} {
                    set ratio [ostic::validate::bound_ratio [dict get $predicted $figure] [dict get $result $figure] $limits]
                    if {$ratio > [dict get $row $figure worst]} {
                        dict set row $figure [dict create worst $ratio at [list [dict get $point edge] [dict get $point tin] [dict get $point load]]]
                    }
                }
            }
            lappend rows $row
        }
    }
    return $rows
}

proc ostic::sensitivity::drift_rows {rows} {
    lmap row $rows {
        set cells [list [dict get $row corner] [dict get $row runs]]
        foreach figure {slew delay} {
            lassign [dict get $row $figure at] edge tin load
            lappend cells [format %.2f [dict get $row $figure worst]] \
                [format "%s, %.1f ps, %.3f fF" $edge [expr {$tin * 1e12}] [expr {$load * 1e15}]]
        }
        set cells
    }
}

proc ostic::sensitivity::point_rows {points} {
    set rows {}
    foreach point $points {
        dict with point {}
        lappend rows [list $corner [format %.2f $vdd] [format %.0f $temp] \
            [format %.4f [expr {$S_fall * 1e-3}]] [format %+.2f $error_S_fall] \
            [format %.4f [expr {$S_rise * 1e-3}]] [format %+.2f $error_S_rise] \
            [format %.4f [expr {$tST * 1e12}]] [format %+.2f $error_tST] [format %.4f $R] [format %+.2f $error_R] \
            [format %.4f [expr {$Cin * 1e15}]]]
    }
    return $rows
}

proc ostic::sensitivity::markdown {result command commit} {
    set header {corner V "T (C)" "S fall (ps/fF)" "error %" "S rise (ps/fF)" "error %" "tST (ps)" "error %" R "error %" "Cin (fF)"}
    set lines [list "# Supply and temperature sensitivity of the reference inverter" ""]
    lappend lines "Written by `$command` at commit $commit. [dict get $result cell] runs its four fast-ramp points at each of the [llength [dict get $result points]] calibration points, which give its fast slopes S, its input capacitance Cin, tST = S_fall Cin / (1 + k) and R = k S_rise / S_fall (doc/method.rst, steps 6 and 7). S_fall, S_rise and tST are each fitted by t(V, T) = K V (T / T0)^XT / (V - VT0 + d (T - T0))^alpha, with T in kelvin and T0 = 298.15 K, on the log error over all of them, and R is taken as k times the ratio of the fitted slopes. The error is the fitted figure against the measured one."
    lappend lines "" "## Calibration points" ""
    lappend lines [ostic::report::markdown_table $header [point_rows [dict get $result points]]]
    set parameter_rows {}
    foreach figure {S_fall S_rise tST} label {"S fall (N device)" "S rise (P device)" tST} {
        lassign [dict get $result forms $figure] log_scale threshold alpha exponent millivolts
        lappend parameter_rows [list $label [format %.4f $threshold] [format %.3f $alpha] [format %.3f $exponent] \
            [format %.3f $millivolts]]
    }
    lappend lines "" "The fitted parameters. VT0 and alpha trade off against each other over this range, so they are a fit and not the devices' own threshold and exponent."
    lappend lines "" [ostic::report::markdown_table {figure "VT0 (V)" alpha XT "d (mV/K)"} $parameter_rows]
    lappend lines "" "## Predicted corners" ""
    lappend lines "The specification's corners are not calibration points. At each, the reference cell's own figures are measured against the fitted forms."
    lappend lines "" [ostic::report::markdown_table $header [point_rows [dict get $result predicted]]]
    lappend lines "" "Each other cell's fast slopes at the corner, predicted from its own slopes at [dict get $result nominal] times the fitted S_fall and S_rise at the corner over the reference cell's slopes measured at [dict get $result nominal], against its own fast-ramp runs at the corner."
    set rows [lmap line [dict get $result lines] {
        list [dict get $line corner] [dict get $line cell] [format %+.2f [dict get $line S_fall]] [format %+.2f [dict get $line S_rise]]
    }]
    lappend lines "" [ostic::report::markdown_table {corner cell "S fall error %" "S rise error %"} $rows]
    if {[dict exists $result drift]} {
        lappend lines "" "## Drift of the normalised curves" ""
        lappend lines "[dict get $result drift_cell] at every grid point, with its own fast lines there and the curves of the nominal model (`bin/ostic lib` at [dict get $result model_commit]), against runs at seven slews over the grid's range into its smallest and its middle load. A ratio is the worst error over the bound (5% or 2 ps), so the nominal row shows the model's own error and every other row how far the curves drift."
        lappend lines "" [ostic::report::markdown_table {corner runs "slew worst ratio" at "delay worst ratio" at} [drift_rows [dict get $result drift]]]
    }
    return [join $lines \n]\n
}
