# calibration grid

namespace eval ostic::grid {
    # column loads and slews
    variable column_loads {0 2 4 6}
    variable column_slews 5
    # An empty interpolation order in V or T takes the polynomial through every node.
    variable form {{} {}}
    # families on reference shifts
    variable shared_families {}
}

proc ostic::grid::shares {families configuration members} {
    variable shared_families
    set family [dict get $members family]
    return [expr {$family in $shared_families && [dict get $families $family reference] ne $configuration}]
}

# plan in normalised slew
proc ostic::grid::plan {context nominal_model} {
    variable column_loads
    variable column_slews
    set cells [dict get $nominal_model cells]
    set configurations [dict get $nominal_model configurations]
    set families [dict get $nominal_model families]
    set plan [dict create]
    dict for {configuration members} $configurations {
        set reference [dict get $members reference]
        set pins [dict get $members pins]
        set family_cells [ostic::calibrate::family_cells [dict get $families [dict get $members family]] $configurations]
        set columns [ostic::calibrate::column_points $context $family_cells $members $column_loads $column_slews]
        set edges [dict create]
        foreach edge {fall rise} {
            if {[shares $families $configuration $members]} {
                dict set edges $edge {}
                continue
            }
            set line [dict get $cells $reference arcs $pins lines $edge]
            set entries {}
            foreach point $columns {
                if {[dict get $point edge] ne $edge} continue
                lappend entries [list column [expr {[dict get $point tin] / [ostic::model::fast $line [dict get $point load]]}] [dict get $point load]]
            }
            set curves [dict get $members edges $edge]
            if {[dict exists $curves bend]} {
                lassign [dict get $curves bend] - - - ramp late early
                set placed [ostic::calibrate::bend_points $context $cells $members $family_cells $edge $curves \
                    [ostic::calibrate::point_loads $columns $reference $pins $edge] [dict create ramp $ramp late $late early $early]]
                foreach kind {window upper} {
                    foreach point [dict get $placed $kind] {
                        lappend entries [list $kind [expr {[dict get $point tin] / [ostic::model::fast $line [dict get $point load]]}] [dict get $point load]]
                    }
                }
            }
            dict set edges $edge $entries
        }
        set arc [ostic::deck::arc [ostic::run::cell $context $reference] {*}$pins]
        set fast [expr {[lindex [dict get [ostic::calibrate::grid $context $reference [dict get $arc from]] slews] 0] / 10.0}]
        set loads [ostic::calibrate::point_loads $columns $reference $pins fall]
        set tof {}
        foreach edge {fall rise} {
            foreach load $loads {
                lappend tof [dict merge [ostic::calibrate::point $reference $arc $edge $fast $load] {fast 1}]
            }
        }
        dict set plan $configuration [dict create reference $reference pins $pins edges $edges tof $tof]
    }
    return $plan
}

# grid fast ramps
proc ostic::grid::fast_points {context inverter plan} {
    set points [ostic::calibrate::fast_points $context [list $inverter]]
    set seen [dict create]
    foreach point $points {
        dict set seen [ostic::validate::point_key $point] 1
    }
    dict for {configuration entry} $plan {
        foreach point [dict get $entry tof] {
            if {[dict exists $seen [ostic::validate::point_key $point]]} continue
            dict set seen [ostic::validate::point_key $point] 1
            lappend points $point
        }
    }
    return $points
}

# tOUTFast from fast runs
proc ostic::grid::tof {fast results reference pins edge load} {
    foreach point $fast result $results {
        if {[dict get $point cell] eq $reference && "[dict get $point from] [dict get $point to]" eq $pins
                && [dict get $point edge] eq $edge && abs([dict get $point load] - $load) <= 1e-6 * $load} {
            return [dict get $result slew]
        }
    }
    error "no tOUTFast run of $reference $pins $edge at $load F"
}

# tOUTFast pairs
proc ostic::grid::targets {entry fast results} {
    set targets [dict create fall {} rise {}]
    foreach point [dict get $entry tof] {
        dict lappend targets [dict get $point edge] [list [dict get $point load] \
            [tof $fast $results [dict get $entry reference] [dict get $entry pins] [dict get $point edge] [dict get $point load]]]
    }
    return $targets
}

