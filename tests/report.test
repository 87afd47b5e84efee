# Corner report: error histograms and run counts
source [file join [file dirname [info script]] common.tcl]

set limits {arc_error_pct 5 arc_error_ps 2}

# One validation record with every predictor at the same value; times in ps
proc record {cell edge delay_ngspice delay_predicted slew_ngspice slew_predicted {baseline_fit 0}} {
    set record [dict create cell $cell from A to [expr {[string match *clkinv* $cell] ? "Y" : "X"}] \
        edge $edge tin 1e-10 load 1e-15 baseline_fit $baseline_fit]
    foreach figure {delay slew} reference [list $delay_ngspice $slew_ngspice] value [list $delay_predicted $slew_predicted] {
        dict set record $figure [dict create ngspice [expr {$reference * 1e-12}] \
            table [expr {$value * 1e-12}] model [expr {$value * 1e-12}] baseline [expr {$value * 1e-12}]]
    }
    return $record
}

set inverter sky130_fd_sc_hd__lpflow_clkinvkapwr_1

test report-1 "bins are headed by their lower edges, with one bin beyond each end" -body {
    ostic::report::bin_labels
} -result {{< -2} -2 -1.75 -1.5 -1.25 -1 -0.75 -0.5 -0.25 0 0.25 0.5 0.75 1 1.25 1.5 1.75 {>= 2}}

test report-2 "signed error over its bound, 5% above 40 ps and 2 ps below" -body {
    list [format %.6f [ostic::report::signed_ratio 103e-12 100e-12 $limits]] \
        [format %.6f [ostic::report::signed_ratio 11.5e-12 10e-12 $limits]] \
        [format %.6f [ostic::report::signed_ratio 97e-12 100e-12 $limits]]
} -result {0.600000 0.750000 -0.600000}

test report-3 "late by 3% of 100 ps and slow by 1.5 ps of 10 ps" -body {
    ostic::report::histogram [list [record $inverter rise 100 103 10 11.5]] table $limits
} -result {{lpflow_clkinvkapwr A-Y delay rise} {0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0} {lpflow_clkinvkapwr A-Y slew rise} {0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0}}

test report-4 "exactly -2 and exactly 2 of the bound, and just inside each" -body {
    ostic::report::histogram [list [record $inverter fall 100 90 100 110] [record $inverter fall 100 89.99 100 109.99]] model $limits
} -result {{lpflow_clkinvkapwr A-Y delay fall} {1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0} {lpflow_clkinvkapwr A-Y slew fall} {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1}}

test report-5 "the 2 ps floor, at -2 and at 0.5 of the bound" -body {
    ostic::report::histogram [list [record $inverter rise 10 6 40 41]] table $limits
} -result {{lpflow_clkinvkapwr A-Y delay rise} {0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0} {lpflow_clkinvkapwr A-Y slew rise} {0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0}}

test report-6 "a baseline-fit record counts for the table but not for the baseline" -body {
    set records [list [record $inverter fall 100 101 40 39 0] [record $inverter fall 100 101 40 39 1]]
    list [ostic::report::histogram $records table $limits] [ostic::report::histogram $records baseline $limits]
} -result {{{lpflow_clkinvkapwr A-Y delay fall} {0 0 0 0 0 0 0 0 0 2 0 0 0 0 0 0 0 0} {lpflow_clkinvkapwr A-Y slew fall} {0 0 0 0 0 0 0 2 0 0 0 0 0 0 0 0 0 0}} {{lpflow_clkinvkapwr A-Y delay fall} {0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0} {lpflow_clkinvkapwr A-Y slew fall} {0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0}}}

test report-7 "the bound comes from the limits given" -body {
    ostic::report::histogram [list [record $inverter rise 100 103 100 100]] table {arc_error_pct 10 arc_error_ps 2}
} -result {{lpflow_clkinvkapwr A-Y delay rise} {0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0} {lpflow_clkinvkapwr A-Y slew rise} {0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0}}

