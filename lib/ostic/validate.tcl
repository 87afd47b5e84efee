# validation against ngspice

namespace eval ostic::validate {
    variable figures {delay slew}
}

# specification limits
proc ostic::validate::limits {path} {
    set text [ostic::read_file $path "the limits file"]
    if {![regexp {\[limits\]([^\[]*)} $text -> section]} {
        error "$path: no \[limits\] table"
    }
    set limits [dict create]
    foreach name {arc_error_pct arc_error_ps} {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $section -> value] || ![string is double -strict $value]} {
            error "$path: no numeric $name in \[limits\]"
        }
        dict set limits $name $value
    }
    return $limits
}

# error over the bound
proc ostic::validate::bound_ratio {value reference limits} {
    set bound [expr {max([dict get $limits arc_error_pct] / 100.0 * abs($reference), [dict get $limits arc_error_ps] * 1e-12)}]
    return [expr {abs($value - $reference) / $bound}]
}

proc ostic::validate::middle {index i} {
    if {$i eq "last"} {
        set i [expr {[llength $index] - 2}]
    }
    return [expr {([lindex $index $i] + [lindex $index [expr {$i + 1}]]) / 2.0}]
}

# fixed sample points
proc ostic::validate::listed_points {grid} {
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set last_slew [middle $slews last]
    set last_load [middle $loads last]
    set inner [expr {[llength $slews] / 2}]
    set inner_load [expr {[llength $loads] / 2}]
    return [list \
        [list $last_slew $last_load] \
        [list $last_slew [lindex $loads 0]] \
        [list [lindex $slews 0] $last_load] \
        [list [lindex $slews $inner] [lindex $loads $inner_load]] \
        [list [middle $slews 1] [middle $loads 1]] \
        [list [lindex $slews end-1] [lindex $loads 0]] \
        [list [lindex $slews end] [lindex $loads 0]]]
}

# release lattice
proc ostic::validate::lattice {values} {
    return [lsort -real [concat $values [ostic::table::midpoints $values]]]
}

# proof points
proc ostic::validate::proof_points {grid} {
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set points {}
    foreach low [lrange $slews 0 end-1] high [lrange $slews 1 end] {
        foreach share {1 2} {
            set tin [expr {$low + $share * ($high - $low) / 3.0}]
            foreach load [list [lindex $loads 0] [lindex $loads [expr {[llength $loads] / 2}]] [lindex $loads end]] {
                lappend points [list $tin $load]
            }
        }
    }
    return $points
}

# release points
proc ostic::validate::all_points {grid} {
    set points {}
    set all_slews [lattice [dict get $grid slews]]
    set all_loads [lattice [dict get $grid loads]]
    foreach tin $all_slews {
        foreach load $all_loads {
            lappend points [list $tin $load]
        }
    }
    return $points
}

proc ostic::validate::point_key {point} {
    return [list [dict get $point cell] [dict get $point from] [dict get $point to] [dict get $point edge] \
        [format %.6g [dict get $point tin]] [format %.6g [dict get $point load]]]
}

# pending row points, each bracket read as
# [FROM-TO EDGE at TIN ps, LOAD fF] EDGE FIGURE T ps in the table against N ps, R of the bound
proc ostic::validate::pending_points {pending_file corner} {
    set pattern [string map [list NUMBER {[0-9.eE+-]+}] {\[([^-\s\]]+)-(\S+) (rise|fall) at (NUMBER) ps, (NUMBER) fF\] (rise|fall) (delay|slew) (NUMBER) ps in the table against (NUMBER) ps, ([0-9.]+) of the bound}]
    set points {}
    foreach row [ostic::pending_rows $pending_file] {
        lassign $row key reason line
        if {![regexp {^ostic:liberty:([^/]+)/([^/]+)/present$} $key -> cell row_corner] || $row_corner ne $corner} continue
        set found [regexp -all -inline $pattern $reason]
        if {[llength $found] / 11 != [regexp -all {\[} $reason]} {
            error "[file tail $pending_file]: line $line has a bracket that does not read: $reason"
        }
        foreach {-> from to edge tin load figure_edge figure table ngspice ratio} $found {
            if {$figure_edge ne $edge || ![string is double -strict $tin] || ![string is double -strict $load]} {
                error "[file tail $pending_file]: line $line has a garbled bracket at $tin ps, $load fF"
            }
            lappend points [dict create cell $cell from $from to $to edge $edge tin [expr {$tin * 1e-12}] \
                load [expr {$load * 1e-15}] figure $figure recorded $ratio]
        }
    }
    return $points
}