# nominal grid point
proc ostic::grid::nominal_point {grid nominal} {
    foreach point [dict get $grid points] {
        if {[dict get $point corner] eq $nominal} {
            return $point
        }
    }
    error "the grid has no point at the nominal corner $nominal"
}

# tOUTFast line fit
proc ostic::grid::line {pairs} {
    if {[llength $pairs] < 2} {
        error "a tOUTFast line needs two or more loads, not [llength $pairs]"
    }
    lassign [ostic::numeric::lstsq [lmap pair $pairs {list [lindex $pair 0] 1.0}] [lmap pair $pairs {lindex $pair 1}]] slope intercept
    if {$slope <= 0 || $intercept <= 0} {
        error "tOUTFast line with slope $slope and intercept $intercept s through [llength $pairs] loads"
    }
    return [dict create slope $slope parasitic [expr {$intercept / $slope}]]
}

# grid run in two stages
proc ostic::grid::run {kit process nominal plan inverter supplies temperatures} {
    set pairs {}
    foreach vdd $supplies {
        foreach temp $temperatures {
            lappend pairs [list $vdd $temp]
        }
    }
    if {$nominal ni [lmap pair $pairs {ostic::sensitivity::corner_name $process {*}$pair}]} {
        error "the nominal point $nominal is not on the calibration grid"
    }
    return [run_points $kit $process $nominal $plan $inverter $pairs]
}

# runs at given corners
proc ostic::grid::run_points {kit process nominal plan inverter pairs} {
    set base [ostic::kit::context $kit $nominal]
    set fast [fast_points $base $inverter $plan]
    set corners {}
    foreach pair $pairs {
        lassign $pair vdd temp
        set name [ostic::sensitivity::corner_name $process $vdd $temp]
        lappend corners [dict create corner $name vdd $vdd temp $temp context [ostic::kit::context $kit $name]]
    }

    # fast ramps
    set items {}
    foreach corner $corners {
        foreach point $fast {
            lappend items [list [dict get $corner context] $point]
        }
    }
    set results [ostic::calibrate::simulate_spread $items "fast ramps of the grid"]
    set own [lrange $fast 0 [llength [ostic::calibrate::fast_points $base [list $inverter]]]-1]
    set points {}
    set offset 0
    foreach corner $corners {
        set fast_results [lrange $results $offset [expr {$offset + [llength $fast] - 1}]]
        incr offset [llength $fast]
        set own_results [lrange $fast_results 0 [llength $own]-1]
        dict set corner fast_results $fast_results
        dict set corner lines [ostic::calibrate::lines $base [list $inverter] $own $own_results]
        dict set corner capacitance [ostic::calibrate::capacitances $base $own $own_results]
        lappend points $corner
    }

    # column runs
    set items {}
    set corners $points
    set points {}
    foreach corner $corners {
        set columns [dict create]
        dict for {configuration entry} $plan {
            set reference [dict get $entry reference]
            set pins [dict get $entry pins]
            set arc [ostic::deck::arc [ostic::run::cell $base $reference] {*}$pins]
            dict for {edge entries} [dict get $entry edges] {
                set placed {}
                foreach column $entries {
                    lassign $column kind x load
                    set tof [tof $fast [dict get $corner fast_results] $reference $pins $edge $load]
                    set point [dict merge [ostic::calibrate::point $reference $arc $edge [expr {$x * $tof}] $load] [list tof $tof]]
                    lappend items [list [dict get $corner context] $point]
                    lappend placed [list $kind $x $load [dict get $point tin] $tof]
                }
                dict set columns $configuration $edge $placed
            }
        }
        dict set corner columns $columns
        lappend points $corner
    }
    set results [ostic::calibrate::simulate_spread $items "columns of the grid"]
    set offset 0
    set corners $points
    set points {}
    foreach corner $corners {
        dict for {configuration edges} [dict get $corner columns] {
            dict for {edge placed} $edges {
                set filled {}
                foreach column $placed {
                    lappend filled [list {*}$column [lindex $results $offset]]
                    incr offset
                }
                dict set corner columns $configuration $edge $filled
            }
        }
        lappend points $corner
    }
    return [dict create plan $plan fast $fast points $points]
}

