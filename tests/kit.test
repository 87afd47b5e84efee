# Kit reader
source [file join [file dirname [info script]] common.tcl]

test kit-1 "the corner list comes from the kit's files, variants folded" -body {
    set corners [ostic::kit::corners sky130hd]
    list [dict exists $corners tt_025C_1v80] [dict get $corners tt_025C_1v80 voltage] \
        [dict get $corners tt_025C_1v80 temperature] [file tail [dict get $corners ff_n40C_1v95 file]]
} -result {1 1.8 25.0 sky130_fd_sc_hd__ff_n40C_1v95.lib}

test kit-2 "a made-up kit name fails clearly" -body {
    ostic::kit::corners nokit
} -returnCodes error -match glob -result {unknown kit nokit*}

test kit-3 "header units, thresholds and derate of a case file" -body {
    set header [ostic::kit::header [case header_derate.lib]]
    list [dict get $header time_scale] [dict get $header capacitance_scale] \
        [dict get $header slew_derate_from_library] [dict get $header slew_lower_threshold_pct_rise] \
        [expr {[dict get $header current_scale] == 1e-6}]
} -result {1e-12 1e-15 0.6 30.0 1}

test kit-4 "a garbled unit fails" -body {
    ostic::kit::header [case header_garbled.lib]
} -returnCodes error -match glob -result {*cannot read unit '1 nano'}

test kit-5 "a missing threshold fails" -body {
    ostic::kit::header [case header_missing.lib]
} -returnCodes error -match glob -result {*no slew_upper_threshold_pct_fall*}

test kit-6 "a derate just past 1 fails" -body {
    ostic::kit::header [case header_derate_high.lib]
} -returnCodes error -match glob -result {*slew_derate_from_library is 1.0001, outside (0, 1]}

test kit-6b "a derate of exactly 1 is read" -body {
    dict get [ostic::kit::header [case header_derate_one.lib]] slew_derate_from_library
} -result 1.0

test kit-7 "a missing file fails" -body {
    ostic::kit::header [case no_such_file.lib]
} -returnCodes error -match glob -result {cannot read Liberty file*}

test kit-8 "the kit's grid of one cell" -body {
    set corners [ostic::kit::corners sky130hd]
    set grid [ostic::kit::grid [dict get $corners tt_025C_1v80 file] sky130_fd_sc_hd__lpflow_clkinvkapwr_2]
    list [llength [dict get $grid index_1]] [lindex [dict get $grid index_1] end] [lindex [dict get $grid index_2] 0]
} -result {7 1.5 0.0005}

test kit-9 "corner names, negative temperatures too" -body {
    list [ostic::kit::corner_from_name tt_085C_1v62] [dict get [ostic::kit::corner_from_name ss_n40C_1v44] temp]
} -result {{name tt_085C_1v62 process tt vdd 1.62 temp 85.0} -40.0}

test kit-10 "a corner the kit does not ship takes the nearest shipped grid" -body {
    set context [ostic::kit::context sky130hd tt_085C_1v62]
    list [dict get $context shipped] [dict get $context grid_corner] [dict get $context corner vdd]
} -result {0 tt_100C_1v80 1.62}

test kit-11 "a garbled corner name fails" -body {
    ostic::kit::corner_from_name typical
} -returnCodes error -match glob -result {*not in the kit's form*}

test kit-11b "a corner name off the kit's form fails before any run, and so does nokit" -body {
    set results {}
    foreach name {tt_25C_1v80 tt_025C_1v8 tt_025c_1v80 tt_n040C_1v80 xx_025C_1v80} {
        lappend results [catch {ostic::kit::context sky130hd $name}]
    }
    list $results [catch {ostic::kit::context sky130hd tt_25C_1v80} message] $message \
        [catch {ostic::kit::context nokit tt_025C_1v80} kit_message] $kit_message
} -result {{1 1 1 1 1} 1 {corner name tt_25C_1v80 is not in the kit's form, such as tt_025C_1v80, tt_100C_1v80 or ss_n40C_1v44} 1 {unknown kit nokit (known: sky130hd)}}

test kit-12 "area from the LEF size" -body {
    ostic::kit::size sky130hd sky130_fd_sc_hd__lpflow_clkinvkapwr_1
} -result {1.38 2.72}

test kit-13 "the nearest shipped corner, listed in both orders" -body {
    set near {name tt_100C_1v80 process tt voltage 1.8 temperature 100.0}
    set far {name tt_025C_1v80 process tt voltage 1.8 temperature 25.0}
    set other {name ss_100C_1v60 process ss voltage 1.6 temperature 100.0}
    list [ostic::kit::nearest_corner [dict create a $near b $far c $other] tt 1.62 85] \
        [ostic::kit::nearest_corner [dict create c $other b $far a $near] tt 1.62 85]
} -result {a a}

test kit-14 "a slew threshold at 100% is past its range" -body {
    set text [ostic::read_file [case header_derate.lib] "test case"]
    ostic::kit::parse_header [string map {"slew_upper_threshold_pct_rise : 70" "slew_upper_threshold_pct_rise : 100"} $text]
} -returnCodes error -match glob -result {*slew_upper_threshold_pct_rise is 100.0, outside 0 to 100}

cleanupTests
