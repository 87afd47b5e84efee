# model and baseline calibration

namespace eval ostic::calibrate {
    # fit weight floor
    variable floor 40e-12
    # SLEEP/near takes 7 slews for the bend of its rising slew, and the A families take 7 so
    # that a run falls inside the first stage's knee (23 ps).
    variable designs {lpflow_clkinvkapwr {4 4} lpflow_isobufsrc {5 5} lpflow_isobufsrc/SLEEP/near {5 7} lpflow_isobufsrc/A/far {5 7} lpflow_isobufsrc/A/near {5 7}}
    variable levels 5
    variable sweep_slews 5
    variable start_slew {-0.356675 0.0 0.55 0.0 1.386294}
    # bend start values
    variable start_bend {0.05 0.0 -0.693147}
    # first stage scale ladder
    variable first_scales {0.25 0.354 0.5 0.707 1.0 1.414 2.0 2.828 4.0 5.657 8.0}
    # bending edges and bend runs
    variable bend_edges {lpflow_isobufsrc/SLEEP/near rise}
    variable bend_shares {0.5}
    variable bend_multiples {0.9 1.0 1.15 1.4}

    # two-stage tOUTFast curve
    variable curve_loads 5
    variable curve_fit 0.01

    # column shift terms, by index
    variable column_slew_terms {0}
    variable column_delay_terms {4 5}
    variable column_two_stage_terms {3 8 9 10}

    # The screening limit is kept below 1 as a margin, because the screening set is small.
    variable screen_limit 0.8