# Lagrange weights
proc ostic::grid::weights {nodes x {order {}}} {
    set count [llength $nodes]
    if {$count < 2 || [llength [lsort -real -unique $nodes]] != $count} {
        error "interpolation needs two or more distinct nodes, not {$nodes}"
    }
    set sorted [lsort -real $nodes]
    if {![string is double -strict $x] || $x < [lindex $sorted 0] - 1e-9 || $x > [lindex $sorted end] + 1e-9} {
        error "$x lies outside the nodes {$nodes}"
    }
    set used $nodes
    if {$order ne "" && $order + 1 < $count} {
        set size [expr {$order + 1}]
        set best {}
        for {set first 0} {$first + $size <= $count} {incr first} {
            set window [lrange $sorted $first [expr {$first + $size - 1}]]
            if {$x < [lindex $window 0] - 1e-9 || $x > [lindex $window end] + 1e-9} continue
            set distance [expr {abs(([lindex $window 0] + [lindex $window end]) / 2.0 - $x)}]
            if {$best eq "" || $distance < [lindex $best 0] - 1e-12} {
                set best [list $distance $window]
            }
        }
        set used [lindex $best 1]
    }
    set weights {}
    foreach node $nodes {
        if {$node ni $used} {
            lappend weights 0.0
            continue
        }
        set weight 1.0
        foreach other $used {
            if {$other == $node} continue
            set weight [expr {$weight * ($x - $other) / ($node - $other)}]
        }
        lappend weights $weight
    }
    return $weights
}

# grid point weights
proc ostic::grid::point_weights {points vdd temp form} {
    lassign $form supply_order temperature_order
    set supplies [lsort -real -unique [lmap point $points {dict get $point vdd}]]
    set temperatures [lsort -real -unique [lmap point $points {dict get $point temp}]]
    if {[llength $supplies] * [llength $temperatures] != [llength $points]} {
        error "the grid of [llength $points] points is not every pair of its [llength $supplies] supplies and [llength $temperatures] temperatures"
    }
    set by_supply [dict create]
    foreach supply $supplies weight [weights $supplies $vdd $supply_order] {
        dict set by_supply $supply $weight
    }
    set by_temperature [dict create]
    foreach temperature $temperatures weight [weights $temperatures $temp $temperature_order] {
        dict set by_temperature $temperature $weight
    }
    lmap point $points {
        expr {[dict get $by_supply [dict get $point vdd]] * [dict get $by_temperature [dict get $point temp]]}
    }
}

proc ostic::grid::sum {weights values} {
    set total 0.0
    foreach weight $weights value $values {
        set total [expr {$total + $weight * $value}]
    }
    return $total
}

# grid carried to a corner
proc ostic::grid::interpolate {grid vdd temp form} {
    set points [dict get $grid points]
    set weights [point_weights $points $vdd $temp $form]
    set fast [dict get $grid fast]
    set fast_results {}
    for {set index 0} {$index < [llength $fast]} {incr index} {
        set result [dict create]
        foreach figure {delay slew late} {
            dict set result $figure [sum $weights [lmap point $points {dict get [lindex [dict get $point fast_results] $index] $figure}]]
        }
        lappend fast_results $result
    }
    set columns [dict create]
    set first [lindex $points 0]
    dict for {configuration edges} [dict get $first columns] {
        dict for {edge placed} $edges {
            set kinds [dict create]
            for {set index 0} {$index < [llength $placed]} {incr index} {
                lassign [lindex $placed $index] kind x load
                set tofs {}
                set normalised [dict create G {} F {} late {}]
                foreach point $points {
                    lassign [lindex [dict get $point columns $configuration $edge] $index] - - - - tof result
                    lappend tofs $tof
                    dict lappend normalised G [expr {[dict get $result delay] / $tof}]
                    dict lappend normalised F [expr {[dict get $result slew] / $tof}]
                    dict lappend normalised late [dict get $result late]
                }
                set tof [sum $weights $tofs]
                set reference [dict get $grid plan $configuration]
                set point [dict create cell [dict get $reference reference] from [lindex [dict get $reference pins] 0] \
                    to [lindex [dict get $reference pins] 1] edge $edge tin [expr {$x * $tof}] load $load]
                set G [sum $weights [dict get $normalised G]]
                set F [sum $weights [dict get $normalised F]]
                set result [dict create delay [expr {$G * $tof}] slew [expr {$F * $tof}] \
                    late [sum $weights [dict get $normalised late]] G $G F $F tof $tof]
                dict lappend kinds $kind [list $point $result]
            }
            dict set columns $configuration $edge $kinds
        }
    }
    return [dict create fast $fast fast_results $fast_results columns $columns]
}

