# Table lookup and refinement
source [file join [file dirname [info script]] common.tcl]

# A 4 x 4 table of made-up values, not bilinear in x and y, every value different.
# The hand lookups below give u and v in the interval used, then the weights
# (1 - u)(1 - v), (1 - u)v, u(1 - v) and uv on f(x0,y0), f(x0,y1), f(x1,y0) and f(x1,y1).
set index1 {0.0 1.0 3.0 4.0}
set index2 {0.0 2.0 3.0 5.0}
set values {
    {10 14 17 25}
    {12 19 23 30}
    {20 26 35 41}
    {22 33 38 52}
}

# x = 1.5 in [1, 3] gives u = 0.25, y = 2.4 in [2, 3] gives v = 0.4
# weights 0.45, 0.30, 0.15, 0.10 on 19, 23, 26, 35: 8.55 + 6.9 + 3.9 + 3.5 = 22.85
test table-1 "off the grid in both axes, in an inner interval" -body {
    format %.12g [ostic::table::lookup $index1 $index2 $values 1.5 2.4]
} -result 22.85

# x = 3.6 in [3, 4] gives u = 0.6, y = 4.5 in [3, 5] gives v = 0.75
# weights 0.10, 0.30, 0.15, 0.45 on 35, 41, 38, 52: 3.5 + 12.3 + 5.7 + 23.4 = 44.9
# x = 3.6 in [3, 4] gives u = 0.6, y = 1 in [0, 2] gives v = 0.5
# weights 0.2, 0.2, 0.3, 0.3 on 20, 26, 22, 33: 4 + 5.2 + 6.6 + 9.9 = 25.7
# x = 0.5 in [0, 1] gives u = 0.5, y = 4.5 in [3, 5] gives v = 0.75
# weights 0.125, 0.375, 0.125, 0.375 on 17, 25, 23, 30: 2.125 + 9.375 + 2.875 + 11.25 = 25.625
test table-2 "in the last interval of both axes, and of each axis with the first of the other" -body {
    lmap point {{3.6 4.5} {3.6 1.0} {0.5 4.5}} {
        format %.12g [ostic::table::lookup $index1 $index2 $values {*}$point]
    }
} -result {44.9 25.7 25.625}

# x = -0.5 on [0, 1] gives u = -0.5, y = 6 on [3, 5] gives v = 1.5
# weights -0.75, 2.25, 0.25, -0.75 on 17, 25, 23, 30: -12.75 + 56.25 + 5.75 - 22.5 = 26.75
# x = 5 on [3, 4] gives u = 2, y = -1 on [0, 2] gives v = -0.5
# weights -1.5, 0.5, 3, -1 on 20, 26, 22, 33: -30 + 13 + 66 - 33 = 16
test table-3 "beyond the grid, the end intervals extend" -body {
    lmap point {{-0.5 6.0} {5.0 -1.0}} {
        format %.12g [ostic::table::lookup $index1 $index2 $values {*}$point]
    }
} -result {26.75 16}

# A grid point inside the table takes the interval to its right, so u = v = 0 and its own
# value has weight 1: f(1,3) = 23 and f(3,2) = 26. Had (1, 3) been taken from the last
# intervals it would give 3 x 35 - 2 x 38 = 29, and (3, 2) from the first ones -2 x 14 + 3 x 19 = 29.
test table-4 "grid points inside the table return their own values" -body {
    lmap point {{1.0 3.0} {3.0 2.0}} {
        format %.12g [ostic::table::lookup $index1 $index2 $values {*}$point]
    }
} -result {23 26}

test table-5 "a short row fails" -body {
    ostic::table::lookup $index1 $index2 {{1 2 3 4} {1 2 3} {1 2 3 4} {1 2 3 4}} 0.5 0.5
} -returnCodes error -match glob -result {table row has 3 values*}

test table-6 "tolerance: 1% or 0.4 ps, just inside and just past" -body {
    list [ostic::table::within 101.0e-12 100.0e-12] [ostic::table::within 101.01e-12 100.0e-12] \
        [ostic::table::within 10.4e-12 10.0e-12] [ostic::table::within 10.401e-12 10.0e-12] \
        [ostic::table::within 98.99e-12 100.0e-12]
} -result {1 0 1 0 0}

proc curved {x y} {
    return [dict create value [expr {1e-12 * (1.0 + 30.0 * sqrt($x) + 20.0 * $y * $y + 5.0 * $x * $y)}]]
}

test table-7 "refinement meets the tolerance at every midpoint and centre" -body {
    set refined [ostic::table::refine curved {0.0 1.0 4.0} {0.0 1.0 2.0}]
    set index1 [dict get $refined index_1]
    set index2 [dict get $refined index_2]
    set rows [dict get $refined tables value]
    set misses 0
    foreach x [ostic::table::midpoints $index1] {
        foreach y [concat $index2 [ostic::table::midpoints $index2]] {
            incr misses [expr {![ostic::table::within [ostic::table::lookup $index1 $index2 $rows $x $y] [dict get [curved $x $y] value]]}]
        }
    }
    foreach y [ostic::table::midpoints $index2] {
        foreach x $index1 {
            incr misses [expr {![ostic::table::within [ostic::table::lookup $index1 $index2 $rows $x $y] [dict get [curved $x $y] value]]}]
        }
    }
    list $misses [expr {[llength $index1] > 3}] [expr {[llength $index2] > 3}]
} -result {0 1 1}

test table-8 "refinement stops at its point count and fails" -body {
    proc jumpy {x y} {
        return [dict create value [expr {$x < 0.123456 ? 0.0 : 1.0}]]
    }
    ostic::table::refine jumpy {0.0 1.0} {0.0 1.0}
} -returnCodes error -match glob -result {table refinement passed * points on an axis}

cleanupTests
