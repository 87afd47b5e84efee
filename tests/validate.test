# Validation verdicts and gates
source [file join [file dirname [info script]] common.tcl]

set limits {arc_error_pct 5 arc_error_ps 2}

test validate-1 "bound: 5% or 2 ps, just inside and just past" -body {
    list [expr {[ostic::validate::bound_ratio 105e-12 100e-12 $limits] <= 1}] \
        [expr {[ostic::validate::bound_ratio 105.1e-12 100e-12 $limits] <= 1}] \
        [expr {[ostic::validate::bound_ratio 11.99e-12 10e-12 $limits] <= 1}] \
        [expr {[ostic::validate::bound_ratio 12.01e-12 10e-12 $limits] <= 1}] \
        [expr {[ostic::validate::bound_ratio -7.9e-12 -10e-12 $limits] <= 1}]
} -result {1 0 1 0 0}

test validate-2 "limits from the locked file" -body {
    ostic::validate::limits [file join $project_home signoff ostic.limits.toml]
} -result {arc_error_pct 5 arc_error_ps 2}

test validate-3 "a garbled limits file fails" -body {
    ostic::validate::limits [case limits_garbled.toml]
} -returnCodes error -match glob -result {*no numeric arc_error_pct*}

test validate-4 "a missing limits file fails" -body {
    ostic::validate::limits [case no_such.toml]
} -returnCodes error -match glob -result {cannot read the limits file*}

proc record {cell ratio} {
    return [dict create cell $cell from A to Y edge rise tin 1e-11 load 1e-15 \
        delay [dict create table_ratio $ratio] slew [dict create table_ratio 0.1]]
}

test validate-5 "the worst record, unequal values in both orders" -body {
    list [dict get [ostic::validate::worst [list [record a 0.3] [record b 0.7]] delay table_ratio] cell] \
        [dict get [ostic::validate::worst [list [record b 0.7] [record a 0.3]] delay table_ratio] cell]
} -result {b b}

test validate-6 "a cell passes at the bound and misses just past it" -body {
    set verdicts [ostic::validate::verdicts [list [record a 1.0] [record b 1.0001]] {{a A Y} 1 {b A Y} 1}]
    list [dict get $verdicts {a A Y} passes] [dict get $verdicts {b A Y} passes]
} -result {1 0}

test validate-6b "a cell's worst is its greatest ratio, in both orders" -body {
    list [dict get [ostic::validate::verdicts [list [record a 0.3] [record a 0.8]] {{a A Y} 2}] {a A Y} worst] \
        [dict get [ostic::validate::verdicts [list [record a 0.8] [record a 0.3]] {{a A Y} 2}] {a A Y} worst]
} -result {0.8 0.8}

test validate-7 "a void point and a missing point both fail the cell" -body {
    set void [dict create cell a from A to Y edge fall tin 1e-11 load 1e-15 void "a measure failed"]
    set verdicts [ostic::validate::verdicts [list [record a 0.2] $void [record b 0.2]] {{a A Y} 2 {b A Y} 2}]
    list [dict get $verdicts {a A Y} passes] [dict get $verdicts {b A Y} passes] [lindex [dict get $verdicts {b A Y} reasons] 0]
} -result {0 0 {1 of 2 listed points measured}}

test validate-8 "a listed cell with no point at all fails" -body {
    dict get [ostic::validate::verdicts {} {a 6}] a passes
} -result 0

test validate-9 "gate on cells: a written miss, an unlisted leave-out, a listed cell that was written, and lists that differ" -body {
    set verdicts [dict create \
        {good A Y} {passes 1 worst 0.5 reasons {}} {good B Y} {passes 1 worst 0.2 reasons {}} \
        {written_miss A Y} {passes 0 worst 1.2 reasons {}} {written_miss B Y} {passes 1 worst 0.3 reasons {}} \
        {unlisted A Y} {passes 0 worst 1.3 reasons {}} {listed_written A Y} {passes 1 worst 0.4 reasons {}} \
        {listed A Y} {passes 0 worst 2.0 reasons {}} {listed B Y} {passes 1 worst 0.1 reasons {}} \
        {listed_kept A Y} {passes 1 worst 0.1 reasons {}}]
    set cells {good written_miss unlisted listed_written listed listed_kept}
    ostic::validate::gate $verdicts $cells {good written_miss listed_written} {listed_written listed listed_kept} {unlisted listed}
} -result {{written_miss A Y is written but misses: worst 1.20 of the bound } {unlisted is neither written nor on signoff/pending} {unlisted was left out of the library but is not on signoff/pending} {listed_written is on signoff/pending but was written, because it passes; remove its row} {listed_kept is on signoff/pending but the library run did not leave it out}}