# A value within 1e-5 of a listed one is that one, because brackets keep six significant digits.
proc ostic::validate::neighbours {value values} {
    set below {}
    set above {}
    foreach candidate $values {
        if {$candidate < $value * (1 - 1e-5)} {
            set below [list $candidate]
        } elseif {$candidate > $value * (1 + 1e-5)} {
            set above [list $candidate]
            break
        }
    }
    return [concat $below $above]
}

# known-miss regions
proc ostic::validate::known_points {pending_file context cells} {
    set corners {}
    foreach row [ostic::pending_rows $pending_file] {
        if {[regexp {^ostic:liberty:[^/]+/([^/]+)/present$} [lindex $row 0] -> corner]} {
            lappend corners $corner
        }
    }
    set points {}
    foreach corner [lsort -unique $corners] {
        foreach point [pending_points $pending_file $corner] {
            set cell [dict get $point cell]
            if {$cell ni $cells} continue
            set tin [dict get $point tin]
            set slews [lattice [dict get [ostic::calibrate::grid $context $cell [dict get $point from]] slews]]
            set region [list $tin]
            foreach neighbour [neighbours $tin $slews] {
                lappend region [expr {($tin + $neighbour) / 2.0}]
            }
            foreach value $region {
                lappend points [dict create cell $cell from [dict get $point from] to [dict get $point to] \
                    edge [dict get $point edge] tin $value load [dict get $point load]]
            }
        }
    }
    return $points
}

# A recorded ratio has two decimals, so it stands for anything below its next half hundredth.
proc ostic::validate::listed_figures {records points} {
    set found [dict create]
    foreach record $records {
        dict set found [point_key $record] $record
    }
    set failures {}
    foreach point $points {
        set key [point_key $point]
        set name "[dict get $point cell] [dict get $point from]-[dict get $point to] [dict get $point edge] at [format {%.6g ps, %.6g fF} [expr {[dict get $point tin] * 1e12}] [expr {[dict get $point load] * 1e15}]]"
        if {![dict exists $found $key]} {
            lappend failures "listed point $name was not measured"
        } elseif {[dict exists [dict get $found $key] void]} {
            lappend failures "listed point $name is void: [dict get $found $key void]"
        } else {
            set ratio [dict get $found $key [dict get $point figure] table_ratio]
            if {$ratio >= [dict get $point recorded] + 0.005} {
                lappend failures [format "listed point %s misses by %.2f of the bound on %s, past its recorded %s" \
                    $name $ratio [dict get $point figure] [dict get $point recorded]]
            }
        }
    }
    return $failures
}

# validation point plan
proc ostic::validate::plan {context cells calibration_points set {extra {}}} {
    set all [expr {$set eq "release"}]
    set used [dict create]
    foreach point $calibration_points {
        dict set used [point_key $point] 1
    }
    set planned [dict create]
    set points {}
    foreach name $cells {
        set cell [ostic::run::cell $context $name]
        foreach arc [dict get $cell arcs] {
            set grid [ostic::calibrate::grid $context $name [dict get $arc from]]
            switch -- $set {
                sample { set pairs [listed_points $grid] }
                release { set pairs [all_points $grid] }
                proof { set pairs [proof_points $grid] }
                default { error "no point set named $set" }
            }
            foreach edge {rise fall} {
                foreach pair $pairs {
                    lassign $pair tin load
                    set point [ostic::calibrate::point $name $arc $edge $tin $load]
                    if {[dict exists $used [point_key $point]]} {
                        if {$all} continue
                        error "$set point $pair of $name $edge was used by calibration"
                    }
                    dict set planned [point_key $point] 1
                    lappend points $point
                }
            }
        }
    }
    foreach point $extra {
        set key [point_key $point]
        if {[dict get $point cell] ni $cells || [dict exists $planned $key]} continue
        if {[dict exists $used $key]} {
            error "pending point $key was used by calibration"
        }
        dict set planned $key 1
        lappend points [dict filter $point key cell from to edge tin load]
    }
    return $points
}

