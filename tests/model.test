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

test model-5 "a two-stage arc's first-stage terms: r h(u) with u = x / r" -body {
    # x = 2, r = 0.5: u = 4, r u / (1 + u) = 0.4, r ln 5 = 0.804719, r (5^0.6 - 1) = 0.5 x 1.626528.
    # c = 0.25 differs from r, so terms taken in c (u = 8) would show.
    set basis [ostic::model::delay_basis 2.0 0.25 1.0 2 0.5]
    list [llength [ostic::model::delay_basis 2.0 0.25 1.0]] [llength $basis] \
        [lmap value [lrange $basis 8 end] {format %.6f $value}] \
        [catch {ostic::model::delay_basis 2.0 0.25 1.0 2} message] $message
} -result {8 11 {0.400000 0.804719 0.813264} 1 {the delay of a two-stage arc needs its first stage's time}}

test model-6 "the baseline evaluates its four coefficients in place" -body {
    set parameters [dict create baseline [dict create a [dict create {A Y} [dict create rise \
        [dict create delay {0.3 4000.0 5e12 2e-10} slew {0.6 8000.0 1e13 4e-10}]]]]]
    set result [ostic::model::baseline $parameters a A Y rise 1e-10 1e-14]
    lmap value [list [dict get $result delay] [dict get $result slew]] {format %.6g $value}
} -result {2.75e-10 5.5e-10}

test model-7 "tOUTFast by hand on a line and on a two-stage curve" -body {
    # L = 2 ps/fF x (10 + 10) fF = 40 ps. B = 30 ps, n = 1: 40 sqrt(1 + 0.75^2) = 50 ps,
    # n = 0.5: 40 sqrt(1.75) = 52.915 ps. At 1 pF, (B / L)^2 = 2.2e-4 and the line holds to 0.02%.
    set line {slope 2000.0 parasitic 10e-15}
    set curve [dict merge $line {floor 30e-12 exponent 1.0}]
    list [format %.5g [ostic::model::fast $line 10e-15]] [format %.5g [ostic::model::fast $curve 10e-15]] \
        [format %.5g [ostic::model::fast [dict replace $curve exponent 0.5] 10e-15]] \
        [close_to [ostic::model::fast $curve 1e-12] [ostic::model::fast $line 1e-12] 2e-4]
} -result {4e-11 5e-11 5.2915e-11 1}

test model-7b "tOUTFast fails on a curve without its exponent and where the line is not positive" -body {
    list [catch {ostic::model::fast {slope 2000.0 parasitic 10e-15 floor 30e-12} 10e-15}] \
        [catch {ostic::model::fast {slope 2000.0 parasitic -20e-15 floor 30e-12 exponent 1.0} 10e-15} message] $message
} -result {1 1 {tOUTFast is not positive at load 10e-15}}

test model-8 "coordinates on a two-stage curve, and the first stage's ratio r = t1 / tOUTFast" -body {
    # tOUTFast = 50 ps as in model-7, so x = 100 / 50 and c = 10 / (10 + 10). t1 = 10 ps gives r = 0.2.
    set curve {slope 2000.0 parasitic 10e-15 floor 30e-12 exponent 1.0}
    list [lmap value [ostic::model::coordinates $curve 100e-12 10e-15] {format %.6g $value}] \
        [format %.6g [ostic::model::first_stage_ratio {stages 2 first_stage_time 10e-12} 50e-12]] \
        [ostic::model::first_stage_ratio {stages 1} 50e-12] \
        [catch {ostic::model::first_stage_ratio {stages 2} 50e-12}]
} -result {{2 0.5 5e-11} 0.2 {} 1}

test model-9 "predict of a two-stage arc by hand" -body {
    # tOUTFast = 50 ps, x = 2, c = 0.5 (model-8). F = 1 + 0.5 x = 2, so the slew is 100 ps.
    # t1 = 25 ps: r = 0.5, u = 4, G = 0.7 + r u / (1 + u) = 1.1, so the delay is 55 ps. With r and
    # u taken on the straight line (40 ps) instead, the delay would be 58.8 ps.
    set curves [dict create stages 2 first_stage_time 25e-12 slew [list [expr {log(0.5)}] 0.0 1.0 0.0 0.0] \
        delay {0.7 0 0 0 0 0 0 0 1.0 0 0}]
    set parameters [dict create \
        cells {a {arcs {{A X} {configuration k lines {fall {slope 2000.0 parasitic 10e-15 floor 30e-12 exponent 1.0}}}}}} \
        configurations [dict create k [dict create edges [dict create fall $curves]]]]
    set result [ostic::model::predict $parameters a A X fall 100e-12 10e-15]
    dict unset parameters configurations k edges fall first_stage_time
    list [format %.6g [dict get $result slew]] [format %.6g [dict get $result delay]] \
        [catch {ostic::model::predict $parameters a A X fall 100e-12 10e-15}]
} -result {1e-10 5.5e-11 1}

test model-10 "fit_curves recovers a two-stage arc's curves and keeps its t1" -body {
    set line {slope 250.0 parasitic 15e-15 floor 40e-12 exponent 0.65}
    set first 3.75e-12
    set theta {-0.35 -0.7 0.58 0.14 1.8}
    set coefficients {0.77 1.8 -0.7 0.37 -0.46 0.86 0.2 -0.01 0.9 0.4 0.3}
    set samples {}
    foreach load {0.4e-15 3e-15 20e-15 150e-15 700e-15} {
        foreach tin [ostic::calibrate::geometric 10e-12 1.5e-9 7] {
            lassign [ostic::model::coordinates $line $tin $load] x c fast
            set shape [ostic::model::slew_curve $theta $x $c]
            set delay [ostic::model::delay_curve $coefficients $x $c $shape 2 [expr {$first / $fast}]]
            lappend samples [dict create x $x c $c fast $fast slew [expr {$fast * $shape}] delay [expr {$fast * $delay}]]
        }
    }
    set curves [ostic::calibrate::fit_curves $samples 2 $first]
    list [dict get $curves stages] [dict get $curves first_stage_time] [llength [dict get $curves delay]] \
        [expr {[dict get $curves fit_slew] < 1e-4}] [expr {[dict get $curves fit_delay] < 1e-4}] \
        [catch {ostic::calibrate::fit_curves $samples 2}]
} -result {2 3.75e-12 11 1 1 1}

# Fast-ramp slews of a two-stage curve at the five fast loads of isobufsrc_16: S = 0.25 ps/fF,
# Cpar = 15 fF, B = 40 ps, n = 0.65
proc fast_curve_points {} {
    set line {slope 250.0 parasitic 15e-15 floor 40e-12 exponent 0.65}
    lmap load {0.5e-15 5.24388e-15 16.9822e-15 178.106e-15 576.792e-15} {list $load [ostic::model::fast $line $load]}
}

test model-11 "fit_fast_curve recovers a curve from its own five points, and a straight line stays one" -body {
    set line [ostic::calibrate::fit_fast_curve [fast_curve_points] "curve"]
    # a straight line, 2 ps/fF with Cpar = 2 fF, checked at 50 fF, which it was not fitted on
    set straight [ostic::calibrate::fit_fast_curve \
        [lmap load {0.5e-15 5e-15 17e-15 178e-15 577e-15} {list $load [expr {2000.0 * ($load + 2e-15)}]}] "straight"]
    list [lmap name {slope parasitic floor exponent} {format %.4g [dict get $line $name]}] \
        [close_to [ostic::model::fast $straight 50e-15] [expr {2000.0 * 52e-15}] 0.001]
} -result {{250 1.5e-14 4e-11 0.65} 1}

test model-12 "fit_fast_curve: a curve 0.96% off its worst point passes, one 1.03% off fails" -body {
    # The 17 fF point raised by 2.6% or 2.8%: the fit spreads it and misses 5.2 fF by 0.96% or 1.03%.
    set outcomes {}
    foreach raise {1.026 1.028} {
        set points [fast_curve_points]
        lset points 2 1 [expr {$raise * [lindex $points 2 1]}]
        if {[catch {ostic::calibrate::fit_fast_curve $points "raised"} line]} {
            lappend outcomes $line
            continue
        }
        set worst 0.0
        foreach pair $points {
            lassign $pair load slew
            set worst [expr {max($worst, abs([ostic::model::fast $line $load] / $slew - 1.0))}]
        }
        lappend outcomes [format %.2f%% [expr {100.0 * $worst}]]
    }
    set outcomes
} -result {0.96% {raised: the tOUTFast curve is 1.03% off its own point at 5.244 fF}}

test model-12b "fit_fast_curve fails on a slew that falls at the largest loads and on a garbled slew" -body {
    set falling [fast_curve_points]
    lset falling 4 1 60e-12
    set garbled [fast_curve_points]
    lset garbled 2 1 24ps
    list [catch {ostic::calibrate::fit_fast_curve $falling "falling"} message] $message \
        [catch {ostic::calibrate::fit_fast_curve $garbled "garbled"}]
} -result {1 {falling: tOUTFast falls with load at the largest loads} 1}

# Column samples at 4 fF on a line of 2 ps/fF and Cpar 10 fF, at the sweep's seven slews, made
# with the curves given. A two-stage arc's are made with its first stage time t1.
proc column_samples {theta coefficients {first {}}} {
    set line {slope 2000.0 parasitic 10e-15}
    set stages [expr {$first eq "" ? 1 : 2}]
    set samples {}
    foreach tin [ostic::calibrate::geometric 10e-12 1.5e-9 7] {
        lassign [ostic::model::coordinates $line $tin 4e-15] x c fast
        set shape [ostic::model::slew_curve $theta $x $c]
        set ratio [expr {$first eq "" ? "" : $first / $fast}]
        lappend samples [dict create x $x c $c fast $fast slew [expr {$fast * $shape}] \
            delay [expr {$fast * [ostic::model::delay_curve $coefficients $x $c $shape $stages $ratio]}]]
    }
    return $samples
}

test model-13 "a column shifts a0 and the delay terms 4 and 5 of its reference curves, and keeps the rest" -body {
    # shift by hand: 0.5 onto term 0 and -1 onto term 2
    set theta {-0.35 -0.7 0.58 0.14 1.8}
    set coefficients {0.77 1.8 -0.7 0.37 -0.46 0.86 0.2 -0.01}
    set reference [dict create stages 1 slew $theta delay $coefficients coupling 1e-15]
    set samples [column_samples [ostic::calibrate::shift $theta {0} {0.05}] \
        [ostic::calibrate::shift $coefficients {4 5} {-0.03 0.02}]]
    set column [ostic::calibrate::fit_column $reference $samples]
    list [ostic::calibrate::shift {1.0 2.0 3.0 4.0} {0 2} {0.5 -1.0}] \
        [format %.6f [dict get $column shifts slew]] [lmap value [dict get $column shifts delay] {format %.6f $value}] \
        [lmap value [dict get $column slew] {format %.6g $value}] [lmap value [dict get $column delay] {format %.6g $value}] \
        [expr {[dict get $column fit_slew] < 1e-9 && [dict get $column fit_delay] < 1e-9}] [dict exists $column first_stage_time] \
        [dict get $column shifted]
} -result {{1.5 2.0 2.0 4.0} 0.050000 {-0.030000 0.020000} {-0.3 -0.7 0.58 0.14 1.8} {0.77 1.8 -0.7 0.37 -0.49 0.88 0.2 -0.01} 1 0 {slew 0 delay {4 5}}}

test model-14 "a two-stage column shifts beta and the first-stage terms instead, on its own t1" -body {
    # The reference's t1 is 20 ps and the column's 12 ps. The samples are exact only with r taken on 12 ps.
    set theta {-0.35 -0.7 0.58 0.14 1.8}
    set coefficients {0.77 1.8 -0.7 0.37 -0.46 0.86 0.2 -0.01 0.9 0.4 0.3}
    set reference [dict create stages 2 first_stage_time 20e-12 slew $theta delay $coefficients]
    set samples [column_samples [ostic::calibrate::shift $theta {0} {0.05}] \
        [ostic::calibrate::shift $coefficients {3 8 9 10} {0.01 0.1 -0.05 0.04}] 12e-12]
    set column [ostic::calibrate::fit_column $reference $samples 12e-12]
    list [format %.4g [dict get $column first_stage_time]] [format %.6f [dict get $column shifts slew]] \
        [lmap value [dict get $column shifts delay] {format %.6f $value}] \
        [lmap value [dict get $column delay] {format %.6g $value}] [expr {[dict get $column fit_delay] < 1e-9}] \
        [dict get $column shifted]
} -result {1.2e-11 0.050000 {0.010000 0.100000 -0.050000 0.040000} {0.77 1.8 -0.7 0.38 -0.46 0.86 0.2 -0.01 1 0.35 0.34} 1 {slew 0 delay {3 8 9 10}}}

test model-14b "a column without samples, with fewer samples than shifts, or without a delay fails" -body {
    set reference [dict create stages 1 slew {-0.35 -0.7 0.58 0.14 1.8} delay {0.77 1.8 -0.7 0.37 -0.46 0.86 0.2 -0.01}]
    set sample {x 1.0 c 0.5 fast 1e-11 slew 1.2e-11 delay 8e-12}
    list [catch {ostic::calibrate::fit_column $reference {}}] \
        [catch {ostic::calibrate::fit_column $reference [list $sample]}] \
        [catch {ostic::calibrate::fit_column $reference [list [dict remove $sample delay] $sample $sample]}]
} -result {1 1 1}

# Curves whose smooth slew is 1 over the range (a0 = -50) and whose delay is a constant g, so
# that the break points come out by hand: x ramp / 2 = g + share (1 + lift).
proc flat_curves {g {bend {}}} {
    set curves [dict create stages 1 slew {-50.0 0.0 0.5 0.0 0.0} delay [list $g 0 0 0 0 0 0 0]]
    if {[llength $bend]} {
        dict set curves bend $bend
    }
    return $curves
}

test model-15 "the bend's trapezoid: 0 below xa, linear to 1 at xb, back to 0 over w in ln x" -body {
    set w 0.5
    lmap x [list 0.5 1.0 2.0 3.0 [expr {3.0 * exp(0.25)}] [expr {3.0 * exp(0.5)}] 30.0] {
        format %.4f [ostic::model::bend_unit $x 1.0 3.0 $w]
    }
} -result {0.0000 0.0000 0.5000 1.0000 0.5000 0.0000 0.0000}

test model-15b "the bend is 0 where the ramp never ends inside the window" -body {
    list [ostic::model::bend_unit 2.0 1.0 Inf 0.5] [ostic::model::bend_unit 2.0 0.0 4.0 0.5]
} -result {0.0 0.5}

test model-16 "break points by hand: the ramp ends at the output's lower and upper thresholds" -body {
    # ramp 5/3 (the kit's 0.6 span), g = 0.5, late 0.6 at the upper break and 0.7 at the lower,
    # b = 0.2 + 0.1 c at c = 0.5: lift 0.25. xb = 2 (0.5 + 0.6 x 1.25) x 0.6 = 1.5,
    # xa = 2 (0.5 - 0.3) x 0.6 = 0.24. With the upper share at both, xa would be 0.12.
    set curves [flat_curves 0.5 [list 0.2 0.1 0.5 [expr {5.0 / 3.0}] {0.6 0.0} {0.7 0.0}]]
    lmap value [ostic::model::breaks $curves 0.5] {format %.6f $value}
} -result {0.240000 1.500000}

test model-16b "a ramp that ends after the lower crossing at every x gives 0, one that never reaches the upper one Inf" -body {
    # g = 0.3 puts the lower crossing before the input's midpoint. A delay that grows by 2 per
    # unit of x outruns the half ramp of 5/6 per unit.
    set early [flat_curves 0.3 [list 0.2 0.0 0.5 [expr {5.0 / 3.0}] {0.6 0.0} {0.6 0.0}]]
    set late [flat_curves 0.5 [list 0.2 0.0 0.5 [expr {5.0 / 3.0}] {0.6 0.0} {0.6 0.0}]]
    dict set late delay {0.5 0 0 2.0 0 0 0 0}
    list [lindex [ostic::model::breaks $early 0.5] 0] [lindex [ostic::model::breaks $late 0.5] 1]
} -result {0.0 Inf}

test model-17 "the slew with its bend at the break points, midway up and halfway down" -body {
    # breaks 0.24 and 1.5 (model-16), lift 0.25, w = 0.5
    set curves [flat_curves 0.5 [list 0.2 0.1 0.5 [expr {5.0 / 3.0}] {0.6 0.0} {0.7 0.0}]]
    lmap x [list 0.24 0.87 1.5 [expr {1.5 * exp(0.25)}] 10.0] {format %.4f [ostic::model::shape $curves $x 0.5]}
} -result {1.0000 1.1250 1.2500 1.1250 1.0000}

test model-17b "a bend's delay takes the smooth slew, and its slew the bend" -body {
    # kappa0 = 1 makes G = 0.5 + (F - 1): with F = 1.25 at xb the delay would be 0.75 tOUTFast.
    set curves [flat_curves 0.5 [list 0.2 0.1 0.5 [expr {5.0 / 3.0}] {0.6 0.0} {0.7 0.0}]]
    dict set curves delay {0.5 0 0 0 0 1.0 0 0}
    set parameters [dict create cells {a {arcs {{A Y} {configuration k lines {rise {slope 1000.0 parasitic 10e-15}}}}}} \
        configurations [dict create k [dict create edges [dict create rise $curves]]]]
    # tOUTFast = 20 ps at 10 fF and c = 0.5
    set x [lindex [ostic::model::breaks $curves 0.5] 1]
    set result [ostic::model::predict $parameters a A Y rise [expr {$x * 20e-12}] 10e-15]
    list [format %.4g [dict get $result slew]] [format %.4g [dict get $result delay]]
} -result {2.5e-11 1e-11}

test model-18 "a two-stage slew follows the inner net: (r^(1 - m) x^m)^n, and the single-stage form at m = 1" -body {
    # A = 0.5, n = 1, p = 1, m = 0.5, r = 0.25, x = 4: the drive is 0.5 x 2 = 1, so F = 1 + 0.5.
    # At m = 1 the drive is x: F = 1 + 0.5 x 4 = 3, as without m.
    set theta [list [expr {log(0.5)}] 0.0 1.0 0.0 0.0]
    list [format %.4f [ostic::model::slew_curve [concat $theta 0.5] 4.0 0.3 0.25]] \
        [format %.4f [ostic::model::slew_curve [concat $theta 1.0] 4.0 0.3 0.25]] \
        [format %.4f [ostic::model::slew_curve $theta 4.0 0.3]] \
        [catch {ostic::model::slew_curve [concat $theta 0.5] 4.0 0.3} message] $message
} -result {1.5000 3.0000 3.0000 1 {the slew of a two-stage arc needs its first stage's time}}

test model-18b "the slew's r takes t1 without the delay's scale" -body {
    # first stage time 20 ps at scale 2 is 10 ps of S Cpar: r = 10 / 50
    list [format %.4g [ostic::model::slew_ratio {stages 2 first_stage_time 20e-12 first_stage_scale 2.0} 50e-12]] \
        [format %.4g [ostic::model::slew_ratio {stages 2 first_stage_time 20e-12} 50e-12]] \
        [ostic::model::slew_ratio {stages 1} 50e-12]
} -result {0.2 0.4 {}}

test model-19 "fit_curves picks the first stage scale of least residual from the ladder, below and above 1" -body {
    set line {slope 250.0 parasitic 15e-15 floor 40e-12 exponent 0.65}
    set first 3.75e-12
    set theta {-0.35 -0.7 0.58 0.14 1.8}
    set coefficients {0.77 1.8 -0.7 0.37 -0.46 0.86 0.2 -0.01 0.9 0.4 0.3}
    set picked {}
    foreach scale {0.5 2.0} {
        set samples {}
        foreach load {0.4e-15 3e-15 20e-15 150e-15 700e-15} {
            foreach tin [ostic::calibrate::geometric 10e-12 1.5e-9 7] {
                lassign [ostic::model::coordinates $line $tin $load] x c fast
                set shape [ostic::model::slew_curve $theta $x $c]
                set delay [ostic::model::delay_curve $coefficients $x $c $shape 2 [expr {$scale * $first / $fast}]]
                lappend samples [dict create x $x c $c fast $fast slew [expr {$fast * $shape}] delay [expr {$fast * $delay}]]
            }
        }
        set curves [ostic::calibrate::fit_curves $samples 2 $first]
        lappend picked [dict get $curves first_stage_scale] [format %.4g [dict get $curves first_stage_time]] \
            [expr {[dict get $curves fit_delay] < 1e-4}]
    }
    set picked
} -result {0.5 1.875e-12 1 2.0 7.5e-12 1}

test model-20 "fit_curves recovers a bend from samples made with it" -body {
    set theta {-0.4 -0.7 0.62 0.12 1.6}
    set coefficients {0.77 1.8 -0.7 0.37 -0.46 0.86 0.2 -0.01}
    set ramp [expr {5.0 / 3.0}]
    set curves [dict create stages 1 slew $theta delay $coefficients bend [list 0.0 0.18 0.7 $ramp {0.45 0.1} {0.6 0.05}]]
    set samples {}
    foreach c {0.95 0.6 0.3 0.1 0.03} {
        set breaks [ostic::model::breaks $curves $c]
        set xs [list 0.05 0.5 3.0 20.0 150.0 [lindex $breaks 1] [expr {1.3 * [lindex $breaks 1]}] \
            [expr {([lindex $breaks 0] + [lindex $breaks 1]) / 2.0}] [expr {0.8 * [lindex $breaks 1]}]]
        foreach x $xs {
            set fast 50e-12
            set smooth [ostic::model::slew_curve $theta $x $c]
            lappend samples [dict create x $x c $c fast $fast slew [expr {$fast * [ostic::model::shape $curves $x $c]}] \
                delay [expr {$fast * [ostic::model::delay_curve $coefficients $x $c $smooth]}]]
        }
    }
    set fitted [ostic::calibrate::fit_curves $samples 1 {} [dict create ramp $ramp late {0.45 0.1} early {0.6 0.05}]]
    lassign [dict get $fitted bend] b0 b1 width
    list [expr {abs($b0) < 0.01}] [expr {abs($b1 - 0.18) < 0.01}] [expr {abs($width - 0.7) < 0.05}] \
        [expr {[dict get $fitted fit_slew] < 0.005}] [expr {[dict get $fitted fit_delay] < 1e-4}]
} -result {1 1 1 1 1}

cleanupTests