# Grid study

namespace eval ostic::grid {
    # superset grid and test corners
    variable study_supplies {1.60 1.70 1.80 1.95}
    variable study_temperatures {-40 -5 25 60 75 125}
    variable study_tests {tt_100C_1v80 tt_085C_1v62 tt_000C_1v71 tt_050C_1v70 tt_025C_1v66 tt_025C_1v74 tt_n20C_1v65 tt_110C_1v90 tt_010C_1v85
        tt_n10C_1v62 tt_n20C_1v63}
    # study designs
    variable study_designs {
        {"3 x 3, the specification's count" {1.60 1.80 1.95} {-40 25 125} {{} {}}}
        {"4 supplies, 3 temperatures" {1.60 1.70 1.80 1.95} {-40 25 125} {{} {}}}
        {"3 supplies, 4 temperatures" {1.60 1.80 1.95} {-40 25 75 125} {{} {}}}
        {"4 x 4, 75 C" {1.60 1.70 1.80 1.95} {-40 25 75 125} {{} {}}}
        {"4 x 4, 60 C" {1.60 1.70 1.80 1.95} {-40 25 60 125} {{} {}}}
        {"4 x 4, -5 C" {1.60 1.70 1.80 1.95} {-40 -5 25 125} {{} {}}}
        {"4 x 5, quartic in T" {1.60 1.70 1.80 1.95} {-40 -5 25 75 125} {{} {}}}
        {"4 x 5, local cubic in T" {1.60 1.70 1.80 1.95} {-40 -5 25 75 125} {{} 3}}
        {"4 x 6, local cubic in T" {1.60 1.70 1.80 1.95} {-40 -5 25 60 75 125} {{} 3}}
    }
}

# design subset
proc ostic::grid::subset {grid supplies temperatures} {
    set points {}
    foreach point [dict get $grid points] {
        set in_supply [llength [lmap value $supplies {expr {abs($value - [dict get $point vdd]) < 1e-9 ? 1 : [continue]}}]]
        set in_temp [llength [lmap value $temperatures {expr {abs($value - [dict get $point temp]) < 1e-9 ? 1 : [continue]}}]]
        if {$in_supply && $in_temp} {
            lappend points $point
        }
    }
    if {[llength $points] != [llength $supplies] * [llength $temperatures]} {
        error "the grid holds [llength $points] of the [expr {[llength $supplies] * [llength $temperatures]}] points of {$supplies} x {$temperatures}"
    }
    return [dict replace $grid points $points]
}