test validate-9e "gate at a corner outside the specification: a left-out cell must be pending at one of its corners" -body {
    set verdicts [dict create {good A Y} {passes 1 worst 0.5 reasons {}} {known A Y} {passes 0 worst 1.2 reasons {}} \
        {unknown A Y} {passes 0 worst 1.01 reasons {}} {written_miss A Y} {passes 0 worst 1.3 reasons {}}]
    set cells {good known unknown written_miss unlisted_gap}
    # known is pending at some corner of the specification, unknown at none; good is pending
    # somewhere but written here, which is no failure outside the specification
    list [ostic::validate::gate $verdicts $cells {good written_miss} {good known} {known unknown unlisted_gap} specification] \
        [ostic::validate::gate $verdicts {good known} {good} {good known} {known} specification] \
        [catch {ostic::validate::gate $verdicts $cells {} {} {} corners} message] $message
} -result {{{written_miss A Y is written but misses: worst 1.30 of the bound } {unknown was left out of the library, and no corner of the specification lists it on signoff/pending} {unlisted_gap was left out of the library, and no corner of the specification lists it on signoff/pending}} {} 1 {no gate scope named corners}}

test validate-9f "gate outside the specification: a cell neither written nor in the left-out list fails" -body {
    ostic::validate::gate {} {a b} {a} {b} {} specification
} -result {{b is neither written nor in the left-out list beside the library}}

test validate-9b "a cell with one missed arc is left out with that arc, in both orders of its arcs" -body {
    proc miss {cell from ratio} {
        return [dict create cell $cell from $from to X edge rise tin 2e-11 load 1e-15 \
            delay [dict create table 1.05e-10 ngspice 1e-10 table_ratio $ratio] slew [dict create table 2e-11 ngspice 2e-11 table_ratio 0.0]]
    }
    set first [list [miss c A 1.4] [miss c SLEEP 0.2]]
    set expected {{c A X} 1 {c SLEEP X} 1}
    list [dict keys [ostic::validate::left_out [ostic::validate::verdicts $first $expected] $first]] \
        [dict get [ostic::validate::left_out [ostic::validate::verdicts [lreverse $first] $expected] [lreverse $first]] c]
} -result {c {{A-X misses at 1 of 1 measured points: [A-X rise at 20 ps, 1 fF] rise delay 105.00 ps in the table against 100.00 ps, 1.40 of the bound}}}

test validate-9c "pending brackets read with their recorded ratios; a misspelt bracket and a garbled key fail with their line" -body {
    set points [ostic::validate::pending_points [case pending_brackets] tt_025C_1v80]
    list [lmap point $points {list [dict get $point from] [dict get $point edge] [format %.6g [dict get $point tin]] \
            [format %.6g [dict get $point load]] [dict get $point figure] [dict get $point recorded]}] \
        [catch {ostic::validate::pending_points [case pending_garbled_bracket] tt_025C_1v80} first] [string range $first 0 63] \
        [catch {ostic::liberty::left_out [case pending_bad_key] tt_025C_1v80} second] $second
} -result {{{A fall 1e-11 8.45081e-15 slew 1.26} {SLEEP rise 8.78034e-11 5e-16 delay 1.62}} 1 {pending_garbled_bracket: line 2 has a bracket that does not read} 1 {pending_bad_key: unreadable row at line 3: ostic:liberty:sky130_fd_sc_hd__lpflow_isobufsrc_4/tt_025C_1v80/A_X    one arc}}

test validate-9d "a listed point holds its recorded ratio: at the record it passes, just past it, void or missing it fails" -body {
    set point [dict create cell c from A to X edge fall tin 1e-11 load 8e-15 figure slew recorded 1.26]
    proc listed_record {ratio} {
        return [dict create cell c from A to X edge fall tin 1e-11 load 8e-15 \
            delay [dict create table_ratio 0.1] slew [dict create table_ratio $ratio]]
    }
    list [ostic::validate::listed_figures [list [listed_record 1.264]] [list $point]] \
        [ostic::validate::listed_figures [list [listed_record 1.27]] [list $point]] \
        [ostic::validate::listed_figures [list [dict create cell c from A to X edge fall tin 1e-11 load 8e-15 void "no result line"]] [list $point]] \
        [ostic::validate::listed_figures {} [list $point]]
} -result {{} {{listed point c A-X fall at 10 ps, 8 fF misses by 1.27 of the bound on slew, past its recorded 1.26}} {{listed point c A-X fall at 10 ps, 8 fF is void: no result line}} {{listed point c A-X fall at 10 ps, 8 fF was not measured}}}

