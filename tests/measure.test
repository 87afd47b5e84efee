# Measurement and deck values
source [file join [file dirname [info script]] common.tcl]

proc read_case {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test measure-1 "a whole line is read, a failed measure and a nan void their points" -body {
    set results [ostic::measure::parse [read_case ngspice_output.txt] 4]
    list [dict get $results 0 tout] [dict exists $results 1 void] [dict exists $results 2 void] \
        [dict get $results 3 void]
} -result {1.5e-10 1 1 {no result line}}

test measure-2 "an index outside the deck fails" -body {
    ostic::measure::parse "ostic point 7 1 2 3 4 5 6" 2
} -returnCodes error -match glob -result {unreadable result line*}

test measure-3 "the derate divides the threshold time" -body {
    set raw [dict create tin 1e-10 tout 1.5e-10 tlow 1.9e-10 thigh 1.3e-10 charge -4.5e-15 reach_far -3.6e-15 reach_delay -1.8e-15]
    set figures [ostic::measure::figures $raw fall 0.6 1.8 0.8 0.5]
    list [format %.4g [dict get $figures slew]] [format %.4g [dict get $figures delay]] \
        [format %.4g [dict get $figures capacitance]] [format %.4g [dict get $figures pin_far]] [format %.4g [dict get $figures pin_delay]]
} -result {1e-10 5e-11 2.5e-15 2.5e-15 2e-15}

test measure-3b "the late share: the part of the slew time after the delay threshold, for either edge" -body {
    # rise: (190 - 140) / (190 - 130) ps; fall, thresholds crossed the other way round:
    # (190 - 170) / (190 - 130) ps. Taken from the first crossing, the shares would swap.
    set rise [ostic::measure::figures [dict create tin 1e-10 tout 1.4e-10 tlow 1.3e-10 thigh 1.9e-10 charge 0 reach_far 0 reach_delay 0] rise 1.0 1.8 0.8 0.5]
    set fall [ostic::measure::figures [dict create tin 1e-10 tout 1.7e-10 tlow 1.9e-10 thigh 1.3e-10 charge 0 reach_far 0 reach_delay 0] fall 1.0 1.8 0.8 0.5]
    list [format %.4f [dict get $rise late]] [format %.4f [dict get $fall late]]
} -result {0.8333 0.3333}

test measure-4 "crossings out of order for the edge void the point" -body {
    set raw [dict create tin 1e-10 tout 1.5e-10 tlow 1.9e-10 thigh 1.3e-10 charge 0 reach_far 0 reach_delay 0]
    dict get [ostic::measure::figures $raw rise 1.0 1.8 0.8 0.5] void
} -result {slew thresholds crossed out of order for a rise edge}

test measure-5 "a derate just past 1 fails" -body {
    set raw [dict create tin 0 tout 1 tlow 3 thigh 2 charge 0 reach_far 0 reach_delay 0]
    ostic::measure::figures $raw fall 1.0001 1.8 0.8 0.5
} -returnCodes error -match glob -result {slew derate 1.0001 is outside*}

test measure-5b "a threshold share just past 1, or zero, fails" -body {
    set raw [dict create tin 0 tout 1 tlow 3 thigh 2 charge 0 reach_far 0 reach_delay 0]
    list [catch {ostic::measure::figures $raw fall 1.0 1.8 1.0001 0.5} one] $one \
        [catch {ostic::measure::figures $raw fall 1.0 1.8 0.8 0.0} two] $two [catch {ostic::measure::figures $raw fall 1.0 1.8 1.0 1.0}]
} -result {1 {far slew threshold share 1.0001 is outside (0, 1]} 1 {delay threshold share 0.0 is outside (0, 1]} 0}

test measure-5c "each pin capacitance is the charge to its threshold over that part of the swing" -body {
    # 1.8 V swing: 2.0 fC by the 80% crossing is 2.0 / (0.8 x 1.8) = 1.389 fF, 1.2 fC by the 50%
    # crossing 1.2 / (0.5 x 1.8) = 1.333 fF, and the whole-swing charge of 3.0 fC is 1.667 fF
    set raw [dict create tin 1e-10 tout 1.5e-10 tlow 1.3e-10 thigh 1.9e-10 charge 3.0e-15 reach_far -2.0e-15 reach_delay -1.2e-15]
    set figures [ostic::measure::figures $raw rise 1.0 1.8 0.8 0.5]
    list [format %.4g [expr {[dict get $figures pin_far] * 1e15}]] [format %.4g [expr {[dict get $figures pin_delay] * 1e15}]] \
        [format %.4g [expr {[dict get $figures capacitance] * 1e15}]]
} -result {1.389 1.333 1.667}

test measure-5e "the far slew threshold is the upper one for a rising input and the lower one for a falling input" -body {
    set header [dict create slew_upper_threshold_pct_rise 80 slew_lower_threshold_pct_rise 20 \
        slew_upper_threshold_pct_fall 70 slew_lower_threshold_pct_fall 10]
    list [ostic::deck::far_share $header rise] [ostic::deck::far_share $header fall] \
        [catch {ostic::deck::far_share [dict set header slew_lower_threshold_pct_fall 100] fall} message] $message \
        [catch {ostic::deck::far_share $header sideways}]
} -result {0.8 0.9 1 {far slew threshold of a fall input is at 0% of the swing, outside (0, 100]} 1}

test measure-5d "the share of the swing at the delay threshold: the threshold of a rising input, one less that of a falling one" -body {
    set header [dict create input_threshold_pct_rise 40 input_threshold_pct_fall 30]
    list [ostic::deck::delay_share $header rise] [ostic::deck::delay_share $header fall] \
        [catch {ostic::deck::delay_share [dict set header input_threshold_pct_fall 100] fall} message] $message \
        [catch {ostic::deck::delay_share $header sideways}]
} -result {0.4 0.7 1 {delay threshold of a fall input is at 0% of the swing, outside (0, 100]} 1}

test measure-6 "the deck's ramp runs rail to rail for the index slew, through the derate" -body {
    set context [dict create kit sky130hd corner {name tt_025C_1v80 process tt vdd 1.8 temp 25.0} \
        header [ostic::kit::header [case header_derate.lib]]]
    set cell [ostic::cells::cell sky130hd sky130_fd_sc_hd__lpflow_clkinvkapwr_1]
    set point [dict create cell [dict get $cell name] from A to Y edge fall tin 100e-12 load 1e-15 tof 20e-12]
    set values [ostic::deck::point_values $context $cell $point 0]
    # 30 to 70% over 0.4 of the swing: 100 ps x 0.6 / 0.4 = 150 ps
    list [dict get $values RAMP] [dict get $values VLOW] [dict get $values VHIGH] [dict get $values IN_EDGE]
} -result {1.5e-10 0.54 1.26 rise}

test measure-7 "the charge to each threshold is taken up to the time the ramp crosses it" -body {
    set context [dict create kit sky130hd corner {name tt_025C_1v80 process tt vdd 1.8 temp 25.0} \
        header [ostic::kit::header [case header_derate.lib]]]
    set cell [ostic::cells::cell sky130hd sky130_fd_sc_hd__lpflow_clkinvkapwr_1]
    set point [dict create cell [dict get $cell name] from A to Y edge fall tin 100e-12 load 1e-15 tof 20e-12]
    set values [ostic::deck::point_values $context $cell $point 0]
    # start 20 ps and a 150 ps ramp: a far threshold at 70% is 20 + 105 ps, a delay threshold
    # at 50% is 20 + 75 ps
    list [dict get $values REACH_FAR] [dict get $values REACH_DELAY]
} -result {1.25e-10 9.5e-11}

cleanupTests