    # pin capacitance runs at the smallest load: threshold and index of the kit's slew
    variable pin_runs {far 1 delay 4}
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

# arc grid in SI units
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

# fast-ramp loads
proc ostic::calibrate::fast_loads {loads stages} {
    variable curve_loads
    if {$stages == 1} {
        return [list [lindex $loads 0] [lindex $loads end]]
    }
    if {[llength $loads] < $curve_loads} {
        error "a two-stage arc needs a grid of at least $curve_loads loads, not [llength $loads]"
    }
    set indices {}
    for {set i 0} {$i < $curve_loads} {incr i} {
        lappend indices [expr {round($i * ([llength $loads] - 1) / double($curve_loads - 1))}]
    }
    return [lmap index [lsort -unique -integer $indices] {lindex $loads $index}]
}

# fast-ramp plan
proc ostic::calibrate::fast_points {context cells} {
    set points {}
    foreach name $cells {
        set cell [ostic::run::cell $context $name]
        foreach arc [dict get $cell arcs] {
            set grid [grid $context $name [dict get $arc from]]
            set fast [expr {[lindex [dict get $grid slews] 0] / 10.0}]
            foreach edge {fall rise} {
                foreach load [fast_loads [dict get $grid loads] [dict get $arc stages]] {
                    lappend points [dict merge [point $name $arc $edge $fast $load] {fast 1}]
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
                set what "$name [pins $arc] $edge"
                if {![info exists found($key)]} {
                    error "$what: no fast-ramp points"
                }
                set measured [lsort -real -index 0 $found($key)]
                set expected [llength [fast_loads [dict get [grid $context $name [dict get $arc from]] loads] [dict get $arc stages]]]
                if {[llength $measured] != $expected} {
                    error "$what: [llength $measured] fast-ramp points, not $expected"
                }
                if {$expected == 2} {
                    lassign $measured small large
                    lassign $small load1 slew1
                    lassign $large load2 slew2
                    set slope [expr {($slew2 - $slew1) / ($load2 - $load1)}]
                    set parasitic [expr {$slew1 / $slope - $load1}]
                    if {$slope <= 0 || $parasitic <= 0} {
                        error "$what: tOUTFast line has slope $slope and Cpar $parasitic"
                    }
                    set line [dict create slope $slope parasitic $parasitic]
                } else {
                    set line [fit_fast_curve $measured $what]
                }
                dict set parameters $name arcs [pins $arc] lines $edge $line
            }
        }
    }
    return $parameters
}

# tOUTFast curve from theta
proc ostic::calibrate::fast_curve {theta} {
    lassign $theta log_slope log_parasitic log_floor shape
    return [dict create slope [expr {exp($log_slope)}] parasitic [expr {exp($log_parasitic)}] \
        floor [expr {exp($log_floor)}] exponent [expr {0.2 + 0.8 / (1.0 + exp(-$shape))}]]
}

proc ostic::calibrate::fast_curve_residuals {measured theta} {
    set line [fast_curve $theta]
    set residuals {}
    foreach pair $measured {
        lassign $pair load slew
        lappend residuals [expr {log([ostic::model::fast $line $load]) - log($slew)}]
    }
    return $residuals
}

proc ostic::calibrate::fit_fast_curve {measured what} {
    variable curve_fit
    lassign [lindex $measured end-1] load1 slew1
    lassign [lindex $measured end] load2 slew2
    set slope [expr {($slew2 - $slew1) / ($load2 - $load1)}]
    if {$slope <= 0} {
        error "$what: tOUTFast falls with load at the largest loads"
    }
    set parasitic [expr {max($slew2 / $slope - $load2, 0.1 * [lindex $measured 0 0])}]
    # start at n = 0.6
    set start [list [expr {log($slope)}] [expr {log($parasitic)}] [expr {log([lindex $measured 0 1])}] -0.405465]
    lassign [ostic::numeric::levenberg [list ostic::calibrate::fast_curve_residuals $measured] $start 400] theta
    set line [fast_curve $theta]
    foreach pair $measured {
        lassign $pair load slew
        set error [expr {abs([ostic::model::fast $line $load] / $slew - 1.0)}]
        if {$error > $curve_fit} {
            error [format "%s: the tOUTFast curve is %.2f%% off its own point at %.4g fF" $what [expr {100.0 * $error}] [expr {$load * 1e15}]]
        }
    }
    return $line
}

# Cin comes from the first run of each pin and input edge, because the charge between two
# settled states does not depend on slew or load.
proc ostic::calibrate::capacitances {context points results} {
    return [by_input_edge $context $points $results capacitance]
}

# first run's figure of each pin and input edge
proc ostic::calibrate::by_input_edge {context points results figure} {
    set values [dict create]
    foreach point $points result $results {
        set cell [ostic::run::cell $context [dict get $point cell]]
        set arc [ostic::deck::arc $cell [dict get $point from] [dict get $point to]]
        set in_edge [ostic::deck::input_edge [dict get $arc sense] [dict get $point edge]]
        if {![dict exists $values [dict get $point cell] [dict get $point from] $in_edge]} {
            dict set values [dict get $point cell] [dict get $point from] $in_edge [dict get $result $figure]
        }
    }
    return $values
}

# two runs per input pin and input edge, on the pin's first arc
proc ostic::calibrate::pin_points {context cells} {
    variable pin_runs
    set points {}
    foreach name $cells {
        set cell [ostic::run::cell $context $name]
        set seen {}
        foreach arc [dict get $cell arcs] {
            set from [dict get $arc from]
            if {$from in $seen} continue
            lappend seen $from
            set grid [grid $context $name $from]
            dict for {threshold index} $pin_runs {
                if {[llength [dict get $grid slews]] <= $index} {
                    error "$name $from: the kit's grid has [llength [dict get $grid slews]] slews, and the pin runs take slew index $index"
                }
                foreach edge {fall rise} {
                    lappend points [dict merge [point $name $arc $edge [lindex [dict get $grid slews] $index] [lindex [dict get $grid loads] 0]] \
                        [dict create threshold $threshold]]
                }
            }
        }
    }
    return $points
}

# pin capacitance of each input pin and edge: the greater of its charges to the far slew
# threshold and to the delay threshold
proc ostic::calibrate::pin_capacitances {context points results} {
    set found [dict create]
    foreach threshold {far delay} {
        set chosen {}
        set chosen_results {}
        foreach point $points result $results {
            if {![dict exists $point threshold]} {
                error "pin run of [dict get $point cell] [dict get $point from] names no threshold"
            }
            if {[dict get $point threshold] eq $threshold} {
                lappend chosen $point
                lappend chosen_results $result
            }
        }
        dict set found $threshold [by_input_edge $context $chosen $chosen_results pin_$threshold]
    }
    set values [dict create]
    foreach pair [lsort -unique [lmap point $points {list [dict get $point cell] [dict get $point from]}]] {
        lassign $pair name pin
        foreach edge {fall rise} {
            foreach threshold {far delay} {
                if {![dict exists $found $threshold $name $pin $edge]} {
                    error "$name $pin: no pin capacitance run to the $threshold threshold of the $edge input edge"
                }
            }
            dict set values $name $pin $edge [expr {max([dict get $found far $name $pin $edge], [dict get $found delay $name $pin $edge])}]
        }
    }
    return $values
}

# sweep design lookup
proc ostic::calibrate::design {context cell pins} {
    variable designs
    variable levels
    variable sweep_slews
    set arc [ostic::deck::arc [ostic::run::cell $context $cell] {*}$pins]
    foreach key [list [family_key [dict get $arc configuration]] [lindex [ostic::cells::family_of $cell] 0]] {
        if {[dict exists $designs $key]} {
            return [dict get $designs $key]
        }
    }
    return [list $levels $sweep_slews]
}

proc ostic::calibrate::sweep_inputs {context cells from count} {
    set low Inf
    set high 0
    foreach name $cells {
        set slews [dict get [grid $context $name $from] slews]
        set low [expr {min($low, [lindex $slews 0])}]
        set high [expr {max($high, [lindex $slews end])}]
    }
    return [geometric $low $high $count]
}

# step 4 sweep plan
proc ostic::calibrate::sweep_points {context families configurations cell_parameters} {
    set points {}
    dict for {family entry} $families {
        set members [dict get $configurations [dict get $entry reference]]
        lappend points {*}[sweep [dict get $members reference] [dict get $members pins] \
            [family_cells $entry $configurations] $context $cell_parameters]
    }
    return $points
}

proc ostic::calibrate::family_cells {entry configurations} {
    set cells {}
    foreach configuration [dict get $entry configurations] {
        lappend cells {*}[dict get $configurations $configuration cells]
    }
    return $cells
}

# one reference sweep
proc ostic::calibrate::sweep {reference pins cells context cell_parameters} {
    lassign [design $context $reference $pins] levels slews
    set cell [ostic::run::cell $context $reference]
    set arc [ostic::deck::arc $cell {*}$pins]
    set from [dict get $arc from]
    set points {}
    foreach edge {fall rise} {
        set reference_parasitic [dict get $cell_parameters $reference arcs $pins lines $edge parasitic]
        set reference_grid [grid $context $reference $from]
        set high [expr {$reference_parasitic / ($reference_parasitic + 0.8 * [lindex [dict get $reference_grid loads] 0])}]
        set low 1.0
        foreach name $cells {
            set parasitic [dict get $cell_parameters $name arcs $pins lines $edge parasitic]
            set cell_grid [grid $context $name $from]
            set low [expr {min($low, $parasitic / ($parasitic + 1.25 * [lindex [dict get $cell_grid loads] end]))}]
        }
        foreach share [geometric $high $low $levels] {
            set load [expr {$reference_parasitic * (1.0 - $share) / $share}]
            foreach tin [sweep_inputs $context $cells $from $slews] {
                lappend points [point $reference $arc $edge $tin $load]
            }
        }
    }
    return $points
}

# configuration column points
proc ostic::calibrate::column_points {context family_cells members {indices {0}} {least 0}} {
    set reference [dict get $members reference]
    set cell [ostic::run::cell $context $reference]
    set arc [ostic::deck::arc $cell {*}[dict get $members pins]]
    set loads [dict get [grid $context $reference [dict get $arc from]] loads]
    set count [expr {max($least, [lindex [design $context $reference [dict get $members pins]] 1])}]
    set slews [sweep_inputs $context $family_cells [dict get $arc from] $count]
    set points {}
    foreach edge {fall rise} {
        foreach index $indices {
            set load [expr {0.8 * [lindex $loads $index]}]
            foreach tin $slews {
                lappend points [point $reference $arc $edge $tin $load]
            }
        }
    }
    return $points
}

proc ostic::calibrate::screen_points {context members} {
    set reference [dict get $members reference]
    set cell [ostic::run::cell $context $reference]
    set arc [ostic::deck::arc $cell {*}[dict get $members pins]]
    set grid [grid $context $reference [dict get $arc from]]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set pairs [list \
        [list [lindex $slews end] [ostic::validate::middle $loads 0]] \
        [list [lindex $slews end] [lindex $loads end-1]] \
        [list [ostic::validate::middle $slews [expr {[llength $slews] - 3}]] [lindex $loads 0]] \
        [list [lindex $slews 1] [ostic::validate::middle $loads 2]] \
        [list [ostic::validate::middle $slews 2] [ostic::validate::middle $loads 2]]]
    set points {}
    foreach edge {fall rise} {
        foreach pair $pairs {
            lappend points [point $reference $arc $edge {*}$pair]
        }
    }
    return $points
}

# normalised curve fits

# weighted slew samples
proc ostic::calibrate::slew_samples {samples {time {}}} {
    variable floor
    set slew_samples {}
    foreach sample $samples {
        dict with sample {}
        lappend slew_samples [list $x $c [expr {$slew / $fast}] [expr {min(1.0, $slew / $floor)}] \
            [expr {$time eq "" ? "" : $time / $fast}]]
    }
    return $slew_samples
}

proc ostic::calibrate::slew_residuals {samples theta} {
    set residuals {}
    foreach sample $samples {
        lassign $sample x c shape weight ratio
        set model [ostic::model::slew_curve $theta $x $c $ratio]
        lappend residuals [expr {$weight * (log($model) - log($shape))}]
    }
    return $residuals
}

# bend residuals, breaks held
proc ostic::calibrate::bend_residuals {samples breaks parameters} {
    set theta [lrange $parameters 0 end-3]
    lassign [lrange $parameters end-2 end] b0 b1 log_width
    set width [expr {exp($log_width)}]
    set residuals {}
    foreach sample $samples {
        lassign $sample x c shape weight
        set model [expr {[ostic::model::slew_curve $theta $x $c]
            + ($b0 + $b1 * $c) * [ostic::model::bend_unit $x {*}[dict get $breaks $c] $width]}]
        if {$model <= 0} {
            error "slew curve not positive"
        }
        lappend residuals [expr {$weight * (log($model) - log($shape))}]
    }
    return $residuals
}

# break points per level
proc ostic::calibrate::level_breaks {curves levels} {
    set breaks [dict create]
    foreach c $levels {
        if {[dict exists $breaks $c]} continue
        dict set breaks $c [expr {[dict exists $curves bend] ? [ostic::model::breaks $curves $c] : {}}]
    }
    return $breaks
}

# curves of one edge
proc ostic::calibrate::fit_curves {samples {stages 1} {first_time {}} {setup {}}} {
    variable start_slew
    variable start_bend
    variable first_scales
    set curves [dict create stages $stages]
    if {$stages == 2} {
        dict set curves first_stage_time $first_time
    }

    # normalised slew, log error
    set slew_samples [slew_samples $samples [expr {$stages == 2 ? $first_time : ""}]]
    set start [expr {$stages == 2 ? [concat $start_slew 1.0] : $start_slew}]
    lassign [ostic::numeric::levenberg [list ostic::calibrate::slew_residuals $slew_samples] $start] theta

    # normalised delay, least squares
    if {$stages == 2} {
        set best {}
        foreach scale $first_scales {
            dict set curves first_stage_time [expr {$scale * $first_time}]
            dict set curves first_stage_scale $scale
            set system [delay_system $curves $theta $samples]
            if {[catch {ostic::numeric::lstsq {*}$system} trial]} {
                set reason $trial
                continue
            }
            set cost [residual_cost $system $trial]
            if {$best eq "" || $cost < [lindex $best 0]} {
                set best [list $cost $scale $trial]
            }
        }
        if {$best eq ""} {
            error "$reason, at every first stage scale"
        }
        lassign $best -> scale coefficients
        dict set curves first_stage_scale $scale
        dict set curves first_stage_time [expr {$scale * $first_time}]
    } else {
        set coefficients [ostic::numeric::lstsq {*}[delay_system $curves $theta $samples]]
    }

    # bend in three passes
    if {$stages == 1 && [dict size $setup]} {
        set ramp [dict get $setup ramp]
        set late [dict get $setup late]
        set early [dict get $setup early]
        set parameters [concat $theta $start_bend]
        set bend [list 0.0 0.0 1.0 $ramp $late $early]
        for {set pass 0} {$pass < 3} {incr pass} {
            set breaks [level_breaks [dict merge $curves [dict create slew $theta delay $coefficients \
                bend $bend]] [lmap sample $slew_samples {lindex $sample 1}]]
            lassign [ostic::numeric::levenberg [list ostic::calibrate::bend_residuals $slew_samples $breaks] \
                $parameters] parameters
            set theta [lrange $parameters 0 end-3]
            lassign [lrange $parameters end-2 end] b0 b1 log_width
            set bend [list $b0 $b1 [expr {exp($log_width)}] $ramp $late $early]
            dict set curves bend $bend
            dict set curves delay $coefficients
            set coefficients [ostic::numeric::lstsq {*}[delay_system $curves $theta $samples]]
        }
    }

    return [fitted $curves $theta $coefficients $samples]
}

# weighted rows of G
proc ostic::calibrate::delay_system {curves theta samples {terms {}} {base {}}} {
    variable floor
    set stages [dict get $curves stages]
    set rows {}
    set values {}
    set weights {}
    foreach sample $samples {
        dict with sample {}
        set r [ostic::model::first_stage_ratio $curves $fast]
        set shape [ostic::model::slew_curve $theta $x $c [ostic::model::slew_ratio $curves $fast]]
        set basis [ostic::model::delay_basis $x $c $shape $stages $r]
        set value [expr {$delay / $fast}]
        if {[llength $terms]} {
            set basis [lmap term $terms {lindex $basis $term}]
            set value [expr {$value - [ostic::model::delay_curve $base $x $c $shape $stages $r]}]
        }
        lappend rows $basis
        lappend values $value
        lappend weights [expr {$fast / max(abs($delay), $floor)}]
    }
    return [list $rows $values $weights]
}

proc ostic::calibrate::residual_cost {system solution} {
    lassign $system rows values weights
    set cost 0.0
    foreach row $rows value $values weight $weights {
        set cost [expr {$cost + ($weight * ([ostic::numeric::dot $row $solution] - $value)) ** 2}]
    }
    return $cost
}

# worst fit error
proc ostic::calibrate::fitted {curves theta coefficients samples} {
    variable floor
    set stages [dict get $curves stages]
    set worst_slew 0.0
    set worst_delay 0.0
    set final [dict merge $curves [dict create slew $theta delay $coefficients]]
    set breaks [level_breaks $final [lmap sample $samples {dict get $sample c}]]
    foreach sample $samples {
        dict with sample {}
        set r [ostic::model::first_stage_ratio $curves $fast]
        set slew_ratio [ostic::model::slew_ratio $curves $fast]
        set model_slew [expr {$fast * [ostic::model::shape $final $x $c [dict get $breaks $c] $slew_ratio]}]
        set model_delay [expr {$fast * [ostic::model::delay_curve $coefficients $x $c \
            [ostic::model::slew_curve $theta $x $c $slew_ratio] $stages $r]}]
        set worst_slew [expr {max($worst_slew, abs($model_slew - $slew) / max($slew, $floor))}]
        set worst_delay [expr {max($worst_delay, abs($model_delay - $delay) / max(abs($delay), $floor))}]
    }
    return [dict merge $curves [dict create slew $theta delay $coefficients fit_slew $worst_slew fit_delay $worst_delay]]
}

# column fits of shared configurations
proc ostic::calibrate::shift {values terms shifts} {
    foreach term $terms value $shifts {
        lset values $term [expr {[lindex $values $term] + $value}]
    }
    return $values
}

proc ostic::calibrate::column_residuals {samples curves terms shifts} {
    set theta [shift [dict get $curves slew] $terms $shifts]
    if {![dict exists $curves bend]} {
        return [slew_residuals $samples $theta]
    }
    set bent [dict merge $curves [dict create slew $theta]]
    set breaks [level_breaks $bent [lmap sample $samples {lindex $sample 1}]]
    set residuals {}
    foreach sample $samples {
        lassign $sample x c shape weight ratio
        set model [ostic::model::shape $bent $x $c [dict get $breaks $c] $ratio]
        if {$model <= 0} {
            error "slew curve not positive"
        }
        lappend residuals [expr {$weight * (log($model) - log($shape))}]
    }
    return $residuals
}

proc ostic::calibrate::fit_column {curves samples {first_time {}} {terms {}}} {
    variable column_slew_terms
    variable column_delay_terms
    variable column_two_stage_terms
    if {$terms eq ""} {
        set terms [dict create slew $column_slew_terms delay $column_delay_terms two_stage $column_two_stage_terms]
    }
    set slew_terms [dict get $terms slew]
    set stages [dict get $curves stages]
    set delay_terms [dict get $terms delay]
    if {$stages == 2} {
        set delay_terms [dict get $terms two_stage]
        set scale [expr {[dict exists $curves first_stage_scale] ? [dict get $curves first_stage_scale] : 1.0}]
        dict set curves first_stage_time [expr {$scale * $first_time}]
    }

    # slew shifts
    set slew_samples [slew_samples $samples [expr {$stages == 2 ? $first_time : ""}]]
    lassign [ostic::numeric::levenberg [list ostic::calibrate::column_residuals $slew_samples \
        $curves $slew_terms] [lmap term $slew_terms {expr 0.0}]] slew_shifts
    set theta [shift [dict get $curves slew] $slew_terms $slew_shifts]

    # delay shifts
    set delay_shifts [ostic::numeric::lstsq {*}[delay_system $curves $theta $samples $delay_terms [dict get $curves delay]]]
    set coefficients [shift [dict get $curves delay] $delay_terms $delay_shifts]

    # CM is dropped, because it was worked out on the reference cell's Cpar.
    dict unset curves coupling
    return [dict merge [fitted $curves $theta $coefficients $samples] [dict create \
        shifts [dict create slew $slew_shifts delay $delay_shifts] \
        shifted [dict create slew $slew_terms delay $delay_terms]]]
}

# configurations by output stage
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
            pins [lindex $members end 2] cells $names family [family_key $configuration] \
            drive [lindex $members end 0]]
    }
    return $configurations
}

