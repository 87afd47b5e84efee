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

test report-13 "runs per cell by stage and the ratio of calibration to the direct tables" -body {
    # 14 + 28 + 16 + 70 + 4 = 132 calibration runs, 2 arcs x 2 edges x 7 x 7 = 196 direct, 132 / 196 = 0.673
    set context [ostic::kit::context sky130hd tt_025C_1v80]
    set cell sky130_fd_sc_hd__lpflow_isobufsrc_1
    set parameters [dict create runs [dict create $cell 132] run_stages [dict create $cell {fast 14 column 28 screen 16 own 70 pin 4}] \
        baseline_runs [dict create $cell 20]]
    set ci [list [record $cell rise 100 100 100 100] [record $cell fall 100 100 100 100] [record $inverter rise 100 100 100 100]]
    set release [lmap load {1e-15 2e-15 3e-15 4e-15 5e-15} {dict replace [record $cell rise 100 100 100 100] load $load}]
    ostic::report::run_counts $context [list $cell] $parameters [list $ci $release]
} -result {{sky130_fd_sc_hd__lpflow_isobufsrc_1 14 0 0 28 16 70 4 132 20 2 5 196 0.673}}

# A model of one cell for the validation counts, with its 132 calibration runs
proc counted_model {cell} {
    return [dict create runs [dict create $cell 132] run_stages [dict create $cell {fast 14 column 28 screen 16 own 70 pin 4}] \
        baseline_runs [dict create $cell 20]]
}

test report-13i "a repeated validation point is counted once, and two distinct points twice" -body {
    # the pending point repeats the sample point, so the CI run holds one point; the release
    # run holds the same point at two loads
    set cell sky130_fd_sc_hd__lpflow_isobufsrc_1
    set point [record $cell rise 100 100 100 100]
    set ci [list $point [dict replace $point delay [dict get [record $cell rise 100 102 100 100] delay]]]
    set release [list $point [dict replace $point load 2e-15]]
    lrange [lindex [ostic::report::run_counts [ostic::kit::context sky130hd tt_025C_1v80] [list $cell] [counted_model $cell] [list $ci $release]] 0] 10 11
} -result {1 2}

test report-13j "points within 6 significant digits are one point, and just past them two" -body {
    set cell sky130_fd_sc_hd__lpflow_isobufsrc_1
    set point [record $cell rise 100 100 100 100]
    set counts {}
    foreach tin {1.0000049e-10 1.0000051e-10} {
        foreach records [list [list $point [dict replace $point tin $tin]] [list [dict replace $point tin $tin] $point]] {
            lappend counts [lindex [ostic::report::run_counts [ostic::kit::context sky130hd tt_025C_1v80] [list $cell] [counted_model $cell] [list $records]] 0 10]
        }
    }
    set counts
} -result {1 1 2 2}

test report-13k "a validation record without its load, or with a garbled tIN, fails the run counts" -body {
    set cell sky130_fd_sc_hd__lpflow_isobufsrc_1
    set context [ostic::kit::context sky130hd tt_025C_1v80]
    set missing [catch {ostic::report::run_counts $context [list $cell] [counted_model $cell] [list [list [dict remove [record $cell rise 100 100 100 100] load]]]} message]
    set garbled [catch {ostic::report::run_counts $context [list $cell] [counted_model $cell] [list [list [dict replace [record $cell rise 100 100 100 100] tin 1e-10x]]]}]
    list $missing $message $garbled
} -result {1 {validation record sky130_fd_sc_hd__lpflow_isobufsrc_1 A X rise has no load} 1}

test report-13a "a model without run_stages fails the run counts" -body {
    set cell sky130_fd_sc_hd__lpflow_isobufsrc_1
    ostic::report::run_counts [ostic::kit::context sky130hd tt_025C_1v80] [list $cell] \
        [dict create runs [dict create $cell 128] baseline_runs [dict create $cell 20]] {}
} -returnCodes error -result {the model has no run_stages, so its calibration runs cannot be counted by stage}

