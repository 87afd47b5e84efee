# Model: normalised slew and delay curves per configuration and edge, scaled by each cell's tOUTFast

namespace eval ostic::model {}

# tOUTFast = S (CL + Cpar); x = tIN / tOUTFast; c = Cpar / (Cpar + CL)
proc ostic::model::coordinates {line tin load} {
    set slope [dict get $line slope]
    set parasitic [dict get $line parasitic]
    set fast [expr {$slope * ($load + $parasitic)}]
    if {$fast <= 0} {
        error "tOUTFast is not positive at load $load"
    }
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
# A two-stage arc adds its first stage's delay, a function of tIN alone. In units of
# tOUTFast that is c h(u), with u = tIN / (S Cpar) = x / c, and h is taken as
# h1 u / (1 + u) + h2 ln(1 + u).
proc ostic::model::delay_basis {x c shape {stages 1}} {
    set basis [list 1.0 $c [expr {$c * $c}] $x [expr {$x * (1.0 - 1.0 / $shape)}] [expr {$shape - 1.0}] \
        [expr {$c * ($shape - 1.0)}] [expr {$c * $x}]]
    if {$stages == 2} {
        set u [expr {$x / $c}]
        lappend basis [expr {$c * $u / (1.0 + $u)}] [expr {$c * log(1.0 + $u)}]
    }
    return $basis
}

proc ostic::model::delay_curve {coefficients x c shape {stages 1}} {
    return [ostic::numeric::dot $coefficients [delay_basis $x $c $shape $stages]]
}

# Delay and slew of one arc and output edge, in seconds
proc ostic::model::predict {parameters cell from to edge tin load {configuration {}}} {
    set arc [dict get $parameters cells $cell arcs "$from $to"]
    if {$configuration eq ""} {
        set configuration [dict get $arc configuration]
    }
    set curves [dict get $parameters configurations $configuration edges $edge]
    lassign [coordinates [dict get $arc lines $edge] $tin $load] x c fast
    set shape [slew_curve [dict get $curves slew] $x $c]
    return [dict create \
        slew [expr {$fast * $shape}] \
        delay [expr {$fast * [delay_curve [dict get $curves delay] $x $c $shape [dict get $curves stages]]}]]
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
