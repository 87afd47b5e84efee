# table lookup and refinement

namespace eval ostic::table {
    # refinement tolerance and axis limit
    variable tolerance_pct 1.0
    variable tolerance_abs 0.4e-12
    variable limit 48
}

# index segment, ends extrapolate
proc ostic::table::segment {index value} {
    set count [llength $index]
    if {$count < 2} {
        error "an index needs at least two points"
    }
    for {set i 1} {$i < $count - 1} {incr i} {
        if {$value < [lindex $index $i]} {
            return [expr {$i - 1}]
        }
    }
    return [expr {$count - 2}]
}

# bilinear lookup, rows by index_1
proc ostic::table::lookup {index1 index2 values x y} {
    if {[llength $values] != [llength $index1]} {
        error "table has [llength $values] rows for [llength $index1] index_1 points"
    }
    foreach row $values {
        if {[llength $row] != [llength $index2]} {
            error "table row has [llength $row] values for [llength $index2] index_2 points"
        }
    }
    set i [segment $index1 $x]
    set j [segment $index2 $y]
    set x0 [lindex $index1 $i]
    set x1 [lindex $index1 $i+1]
    set y0 [lindex $index2 $j]
    set y1 [lindex $index2 $j+1]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set f00 [lindex $values $i $j]
    set f01 [lindex $values $i $j+1]
    set f10 [lindex $values $i+1 $j]
    set f11 [lindex $values $i+1 $j+1]
    return [expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01 + $u * (1 - $v) * $f10 + $u * $v * $f11}]
}

proc ostic::table::within {lookup model} {
    variable tolerance_pct
    variable tolerance_abs
    return [expr {abs($lookup - $model) <= max($tolerance_pct / 100.0 * abs($model), $tolerance_abs)}]
}

proc ostic::table::midpoints {index} {
    set points {}
    foreach a [lrange $index 0 end-1] b [lrange $index 1 end] {
        lappend points [expr {($a + $b) / 2.0}]
    }
    return $points
}

proc ostic::table::insert {index marks} {
    set result {}
    set count [llength $index]
    for {set i 0} {$i < $count} {incr i} {
        lappend result [lindex $index $i]
        if {$i < $count - 1 && [dict exists $marks $i]} {
            lappend result [expr {([lindex $index $i] + [lindex $index $i+1]) / 2.0}]
        }
    }
    return $result
}

# tables per figure
proc ostic::table::tabulate {evaluate index1 index2} {
    set tables [dict create]
    foreach x $index1 {
        set rows [dict create]
        foreach y $index2 {
            dict for {figure value} [{*}$evaluate $x $y] {
                dict lappend rows $figure $value
            }
        }
        dict for {figure row} $rows {
            dict lappend tables $figure $row
        }
    }
    return $tables
}

# midpoint refinement
proc ostic::table::refine {evaluate index1 index2} {
    variable limit
    while 1 {
        set tables [tabulate $evaluate $index1 $index2]
        set marks1 [dict create]
        set marks2 [dict create]
        set middle1 [midpoints $index1]
        set middle2 [midpoints $index2]

        # Cell centres are checked along index_1 only, since a miss that comes from index_2
        # also shows along index_2.
        foreach x $middle1 {
            set i [lsearch -exact $middle1 $x]
            foreach y [concat $index2 $middle2] {
                set model [{*}$evaluate $x $y]
                dict for {figure rows} $tables {
                    if {![within [lookup $index1 $index2 $rows $x $y] [dict get $model $figure]]} {
                        dict set marks1 $i 1
                    }
                }
            }
        }
        # along index_2
        foreach y $middle2 {
            set j [lsearch -exact $middle2 $y]
            foreach x $index1 {
                set model [{*}$evaluate $x $y]
                dict for {figure rows} $tables {
                    if {![within [lookup $index1 $index2 $rows $x $y] [dict get $model $figure]]} {
                        dict set marks2 $j 1
                    }
                }
            }
        }

        if {[dict size $marks1] == 0 && [dict size $marks2] == 0} {
            return [dict create index_1 $index1 index_2 $index2 tables $tables]
        }
        set index1 [insert $index1 $marks1]
        set index2 [insert $index2 $marks2]
        if {[llength $index1] > $limit || [llength $index2] > $limit} {
            error "table refinement passed $limit points on an axis"
        }
    }
}

# tables of every arc
proc ostic::table::build {context parameters cells} {
    set tables [dict create]
    foreach name $cells {
        set cell [ostic::run::cell $context $name]
        foreach arc [dict get $cell arcs] {
            set grid [ostic::calibrate::grid $context $name [dict get $arc from]]
            set pins [list [dict get $arc from] [dict get $arc to]]
            set evaluate [list ostic::table::evaluate $parameters $name {*}$pins]
            dict set tables $name [join $pins] [dict merge [refine $evaluate [dict get $grid slews] [dict get $grid loads]] \
                [dict create sense [dict get $arc sense]]]
        }
    }
    return $tables
}

# Liberty reader form
proc ostic::table::flat {table} {
    return [dict merge [dict get $table tables] [dict remove $table tables]]
}

proc ostic::table::evaluate {parameters cell from to tin load} {
    set rise [ostic::model::predict $parameters $cell $from $to rise $tin $load]
    set fall [ostic::model::predict $parameters $cell $from $to fall $tin $load]
    return [dict create \
        cell_rise [dict get $rise delay] rise_transition [dict get $rise slew] \
        cell_fall [dict get $fall delay] fall_transition [dict get $fall slew]]
}
