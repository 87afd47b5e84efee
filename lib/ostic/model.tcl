# normalised curve model

namespace eval ostic::model {}

# tOUTFast, line or two-stage curve
proc ostic::model::fast {line load} {
    set stage [expr {[dict get $line slope] * ($load + [dict get $line parasitic])}]
    if {$stage <= 0} {
        error "tOUTFast is not positive at load $load"
    }
    if {![dict exists $line floor]} {
        return $stage
    }
    return [expr {$stage * sqrt(1.0 + ([dict get $line floor] / $stage) ** (2.0 * [dict get $line exponent]))}]
}

# normalised coordinates x and c
proc ostic::model::coordinates {line tin load} {
    set parasitic [dict get $line parasitic]
    set fast [fast $line $load]
    return [list [expr {$tin / $fast}] [expr {$parasitic / ($parasitic + $load)}] $fast]
}

# normalised slew F(x, c)
proc ostic::model::slew_curve {theta x c {ratio {}}} {
    lassign $theta a0 a1 n0 n1 q m
    set p [expr {exp($q)}]
    set drive $x
    if {$m ne ""} {
        if {$ratio eq ""} {
            error "the slew of a two-stage arc needs its first stage's time"
        }
        set drive [expr {$ratio ** (1.0 - $m) * $x ** $m}]
    }
    set slow [expr {exp($a0 + $a1 * $c) * $drive ** ($n0 + $n1 * $c)}]
    return [expr {(1.0 + $slow ** $p) ** (1.0 / $p)}]
}

# bend break by bisection
proc ostic::model::ramp_crossing {curves c share lift} {
    set theta [dict get $curves slew]
    set coefficients [dict get $curves delay]
    set ramp [lindex [dict get $curves bend] 3]
    set lower [expr {log(1e-3)}]
    set upper [expr {log(1e3)}]
    set values {}
    foreach u [list $lower $upper] {
        lappend values [crossing_gap $theta $coefficients $ramp $c $share $lift [expr {exp($u)}]]
    }
    if {[lindex $values 0] >= 0} {
        return 0.0
    }
    if {[lindex $values 1] <= 0} {
        return Inf
    }
    for {set step 0} {$step < 50} {incr step} {
        set u [expr {($lower + $upper) / 2.0}]
        if {[crossing_gap $theta $coefficients $ramp $c $share $lift [expr {exp($u)}]] < 0} {
            set lower $u
        } else {
            set upper $u
        }
    }
    return [expr {exp(($lower + $upper) / 2.0)}]
}

proc ostic::model::crossing_gap {theta coefficients ramp c share lift x} {
    set smooth [slew_curve $theta $x $c]
    return [expr {$x * $ramp / 2.0 - [delay_curve $coefficients $x $c $smooth] - $share * ($smooth + $lift)}]
}

# unit bend trapezoid
proc ostic::model::bend_unit {x lower upper width} {
    if {$x <= $lower || $upper == Inf} {
        return 0.0
    }
    set rise [expr {$x >= $upper ? 1.0 : ($x - $lower) / ($upper - $lower)}]
    set fall [expr {$x <= $upper ? 1.0 : max(0.0, 1.0 - log($x / $upper) / $width)}]
    return [expr {$rise * $fall}]
}

# bend break points at c
proc ostic::model::breaks {curves c} {
    lassign [dict get $curves bend] b0 b1 width ramp late early
    set upper_share [expr {[lindex $late 0] + [lindex $late 1] * $c}]
    set lower_share [expr {[lindex $early 0] + [lindex $early 1] * $c}]
    return [list [ramp_crossing $curves $c [expr {$lower_share - 1.0}] 0.0] \
        [ramp_crossing $curves $c $upper_share [expr {$b0 + $b1 * $c}]]]
}

# slew shape with bend
proc ostic::model::shape {curves x c {breaks {}} {ratio {}}} {
    set smooth [slew_curve [dict get $curves slew] $x $c $ratio]
    if {![dict exists $curves bend]} {
        return $smooth
    }
    lassign [dict get $curves bend] b0 b1 width
    if {$breaks eq ""} {
        set breaks [breaks $curves $c]
    }
    return [expr {$smooth + ($b0 + $b1 * $c) * [bend_unit $x {*}$breaks $width]}]
}

# delay basis, G and h(u)
proc ostic::model::delay_basis {x c shape {stages 1} {ratio {}}} {
    set basis [list 1.0 $c [expr {$c * $c}] $x [expr {$x * (1.0 - 1.0 / $shape)}] [expr {$shape - 1.0}] \
        [expr {$c * ($shape - 1.0)}] [expr {$c * $x}]]
    if {$stages == 2} {
        if {$ratio eq ""} {
            error "the delay of a two-stage arc needs its first stage's time"
        }
        set u [expr {$x / $ratio}]
        lappend basis [expr {$ratio * $u / (1.0 + $u)}] [expr {$ratio * log(1.0 + $u)}] \
            [expr {$ratio * ((1.0 + $u) ** 0.6 - 1.0)}]
    }
    return $basis
}

proc ostic::model::delay_curve {coefficients x c shape {stages 1} {ratio {}}} {
    return [ostic::numeric::dot $coefficients [delay_basis $x $c $shape $stages $ratio]]
}

proc ostic::model::first_stage_ratio {curves fast} {
    if {[dict get $curves stages] == 1} {
        return {}
    }
    if {![dict exists $curves first_stage_time] || ![string is double -strict [dict get $curves first_stage_time]]
            || [dict get $curves first_stage_time] <= 0} {
        error "the curves of a two-stage arc have no first stage time"
    }
    return [expr {[dict get $curves first_stage_time] / $fast}]
}

# slew ratio r, unscaled
proc ostic::model::slew_ratio {curves fast} {
    set ratio [first_stage_ratio $curves $fast]
    if {$ratio ne "" && [dict exists $curves first_stage_scale]} {
        set ratio [expr {$ratio / [dict get $curves first_stage_scale]}]
    }
    return $ratio
}

# arc delay and slew
proc ostic::model::predict {parameters cell from to edge tin load} {
    set arc [dict get $parameters cells $cell arcs "$from $to"]
    set curves [dict get $parameters configurations [dict get $arc configuration] edges $edge]
    lassign [coordinates [dict get $arc lines $edge] $tin $load] x c fast
    set ratio [first_stage_ratio $curves $fast]
    set slew_ratio [slew_ratio $curves $fast]
    set smooth [slew_curve [dict get $curves slew] $x $c $slew_ratio]
    return [dict create \
        slew [expr {$fast * [shape $curves $x $c {} $slew_ratio]}] \
        delay [expr {$fast * [delay_curve [dict get $curves delay] $x $c $smooth [dict get $curves stages] $ratio]}]]
}

# linear baseline
proc ostic::model::baseline {parameters cell from to edge tin load} {
    set result [dict create]
    foreach figure {delay slew} {
        lassign [dict get $parameters baseline $cell "$from $to" $edge $figure] a b c d
        dict set result $figure [expr {$a * $tin + $b * $load + $c * $tin * $load + $d}]
    }
    return $result
}