# family key from configuration
proc ostic::calibrate::family_key {configuration} {
    set parts [split $configuration /]
    if {[llength $parts] < 4} {
        error "configuration key '$configuration' has no stack position"
    }
    lassign $parts family pin ratio position
    return $family/$pin/$position
}

# families of curves
proc ostic::calibrate::families {configurations} {
    set families [dict create]
    dict for {configuration members} $configurations {
        dict lappend families [dict get $members family] [list [dict get $members drive] $configuration]
    }
    dict map {family entries} $families {
        set entries [lsort -integer -index 0 $entries]
        dict create reference [lindex $entries end 1] configurations [lmap entry $entries {lindex $entry 1}]
    }
}

# tOUT_HL = tST (1 + k) (CL + Cpar) / Cin
proc ostic::calibrate::process_time {fall_slope input_capacitance ratio} {
    if {$fall_slope <= 0 || $input_capacitance <= 0 || $ratio <= 0} {
        error "tST needs a positive slope, input capacitance and P/N ratio"
    }
    return [expr {$fall_slope * $input_capacitance / (1.0 + $ratio)}]
}

# tOUT_LH = R tST (1 + k) (CL + Cpar) / (k Cin)
proc ostic::calibrate::current_ratio {rise_slope fall_slope k} {
    if {$rise_slope <= 0 || $fall_slope <= 0 || $k <= 0} {
        error "R needs positive slopes and k"
    }
    return [expr {$k * $rise_slope / $fall_slope}]
}

