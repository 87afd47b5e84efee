# SLEEP to X bend study

namespace eval ostic::bend {
    variable drives {1 2 4 8 16}
    # sweep loads and slews
    variable load_indices {0 2}
    variable low 10e-12
    variable high 400e-12
    variable count 40
}

# study points
proc ostic::bend::points {context} {
    variable drives
    variable load_indices
    variable low
    variable high
    variable count
    set points {}
    foreach drive $drives {
        set name [ostic::cells::full_name [dict get $context kit] lpflow_isobufsrc $drive]
        set arc [ostic::deck::arc [ostic::run::cell $context $name] SLEEP X]
        set loads [dict get [ostic::calibrate::grid $context $name SLEEP] loads]
        foreach index $load_indices {
            foreach tin [ostic::calibrate::geometric $low $high $count] {
                lappend points [ostic::calibrate::point $name $arc rise $tin [lindex $loads $index]]
            }
        }
    }
    return $points
}

# bend of one curve
proc ostic::bend::curve {tins results ramp derate} {
    if {[llength $tins] < 4 || [llength $tins] != [llength $results]} {
        error "a bend curve needs at least four points with a result each"
    }
    set slopes {}
    foreach a [lrange $tins 0 end-1] b [lrange $tins 1 end] ra [lrange $results 0 end-1] rb [lrange $results 1 end] {
        lappend slopes [expr {([dict get $rb slew] - [dict get $ra slew]) / log($b / $a)}]
    }
    set drop -Inf
    set bend {}
    for {set i 1} {$i < [llength $slopes]} {incr i} {
        set change [expr {[lindex $slopes $i-1] - [lindex $slopes $i]}]
        if {$change > $drop} {
            set drop $change
            set bend [lindex $tins $i]
        }
    }
    set gaps [lmap tin $tins result $results {
        expr {$tin * $ramp / 2.0 - [dict get $result delay] - [dict get $result late] * [dict get $result slew] * $derate}
    }]
    set ends {}
    foreach a [lrange $tins 0 end-1] b [lrange $tins 1 end] ga [lrange $gaps 0 end-1] gb [lrange $gaps 1 end] {
        if {$ga < 0 && $gb >= 0} {
            set ends [expr {$a + ($b - $a) * (0 - $ga) / ($gb - $ga)}]
            break
        }
    }
    return [dict create bend $bend drop $drop ramp_end $ends]
}

# study rows
proc ostic::bend::run {context model} {
    variable drives
    variable load_indices
    variable count
    set points [points $context]
    set results [ostic::run::points $context $points]
    set header [dict get $context header]
    set derate [dict get $header slew_derate_from_library]
    set rows {}
    set index 0
    foreach drive $drives {
        set name [ostic::cells::full_name [dict get $context kit] lpflow_isobufsrc $drive]
        set arc [dict get $model cells $name arcs {SLEEP X}]
        set line [dict get $arc lines rise]
        set curves [dict get $model configurations [dict get $arc configuration] edges rise]
        set ramp [ostic::calibrate::unit_ramp $context $name {SLEEP X} rise]
        foreach load_index $load_indices {
            set own [lrange $points $index [expr {$index + $count - 1}]]
            set own_results [lrange $results $index [expr {$index + $count - 1}]]
            incr index $count
            foreach result $own_results point $own {
                if {[dict exists $result void]} {
                    error "$name at [dict get $point tin] s, [dict get $point load] F is void: [dict get $result void]"
                }
            }
            set load [dict get [lindex $own 0] load]
            set found [curve [lmap point $own {dict get $point tin}] $own_results $ramp $derate]
            lassign [ostic::model::coordinates $line 0.0 $load] -> c fast
            set upper [expr {[dict exists $curves bend] ? [lindex [ostic::model::breaks $curves $c] 1] : ""}]
            lappend rows [dict create drive $drive load $load c $c fast $fast configuration [dict get $arc configuration] \
                bend [dict get $found bend] ramp_end [dict get $found ramp_end] upper $upper]
        }
    }
    return $rows
}

proc ostic::bend::markdown {rows corner commit model_commit} {
    variable low
    variable high
    variable count
    set table {}
    foreach row $rows {
        dict with row {}
        set end none
        set end_x -
        if {$ramp_end ne ""} {
            set end [format %.1f [expr {$ramp_end * 1e12}]]
            set end_x [format %.2f [expr {$ramp_end / $fast}]]
        }
        set model_x -
        if {$upper ne ""} {
            set model_x [format %.2f $upper]
        }
        lappend table [list $drive [format %.3g [expr {$load * 1e15}]] [format %.3f $c] [format %.2f [expr {$fast * 1e12}]] \
            [format %.1f [expr {$bend * 1e12}]] [format %.2f [expr {$bend / $fast}]] $end $end_x $model_x]
    }
    set lines [list "# SLEEP to X rising slew bend at $corner" ""]
    lappend lines "Written by `bin/ostic bend -corner $corner` at commit $commit, from its own ngspice runs: isobufsrc drives 1 to 16, SLEEP to X with a rising output, at the smallest and third grid loads, over $count input slews from [format %g [expr {$low * 1e12}]] to [format %g [expr {$high * 1e12}]] ps spaced evenly in ln tIN. The bend is the slew at which the slope of the output slew in ln tIN drops most between neighbouring intervals. The ramp's end is the input slew at which the input ramp, rail to rail, ends as the output passes its upper slew threshold, interpolated between runs. x is either over tOUTFast at that load. The model's xb is the upper break of the bend in the model of commit $model_commit, where the curves of that configuration have one. These runs scored the bend's form, so they are a selection set."
    lappend lines "" [ostic::report::markdown_table {drive "load (fF)" c "tOUTFast (ps)" "bend (ps)" "bend x" "ramp's end (ps)" "ramp's end x" "model xb"} $table]
    return [join $lines \n]\n
}
