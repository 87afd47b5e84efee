# Model forms and curve fits
source [file join [file dirname [info script]] common.tcl]

test model-1 "coordinates: x, c and tOUTFast by hand" -body {
    # S = 5 ps/fF, Cpar = 1 fF, CL = 3 fF: tOUTFast = 20 ps, x = 40 / 20, c = 1 / 4
    lmap value [ostic::model::coordinates {slope 5000.0 parasitic 1e-15} 40e-12 3e-15] {format %.6g $value}
} -result {2 0.25 2e-11}

test model-2 "the slew curve is 1 at a step input and a power law for slow ones" -body {
    set theta [list [expr {log(0.7)}] 0.0 0.55 0.0 [expr {log(6.0)}]]
    list [ostic::model::slew_curve $theta 0.0 0.3] \
        [format %.4f [expr {[ostic::model::slew_curve $theta 1e4 0.3] / (0.7 * 1e4 ** 0.55)}]]
} -result {1.0 1.0000}

test model-3 "predict scales the curves by each cell's own line" -body {
    set curves [dict create slew [list 0.0 0.0 0.5 0.0 [expr {log(4.0)}]] delay {0.7 0 0 0 0 0 0 0} stages 1]
    set parameters [dict create \
        cells {a {arcs {{A Y} {configuration k lines {rise {slope 1000.0 parasitic 1e-15}}}}} b {arcs {{A Y} {configuration k lines {rise {slope 2000.0 parasitic 1e-15}}}}}} \
        configurations [dict create k [dict create edges [dict create rise $curves]]]]
    set a [ostic::model::predict $parameters a A Y rise 0.0 1e-15]
    set b [ostic::model::predict $parameters b A Y rise 0.0 1e-15]
    lmap value [list [dict get $a slew] [dict get $a delay] [dict get $b slew]] {format %.4g $value}
} -result {2e-12 1.4e-12 4e-12}

test model-4 "fit_curves recovers curves from samples made with them" -body {
    set theta {-0.35 -0.7 0.58 0.14 1.8}
    set coefficients {0.77 1.8 -0.7 0.37 -0.46 0.86 0.2 -0.01}
    set samples {}
    foreach c {0.9 0.4 0.1 0.02 0.004} {
        foreach x {0.05 0.5 3.0 20.0 150.0} {
            set fast 50e-12
            set shape [ostic::model::slew_curve $theta $x $c]
            lappend samples [dict create x $x c $c fast $fast slew [expr {$fast * $shape}] \
                delay [expr {$fast * [ostic::model::delay_curve $coefficients $x $c $shape]}]]
        }
    }
    set curves [ostic::calibrate::fit_curves $samples]
    list [expr {[dict get $curves fit_slew] < 1e-4}] [expr {[dict get $curves fit_delay] < 1e-4}]
} -result {1 1}

test model-5 "a two-stage arc's first-stage terms: c h(u) with u = x / c" -body {
    # x = 2, c = 0.25: u = 8, c u / (1 + u) = 2 / 9, c ln(1 + u) = 0.25 ln 9
    set basis [ostic::model::delay_basis 2.0 0.25 1.0 2]
    list [llength [ostic::model::delay_basis 2.0 0.25 1.0]] [llength $basis] \
        [format %.6f [lindex $basis 8]] [format %.6f [expr {2.0 / 9}]] \
        [format %.6f [lindex $basis 9]] [format %.6f [expr {0.25 * log(9)}]]
} -result {8 10 0.222222 0.222222 0.549306 0.549306}

test model-6 "the baseline evaluates its four coefficients in place" -body {
    set parameters [dict create baseline [dict create a [dict create {A Y} [dict create rise \
        [dict create delay {0.3 4000.0 5e12 2e-10} slew {0.6 8000.0 1e13 4e-10}]]]]]
    set result [ostic::model::baseline $parameters a A Y rise 1e-10 1e-14]
    lmap value [list [dict get $result delay] [dict get $result slew]] {format %.6g $value}
} -result {2.75e-10 5.5e-10}

cleanupTests