# validation unit
proc ostic::validate::unit {record} {
    return [list [dict get $record cell] [dict get $record from] [dict get $record to]]
}

# table, model and baseline errors
proc ostic::validate::compare {parameters tables points results limits} {
    set own [dict create]
    foreach point [dict get $parameters baseline_points] {
        dict set own [point_key $point] 1
    }
    set records {}
    foreach point $points result $results {
        dict with point {}
        set record [dict create cell $cell from $from to $to edge $edge tin $tin load $load \
            sense [dict get $parameters cells $cell arcs "$from $to" sense]]
        if {[dict exists $result void]} {
            dict set record void [dict get $result void]
            lappend records $record
            continue
        }
        set model [ostic::model::predict $parameters $cell $from $to $edge $tin $load]
        set baseline [ostic::model::baseline $parameters $cell $from $to $edge $tin $load]
        # baseline fit points
        dict set record baseline_fit [dict exists $own [point_key $point]]
        # The written sense maps the input edge that ngspice drove to the output edge whose tables
        # are used, as STA reads the table.
        set table [dict get $tables $cell "$from $to"]
        set in_edge [ostic::deck::input_edge [dict get $record sense] $edge]
        set written_edge [ostic::deck::input_edge [dict get $table sense] $in_edge]
        foreach figure {delay slew} name [list cell_$written_edge ${written_edge}_transition] {
            set reference [dict get $result $figure]
            set lookup [ostic::table::lookup [dict get $table index_1] [dict get $table index_2] \
                [dict get $table $name] $tin $load]
            dict set record $figure [dict create ngspice $reference table $lookup model [dict get $model $figure] \
                table_ratio [bound_ratio $lookup $reference $limits] \
                model_ratio [bound_ratio [dict get $model $figure] $reference $limits] \
                baseline [dict get $baseline $figure] \
                baseline_ratio [bound_ratio [dict get $baseline $figure] $reference $limits] \
                table_pct [expr {100.0 * abs($lookup - $reference) / max(abs($reference), 1e-18)}]]
        }
        lappend records $record
    }
    return $records
}

proc ostic::validate::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        error "median of no values"
    }
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

# worst record
proc ostic::validate::worst {records figure key} {
    set best ""
    foreach record $records {
        if {[dict exists $record void]} continue
        set value [dict get $record $figure $key]
        if {$best eq "" || $value > [dict get $best $figure $key]} {
            set best $record
        }
    }
    return $best
}

# verdict per arc
proc ostic::validate::verdicts {records expected} {
    set verdicts [dict create]
    foreach record $records {
        set unit [unit $record]
        if {![dict exists $verdicts $unit]} {
            dict set verdicts $unit [dict create measured 0 void 0 worst 0.0 passes 1 reasons {}]
        }
        if {[dict exists $record void]} {
            dict set verdicts $unit void [expr {[dict get $verdicts $unit void] + 1}]
            dict set verdicts $unit passes 0
            dict set verdicts $unit reasons [linsert [dict get $verdicts $unit reasons] end \
                "void point [format {%.4g s, %.4g F} [dict get $record tin] [dict get $record load]] [dict get $record edge]: [dict get $record void]"]
            continue
        }
        dict set verdicts $unit measured [expr {[dict get $verdicts $unit measured] + 1}]
        foreach figure {delay slew} {
            set ratio [dict get $record $figure table_ratio]
            if {$ratio > [dict get $verdicts $unit worst]} {
                dict set verdicts $unit worst $ratio
            }
            if {$ratio > 1.0} {
                dict set verdicts $unit passes 0
            }
        }
    }
    dict for {unit count} $expected {
        if {![dict exists $verdicts $unit]} {
            dict set verdicts $unit [dict create measured 0 void 0 worst 0.0 passes 0 reasons {}]
        }
        if {[dict get $verdicts $unit measured] != $count} {
            dict set verdicts $unit passes 0
            dict set verdicts $unit reasons [linsert [dict get $verdicts $unit reasons] end \
                "[dict get $verdicts $unit measured] of $count listed points measured"]
        }
    }
    return $verdicts
}

