# Calibration grid: interpolation weights, columns carried to a corner, design scores
source [file join [file dirname [info script]] common.tcl]

set limits {arc_error_pct 5 arc_error_ps 2}

# A figure with every term of a cubic in V and in T, so that no two grid corners agree
proc cubic {vdd temp scale} {
    set v [expr {$vdd - 1.7}]
    set t [expr {($temp - 20.0) / 100.0}]
    expr {$scale * (1.0 + 0.3 * $v - 0.7 * $v ** 2 + 2.1 * $v ** 3 + 0.4 * $t + 0.25 * $t ** 2 - 0.6 * $t ** 3 + 0.9 * $v * $t ** 2 - 1.3 * $v ** 3 * $t ** 3)}
}

# A grid of 4 x 4 points with one fast ramp and one column entry, each figure a cubic above
proc synthetic_grid {supplies temperatures} {
    set plan [dict create k [dict create reference cellk pins {A Y} edges [dict create fall {{column 2.5 1e-15}}]]]
    set fast [list [dict create cell cellk from A to Y edge fall tin 1e-12 load 1e-15]]
    set points {}
    foreach vdd $supplies {
        foreach temp $temperatures {
            set tof [cubic $vdd $temp 100e-12]
            set result [dict create delay [expr {[cubic $vdd $temp 0.5] * $tof}] slew [expr {[cubic $vdd $temp 2.0] * $tof}] late [cubic $vdd $temp 0.3]]
            set fast_result [dict create delay [cubic $vdd $temp 4e-12] slew [cubic $vdd $temp 90e-12] late [cubic $vdd $temp 0.2]]
            lappend points [dict create corner [ostic::sensitivity::corner_name tt $vdd $temp] vdd $vdd temp $temp \
                fast_results [list $fast_result] \
                columns [dict create k [dict create fall [list [list column 2.5 1e-15 [expr {2.5 * $tof}] $tof $result]]]]]
        }
    }
    return [dict create plan $plan fast $fast points $points]
}
set grid [synthetic_grid {1.60 1.70 1.80 1.95} {-40 25 75 125}]

test grid-1 "weights: through every node, through the window about x, and a hand case" -body {
    set cubic_nodes {0.0 1.0 2.0 4.0}
    set f [lmap x $cubic_nodes {expr {1 + $x - 2 * $x ** 2 + 0.5 * $x ** 3}}]
    set at [expr {1 + 3.5 - 2 * 3.5 ** 2 + 0.5 * 3.5 ** 3}]
    # local cubic on five nodes at 3.5: the window {1 2 4 6}, whose middle 3.5 lies on x, so
    # node 1 weighs (1.5)(-0.5)(-2.5) / ((-1)(-3)(-5)) = -0.125 and node 6 (2.5)(1.5)(-0.5) / 40;
    # at 0.5 the window {0 1 2 4}, node 0 weighing (-0.5)(-1.5)(-3.5) / ((-1)(-2)(-4)) = 0.328
    set local [ostic::grid::weights {0.0 1.0 2.0 4.0 6.0} 3.5 3]
    # two nodes: the straight line, 0.25 and 0.75 at x = 1.75 between 1 and 2
    list [close_to [ostic::grid::sum [ostic::grid::weights $cubic_nodes 3.5] $f] $at 1e-12] \
        [lmap w $local {format %.4f $w}] [ostic::grid::weights {1.0 2.0} 1.75] \
        [lmap w [ostic::grid::weights {0.0 1.0 2.0 4.0 6.0} 0.5 3] {format %.4f $w}]
} -result {1 {0.0000 -0.1250 0.3906 0.7812 -0.0469} {0.25 0.75} {0.3281 0.8750 -0.2188 0.0156 0.0000}}

test grid-2 "weights fail outside the nodes, on repeated or too few nodes, and on a garbled x" -body {
    lmap args {{{1.0 2.0} 2.01} {{1.0 2.0} 0.99} {{1.0 1.0 2.0} 1.5} {{1.0} 1.0} {{1.0 2.0} abc}} {
        catch {ostic::grid::weights {*}$args} message
        set message
    }
} -result {{2.01 lies outside the nodes {1.0 2.0}} {0.99 lies outside the nodes {1.0 2.0}} {interpolation needs two or more distinct nodes, not {1.0 1.0 2.0}} {interpolation needs two or more distinct nodes, not {1.0}} {abc lies outside the nodes {1.0 2.0}}}

