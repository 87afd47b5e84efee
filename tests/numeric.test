# Least squares
source [file join [file dirname [info script]] common.tcl]

test numeric-1 "an exact linear fit" -body {
    set rows {}
    set values {}
    foreach x {0 1 2 3} y {1 0 2 5} {
        lappend rows [list 1.0 $x $y]
        lappend values [expr {0.5 - 2.0 * $x + 3.0 * $y}]
    }
    lmap value [ostic::numeric::lstsq $rows $values] {format %.9f $value}
} -result {0.500000000 -2.000000000 3.000000000}

test numeric-2 "two equal columns are rank-deficient" -body {
    ostic::numeric::lstsq {{1 2 2} {1 3 3} {1 4 4} {1 5 5}} {1 2 3 4}
} -returnCodes error -match glob -result {*rank-deficient or badly conditioned}

test numeric-3 "fewer rows than unknowns fail" -body {
    ostic::numeric::lstsq {{1 2 3} {4 5 6}} {1 2}
} -returnCodes error -match glob -result {*2 rows for 3 unknowns*}

test numeric-4 "conditioning just inside and just past the limit" -body {
    # columns (1, 1) and (1, 1 + e) have a condition number of about 4 / e after scaling
    set inside [catch {ostic::numeric::lstsq {{1 1} {1 1.00000005}} {1 2}}]
    set past [catch {ostic::numeric::lstsq {{1 1} {1 1.00000003}} {1 2}}]
    list $inside $past
} -result {0 1}

test numeric-5 "weights pick the weighted row" -body {
    set heavy [ostic::numeric::lstsq {{1} {1}} {1 3} {1 100}]
    set light [ostic::numeric::lstsq {{1} {1}} {1 3} {100 1}]
    list [expr {[lindex $heavy 0] > 2.9}] [expr {[lindex $light 0] < 1.1}]
} -result {1 1}

proc exponential {data theta} {
    set residuals {}
    foreach {x y} $data {
        lappend residuals [expr {[lindex $theta 0] * exp([lindex $theta 1] * $x) - $y}]
    }
    return $residuals
}

test numeric-6 "levenberg recovers a known curve" -body {
    set data {}
    foreach x {0 0.5 1 1.5 2 3} {
        lappend data $x [expr {2.5 * exp(-0.7 * $x)}]
    }
    lassign [ostic::numeric::levenberg [list exponential $data] {1.0 0.0}] theta
    lmap value $theta {format %.5f $value}
} -result {2.50000 -0.70000}

cleanupTests