# one point set
proc ostic::validate::sample {context cells parameters tables pending_file limits set} {
    set corner [dict get $context corner name]
    set extra {}
    if {$set ne "proof"} {
        set extra [concat [pending_points $pending_file $corner] [known_points $pending_file $context $cells]]
    }
    set points [plan $context $cells [dict get $parameters points] $set $extra]
    set results [ostic::run::points $context $points]
    set records [compare $parameters $tables $points $results $limits]
    set expected [dict create]
    foreach point $points {
        dict incr expected [unit $point]
    }
    return [dict create points $points records $records verdicts [verdicts $records $expected]]
}

# left-out cells
proc ostic::validate::left_out {verdicts records} {
    set cells [dict create]
    dict for {unit verdict} $verdicts {
        if {[dict get $verdict passes]} continue
        lassign $unit cell from to
        set own {}
        set past 0
        foreach record $records {
            if {[unit $record] ne $unit || [dict exists $record void]} continue
            lappend own $record
            if {max([dict get $record delay table_ratio], [dict get $record slew table_ratio]) > 1.0} {
                incr past
            }
        }
        set line "$from-$to misses at $past of [dict get $verdict measured] measured points"
        set delay [worst $own delay table_ratio]
        set slew [worst $own slew table_ratio]
        if {$delay ne "" && $slew ne ""} {
            set figure [expr {[dict get $delay delay table_ratio] >= [dict get $slew slew table_ratio] ? "delay" : "slew"}]
            set record [expr {$figure eq "delay" ? $delay : $slew}]
            set entry [dict get $record $figure]
            append line [format ": \[%s-%s %s at %.6g ps, %.6g fF\] %s %s %.2f ps in the table against %.2f ps, %.2f of the bound" \
                $from $to [dict get $record edge] [expr {[dict get $record tin] * 1e12}] [expr {[dict get $record load] * 1e15}] \
                [dict get $record edge] $figure [expr {[dict get $entry table] * 1e12}] [expr {[dict get $entry ngspice] * 1e12}] \
                [dict get $entry table_ratio]]
        }
        foreach reason [dict get $verdict reasons] {
            append line "; $reason"
        }
        dict lappend cells $cell $line
    }
    return $cells
}

# release pending rows
proc ostic::validate::pending_lines {corner verdicts records run} {
    lmap {cell lines} [left_out $verdicts $records] {
        format "ostic:liberty:%s/%s/present    misses in %s: %s" $cell $corner $run [join $lines {; }]
    }
}

# At a corner outside the specification a left-out cell must be pending at one of the
# specification's corners, because such a corner has no rows of its own.
proc ostic::validate::gate {verdicts cells written listed left {scope corner}} {
    if {$scope ni {corner specification}} {
        error "no gate scope named $scope"
    }
    set failures {}
    dict for {unit verdict} $verdicts {
        if {[lindex $unit 0] in $written && ![dict get $verdict passes]} {
            lappend failures "$unit is written but misses: [format {worst %.2f of the bound} [dict get $verdict worst]] [join [dict get $verdict reasons] {; }]"
        }
    }
    if {$scope eq "specification"} {
        foreach cell $cells {
            if {$cell ni $written && $cell ni $left} {
                lappend failures "$cell is neither written nor in the left-out list beside the library"
            }
            if {$cell in $left && $cell ni $listed} {
                lappend failures "$cell was left out of the library, and no corner of the specification lists it on signoff/pending"
            }
        }
        return $failures
    }
    foreach cell $cells {
        if {$cell ni $written && $cell ni $listed} {
            lappend failures "$cell is neither written nor on signoff/pending"
        }
        if {$cell in $listed && $cell in $written} {
            lappend failures "$cell is on signoff/pending but was written, because it passes; remove its row"
        }
        if {$cell in $left && $cell ni $listed} {
            lappend failures "$cell was left out of the library but is not on signoff/pending"
        }
    }
    foreach cell $listed {
        if {$cell in $cells && $cell ni $left && $cell ni $written} {
            lappend failures "$cell is on signoff/pending but the library run did not leave it out"
        }
    }
    return $failures
}

# accuracy rows
proc ostic::validate::accuracy_rows {pending_file} {
    set rows {}
    foreach row [ostic::pending_rows $pending_file] {
        set key [lindex $row 0]
        if {[regexp {^[^:]+:(arcs|reference)(:|$)} $key]
                || [regexp {(^|:)(unseen|paths|timed_paths|kit_median|accuracy)(:|$)} $key]} {
            lappend rows $key
        }
    }
    return $rows
}
