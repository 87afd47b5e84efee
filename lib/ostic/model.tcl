# Model: normalised slew and delay curves per configuration and edge, scaled by each cell's tOUTFast

namespace eval ostic::model {}

# tOUTFast = S (CL + Cpar), or for a two-stage arc L (1 + (B / L)^(2 n))^(1/2) with L = S (CL + Cpar)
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

# x = tIN / tOUTFast; c = Cpar / (Cpar + CL)
proc ostic::model::coordinates {line tin load} {
    set parasitic [dict get $line parasitic]
    set fast [fast $line $load]
    return [list [expr {$tin / $fast}] [expr {$parasitic / ($parasitic + $load)}] $fast]
}

# F(x, c) = (1 + (A x^n)^p)^(1/p), A = exp(a0 + a1 c), n = n0 + n1 c, p = exp(q)
proc ostic::model::slew_curve {theta x c} {
    lassign $theta a0 a1 n0 n1 q
    set p [expr {exp($q)}]
    set slow [expr {exp($a0 + $a1 * $c) * $x ** ($n0 + $n1 * $c)}]
    return [expr {(1.0 + $slow ** $p) ** (1.0 / $p)}]
}

# G(x, c) = rho0 + rho1 c + rho2 c^2 + beta x - gamma x (1 - 1/F) + (kappa0 + kappa1 c)(F - 1) + mu c x
# A two-stage arc adds its first stage's delay, a function of tIN alone. With a time t1 of the
# configuration, that is t1 h(tIN / t1), which in units of tOUTFast is r h(u) with
# r = t1 / tOUTFast and u = x / r. h is taken as
# h1 u / (1 + u) + h2 ln(1 + u) + h3 ((1 + u)^0.6 - 1). The last is the first stage's lag
# behind a slow input, which grows as tIN^(alpha / (1 + alpha)) with alpha near 1.5.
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

# Delay and slew of one arc and output edge, in seconds
proc ostic::model::predict {parameters cell from to edge tin load} {
    set arc [dict get $parameters cells $cell arcs "$from $to"]
    set curves [dict get $parameters configurations [dict get $arc configuration] edges $edge]
    lassign [coordinates [dict get $arc lines $edge] $tin $load] x c fast
    set ratio [first_stage_ratio $curves $fast]
    set shape [slew_curve [dict get $curves slew] $x $c]
    return [dict create \
        slew [expr {$fast * $shape}] \
        delay [expr {$fast * [delay_curve [dict get $curves delay] $x $c $shape [dict get $curves stages] $ratio]}]]
}

# The linear baseline of one arc and edge
proc ostic::model::baseline {parameters cell from to edge tin load} {
    set result [dict create]
    foreach figure {delay slew} {
        lassign [dict get $parameters baseline $cell "$from $to" $edge $figure] a b c d
        dict set result $figure [expr {$a * $tin + $b * $load + $c * $tin * $load + $d}]
    }
    return $result
}