# design score at test corners
proc ostic::grid::score {grid tests form limits} {
    set worst [dict create]
    set over 0
    set figures 0
    set tof_worst 0.0
    foreach test $tests {
        set carried [interpolate $grid [dict get $test vdd] [dict get $test temp] $form]
        set pairs {}
        foreach point [dict get $carried fast] predicted [dict get $carried fast_results] direct [dict get $test fast_results] {
            lappend pairs [list $point [dict get $predicted delay] [dict get $predicted slew] $direct]
        }
        dict for {configuration edges} [dict get $test columns] {
            dict for {edge placed} $edges {
                set seen [dict create]
                foreach entry $placed {
                    lassign $entry kind x load tin tof direct
                    dict incr seen $kind
                    lassign [lindex [dict get $carried columns $configuration $edge $kind] [dict get $seen $kind]-1] point predicted
                    set tof_worst [expr {max($tof_worst, 100.0 * abs([dict get $predicted tof] - $tof) / $tof)}]
                    dict set point tin $tin
                    lappend pairs [list $point [expr {[dict get $predicted G] * $tof}] [expr {[dict get $predicted F] * $tof}] $direct]
                }
            }
        }
        foreach pair $pairs {
            lassign $pair point delay slew direct
            set family [ostic::report::family [dict get $point cell]]
            foreach figure {delay slew} value [list $delay $slew] {
                set ratio [ostic::validate::bound_ratio $value [dict get $direct $figure] $limits]
                incr figures
                if {$ratio > 0.5} {
                    incr over
                }
                if {![dict exists $worst $family] || $ratio > [lindex [dict get $worst $family] 0]} {
                    dict set worst $family [list $ratio [format "%s %s %s %s, %.1f ps into %.2f fF: %.2f ps against %.2f ps" \
                        [dict get $test corner] [dict get $point cell] $figure [dict get $point edge] \
                        [expr {[dict get $point tin] * 1e12}] [expr {[dict get $point load] * 1e15}] \
                        [expr {$value * 1e12}] [expr {[dict get $direct $figure] * 1e12}]]]
                }
            }
        }
    }
    return [dict create worst $worst over $over figures $figures tof $tof_worst]
}

# every design over the superset
proc ostic::grid::study {kit process nominal plan inverter limits} {
    variable study_supplies
    variable study_temperatures
    variable study_tests
    variable study_designs
    set superset [run $kit $process $nominal $plan $inverter $study_supplies $study_temperatures]
    set pairs [lmap name $study_tests {
        set corner [ostic::kit::corner_from_name $name]
        list [dict get $corner vdd] [dict get $corner temp]
    }]
    set tests [dict get [run_points $kit $process $nominal $plan $inverter $pairs] points]
    set per_point [dict create]
    foreach point [dict get $superset points] {
        set keys [ostic::run::cell_keys [dict get $point context] [concat [dict get $superset fast] [column_points $plan $point]]]
        dict set per_point [dict get $point corner] [tcl::mathop::+ {*}[lmap {cell list} $keys {llength $list}]]
    }
    set rows {}
    foreach design $study_designs {
        lassign $design name supplies temperatures form
        set grid [subset $superset $supplies $temperatures]
        set runs [tcl::mathop::+ {*}[lmap point [dict get $grid points] {dict get $per_point [dict get $point corner]}]]
        lappend rows [list $name $supplies $temperatures $form [llength [dict get $grid points]] $runs \
            [score $grid $tests $form $limits]]
    }
    set test_runs 0
    foreach point $tests {
        set keys [ostic::run::cell_keys [dict get $point context] [concat [dict get $superset fast] [column_points $plan $point]]]
        incr test_runs [tcl::mathop::+ {*}[lmap {cell list} $keys {llength $list}]]
    }
    return [dict create rows $rows tests $study_tests superset_points [llength [dict get $superset points]] \
        superset_runs [tcl::mathop::+ {*}[dict values $per_point]] test_runs $test_runs]
}

# placed column points
proc ostic::grid::column_points {plan point} {
    set points {}
    dict for {configuration edges} [dict get $point columns] {
        set entry [dict get $plan $configuration]
        dict for {edge placed} $edges {
            foreach column $placed {
                lassign $column - - load tin tof
                lappend points [dict create cell [dict get $entry reference] from [lindex [dict get $entry pins] 0] \
                    to [lindex [dict get $entry pins] 1] edge $edge tin $tin load $load tof $tof]
            }
        }
    }
    return $points
}

