# least-squares solvers

package require math::linearalgebra

namespace eval ostic::numeric {
    # Columns are scaled to unit length first, so this limits the conditioning of the design itself.
    variable condition_limit 1e8
}

# weighted linear least squares
proc ostic::numeric::lstsq {rows values {weights {}}} {
    variable condition_limit
    set count [llength $rows]
    if {$count == 0} {
        error "least squares: no rows"
    }
    set width [llength [lindex $rows 0]]
    if {$count < $width} {
        error "least squares: $count rows for $width unknowns, rank-deficient"
    }
    if {[llength $values] != $count} {
        error "least squares: [llength $values] values for $count rows"
    }
    if {$weights eq ""} {
        set weights [lrepeat $count 1.0]
    }

    # weighted rows
    set matrix {}
    set vector {}
    foreach row $rows value $values weight $weights {
        if {[llength $row] != $width} {
            error "least squares: rows of unequal length"
        }
        set scaled {}
        foreach entry $row {
            lappend scaled [expr {$weight * $entry}]
        }
        lappend matrix $scaled
        lappend vector [expr {$weight * $value}]
    }

    # column scaling
    set norms {}
    for {set column 0} {$column < $width} {incr column} {
        set sum 0.0
        foreach row $matrix {
            set sum [expr {$sum + [lindex $row $column] ** 2}]
        }
        if {$sum == 0} {
            error "least squares: column $column is all zero, rank-deficient"
        }
        lappend norms [expr {sqrt($sum)}]
    }
    set normalised {}
    foreach row $matrix {
        set scaled {}
        foreach entry $row norm $norms {
            lappend scaled [expr {$entry / $norm}]
        }
        lappend normalised $scaled
    }

    if {$width == 1} {
        # Solved directly, because determineSVD cannot take a single column.
        set sum 0.0
        foreach row $normalised entry $vector {
            set sum [expr {$sum + [lindex $row 0] * $entry}]
        }
        return [list [expr {$sum / [lindex $norms 0]}]]
    }
    lassign [math::linearalgebra::determineSVD $normalised] u singular v
    set largest [tcl::mathfunc::max {*}$singular]
    set smallest [tcl::mathfunc::min {*}$singular]
    if {$smallest <= 0 || $largest / $smallest > $condition_limit} {
        error [format "least squares: condition number %s over %g, rank-deficient or badly conditioned" \
            [expr {$smallest <= 0 ? "infinite" : [format %.3g [expr {$largest / $smallest}]]}] $condition_limit]
    }

    # solve, then undo scaling
    set projected {}
    for {set column 0} {$column < $width} {incr column} {
        set sum 0.0
        foreach row $u entry $vector {
            set sum [expr {$sum + [lindex $row $column] * $entry}]
        }
        lappend projected [expr {$sum / [lindex $singular $column]}]
    }
    set solution {}
    for {set row 0} {$row < $width} {incr row} {
        set sum 0.0
        for {set column 0} {$column < $width} {incr column} {
            set sum [expr {$sum + [lindex $v $row $column] * [lindex $projected $column]}]
        }
        lappend solution [expr {$sum / [lindex $norms $row]}]
    }
    return $solution
}

proc ostic::numeric::dot {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

# Levenberg-Marquardt fit
proc ostic::numeric::levenberg {residuals theta {iterations 200}} {
    set current [{*}$residuals $theta]
    set cost [dot $current $current]
    if {![string is double -strict $cost] || $cost != $cost} {
        error "levenberg: residuals at the start are not finite"
    }
    set lambda 1e-3
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        # forward-difference Jacobian
        set columns {}
        for {set j 0} {$j < [llength $theta]} {incr j} {
            set value [lindex $theta $j]
            set h [expr {1e-6 * max(1.0, abs($value))}]
            set shifted [lreplace $theta $j $j [expr {$value + $h}]]
            set moved [{*}$residuals $shifted]
            set column {}
            foreach a $moved b $current {
                lappend column [expr {($a - $b) / $h}]
            }
            lappend columns $column
        }
        set size [llength $theta]
        set normal {}
        set gradient {}
        for {set i 0} {$i < $size} {incr i} {
            set row {}
            for {set j 0} {$j < $size} {incr j} {
                lappend row [dot [lindex $columns $i] [lindex $columns $j]]
            }
            lappend normal $row
            lappend gradient [expr {-[dot [lindex $columns $i] $current]}]
        }

        # damped step search
        set improved 0
        while {$lambda < 1e12} {
            set damped $normal
            for {set i 0} {$i < $size} {incr i} {
                lset damped $i $i [expr {[lindex $normal $i $i] * (1.0 + $lambda) + 1e-12}]
            }
            set step [math::linearalgebra::solveGauss $damped $gradient]
            set trial {}
            foreach value $theta delta $step {
                lappend trial [expr {$value + $delta}]
            }
            if {[catch {{*}$residuals $trial} moved]} {
                set lambda [expr {$lambda * 4}]
                continue
            }
            set trial_cost [dot $moved $moved]
            if {$trial_cost == $trial_cost && $trial_cost < $cost} {
                set theta $trial
                set current $moved
                set relative [expr {($cost - $trial_cost) / max($cost, 1e-300)}]
                set cost $trial_cost
                set lambda [expr {$lambda / 3}]
                set improved 1
                break
            }
            set lambda [expr {$lambda * 4}]
        }
        if {!$improved || $relative < 1e-12} break
    }
    return [list $theta $cost]
}
