# Sweep study: scores, direct runs and the written table
source [file join [file dirname [info script]] common.tcl]

set context [ostic::kit::context sky130hd tt_025C_1v80]
set limits {arc_error_pct 5 arc_error_ps 2}

# A model of one straight-line cell whose curves give tOUTFast itself: F = 1 (A tiny) and
# G = 0.5, so the delay is 0.5 tOUTFast and the slew tOUTFast.
set cell sky130_fd_sc_hd__lpflow_clkinvkapwr_1
set study_model [dict create \
    points [list [dict create cell $cell from A to Y edge rise tin 20e-12 load 2e-15]] \
    cells [dict create $cell [dict create arcs [dict create {A Y} [dict create configuration k \
        lines [dict create rise {slope 5000.0 parasitic 2e-15}]]]]] \
    configurations [dict create k [dict create edges [dict create rise \
        [dict create stages 1 slew {-30.0 0.0 0.5 0.0 0.0} delay {0.5 0 0 0 0 0 0 0}]]]]]

# Record at 40 ps and 2 fF: tOUTFast = 5000 x 4 fF = 20 ps, so the model gives 10 ps and 20 ps.
proc study_record {tin delay slew} {
    return [dict create cell sky130_fd_sc_hd__lpflow_clkinvkapwr_1 from A to Y edge rise tin $tin load 2e-15 \
        delay [dict create ngspice $delay] slew [dict create ngspice $slew]]
}

test study-1 "the worst ratio per cell by hand, with the records in both orders" -body {
    # delay 13 ps against 10: 3 ps over a bound of 2 ps is 1.5; slew 20.5 against 20 is 0.25
    set first [study_record 40e-12 13e-12 20e-12]
    set second [study_record 40.5e-12 10e-12 20.5e-12]
    set results {}
    foreach records [list [list $first $second] [list $second $first]] {
        set score [dict get [ostic::study::score $study_model $records $limits] $cell]
        lappend results [dict get $score points] [format %.3f [dict get $score worst]] [dict get $score misses]
    }
    set results
} -result {2 1.500 1 2 1.500 1}

test study-2 "a record at a calibration point is skipped, and one just past the bound is a miss" -body {
    # 12.001 ps against 10 ps is just past the 2 ps bound
    set used [study_record 20e-12 0.0 0.0]
    set past [study_record 40e-12 12.001e-12 20e-12]
    set score [dict get [ostic::study::score $study_model [list $used $past] $limits] $cell]
    list [dict get $score points] [dict get $score misses] [expr {[dict get $score worst] > 1.0}]
} -result {1 1 1}

test study-3 "a void record fails the study" -body {
    set record [dict create cell $cell from A to Y edge rise tin 40e-12 load 2e-15 void "no crossing"]
    ostic::study::score $study_model [list $record] $limits
} -returnCodes error -match glob -result {record * is void, so the study cannot score it}

test study-4 "direct runs: two edges over the kit grid of every arc" -body {
    list [ostic::bench::direct_runs $context sky130_fd_sc_hd__lpflow_clkinvkapwr_1] \
        [ostic::bench::direct_runs $context sky130_fd_sc_hd__lpflow_isobufsrc_1]
} -result {98 196}

test study-5 "the chosen designs of a cell family, its own design first" -body {
    set designs {lpflow_isobufsrc/SLEEP/near {5 7} lpflow_clkinvkapwr {4 4} lpflow_isobufsrc {5 5}}
    list [ostic::study::chosen_text lpflow_isobufsrc $designs] [ostic::study::chosen_text lpflow_clkinvkapwr $designs]
} -result {{5 x 5, SLEEP/near 5 x 7} {4 x 4}}

test study-6 "the table: a ratio by hand, no release figures without a passing cell, and a failed design" -body {
    set rows [list \
        [dict create family lpflow_clkinvkapwr design "4 x 4" sharing shared runs 70 direct 490 members 5 passing 5 \
            worst 0.894 misses 0 ci_worst 0.81] \
        [dict create family lpflow_isobufsrc design "3 x 5" sharing shared runs 390 direct 980 members 5 passing 0 \
            worst 0.0 misses 0 ci_worst 5.09] \
        [dict create family all design "3 x 4" sharing shared failed "least squares: 9 rows for 11 unknowns, rank-deficient"]]
    set text [ostic::study::markdown $rows tt_025C_1v80 abc1234 abc1234 abc1234 study.png]
    list [regexp {\| lpflow_clkinvkapwr \| 4 x 4 \| shared \| 70 \| 490 \| 0.143 \| 5 of 5 \| 0.81 \| 0.89 \| 0 \|} $text] \
        [regexp {\| lpflow_isobufsrc \| 3 x 5 \| shared \| 390 \| 980 \| 0.398 \| 0 of 5 \| 5.09 \| - \| - \|} $text] \
        [regexp {\| all \| 3 x 4 \| shared \| - \| - \| - \| - \| - \| - \| no fit: least squares} $text]
} -result {1 1 1}

test study-7 "a design that is neither shared, own nor chosen fails and leaves the settings alone" -body {
    set before [list $ostic::calibrate::designs $ostic::calibrate::levels $ostic::calibrate::sweep_slews]
    list [catch {ostic::study::calibrate $context [list $cell] 3 3 mixed} message] $message \
        [expr {$before eq [list $ostic::calibrate::designs $ostic::calibrate::levels $ostic::calibrate::sweep_slews]}]
} -result {1 {a design is shared, own or chosen, not 'mixed'} 1}

cleanupTests