test grid-3 "columns carried off the grid in both axes and in the last interval are exact for cubics; a grid point gives its own runs" -body {
    set results {}
    foreach {vdd temp} {1.90 110 1.65 -10 1.80 75} {
        set carried [ostic::grid::interpolate $grid $vdd $temp {{} {}}]
        lassign [lindex [dict get $carried columns k fall column] 0] point result
        set tof [cubic $vdd $temp 100e-12]
        set fast [lindex [dict get $carried fast_results] 0]
        lappend results [close_to [dict get $point tin] [expr {2.5 * $tof}] 1e-10] \
            [close_to [dict get $result delay] [expr {[cubic $vdd $temp 0.5] * $tof}] 1e-10] \
            [close_to [dict get $result slew] [expr {[cubic $vdd $temp 2.0] * $tof}] 1e-10] \
            [close_to [dict get $result late] [cubic $vdd $temp 0.3] 1e-10] \
            [close_to [dict get $fast slew] [cubic $vdd $temp 90e-12] 1e-10] [dict get $point cell] [dict get $point load]
    }
    set results
} -result {1 1 1 1 1 cellk 1e-15 1 1 1 1 1 cellk 1e-15 1 1 1 1 1 cellk 1e-15}

test grid-4 "a grid that is not every pair of its supplies and temperatures, or a corner outside it, fails" -body {
    set short [dict replace $grid points [lrange [dict get $grid points] 0 end-1]]
    list [catch {ostic::grid::interpolate $short 1.7 25 {{} {}}} first] $first \
        [catch {ostic::grid::interpolate $grid 1.97 25 {{} {}}} second] $second \
        [catch {ostic::grid::subset $grid {1.60 1.70} {-40 0}} third] $third
} -result {1 {the grid of 15 points is not every pair of its 4 supplies and 4 temperatures} 1 {1.97 lies outside the nodes {1.60 1.70 1.80 1.95}} 1 {the grid holds 2 of the 4 points of {1.60 1.70} x {-40 0}}}

# A test corner whose runs differ from the carried figures by chosen shares
proc test_corner {vdd temp column_share fast_share} {
    set tof [cubic $vdd $temp 100e-12]
    set result [dict create delay [expr {[cubic $vdd $temp 0.5] * $tof * $column_share}] slew [expr {[cubic $vdd $temp 2.0] * $tof}] late 0.3]
    set fast_result [dict create delay [cubic $vdd $temp 4e-12] slew [expr {[cubic $vdd $temp 90e-12] * $fast_share}] late 0.2]
    dict create corner [ostic::sensitivity::corner_name tt $vdd $temp] vdd $vdd temp $temp fast_results [list $fast_result] \
        columns [dict create k [dict create fall [list [list column 2.5 1e-15 [expr {2.5 * $tof}] $tof $result]]]]
}

test grid-5 "design score: the worst of unequal misses in both orders, and a count just past half the bound" -body {
    # cellk is no cell of the kit's families, so its family is read from its name
    set saved [info body ostic::report::family]
    proc ostic::report::family {cell} { return family }
    try {
        # a delay 2.6% low at 1.90 V, 110 C misses by 0.52 of the bound, one 2.4% low by 0.48;
        # a fast slew 10% high misses by 2.0 of the bound
        set near [test_corner 1.90 110 [expr {1 / 1.026}] 1.0]
        set inside [test_corner 1.65 -10 [expr {1 / 1.024}] 1.0]
        set far [test_corner 1.75 50 1.0 [expr {1 / 1.1}]]
        set one [ostic::grid::score $grid [list $near $inside] {{} {}} $limits]
        set two [ostic::grid::score $grid [list $inside $near] {{} {}} $limits]
        set three [ostic::grid::score $grid [list $inside $far] {{} {}} $limits]
        list [format %.3f [lindex [dict get $one worst family] 0]] [format %.3f [lindex [dict get $two worst family] 0]] \
            [dict get $one over] [dict get $one figures] [format %.3f [lindex [dict get $three worst family] 0]] \
            [string match "tt_050C_1v75 cellk slew fall*" [lindex [dict get $three worst family] 1]] [dict get $three over]
    } finally {
        proc ostic::report::family {cell} $saved
    }
} -result {0.520 0.520 1 8 2.000 1 1}

