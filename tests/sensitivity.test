# Steps 6 and 7: corner names, the time form and its fit, and the reference inverter's figures
source [file join [file dirname [info script]] common.tcl]

test sensitivity-1 "corner names in the kit's form, below and above 0 C" -body {
    list [ostic::sensitivity::corner_name tt 1.60 -40] [ostic::sensitivity::corner_name tt 1.8 25] \
        [ostic::sensitivity::corner_name tt 1.95 125] [ostic::sensitivity::corner_name tt 1.71 0] \
        [ostic::sensitivity::corner_name ss 1.62 85]
} -result {tt_n40C_1v60 tt_025C_1v80 tt_125C_1v95 tt_000C_1v71 ss_085C_1v62}

test sensitivity-2 "a supply off the hundredths or a temperature off the degrees has no name" -body {
    list [catch {ostic::sensitivity::corner_name tt 1.605 25} first] $first \
        [catch {ostic::sensitivity::corner_name tt 1.80 25.5} second] $second \
        [catch {ostic::sensitivity::corner_name tt 1.80 -100} third] $third
} -result {1 {supply 1.605 V is not a whole hundredth of a volt} 1 {temperature 25.5 C is not a whole degree} 1 {temperature -100 C has no name in the kit's form}}

test sensitivity-3 "the time form by hand at one point" -body {
    # K = e^0 = 1, VT0 = 0.5 V, alpha = 2, XT = 1, d = 1 mV/K, at 1.5 V and 125 C:
    # VT = 0.5 - 0.001 x 100 = 0.4 V, so t = 1.5 x (398.15 / 298.15) / 1.1^2 = 1.655457
    format %.5f [ostic::sensitivity::time_form {0.0 0.5 2.0 1.0 1.0} 1.5 125]
} -result 1.65546

test sensitivity-4 "the time form fails with no overdrive" -body {
    ostic::sensitivity::time_form {0.0 1.7 1.3 1.5 0.0} 1.60 25
} -returnCodes error -result {no overdrive at 1.60 V and 25 C with VT0 1.7 V and d 0.0 V/K}

# Nine points of a planted form, and an off-grid point that no fit saw
set planted {-27.0 0.55 1.4 1.2 0.8}
set grid_samples {}
foreach vdd {1.60 1.80 1.95} {
    foreach temp {-40 25 125} {
        lappend grid_samples [list $vdd $temp [ostic::sensitivity::time_form $planted $vdd $temp]]
    }
}

test sensitivity-5 "the fit gives back a planted form between the grid points" -body {
    set theta [ostic::sensitivity::fit_time $grid_samples]
    set fitted [ostic::sensitivity::time_form $theta 1.71 85]
    set exact [ostic::sensitivity::time_form $planted 1.71 85]
    expr {abs($fitted / $exact - 1.0) < 1e-4}
} -result 1

test sensitivity-6 "the fit needs six points, and five fail" -body {
    list [catch {ostic::sensitivity::fit_time [lrange $grid_samples 0 4]} message] $message \
        [llength [ostic::sensitivity::fit_time [lrange $grid_samples 0 5]]]
} -result {1 {the time form has five parameters and needs at least six points, not 5} 5}

test sensitivity-7 "errors of a point against the forms by hand, R from the fitted slopes" -body {
    # forms chosen so that t = K exactly at 1.8 V and 25 C (VT0 = 0.8 V, alpha = 1, XT and d 0):
    # t = K x 1.8 / (1.8 - 0.8) = 1.8 K
    set forms [dict create \
        S_fall [list [expr {log(1000.0)}] 0.8 1.0 0.0 0.0] \
        S_rise [list [expr {log(3000.0)}] 0.8 1.0 0.0 0.0] \
        tST [list [expr {log(1e-12)}] 0.8 1.0 0.0 0.0]]
    # measured S_fall 1500 (fitted 1800, +20%), S_rise 5000 (fitted 5400, +8%), tST 2e-12 (fitted
    # 1.8e-12, -10%), k = 2 and R = 4: fitted R = 2 x 5400 / 1800 = 6, +50%
    set point [dict create corner x vdd 1.8 temp 25 S_fall 1500.0 S_rise 5000.0 tST 2e-12 R 4.0 k 2.0]
    set compared [ostic::sensitivity::compare $point $forms]
    lmap name {error_S_fall error_S_rise error_tST error_R} {format %.2f [dict get $compared $name]}
} -result {20.00 8.00 -10.00 50.00}

test sensitivity-8 "the reference inverter's tST and R at tt_025C_1v80 match the calibrated figures" -body {
    # reports/tt_025C_1v80.md gives tST 3.318 ps and R 3.674 for clkinvkapwr_1
    set context [ostic::kit::context sky130hd tt_025C_1v80]
    set cell sky130_fd_sc_hd__lpflow_clkinvkapwr_1
    set figures [dict get [ostic::sensitivity::measure $context [list $cell]] $cell]
    list [close_to [dict get $figures tST] 3.318e-12 0.001] [close_to [dict get $figures R] 3.674 0.001] \
        [format %.3f [dict get $figures k]]
} -result {1 1 4.000}

test sensitivity-9 "a cell with two arcs gives no tST and R" -body {
    set context [ostic::kit::context sky130hd tt_025C_1v80]
    ostic::sensitivity::inverter $context sky130_fd_sc_hd__lpflow_isobufsrc_1 {} {}
} -returnCodes error -result {sky130_fd_sc_hd__lpflow_isobufsrc_1 is not an inverter, so it gives no tST and R}

test sensitivity-10 "the reference family, its drives and full names; a drive not in the table fails" -body {
    list [ostic::cells::reference_family] [ostic::cells::drives lpflow_clkinvkapwr] \
        [ostic::cells::full_name sky130hd lpflow_clkinvkapwr 16] \
        [catch {ostic::cells::full_name sky130hd lpflow_clkinvkapwr 3} message] $message
} -result {lpflow_clkinvkapwr {1 2 4 8 16} sky130_fd_sc_hd__lpflow_clkinvkapwr_16 1 {lpflow_clkinvkapwr has no drive 3 in the cell table}}

test sensitivity-11 "drift rows by hand" -body {
    set rows [list [dict create corner tt_n40C_1v60 runs 32 \
        slew {worst 3.449 at {rise 1.5e-9 5e-16}} delay {worst 25.2 at {fall 6.5074e-10 3.4286e-14}}]]
    ostic::sensitivity::drift_rows $rows
} -result {{tt_n40C_1v60 32 3.45 {rise, 1500.0 ps, 0.500 fF} 25.20 {fall, 650.7 ps, 34.286 fF}}}

test sensitivity-12 "drift at the nominal point alone against the same runs taken apart, with curves of F = 1 and G = 0.5" -setup {
    set saved [list $ostic::sensitivity::supplies $ostic::sensitivity::temperatures]
    set ostic::sensitivity::supplies {1.80}
    set ostic::sensitivity::temperatures {25}
} -body {
    set context [ostic::kit::context sky130hd tt_025C_1v80]
    set cell sky130_fd_sc_hd__lpflow_clkinvkapwr_16
    set limits {arc_error_pct 5 arc_error_ps 2}
    set curves [dict create stages 1 slew {-30.0 0.0 0.5 0.0 0.0} delay {0.5 0 0 0 0 0 0 0}]
    set parameters [dict create configurations [dict create k [dict create edges [dict create fall $curves rise $curves]]] \
        cells [dict create $cell [dict create arcs [dict create {A Y} [dict create configuration k lines {}]]]]]
    set row [lindex [ostic::sensitivity::drift sky130hd tt $cell $parameters $limits] 0]

    # the same 28 points and the fast lines, taken apart: slew = tOUTFast and delay = tOUTFast / 2
    set fast [ostic::calibrate::fast_points $context [list $cell]]
    set lines [ostic::calibrate::lines $context [list $cell] $fast [ostic::run::points $context $fast]]
    set grid [ostic::calibrate::grid $context $cell A]
    set loads [dict get $grid loads]
    set worst [dict create slew 0.0 delay 0.0]
    foreach edge {fall rise} {
        set line [dict get $lines $cell arcs {A Y} lines $edge]
        foreach load [list [lindex $loads 0] [lindex $loads 3]] {
            foreach tin [ostic::calibrate::geometric 10e-12 1.5e-9 7] {
                set result [lindex [ostic::run::points $context [list [dict create cell $cell from A to Y edge $edge tin $tin load $load]]] 0]
                set tout [ostic::model::fast $line $load]
                foreach figure {slew delay} model [list $tout [expr {$tout / 2.0}]] {
                    dict set worst $figure [expr {max([dict get $worst $figure], [ostic::validate::bound_ratio $model [dict get $result $figure] $limits])}]
                }
            }
        }
    }
    list [dict get $row corner] [dict get $row runs] \
        [close_to [dict get $row slew worst] [dict get $worst slew] 1e-9] [close_to [dict get $row delay worst] [dict get $worst delay] 1e-9] \
        [expr {[dict get $row delay worst] > 1.0}]
} -cleanup {
    lassign $saved ostic::sensitivity::supplies ostic::sensitivity::temperatures
} -result {tt_025C_1v80 32 1 1 1}

cleanupTests