test report-13b "a cell missing from run_stages fails and is named" -body {
    set cell sky130_fd_sc_hd__lpflow_isobufsrc_1
    ostic::report::run_counts [ostic::kit::context sky130hd tt_025C_1v80] [list $cell] \
        [dict create runs [dict create $cell 128] run_stages {} baseline_runs [dict create $cell 20]] {}
} -returnCodes error -result {the model's run_stages has no sky130_fd_sc_hd__lpflow_isobufsrc_1}

test report-13c "stages that do not add up to the total, or are garbled, fail" -body {
    set failures {}
    foreach {stages total} {{fast 14 own 70} 85 {fast 14 own 70} 83 {fast 14 sweeps 70} 84 {fast 14 own 7x} 84
            {fast 14 own -70} -56 {fast 014 own 70} 84 {fast 14 own} 84 {fast 14 own 70} 84x} {
        lappend failures [catch {ostic::report::split_stages $stages $total "calibration runs of a"}]
    }
    list $failures [ostic::report::split_stages {own 70 fast 14} 84 "calibration runs of a"]
} -result {{1 1 1 1 1 1 1 1} {14 0 0 0 0 70 0}}

test report-13d "a sum that misses the total names both" -body {
    ostic::report::split_stages {fast 4 sweep 70} 26 "calibration runs of sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
} -returnCodes error -result {calibration runs of sky130_fd_sc_hd__lpflow_clkinvkapwr_1: the stages add up to 74 runs, not to the total of 26}

# Rows of run_counts in the form of a tt_025C_1v80 model with sweeps of 5 x 7 and 25 bend runs:
# stages, calibration, baseline, CI validation, direct tables, ratio
set count_rows {
    {sky130_fd_sc_hd__lpflow_isobufsrc_4 14 140 25 0 0 0 4 183 20 30 196 0.934}
    {sky130_fd_sc_hd__lpflow_clkinvkapwr_1 4 0 0 14 8 0 2 28 10 14 98 0.286}
    {sky130_fd_sc_hd__lpflow_clkinvkapwr_2 4 0 0 0 0 0 2 6 10 14 98 0.061}
    {sky130_fd_sc_hd__lpflow_isobufsrc_1 14 0 0 28 16 70 4 132 20 28 196 0.673}
    {sky130_fd_sc_hd__lpflow_clkinvkapwr_4 4 0 0 0 0 0 2 6 10 14 98 0.061}
    {sky130_fd_sc_hd__lpflow_clkinvkapwr_8 4 0 0 0 0 0 2 6 10 14 98 0.061}
    {sky130_fd_sc_hd__lpflow_clkinvkapwr_16 4 70 0 0 0 0 2 76 10 14 98 0.776}
}

test report-13e "family sums by hand, the families apart in the input, and a total row" -body {
    # clkinvkapwr: fast 5 x 4 = 20, sweep 70, column 14, screening 8, pin 5 x 2 = 10,
    # calibration 28 + 3 x 6 + 76 = 122, baseline 50, CI 70, direct 5 x 98 = 490, 122 / 490 = 0.249,
    # and 3 x 122 = 366 <= 490
    # isobufsrc: fast 28, sweep 140, bend 25, column 28, screening 16, own 70, pin 8, calibration 315,
    # baseline 40, CI 58, direct 392, 315 / 392 = 0.804, and 3 x 315 = 945 > 392
    # all: 437 of 882 = 0.495
    ostic::report::family_runs $count_rows
} -result {{lpflow_clkinvkapwr 20 70 0 14 8 0 10 122 50 70 490 0.249 met} {lpflow_isobufsrc 28 140 25 28 16 70 8 315 40 58 392 0.804 missed} {{all 2 families} 48 210 25 42 24 70 18 437 90 128 882 0.495 -}}

test report-13f "the target at exactly a third of the direct runs and one run past it" -body {
    list [ostic::report::meets_target 33 99] [ostic::report::meets_target 34 99] \
        [ostic::report::meets_target 32 98] [ostic::report::meets_target 33 98]
} -result {1 0 1 0}

test report-13g "each family's verdict on the target in words" -body {
    ostic::report::target_text [ostic::report::family_runs $count_rows]
} -result {lpflow_clkinvkapwr meets it, with 122 calibration runs against 490 direct ones (0.249). lpflow_isobufsrc misses it, with 315 calibration runs against 392 direct ones (0.804).}

test report-13h "no ratio over zero direct runs" -body {
    ostic::report::family_runs {{sky130_fd_sc_hd__lpflow_clkinvkapwr_1 4 0 0 0 0 0 0 4 10 14 0 -}}
} -returnCodes error -result {no ratio over 0 direct runs}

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

# The ratios that validation stores with a record, from the same limits
proc scored {record} {
    foreach figure {delay slew} {
        set reference [dict get $record $figure ngspice]
        foreach predictor {table model baseline} {
            dict set record $figure ${predictor}_ratio \
                [ostic::validate::bound_ratio [dict get $record $figure $predictor] $reference $::limits]
        }
    }
    return $record
}

# one class, isobufsrc A-X fall: a written cell 1 ps off in delay and slew, a left-out one 8 ps and 4 ps
set kept_cell sky130_fd_sc_hd__lpflow_isobufsrc_1
set left_cell sky130_fd_sc_hd__lpflow_isobufsrc_2
set kept [scored [record $kept_cell fall 100 101 40 41]]
set dropped [scored [record $left_cell fall 100 108 40 44]]

# 1 of 100 ps over 5 ps is 0.20 and 1 of 40 ps over 2 ps is 0.50; 8 ps gives 1.60 and 4 ps 2.00
set kept_rows {{{lpflow_isobufsrc A-X delay fall} 1 1.00 0.20 1.00 0.20 1 1.00 0.20} {{lpflow_isobufsrc A-X slew fall} 1 2.50 0.50 2.50 0.50 1 2.50 0.50}}
set dropped_rows {{{lpflow_isobufsrc A-X delay fall} 1 8.00 1.60 8.00 1.60 1 8.00 1.60} {{lpflow_isobufsrc A-X slew fall} 1 10.00 2.00 10.00 2.00 1 10.00 2.00}}

test report-17 "a written and a left-out cell of one class, the written record first" -body {
    set parts [ostic::report::by_library [list $kept $dropped] [list $inverter $kept_cell] [list $left_cell]]
    expr {[ostic::report::classes [dict get $parts written]] eq $kept_rows
        && [ostic::report::classes [dict get $parts left]] eq $dropped_rows}
} -result 1

test report-18 "a written and a left-out cell of one class, the left-out record first" -body {
    set parts [ostic::report::by_library [list $dropped $kept] [list $inverter $kept_cell] [list $left_cell]]
    expr {[ostic::report::classes [dict get $parts written]] eq $kept_rows
        && [ostic::report::classes [dict get $parts left]] eq $dropped_rows}
} -result 1

test report-19 "the class tables give the library's rows first and the left-out rows after" -body {
    lassign [ostic::report::class_tables [list $dropped $kept] [list $kept_cell] [list $left_cell]] library_lines left_lines
    list [lindex [split [lindex $library_lines 0] \n] 2] [lindex $left_lines 0] [lindex [split [lindex $left_lines 2] \n] 2]
} -result {{| lpflow_isobufsrc A-X delay fall | 1 | 1.00 | 0.20 | 1.00 | 0.20 | 1 | 1.00 | 0.20 |} {The cells left out of the library (1 cell, 1 point of this run) are scored on the tables that would have been written for them.} {| lpflow_isobufsrc A-X delay fall | 1 | 8.00 | 1.60 | 8.00 | 1.60 | 1 | 8.00 | 1.60 |}}

test report-20 "a record of a cell in neither list fails" -body {
    ostic::report::by_library [list $kept $dropped] [list $kept_cell] {}
} -returnCodes error -result {validation record sky130_fd_sc_hd__lpflow_isobufsrc_2 A X fall at 100.00 ps, 1.000 fF is of a cell that is neither in the library nor in its left-out file}

test report-21 "a cell both written and left out fails" -body {
    ostic::report::by_library [list $kept] [list $kept_cell $left_cell] [list $left_cell]
} -returnCodes error -result {sky130_fd_sc_hd__lpflow_isobufsrc_2 is both in the library and in its left-out file}

test report-22 "the left-out file: its library, its run and each missed arc by cell" -body {
    set file [ostic::liberty::read_left_out [case left_out_three.left_out]]
    set cells [dict get $file cells]
    list [dict get $file library] [dict get $file origin] [dict keys $cells] [llength [dict get $cells sky130_fd_sc_hd__lpflow_isobufsrc_8]] \
        [lindex [dict get $cells sky130_fd_sc_hd__lpflow_isobufsrc_8] 1]
} -result {ostic__tt_025C_1v80.lib {bin/ostic lib at commit 5ab6be6 (three of its lines, kept for the reader tests)} {sky130_fd_sc_hd__lpflow_isobufsrc_2 sky130_fd_sc_hd__lpflow_isobufsrc_8} 2 {A-X misses at 3 of 17 measured points: [A-X fall at 202.392 ps, 0.5 fF] fall slew 22.48 ps in the table against 19.24 ps, 1.62 of the bound}}

test report-23 "a left-out line cut short fails and is named" -body {
    ostic::liberty::read_left_out [case left_out_garbled.left_out]
} -returnCodes error -result {left_out_garbled.left_out line 3 is not a cell and a missed arc: sky130_fd_sc_hd__lpflow_isobufsrc_4 A-X misses at 2 of}

test report-24 "a left-out file without its first comment fails" -body {
    ostic::liberty::read_left_out [case left_out_unnamed.left_out]
} -returnCodes error -result {left_out_unnamed.left_out: the first line does not name the library and the run that wrote it}

test report-25 "a missing left-out file fails" -body {
    ostic::liberty::read_left_out [case no_such.left_out]
} -returnCodes error -match glob -result {cannot read list of left-out cells *no_such.left_out}

test report-26 "a release run of another commit keeps its section, with both commits named" -body {
    set all [dict create commit 1111111 points 2 records [list $kept $dropped]]
    set lines [ostic::report::full_grid $all 2222222 [list $kept_cell] [list $left_cell]]
    list [lrange $lines 0 1] [lindex [split [lindex $lines 3] \n] 2]
} -result {{{From `bin/ostic validate -all` at commit 1111111 (2 points, calibration points excluded). This release run is not part of CI.} {Note that this release run is of commit 1111111, while the library was written at commit 2222222, so its figures are those of the model and tables of 1111111. Its cells are split into written and left-out ones by the library of 2222222.}} {| lpflow_isobufsrc A-X delay fall | 1 | 1.00 | 0.20 | 1.00 | 0.20 | 1 | 1.00 | 0.20 |}}

test report-27 "a release run of the library's commit has no note" -body {
    set all [dict create commit 2222222 points 2 records [list $kept $dropped]]
    lrange [ostic::report::full_grid $all 2222222 [list $kept_cell] [list $left_cell]] 0 1
} -result {{From `bin/ostic validate -all` at commit 2222222 (2 points, calibration points excluded). This release run is not part of CI.} {}}

test report-28 "without a release run the section says so" -body {
    ostic::report::full_grid {} 2222222 [list $kept_cell] [list $left_cell]
} -result {{No release run (`bin/ostic validate -all`) has been made in this build folder, so no full-grid errors are given.}}

test report-29 "without left-out cells the second table says so" -body {
    lindex [ostic::report::class_tables [list $kept] [list $kept_cell] {}] 1
} -result {{No cell is left out of the library.}}

test report-30 "a release run without its records fails" -body {
    ostic::report::full_grid [dict create commit 1111111 points 2] 2222222 [list $kept_cell] [list $left_cell]
} -returnCodes error -result {the run of `bin/ostic validate -all` has no records}

# A family of three A-X configurations by hand: the reference on drive 4, a column on drive 2 and
# an own sweep on drive 1
set near_reference lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25
set near_column lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25
set near_own lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51
proc hand_model {args} {
    set reference $::near_reference
    set column $::near_column
    set own $::near_own
    set family lpflow_isobufsrc/A/near
    set model [dict create \
        families [dict create $family [dict create reference $reference configurations [list $own $column $reference]]] \
        configurations [dict create \
            $own [dict create reference sky130_fd_sc_hd__lpflow_isobufsrc_1 pins {A X} cells sky130_fd_sc_hd__lpflow_isobufsrc_1 \
                family $family drive 1 source own edges {fall {stages 2} rise {stages 2}} \
                screen {worst 5.359 column 0.70 points 10 at {delay rise 1.5e-9 8.3538e-16}}] \
            $column [dict create reference sky130_fd_sc_hd__lpflow_isobufsrc_2 pins {A X} cells sky130_fd_sc_hd__lpflow_isobufsrc_2 \
                family $family drive 2 source column \
                edges {fall {stages 2 shifts {slew 0.012 delay {0.02 0.001 0.002 -0.003}} shifted {slew 0 delay {3 8 9 10}}}
                    rise {stages 2 shifts {slew -0.004 delay {-0.01 0.0 0.0001 0.0004}} shifted {slew 0 delay {3 8 9 10}}}} \
                screen {worst 0.61 column 0.29 points 10 at {slew fall 1.5e-9 8.9158e-16}}] \
            $reference [dict create reference sky130_fd_sc_hd__lpflow_isobufsrc_4 pins {A X} \
                cells {sky130_fd_sc_hd__lpflow_isobufsrc_4 sky130_fd_sc_hd__lpflow_isobufsrc_8} \
                family $family drive 8 source reference edges {fall {stages 2} rise {stages 2}}]] \
        cells [dict create \
            sky130_fd_sc_hd__lpflow_isobufsrc_1 [dict create arcs [dict create {A X} [dict create configuration $own]]] \
            sky130_fd_sc_hd__lpflow_isobufsrc_2 [dict create arcs [dict create {A X} [dict create configuration $column]]] \
            sky130_fd_sc_hd__lpflow_isobufsrc_4 [dict create arcs [dict create {A X} [dict create configuration $reference]]]]]
    foreach {path value} $args {
        if {$value eq "-remove"} {
            dict unset model {*}$path
        } else {
            dict set model {*}$path $value
        }
    }
    return $model
}

test report-31 "shared curves: the reference first, an own sweep and a column with its shifts by term" -body {
    # A two-stage column shifts delay terms 3, 8, 9 and 10 (beta, h1, h2, h3), none of them
    # negated. Each shared row gives its screening worst, where it was, and its column fit worst.
    join [ostic::report::shared_rows [hand_model]] \n
} -result {lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 lpflow_isobufsrc/A/near lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 {4, 8} {family reference sweep} - - - - -
lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 lpflow_isobufsrc/A/near lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 1 {own sweep} 5.36 {delay rise, 1500.00 ps, 0.835 fF, of 10 points} 0.70 - -
lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 lpflow_isobufsrc/A/near lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 2 {column on the family's curves} 0.61 {slew fall, 1500.00 ps, 0.892 fF, of 10 points} 0.29 {a0 +0.0120, beta +0.0200, h1 +0.0010, h2 +0.0020, h3 -0.0030} {a0 -0.0040, beta -0.0100, h1 +0.0000, h2 +0.0001, h3 +0.0004}}

test report-32 "a single-stage column shifts a0, gamma and kappa0, with gamma negated" -body {
    # The x (1 - 1/F) coefficient is -gamma, so its shift of 0.25 reads as gamma -0.25.
    ostic::report::shift_text {stages 1 shifts {slew 0.5 delay {0.25 -0.125}} shifted {slew 0 delay {4 5}}} "a fall"
} -result {a0 +0.5000, gamma -0.2500, kappa0 -0.1250}

test report-32b "the shifts are named by the curves' own shifted terms, and curves without them fail" -body {
    list [ostic::report::shift_text {stages 1 shifts {slew 0.5 delay {0.25 -0.125}} shifted {slew 0 delay {3 8}}} "a fall"] \
        [catch {ostic::report::shift_text {stages 1 shifts {slew 0.5 delay {0.25 -0.125}}} "a fall"} message] $message
} -result {{a0 +0.5000, beta +0.2500, h1 -0.1250} 1 {a fall has no shifted}}

test report-33 "a column at exactly the screening limit keeps the family's curves, and just past it fails" -body {
    ostic::report::shared_rows [hand_model [list configurations $near_column screen worst] 0.8]
    ostic::report::shared_rows [hand_model [list configurations $near_column screen worst] 0.81]
} -returnCodes error -result {lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 keeps its family's curves, but its screening or column worst 0.81 is above the limit of 0.8}

test report-34 "an own sweep at exactly the screening limit fails" -body {
    ostic::report::shared_rows [hand_model [list configurations $near_own screen worst] 0.8]
} -returnCodes error -result {lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 has an own sweep, but its screening and column worst 0.80 is within the limit of 0.8}

test report-34b "the larger of the screening and column figures decides, whichever of the two it is" -body {
    # At 0.8 of the bound a configuration keeps the family's curves and at 0.81 it gets its own
    # sweep, so a column past 0.8 fails, and so does an own sweep at 0.8. A passing row shows
    # its screening worst and its column fit worst.
    set outcomes {}
    foreach {configuration worst column} [list \
            $near_column 0.29 0.8 $near_column 0.8 0.29 $near_column 0.29 0.81 $near_column 0.81 0.29 \
            $near_own 0.61 0.81 $near_own 0.81 0.61 $near_own 0.61 0.8 $near_own 0.8 0.61] {
        set model [hand_model [list configurations $configuration screen worst] $worst \
            [list configurations $configuration screen column] $column]
        if {[catch {ostic::report::shared_rows $model} rows]} {
            lappend outcomes $rows
        } else {
            set row [lsearch -inline -index 0 $rows $configuration]
            lappend outcomes [list [lindex $row 5] [lindex $row 7]]
        }
    }
    join $outcomes \n
} -result {0.29 0.80
0.80 0.29
lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 keeps its family's curves, but its screening or column worst 0.81 is above the limit of 0.8
lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 keeps its family's curves, but its screening or column worst 0.81 is above the limit of 0.8
0.61 0.81
0.81 0.61
lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 has an own sweep, but its screening and column worst 0.80 is within the limit of 0.8
lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 has an own sweep, but its screening and column worst 0.80 is within the limit of 0.8}

test report-35 "garbled shared curves fail" -body {
    set failures {}
    foreach change [list \
            [list [list configurations $near_column source] borrowed] \
            [list [list configurations $near_column source] reference] \
            [list [list configurations $near_reference source] column] \
            [list [list configurations $near_column screen] -remove] \
            [list [list configurations $near_column screen at] {slew fall}] \
            [list [list configurations $near_column screen column] -remove] \
            [list [list configurations $near_column screen column] 0.29x] \
            [list [list configurations $near_column edges fall shifted] -remove] \
            [list [list configurations $near_column edges rise shifts] -remove] \
            [list [list configurations $near_column edges fall shifts delay] {0.02 -0.03}] \
            [list [list configurations $near_column edges fall shifts slew] 1e-3x] \
            [list [list families lpflow_isobufsrc/A/near configurations] [list $near_own $near_reference]] \
            [list [list families lpflow_isobufsrc/A/near reference] $near_own] \
            [list [list configurations $near_own family] lpflow_isobufsrc/A/far]] {
        lappend failures [catch {ostic::report::shared_rows [hand_model {*}$change]}]
    }
    set failures
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test report-36 "a column without its shifts is named" -body {
    ostic::report::shared_rows [hand_model [list configurations $near_column edges rise shifts] -remove]
} -returnCodes error -result {lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 rise has no shifts}

# CI records of the column on drive 2 as validation scores them: 1 of 100 ps is 0.20 of the
# bound and 1 of 40 ps 0.50 at the fall, 4 of 100 ps 0.80 at the rise
set column_fall [scored [record sky130_fd_sc_hd__lpflow_isobufsrc_2 fall 100 101 40 41]]
set column_rise [scored [record sky130_fd_sc_hd__lpflow_isobufsrc_2 rise 100 104 40 40]]
set sample_expected {{lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 {own sweep} 5.36 0 - {no measured point}} {lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.25 {column on the family's curves} 0.61 2 0.80 {sky130_fd_sc_hd__lpflow_isobufsrc_2 delay rise, 100.00 ps, 1.000 fF}} {lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 {family reference sweep} - 1 0.50 {sky130_fd_sc_hd__lpflow_isobufsrc_4 slew fall, 100.00 ps, 1.000 fF}}}

test report-37 "worst point of the fixed sample per configuration beside its screening worst, records in one order" -body {
    ostic::report::sample_rows [list $column_fall $column_rise [scored [record sky130_fd_sc_hd__lpflow_isobufsrc_4 fall 100 101 40 41]]] [hand_model]
} -result $sample_expected

test report-38 "worst point of the fixed sample per configuration, records in the other order" -body {
    ostic::report::sample_rows [list [scored [record sky130_fd_sc_hd__lpflow_isobufsrc_4 fall 100 101 40 41]] $column_rise $column_fall] [hand_model]
} -result $sample_expected

test report-39 "a record of the fixed sample of an arc that the model does not hold fails" -body {
    ostic::report::sample_rows [list [scored [record $inverter fall 100 101 40 41]]] [hand_model]
} -returnCodes error -result {validation record sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A Y fall at 100.00 ps, 1.000 fF is of an arc that the model does not hold}

test report-40 "a record of the fixed sample without its model ratio fails" -body {
    set record $column_rise
    dict unset record delay model_ratio
    ostic::report::sample_rows [list $record] [hand_model]
} -returnCodes error -result {validation record sky130_fd_sc_hd__lpflow_isobufsrc_2 A X rise at 100.00 ps, 1.000 fF has no delay model_ratio}

test report-40a "a record of the fixed sample with a garbled model ratio fails" -body {
    set record $column_rise
    dict set record slew model_ratio 0.5x
    ostic::report::sample_rows [list $record] [hand_model]
} -returnCodes error -result {validation record sky130_fd_sc_hd__lpflow_isobufsrc_2 A X rise at 100.00 ps, 1.000 fF has a slew model_ratio '0.5x' that is not a number}

test report-41 "calibrated figures: B and n of a curved line, dashes for a straight one" -body {
    # S = 4000 s/F is 4 ps/fF, Cpar 15 fF, B = 24e-12 s is 24 ps; the rise line is straight at 20 ps/fF and 2 fF
    set arc [dict create k 1.5384615 configuration $near_reference \
        lines {fall {slope 4000.0 parasitic 15e-15 floor 24e-12 exponent 0.6} rise {slope 20000.0 parasitic 2e-15}}]
    set entry [dict create arcs [dict create {A X} $arc] capacitance {A {rise 8.2e-15 fall 8.1e-15}} \
        pin_capacitance {A {rise 7.8e-15 fall 6.6e-15}}]
    ostic::report::figure_rows [dict create cells [dict create sky130_fd_sc_hd__lpflow_isobufsrc_16 $entry]]
} -result {{sky130_fd_sc_hd__lpflow_isobufsrc_16 A-X 1.538 4 15.000 24 0.600 20 2.000 - - 8.200 8.100 7.800 6.600 - - - -}}

test report-42 "calibrated figures keep their trailing zeros: tST 3.3 ps, R 3.69, DW 1.02 and 2.1" -body {
    set arc [dict create k 3.5714286 configuration lpflow_clkinvkapwr/A/pn3.57/single DW {fall 1.02 rise 2.1} \
        lines {fall {slope 1000.0 parasitic 2e-15} rise {slope 1100.0 parasitic 2.5e-15}}]
    set entry [dict create arcs [dict create {A Y} $arc] capacitance {A {rise 9e-15 fall 9e-15}} \
        pin_capacitance {A {rise 8.5e-15 fall 7.2e-15}} tST 3.3e-12 R 3.69]
    ostic::report::figure_rows [dict create cells [dict create sky130_fd_sc_hd__lpflow_clkinvkapwr_4 $entry]]
} -result {{sky130_fd_sc_hd__lpflow_clkinvkapwr_4 A-Y 3.571 1 2.000 - - 1.1 2.500 - - 9.000 9.000 8.500 7.200 3.300 3.690 1.020 2.100}}

test report-43 "one-stage paths: a row of figures in ps, a void row, and a left-out cell" -body {
    set timed [dict create cell sky130_fd_sc_hd__lpflow_clkinvkapwr_1 pin A from_edge rise to Y to_edge fall driver buf receivers 4 \
        slew 17.1e-12 sta 67.52e-12 spice 66.75e-12 error_pct 1.1536]
    set void [dict create cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2 pin A from_edge fall to Y to_edge rise driver inv receivers 8 void "no result line"]
    set lines [ostic::report::stage_paths [dict create cases_files {/x/fanout_stages /x/fanout_stages_eight} records [list $timed $void] \
        untimed {{sky130_fd_sc_hd__lpflow_clkinvkapwr_16 {A-Y misses}}}]]
    list [lsearch -inline -glob $lines "*left out*"] [lrange [split [lindex $lines end] \n] 2 end]
} -result {{sky130_fd_sc_hd__lpflow_clkinvkapwr_16 is left out of the library and not timed.} {{| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A rise | Y fall | buf | 4 | 17.1 | 67.52 | 66.75 | +1.15 |} {| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A fall | Y rise | inv | 8 | - | - | - | void |}}}

cleanupTests
