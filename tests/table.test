# Table lookup and refinement
source [file join [file dirname [info script]] common.tcl]

# f = 1 + 2x + 3y + 5xy on a 3 x 3 grid: bilinear lookup is exact for it, and its corners all differ
proc plane {x y} {
    return [expr {1.0 + 2.0 * $x + 3.0 * $y + 5.0 * $x * $y}]
}
set index1 {0.0 1.0 3.0}
set index2 {0.0 2.0 2.5}
set values {}
foreach x $index1 {
    set row {}
    foreach y $index2 {
        lappend row [plane $x $y]
    }
    lappend values $row
}

test table-1 "off the grid in both axes" -body {
    format %.12g [ostic::table::lookup $index1 $index2 $values 0.4 1.3]
} -result [format %.12g [plane 0.4 1.3]]

test table-2 "in the last interval of both axes" -body {
    format %.12g [ostic::table::lookup $index1 $index2 $values 2.2 2.4]
} -result [format %.12g [plane 2.2 2.4]]

test table-3 "beyond the grid, the end interval extends" -body {
    format %.12g [ostic::table::lookup $index1 $index2 $values 4.0 3.0]
} -result [format %.12g [plane 4.0 3.0]]

test table-4 "a non-bilinear table is not exact between points" -body {
    set rows {{0 0 0} {0 0 0} {0 0 9}}
    list [ostic::table::lookup $index1 $index2 $rows 3.0 2.5] [ostic::table::lookup $index1 $index2 $rows 2.0 2.25]
} -result {9.0 2.25}

test table-5 "a short row fails" -body {
    ostic::table::lookup $index1 $index2 {{1 2 3} {1 2} {1 2 3}} 0.5 0.5
} -returnCodes error -match glob -result {table row has 2 values*}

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