proc ostic::grid::study_markdown {study command commit model_commit} {
    set lines [list "Generated by `$command` at commit $commit, from the nominal model of `bin/ostic lib` at $model_commit." "" "# Calibration grid designs" ""]
    lappend lines "Every design is a subset of one superset grid run here: [dict get $study superset_points] points, [dict get $study superset_runs] runs. At each grid point every configuration's largest drive runs its fast ramps, then its columns at the same normalised slews x (x times that point's own tOUTFast at each load), and the bend runs of a bending edge at fixed x. A design interpolates the fast ramps' delay and slew, and the columns' G = delay/tOUTFast and F = slew/tOUTFast, point by point over its grid points, as a product of Lagrange polynomials in V and T (through every node, or through the four nodes about the corner where the form says local cubic). Each design is scored at the test corners [join [dict get $study tests] {, }], where the same fast ramps and columns were run ([dict get $study test_runs] runs): each interpolated figure (G and F times the test corner's own tOUTFast) against the run, as the error over the specification's bound (5% or 2 ps). The test corners are a selection set: the grid is chosen on them. None is a proof corner."
    set table {}
    foreach row [dict get $study rows] {
        lassign $row name supplies temperatures form points runs score
        set worst [dict get $score worst]
        lappend table [list $name [join $supplies {, }] [join $temperatures {, }] $points $runs \
            [format %.2f [lindex [dict get $worst lpflow_clkinvkapwr] 0]] [format %.2f [lindex [dict get $worst lpflow_isobufsrc] 0]] \
            "[dict get $score over] of [dict get $score figures]" [format %.2f [dict get $score tof]]]
    }
    lappend lines "" [ostic::report::markdown_table {design "supplies (V)" "temperatures (C)" "grid points" "grid runs" "worst, clkinvkapwr" "worst, isobufsrc" "figures over 0.5" "worst tOUTFast error %"} $table]
    if {[dict exists $study sharing]} {
        lassign [dict get $study sharing] families rows release
        lappend lines "" "## Column sharing" "" "Each predicted corner's model from the grid calibration of `bin/ostic lib` ([dict get $study grid_commit]), with every configuration fitted to its own interpolated columns, and with the other configurations of [join $families {, }] taking the shifts of their family's reference configuration, so that the grid would run no columns of theirs. Both are scored on the corner's last release run ([join $release {, }]), by the model and not the written tables, as the worst error over the bound and the count of points past it."
        lappend lines "" [ostic::report::markdown_table {corner design "worst, clkinvkapwr" "misses, clkinvkapwr" "worst, isobufsrc" "misses, isobufsrc"} $rows]
    }
    lappend lines "" "Worst point of each design and family:" ""
    foreach row [dict get $study rows] {
        lassign $row name - - - - - score
        dict for {family pair} [dict get $score worst] {
            lappend lines "- $name, $family: [lindex $pair 1] ([format %.2f [lindex $pair 0]] of the bound)"
        }
    }
    return [join $lines \n]\n
}

# column sharing rows
proc ostic::grid::sharing_rows {calibration nominal_model corners limits} {
    variable shared_families
    set shared [dict keys [dict filter [dict get $nominal_model families] script {family entry} {
        expr {[llength [dict get $entry configurations]] > 1}
    }]]
    set saved $shared_families
    set rows {}
    try {
        foreach corner $corners {
            lassign $corner name context records
            foreach design [list {} $shared] label {"own columns" "shared in each family"} {
                set shared_families $design
                set model [ostic::corner::model $context $nominal_model $calibration]
                set families [dict create]
                dict for {cell score} [ostic::study::score $model $records $limits] {
                    set family [ostic::report::family $cell]
                    lassign [expr {[dict exists $families $family] ? [dict get $families $family] : {0.0 0}}] worst misses
                    dict set families $family [list [expr {max($worst, [dict get $score worst])}] [expr {$misses + [dict get $score misses]}]]
                }
                set row [list $name $label]
                foreach family [lsort [dict keys $families]] {
                    lassign [dict get $families $family] worst misses
                    lappend row [format %.2f $worst] $misses
                }
                lappend rows $row
            }
        }
    } finally {
        set shared_families $saved
    }
    return [list $shared $rows]
}