test grid-6 "a shared configuration takes its family reference's shifts on its own curves, and its own first stage time" -body {
    set fitted [dict create shifts {slew {0.1 -0.2} delay {0.5}} shifted {slew {0 2} delay {4}}]
    set single [dict create stages 1 slew {1.0 2.0 3.0} delay {0 0 0 0 1.0} coupling 3.0]
    set two [dict create stages 2 slew {1.0 2.0 3.0} delay {0 0 0 0 1.0} first_stage_scale 2.0]
    set one [ostic::corner::share $single $fitted 7e-12]
    set other [ostic::corner::share $two $fitted 7e-12]
    list [dict get $one slew] [dict get $one delay] [dict exists $one coupling] [dict exists $one first_stage_time] \
        [dict get $other first_stage_time] [dict get $other shifts slew]
} -result {{1.1 2.0 2.8} {0 0 0 0 1.5} 0 0 1.4e-11 {0.1 -0.2}}

test grid-7 "sharing rows: families of more than one configuration share, the worst and the misses per family in both orders" -setup {
    set saved [list [info body ostic::corner::model] [info body ostic::study::score] $ostic::grid::shared_families]
    proc ostic::corner::model {context nominal_model calibration} {
        return [dict create shared $ostic::grid::shared_families]
    }
    # the shared design misses more on the first cell of each family
    proc ostic::study::score {model records limits} {
        set scores [dict create]
        foreach {cell worst misses} $records {
            if {[llength [dict get $model shared]]} {
                set worst [expr {$worst + 0.5}]
                incr misses
            }
            dict set scores $cell [dict create worst $worst misses $misses]
        }
        return $scores
    }
} -body {
    set nominal [dict create families {lpflow_clkinvkapwr/A/single {configurations {a b}} lpflow_isobufsrc/A/far {configurations {c}}}]
    set records {sky130_fd_sc_hd__lpflow_clkinvkapwr_1 0.9 0 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 0.4 2 sky130_fd_sc_hd__lpflow_isobufsrc_1 0.3 0}
    set reversed {sky130_fd_sc_hd__lpflow_isobufsrc_1 0.3 0 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 0.4 2 sky130_fd_sc_hd__lpflow_clkinvkapwr_1 0.9 0}
    list [ostic::grid::sharing_rows {} $nominal [list [list tt_100C_1v80 {} $records] [list tt_085C_1v62 {} $reversed]] {}] \
        $ostic::grid::shared_families
} -cleanup {
    proc ostic::corner::model {context nominal_model calibration} [lindex $saved 0]
    proc ostic::study::score {model records limits} [lindex $saved 1]
    set ostic::grid::shared_families [lindex $saved 2]
} -result {{lpflow_clkinvkapwr/A/single {{tt_100C_1v80 {own columns} 0.90 2 0.30 0} {tt_100C_1v80 {shared in each family} 1.40 4 0.80 1} {tt_085C_1v62 {own columns} 0.90 2 0.30 0} {tt_085C_1v62 {shared in each family} 1.40 4 0.80 1}}} {}}

test grid-8 "tOUTFast line by least squares by hand; one load, or a falling line, fails" -body {
    # 10, 21 and 29 ps at 1, 2 and 3 fF: slope 19 / 2 = 9.5 ps/fF, intercept 20 - 2 x 9.5 = 1 ps, Cpar 0.105 fF
    set line [ostic::grid::line {{1e-15 10e-12} {2e-15 21e-12} {3e-15 29e-12}}]
    list [format %.4g [dict get $line slope]] [format %.4g [dict get $line parasitic]] \
        [catch {ostic::grid::line {{1e-15 10e-12}}} first] $first \
        [catch {ostic::grid::line {{1e-15 10e-12} {2e-15 9e-12}}} second] [string match "tOUTFast line with slope -*" $second]
} -result {9500 1.053e-16 1 {a tOUTFast line needs two or more loads, not 1} 1 1}

cleanupTests