test validate-10 "the median of an even and an odd count, in any order" -body {
    list [ostic::validate::median {3 1 2}] [ostic::validate::median {4 1 3 2}]
} -result {2 2.5}

test validate-11 "accuracy checks on the pending list are found" -body {
    list [ostic::validate::accuracy_rows [case pending_accuracy]] [ostic::validate::accuracy_rows [case pending_rows]]
} -result {{ostic:arcs:sky130_fd_sc_hd__lpflow_clkinvkapwr_1/tt_025C_1v80/delay/A-Y/fall ostic:reference spec:flow:timed_paths} {}}

test validate-12 "the listed points hold the last intervals' midpoints and the turnover corner" -body {
    set grid {slews {1.0 2.0 4.0 8.0} loads {10.0 20.0 40.0}}
    ostic::validate::listed_points $grid
} -result {{6.0 30.0} {6.0 10.0} {1.0 30.0} {4.0 20.0} {3.0 30.0} {4.0 10.0} {8.0 10.0}}

test validate-12b "the proof set holds one third and two thirds of every slew interval at the outer and middle loads" -body {
    set grid {slews {3.0 6.0 12.0} loads {10.0 20.0 40.0 80.0 160.0}}
    ostic::validate::proof_points $grid
} -result {{4.0 10.0} {4.0 40.0} {4.0 160.0} {5.0 10.0} {5.0 40.0} {5.0 160.0} {8.0 10.0} {8.0 40.0} {8.0 160.0} {10.0 10.0} {10.0 40.0} {10.0 160.0}}

test validate-12c "the proof set has 36 points per arc and edge on a 7 x 7 grid, none of the sample's or release run's" -body {
    set context [ostic::kit::context sky130hd tt_025C_1v80]
    set cell sky130_fd_sc_hd__lpflow_isobufsrc_16
    set grid [ostic::calibrate::grid $context $cell SLEEP]
    set proof [ostic::validate::proof_points $grid]
    set other [concat [ostic::validate::listed_points $grid] [ostic::validate::all_points $grid]]
    set shared 0
    foreach pair $proof {
        foreach point $other {
            if {abs([lindex $pair 0] / [lindex $point 0] - 1) < 1e-6 && abs([lindex $pair 1] / [lindex $point 1] - 1) < 1e-6} {
                incr shared
            }
        }
    }
    list [llength $proof] $shared [llength [ostic::validate::plan $context [list $cell] {} proof]]
} -result {36 0 144}

test validate-12d "a proof point that calibration used is an error, and an unknown set fails" -body {
    set context [ostic::kit::context sky130hd tt_025C_1v80]
    set cell sky130_fd_sc_hd__lpflow_clkinvkapwr_1
    lassign [lindex [ostic::validate::proof_points [ostic::calibrate::grid $context $cell]] 5] tin load
    set used [list [dict create cell $cell from A to Y edge fall tin $tin load $load]]
    list [catch {ostic::validate::plan $context [list $cell] $used proof} message] [string match {proof point * was used by calibration} $message] \
        [catch {ostic::validate::plan $context [list $cell] {} every} message] $message
} -result {1 1 1 {no point set named every}}

test validate-13 "a listed point that calibration used is an error" -body {
    set context [ostic::kit::context sky130hd tt_025C_1v80]
    set cell sky130_fd_sc_hd__lpflow_clkinvkapwr_1
    set grid [ostic::calibrate::grid $context $cell]
    lassign [lindex [ostic::validate::listed_points $grid] 6] tin load
    set used [list [dict create cell $cell from A to Y edge rise tin $tin load $load]]
    ostic::validate::plan $context [list $cell] $used sample
} -returnCodes error -match glob -result {sample point * was used by calibration}

