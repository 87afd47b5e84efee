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

cleanupTests