test report-8 "classes apart by family, arc and edge, sorted" -body {
    set records [list [record sky130_fd_sc_hd__lpflow_isobufsrc_4 rise 100 100 100 100] [record $inverter fall 100 100 100 100] \
        [dict replace [record sky130_fd_sc_hd__lpflow_isobufsrc_1 rise 100 100 100 100] from SLEEP]]
    dict keys [ostic::report::histogram $records table $limits]
} -result {{lpflow_clkinvkapwr A-Y delay fall} {lpflow_clkinvkapwr A-Y slew fall} {lpflow_isobufsrc A-X delay rise} {lpflow_isobufsrc A-X slew rise} {lpflow_isobufsrc SLEEP-X delay rise} {lpflow_isobufsrc SLEEP-X slew rise}}

test report-9 "a record without its slew fails and is named" -body {
    ostic::report::histogram [list [record $inverter rise 100 103 10 11.5] [dict remove [record $inverter fall 100 103 10 11.5] slew]] table $limits
} -returnCodes error -result {validation record sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A Y fall at 100.00 ps, 1.000 fF has no slew}

test report-10 "a figure without the predictor's value fails" -body {
    set record [record $inverter rise 100 103 10 11.5]
    dict unset record delay model
    ostic::report::histogram [list $record] model $limits
} -returnCodes error -result {validation record sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A Y rise at 100.00 ps, 1.000 fF has no delay model}

test report-11 "the baseline needs to know whether it was fitted to a record" -body {
    ostic::report::histogram [list [dict remove [record $inverter rise 100 103 10 11.5] baseline_fit]] baseline $limits
} -returnCodes error -match glob -result {validation record * has no baseline_fit}

test report-12 "a void record is left out" -body {
    ostic::report::histogram [list [dict create cell $inverter from A to Y edge rise tin 1e-10 load 1e-15 void "no crossing"]] table $limits
} -result {}

test report-13 "runs per cell and the ratio of calibration to the full table" -body {
    set context [ostic::kit::context sky130hd tt_025C_1v80]
    set cell sky130_fd_sc_hd__lpflow_isobufsrc_1
    set parameters [dict create runs [dict create $cell 148] baseline_runs [dict create $cell 20]]
    set ci [list [record $cell rise 100 100 100 100] [record $cell fall 100 100 100 100] [record $inverter rise 100 100 100 100]]
    set release [lrepeat 5 [record $cell rise 100 100 100 100]]
    ostic::report::run_counts $context [list $cell] $parameters [list $ci $release]
} -result {{sky130_fd_sc_hd__lpflow_isobufsrc_1 148 20 2 5 196 0.755}}

test report-14 "a validation point that calibration used is an error" -body {
    set point [dict create cell $inverter from A to Y edge rise tin 1e-10 load 1e-15]
    ostic::report::apart [dict create points [list $point]] [list [record $inverter rise 100 100 100 100]] "the CI validation run"
} -returnCodes error -match glob -result {the CI validation run holds sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A Y rise *, a point that model calibration used}

test report-15 "a PNG of at most 900 x 600 from gnuplot, its data and script beside it" -body {
    set folder [file join $::env(OSTIC_BUILD) report]
    set histogram [ostic::report::histogram [list [record $inverter rise 100 103 10 11.5] [record $inverter fall 100 80 10 30]] table $limits]
    set png [ostic::report::plot $folder test.histogram.table "bin/ostic report test at commit 0000000" $histogram]
    set channel [open $png rb]
    binary scan [read $channel 24] a8x8II signature width height
    close $channel
    list [file tail $png] [expr {$signature eq "\x89PNG\r\n\x1a\n"}] [expr {$width <= 900 && $height <= 600}] \
        [file exists [file join $folder test.histogram.table.dat]] [file exists [file join $folder test.histogram.table.gp]]
} -result {test.histogram.table.png 1 1 1 1}

test report-16 "without gnuplot the plot fails with a message" -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $::env(OSTIC_BUILD) no-tools]
    array unset ::auto_execs
} -body {
    ostic::report::plot [file join $::env(OSTIC_BUILD) report] missing "no gnuplot" {}
} -cleanup {
    set ::env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -result {gnuplot is not on PATH, and the report needs it for the error histograms}

cleanupTests