# The SLEEP-X rising slew of isobufsrc_8 and _16 bends, which a measure fault would not do: at
# 0.5 fF on drive 16 it grows 2.5 ps from 70 to 80 ps inputs and 0.9 ps from 100 to 110 ps, and
# the delay grows about evenly (3.3 and 2.7 ps).
test validate-14 "isobufsrc_16 SLEEP-X rising slew at 0.5 fF bends between 80 and 100 ps inputs, its delay does not" -body {
    set context [ostic::kit::context sky130hd tt_025C_1v80]
    set cell sky130_fd_sc_hd__lpflow_isobufsrc_16
    set points [lmap tin {70e-12 80e-12 100e-12 110e-12} {
        dict create cell $cell from SLEEP to X edge rise tin $tin load 0.5e-15
    }]
    lassign [ostic::run::points $context $points] first second third fourth
    set slew_below [expr {[dict get $second slew] - [dict get $first slew]}]
    set slew_above [expr {[dict get $fourth slew] - [dict get $third slew]}]
    set delay_below [expr {[dict get $second delay] - [dict get $first delay]}]
    set delay_above [expr {[dict get $fourth delay] - [dict get $third delay]}]
    list [expr {$slew_below > 2.0 * $slew_above}] [expr {$delay_below < 1.5 * $delay_above}]
} -result {1 1}

# One negative-unate arc with tables whose corners all differ, and the least model that
# compare can run
set compare_table [dict create sense negative_unate index_1 {1e-11 1e-10} index_2 {1e-15 1.1e-14} \
    cell_rise {{40e-12 60e-12} {80e-12 120e-12}} rise_transition {{10e-12 30e-12} {20e-12 50e-12}} \
    cell_fall {{30e-12 50e-12} {70e-12 90e-12}} fall_transition {{14e-12 18e-12} {34e-12 46e-12}}]
set compare_parameters [dict create baseline_points {} \
    cells {c {arcs {{A Y} {sense negative_unate configuration k lines {rise {slope 1000.0 parasitic 1e-15}}}}}} \
    configurations {k {edges {rise {stages 1 slew {0.0 0.0 0.0 0.0 0.0} delay {0.5 0 0 0 0 0 0 0}}}}} \
    baseline {c {{A Y} {rise {delay {0 0 0 1e-11} slew {0 0 0 2e-11}}}}}]

# A rising output with a 46 ps input and a 3.5 fF load, against ngspice's 70 ps delay and 21 ps slew
proc compared {written_sense} {
    set table [dict replace $::compare_table sense $written_sense]
    set point [dict create cell c from A to Y edge rise tin 46e-12 load 3.5e-15]
    lindex [ostic::validate::compare $::compare_parameters [dict create c [dict create {A Y} $table]] \
        [list $point] {{delay 70e-12 slew 21e-12}} $::limits] 0
}

test validate-15 "the table is read by its written sense, between grid points in both axes" -body {
    # u = (46 - 10) / 90 = 0.4 and v = (3.5 - 1) / 10 = 0.25, so the weights are 0.45, 0.15, 0.3, 0.1:
    # cell_rise 18 + 9 + 24 + 12 = 63 ps, rise_transition 4.5 + 4.5 + 6 + 5 = 20 ps,
    # cell_fall 13.5 + 7.5 + 21 + 9 = 51 ps, fall_transition 6.3 + 2.7 + 10.2 + 4.6 = 23.8 ps.
    # Written positive-unate, the falling input that ngspice drove gives a falling output.
    lmap sense {negative_unate positive_unate} {
        set record [compared $sense]
        list [format %.4g [dict get $record delay table]] [format %.4g [dict get $record slew table]]
    }
} -result {{6.3e-11 2e-11} {5.1e-11 2.38e-11}}

test validate-16 "a table value's share of the bound, above 40 ps by 5% and below by 2 ps" -body {
    # The delay of 63 ps against 70 ps is 7 / 3.5 = 2.00 of the bound. The slew of 20 ps against
    # 21 ps, where 5% is only 1.05 ps, is 1 / 2 = 0.50. Written positive-unate, the delay is
    # 19 / 3.5 = 5.43 and the slew 2.8 / 2 = 1.40.
    lmap sense {negative_unate positive_unate} {
        set record [compared $sense]
        list [format %.2f [dict get $record delay table_ratio]] [format %.2f [dict get $record slew table_ratio]]
    }
} -result {{2.00 0.50} {5.43 1.40}}

cleanupTests
