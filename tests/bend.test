# Bend study: slope drop and the input ramp's end
source [file join [file dirname [info script]] common.tcl]

# Results of a curve whose slew in ln tIN has the slopes given, from 20 ps at tIN = 10 ps, with
# tIN doubling, a delay of 30 ps and a late share of 0.5
proc bend_results {slopes} {
    set slew 20e-12
    set results [list [dict create slew $slew delay 30e-12 late 0.5]]
    foreach slope $slopes {
        set slew [expr {$slew + $slope * log(2.0)}]
        lappend results [dict create slew $slew delay 30e-12 late 0.5]
    }
    return $results
}

test bend-1 "the bend is where the slope drops most, with the larger drop first or second" -body {
    set tins {10e-12 20e-12 40e-12 80e-12 160e-12 320e-12}
    set first [ostic::bend::curve $tins [bend_results {1e-12 9e-12 2e-12 5e-12 4e-12}] 1.0 1.0]
    set second [ostic::bend::curve $tins [bend_results {1e-12 5e-12 4e-12 9e-12 2e-12}] 1.0 1.0]
    list [format %.3g [dict get $first bend]] [format %.3g [dict get $second bend]]
} -result {4e-11 1.6e-10}

test bend-2 "the ramp's end passes the upper threshold where tIN ramp / 2 = delay + late slew, interpolated" -body {
    # ramp 5/3: tIN 5/6 against 30 ps + 0.5 x 20 ps = 40 ps (flat slew): -31.67 ps at 10 ps,
    # -23.33 at 20, -6.67 at 40, +26.67 at 80, so the end lies at 40 + 40 x 6.67 / 33.33 = 48 ps
    set tins {10e-12 20e-12 40e-12 80e-12}
    set found [ostic::bend::curve $tins [bend_results {0 0 0}] [expr {5.0 / 3.0}] 1.0]
    format %.4g [dict get $found ramp_end]
} -result {4.8e-11}

test bend-3 "a curve of three points, or with a result missing, fails" -body {
    list [catch {ostic::bend::curve {1e-11 2e-11 4e-11} [bend_results {0 0}] 1.0 1.0} message] $message \
        [catch {ostic::bend::curve {1e-11 2e-11 4e-11 8e-11} [bend_results {0 0}] 1.0 1.0}]
} -result {1 {a bend curve needs at least four points with a result each} 1}

cleanupTests