# step 5 gate factor DW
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

# CM from rho1 c = 2 rho0 CM / (CL + Cpar)
proc ostic::calibrate::coupling {rho0 rho1 parasitic} {
    if {$rho0 <= 0 || $parasitic <= 0} {
        error "CM needs a positive large-load ratio and Cpar"
    }
    return [expr {$rho1 * $parasitic / (2.0 * $rho0)}]
}

# baseline points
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

proc ostic::calibrate::run_counts {context points} {
    return [dict map {name keys} [ostic::run::cell_keys $context $points] {llength $keys}]
}

# A point that two stages share is counted in the first only.
proc ostic::calibrate::stage_counts {context stages} {
    set names [dict keys $stages]
    set tallies [ostic::run::tally [lmap stage $names {ostic::run::cell_keys $context [dict get $stages $stage]}]]
    set counts [dict create]
    foreach stage $names tally $tallies {
        dict for {name count} $tally {
            if {$count} {
                dict set counts $name $stage $count
            }
        }
    }
    return $counts
}

proc ostic::calibrate::simulate {context points what} {
    set results [ostic::run::points $context $points]
    check $points $results $what
    return $results
}

# runs across corners
proc ostic::calibrate::simulate_spread {items what} {
    set start [clock milliseconds]
    set results [ostic::run::spread $items]
    check [lmap item $items {lindex $item 1}] $results $what
    puts stderr [format "stage: %s, %d points, %.1f s" $what [llength $items] [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $results
}

proc ostic::calibrate::run {context cells} {
    return [dict merge [model $context $cells] [baseline $context $cells]]
}

# steps 1 to 5
proc ostic::calibrate::model {context cells {limits {}}} {
    if {$limits eq ""} {
        set limits [ostic::validate::limits [file join $::ostic::home signoff ostic.limits.toml]]
    }

    # Screening runs go with the fast ramps and the sweeps with the columns, to keep the
    # stages few. The screening points need only the cells and their grids.
    set configurations [configurations $context $cells]
    set families [families $configurations]
    set shared {}
    dict for {family entry} $families {
        foreach configuration [dict get $entry configurations] {
            if {$configuration ne [dict get $entry reference]} {
                lappend shared $configuration
            }
        }
    }
    set screen_points {}
    foreach configuration $shared {
        lappend screen_points {*}[screen_points $context [dict get $configurations $configuration]]
    }

    # steps 1 to 3, and the pin capacitance runs
    set fast_points [fast_points $context $cells]
    set pin_points [pin_points $context $cells]
    set results [simulate $context [concat $fast_points $screen_points $pin_points] "fast-ramp calibration, screening and pin capacitance"]
    set pin_first [expr {[llength $fast_points] + [llength $screen_points]}]
    set fast_results [lrange $results 0 [llength $fast_points]-1]
    set screen_results [lrange $results [llength $fast_points] $pin_first-1]
    set pin_results [lrange $results $pin_first end]
    set cell_parameters [lines $context $cells $fast_points $fast_results]
    dict for {name pins} [capacitances $context $fast_points $fast_results] {
        dict set cell_parameters $name capacitance $pins
    }
    dict for {name pins} [pin_capacitances $context $pin_points $pin_results] {
        dict set cell_parameters $name pin_capacitance $pins
    }

    # tST, R and k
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

    # step 5 gate factors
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

    # step 4 sweeps and columns
    set sweep_points [sweep_points $context $families $configurations $cell_parameters]
    set column_points {}
    foreach configuration $shared {
        set members [dict get $configurations $configuration]
        lappend column_points {*}[column_points $context \
            [family_cells [dict get $families [dict get $members family]] $configurations] $members]
    }
    set results [simulate $context [concat $sweep_points $column_points] "slow-range and column calibration"]
    set sweep_results [lrange $results 0 [llength $sweep_points]-1]
    set column_results [lrange $results [llength $sweep_points] end]

    set samples [samples $cell_parameters $sweep_points $sweep_results]
    dict for {family entry} $families {
        set configuration [dict get $entry reference]
        dict set configurations $configuration edges [own_curves $cell_parameters \
            [dict get $configurations $configuration] $samples $context]
        dict set configurations $configuration source reference
    }

    # bend runs and refit
    set fast_samples [samples $cell_parameters $fast_points $fast_results]
    set bend_points {}
    set bend_sets {}
    set bent [dict create]
    dict for {family entry} $families {
        set configuration [dict get $entry reference]
        set members [dict get $configurations $configuration]
        set reference [dict get $members reference]
        set pins [dict get $members pins]
        foreach edge [bend_edges $family] {
            set setup [dict create ramp [unit_ramp $context $reference $pins $edge] late {0.5 0.0} \
                early [measured_late [dict get $fast_samples [join [list $reference {*}$pins $edge] |]] 2 "fast-ramp runs"]]
            set placed [bend_points $context $cell_parameters $members [family_cells $entry $configurations] $edge \
                [dict get $configurations $configuration edges $edge] [point_loads $sweep_points $reference $pins $edge] $setup]
            dict set bent $configuration $edge $setup
            lappend bend_sets [list $configuration $edge [dict get $placed window] [dict get $placed upper]]
            lappend bend_points {*}[dict get $placed window] {*}[dict get $placed upper]
        }
    }
    lassign [bend_samples $cell_parameters $bend_sets [simulate $context $bend_points "bend calibration"]] more lates
    set samples [merge_samples $samples $more]
    dict for {configuration edges} $lates {
        dict for {edge late} $edges {
            dict set bent $configuration $edge late $late
        }
    }
    dict for {configuration edges} $bent {
        dict set configurations $configuration edges [own_curves $cell_parameters \
            [dict get $configurations $configuration] $samples $context $edges]
    }

    # column fits
    set samples [samples $cell_parameters $column_points $column_results]
    foreach configuration $shared {
        set members [dict get $configurations $configuration]
        set reference_curves [dict get $configurations [dict get $families [dict get $members family] reference] edges]
        foreach edge {fall rise} {
            dict set configurations $configuration edges $edge [fit_column [dict get $reference_curves $edge] \
                [dict get $samples [join [list [dict get $members reference] {*}[dict get $members pins] $edge] |]] \
                [first_time $cell_parameters [dict get $members reference] [dict get $members pins] $edge]]
        }
        dict set configurations $configuration source column
    }

    # screening and own sweeps
    set model [dict create cells $cell_parameters configurations $configurations]
    set screens [screen $model $screen_points $screen_results $limits]
    set columns [screen $model $column_points $column_results $limits]
    set own_points {}
    foreach configuration $shared {
        dict set screens $configuration column [dict get $columns $configuration worst]
        dict set configurations $configuration screen [dict get $screens $configuration]
        if {[own_sweep [dict get $screens $configuration]]} {
            set members [dict get $configurations $configuration]
            lappend own_points {*}[sweep [dict get $members reference] [dict get $members pins] \
                [dict get $members cells] $context $cell_parameters]
        }
    }
    set samples [samples $cell_parameters $own_points [simulate $context $own_points "own sweeps"]]
    foreach configuration $shared {
        if {[own_sweep [dict get $screens $configuration]]} {
            dict set configurations $configuration edges [own_curves $cell_parameters \
                [dict get $configurations $configuration] $samples $context]
            dict set configurations $configuration source own
        }
    }

    # run counts per stage
    set stages [dict create fast $fast_points sweep $sweep_points bend $bend_points column $column_points \
        screen $screen_points own $own_points pin $pin_points]
    set runs [stage_counts $context $stages]
    set points [concat {*}[dict values $stages]]
    return [dict create \
        corner [dict get $context corner] \
        cells $cell_parameters \
        configurations $configurations \
        families $families \
        runs [dict map {name counts} $runs {tcl::mathop::+ {*}[dict values $counts]}] \
        run_stages $runs \
        run_keys [ostic::run::cell_keys $context $points] \
        points $points]
}

proc ostic::calibrate::merge_samples {samples more} {
    dict for {key list} $more {
        dict lappend samples $key {*}$list
    }
    return $samples
}

# normalised samples by key
proc ostic::calibrate::samples {cell_parameters points results} {
    set samples [dict create]
    foreach point $points result $results {
        set arc [dict get $cell_parameters [dict get $point cell] arcs "[dict get $point from] [dict get $point to]"]
        lassign [ostic::model::coordinates [dict get $arc lines [dict get $point edge]] [dict get $point tin] [dict get $point load]] x c fast
        set sample [dict create x $x c $c fast $fast slew [dict get $result slew] delay [dict get $result delay]]
        if {[dict exists $result late]} {
            dict set sample late [dict get $result late]
        }
        dict lappend samples [key $point] $sample
    }
    return $samples
}

proc ostic::calibrate::bend_edges {family} {
    variable bend_edges
    return [expr {[dict exists $bend_edges $family] ? [dict get $bend_edges $family] : {}}]
}

# bend run placement
proc ostic::calibrate::bend_points {context cell_parameters members family_cells edge curves loads setup} {
    variable bend_shares
    variable bend_multiples
    set reference [dict get $members reference]
    set pins [dict get $members pins]
    set longest [lindex [sweep_inputs $context $family_cells [lindex $pins 0] 2] end]
    set arc [ostic::deck::arc [ostic::run::cell $context $reference] {*}$pins]
    set line [dict get $cell_parameters $reference arcs $pins lines $edge]
    set bent $curves
    if {![dict exists $curves bend]} {
        dict set bent bend [list 0.0 0.0 1.0 [dict get $setup ramp] [dict get $setup late] [dict get $setup early]]
    }
    set points [dict create window {} upper {}]
    foreach load [lsort -real -unique $loads] {
        lassign [ostic::model::coordinates $line 0.0 $load] -> c fast
        lassign [ostic::model::breaks $bent $c] lower upper
        if {$upper == Inf} {
            error "$reference [join $pins -] $edge: the input ramp never ends inside the output's slew window at [format %.4g $load] F"
        }
        foreach place {window upper} values [list \
                [lmap share $bend_shares {expr {$lower + $share * ($upper - $lower)}}] \
                [lmap multiple $bend_multiples {expr {$multiple * $upper}}]] {
            foreach x $values {
                if {$x * $fast <= $longest} {
                    dict lappend points $place [point $reference $arc $edge [expr {$x * $fast}] $load]
                }
            }
        }
    }
    return $points
}

# loads of an arc edge
proc ostic::calibrate::point_loads {points cell pins edge} {
    set loads {}
    foreach point $points {
        if {[dict get $point cell] eq $cell && [dict get $point edge] eq $edge
                && "[dict get $point from] [dict get $point to]" eq $pins} {
            lappend loads [dict get $point load]
        }
    }
    return [lsort -real -unique $loads]
}

# bend samples and late shares
proc ostic::calibrate::bend_samples {cell_parameters sets results} {
    set samples [dict create]
    set lates [dict create]
    set offset 0
    foreach set $sets {
        lassign $set configuration edge window upper
        set count [expr {[llength $window] + [llength $upper]}]
        set run [lrange $results $offset [expr {$offset + $count - 1}]]
        incr offset $count
        set samples [merge_samples $samples [samples $cell_parameters [concat $window $upper] $run]]
        set upper_samples [samples $cell_parameters $upper [lrange $run [llength $window] end]]
        dict set lates $configuration $edge [measured_late [concat {*}[dict values $upper_samples]]]
    }
    return [list $samples $lates]
}

# late share line in c
proc ostic::calibrate::measured_late {samples {least 3} {what "bend runs about the upper break"}} {
    set rows {}
    set values {}
    foreach sample $samples {
        lappend rows [list 1.0 [dict get $sample c]]
        lappend values [dict get $sample late]
    }
    if {[llength $rows] < $least} {
        error "[llength $rows] $what, too few to measure the late share on"
    }
    return [ostic::numeric::lstsq $rows $values]
}

# unit-slew input ramp
proc ostic::calibrate::unit_ramp {context cell pins edge} {
    set arc [ostic::deck::arc [ostic::run::cell $context $cell] {*}$pins]
    return [ostic::deck::ramp [dict get $context header] 1.0 [ostic::deck::input_edge [dict get $arc sense] $edge]]
}

# first stage time, S Cpar
proc ostic::calibrate::first_time {cell_parameters reference pins edge} {
    set line [dict get $cell_parameters $reference arcs $pins lines $edge]
    return [expr {[dict get $line slope] * [dict get $line parasitic]}]
}

# curves from own sweep
proc ostic::calibrate::own_curves {cell_parameters members samples context {bent {}}} {
    set reference [dict get $members reference]
    set pins [dict get $members pins]
    set stages [dict get [ostic::deck::arc [ostic::run::cell $context $reference] {*}$pins] stages]
    set edges [dict create]
    foreach edge {fall rise} {
        set setup [expr {[dict exists $bent $edge] ? [dict get $bent $edge] : {}}]
        set curves [fit_curves [dict get $samples [join [list $reference {*}$pins $edge] |]] $stages \
            [first_time $cell_parameters $reference $pins $edge] $setup]
        # CM, single stage only
        if {$stages == 1} {
            lassign [dict get $curves delay] rho0 rho1
            dict set curves coupling [coupling $rho0 $rho1 [dict get $cell_parameters $reference arcs $pins lines $edge parasitic]]
        }
        dict set edges $edge $curves
    }
    return $edges
}

proc ostic::calibrate::own_sweep {screen} {
    variable screen_limit
    return [expr {max([dict get $screen worst], [dict get $screen column]) > $screen_limit}]
}

# worst screening error
proc ostic::calibrate::screen {model points results limits} {
    set screens [dict create]
    foreach point $points result $results {
        set cell [dict get $point cell]
        set pins "[dict get $point from] [dict get $point to]"
        set configuration [dict get $model cells $cell arcs $pins configuration]
        set predicted [ostic::model::predict $model $cell {*}$pins [dict get $point edge] [dict get $point tin] [dict get $point load]]
        if {![dict exists $screens $configuration]} {
            dict set screens $configuration [dict create worst 0.0 points 0]
        }
        dict set screens $configuration points [expr {[dict get $screens $configuration points] + 1}]
        foreach figure {delay slew} {
            set ratio [ostic::validate::bound_ratio [dict get $predicted $figure] [dict get $result $figure] $limits]
            if {$ratio > [dict get $screens $configuration worst]} {
                dict set screens $configuration worst $ratio
                dict set screens $configuration at [list $figure [dict get $point edge] [dict get $point tin] [dict get $point load]]
            }
        }
    }
    return $screens
}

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

    return [dict create baseline $baseline baseline_runs [run_counts $context $baseline_points] baseline_points $baseline_points \
        baseline_keys [ostic::run::cell_keys $context $baseline_points]]
}
