# Report: errors per arc class, calibrated figures and run counts of one corner

namespace eval ostic::report {
    # one arc, both edges, on the kit's 7 x 7 grid
    variable full_table 98
}

proc ostic::report::load {path} {
    return [ostic::read_file $path "the output of an earlier stage,"]
}

proc ostic::report::commit {home} {
    if {[catch {exec git -C $home rev-parse --short HEAD} hash]} {
        return "no commit"
    }
    if {![catch {exec git -C $home status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append hash " with uncommitted changes"
    }
    return $hash
}

proc ostic::report::ps {seconds} {
    return [format %.2f [expr {$seconds * 1e12}]]
}

proc ostic::report::family {cell} {
    return [lindex [ostic::cells::family_of $cell] 0]
}

# Worst and median of |error| as a percentage and as a share of the bound, per class.
# The baseline is scored only on points it was not fitted to.
proc ostic::report::classes {records} {
    set rows {}
    foreach record $records {
        if {[dict exists $record void]} continue
        foreach figure {delay slew} {
            set class "[family [dict get $record cell]] [dict get $record from]-[dict get $record to] $figure [dict get $record edge]"
            set entry [dict get $record $figure]
            set reference [dict get $entry ngspice]
            lappend table_pct($class) [expr {100.0 * abs([dict get $entry table] - $reference) / abs($reference)}]
            lappend model_pct($class) [expr {100.0 * abs([dict get $entry model] - $reference) / abs($reference)}]
            lappend table_ratio($class) [dict get $entry table_ratio]
            lappend model_ratio($class) [dict get $entry model_ratio]
            if {![dict get $record baseline_fit]} {
                lappend baseline_pct($class) [expr {100.0 * abs([dict get $entry baseline] - $reference) / abs($reference)}]
                lappend baseline_ratio($class) [dict get $entry baseline_ratio]
            }
        }
    }
    foreach class [lsort [array names table_pct]] {
        set row [list $class [llength $table_pct($class)] \
            [format %.2f [ostic::validate::median $model_pct($class)]] \
            [format %.2f [tcl::mathfunc::max {*}$model_ratio($class)]] \
            [format %.2f [ostic::validate::median $table_pct($class)]] \
            [format %.2f [tcl::mathfunc::max {*}$table_ratio($class)]]]
        if {[info exists baseline_pct($class)]} {
            lappend row [llength $baseline_pct($class)] [format %.2f [ostic::validate::median $baseline_pct($class)]] \
                [format %.2f [tcl::mathfunc::max {*}$baseline_ratio($class)]]
        } else {
            lappend row 0 - -
        }
        lappend rows $row
    }
    return $rows
}

proc ostic::report::markdown_table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

# Error that one shared curve would have had: each arc predicted with the curves of every
# other configuration of its family and input pin
proc ostic::report::shared_curve {records parameters limits} {
    set rows {}
    set configurations [dict keys [dict get $parameters configurations]]
    foreach record $records {
        if {[dict exists $record void]} continue
        set cell [dict get $record cell]
        set pins "[dict get $record from] [dict get $record to]"
        set own [dict get $parameters cells $cell arcs $pins configuration]
        lassign [split $own /] family input
        foreach other $configurations {
            lassign [split $other /] other_family other_input
            if {$other eq $own || $other_family ne $family || $other_input ne $input} continue
            set model [ostic::model::predict $parameters $cell {*}$pins \
                [dict get $record edge] [dict get $record tin] [dict get $record load] $other]
            foreach figure {delay slew} {
                set reference [dict get $record $figure ngspice]
                set key [list $cell $other $figure]
                set error [expr {100.0 * abs([dict get $model $figure] - $reference) / abs($reference)}]
                set ratio [ostic::validate::bound_ratio [dict get $model $figure] $reference $limits]
                if {![info exists worst($key)] || $ratio > [lindex $worst($key) 1]} {
                    set worst($key) [list $error $ratio [dict get $record tin] [dict get $record load] [dict get $record edge]]
                }
            }
        }
    }
    foreach key [lsort [array names worst]] {
        lassign $key cell other figure
        lassign $worst($key) error ratio tin load edge
        lappend rows [list $cell $other $figure [format %.2f $error] [format %.2f $ratio] \
            "[ps $tin] ps, [format %.3f [expr {$load * 1e15}]] fF, $edge"]
    }
    return $rows
}

proc ostic::report::write {context cells paths home} {
    variable full_table
    set corner [dict get $context corner name]
    set parameters [load [dict get $paths model]]
    set tables [load [dict get $paths tables]]
    set validation [load [dict get $paths validate]]
    set records [dict get $validation records]
    set all_path [dict get $paths validate_all]

    # runs per cell
    set validation_runs [dict create]
    foreach record $records {
        dict incr validation_runs [dict get $record cell]
    }
    set run_rows {}
    set totals {0 0 0 0}
    foreach cell $cells {
        set arcs [llength [dict get [ostic::run::cell $context $cell] arcs]]
        set counts [list [expr {[dict exists $parameters runs $cell] ? [dict get $parameters runs $cell] : 0}] \
            [dict get $parameters baseline_runs $cell] [dict get $validation_runs $cell] [expr {$arcs * $full_table}]]
        set totals [lmap total $totals count $counts {expr {$total + $count}}]
        set sizes {}
        dict for {pins table} [dict get $tables $cell] {
            lappend sizes "[join $pins -] [llength [dict get $table index_1]] x [llength [dict get $table index_2]]"
        }
        lappend run_rows [list $cell {*}$counts [join $sizes {, }]]
    }
    lappend run_rows [list "all [llength $cells] cells" {*}$totals ""]

    # calibrated figures
    set cell_rows {}
    set stage_rows {}
    dict for {cell entry} [dict get $parameters cells] {
        dict for {pins arc} [dict get $entry arcs] {
            set lines [dict get $arc lines]
            set input [lindex $pins 0]
            set row [list $cell [join $pins -] [format %.3f [dict get $arc k]] \
                [format %.4g [expr {[dict get $lines fall slope] * 1e-3}]] [format %.3f [expr {[dict get $lines fall parasitic] * 1e15}]] \
                [format %.4g [expr {[dict get $lines rise slope] * 1e-3}]] [format %.3f [expr {[dict get $lines rise parasitic] * 1e15}]] \
                [format %.3f [expr {[dict get $entry capacitance $input rise] * 1e15}]] \
                [format %.3f [expr {[dict get $entry capacitance $input fall] * 1e15}]]]
            foreach name {tST R} scale {1e12 1.0} {
                lappend row [expr {[dict exists $entry $name] ? [format %.3f [expr {[dict get $entry $name] * $scale}]] : "-"}]
            }
            foreach edge {fall rise} {
                lappend row [expr {[dict exists $arc DW] ? [format %.3f [dict get $arc DW $edge]] : "-"}]
            }
            lappend cell_rows $row
        }
    }
    set curve_rows {}
    dict for {configuration entry} [dict get $parameters configurations] {
        dict for {edge curves} [dict get $entry edges] {
            lassign [dict get $curves slew] a0 a1 n0 n1 q
            lassign [dict get $curves delay] rho0
            lappend curve_rows [list $configuration [dict get $entry reference] $edge \
                [format %.3f $n0] [format %.3f $n1] [format %.3f $rho0] \
                [format %.3f [expr {[dict get $curves coupling] * 1e15}]] \
                [format %.2f [expr {100 * [dict get $curves fit_slew]}]] \
                [format %.2f [expr {100 * [dict get $curves fit_delay]}]]]
        }
    }
    set verdict_rows {}
    dict for {unit verdict} [dict get $validation verdicts] {
        lappend verdict_rows [list [lindex $unit 0] "[lindex $unit 1]-[lindex $unit 2]" [dict get $verdict measured] \
            [format %.2f [dict get $verdict worst]] [expr {[dict get $verdict passes] ? "passes" : "misses"}]]
    }

    set lines {}
    lappend lines "# OSTIC results at $corner" ""
    lappend lines "Written by `bin/ostic report -corner $corner`. Every figure below comes from these runs: calibration and tables by `bin/ostic lib` at commit [dict get $parameters commit], and the unseen points by `bin/ostic validate` at commit [dict get $validation commit]."
    lappend lines "" "## Errors at the listed unseen points" ""
    lappend lines "The written table's lookup and the model alone, against direct ngspice runs at points that calibration did not use ([llength $records] points). A ratio is the error over its bound (5% or 2 ps, whichever is larger), so 1.00 is the limit."
    lappend lines "The linear baseline is scored on the same points less the five it was fitted to."
    lappend lines "" [markdown_table {"arc class" points "model median %" "model worst ratio" "table median %" "table worst ratio" "baseline points" "baseline median %" "baseline worst ratio"} [classes $records]]
    lappend lines "" [markdown_table {cell arc points "worst ratio" verdict} $verdict_rows]
    set all {}
    if {[file readable $all_path]} {
        set all [load $all_path]
    }
    if {[dict exists $all commit] && [dict get $all commit] eq [dict get $parameters commit]} {
        lappend lines "" "## Errors over every grid point and interval midpoint" ""
        lappend lines "From `bin/ostic validate -all` at commit [dict get $all commit] ([dict get $all points] points, calibration points excluded). This release run is not part of CI."
        lappend lines "" [markdown_table {"arc class" points "model median %" "model worst ratio" "table median %" "table worst ratio" "baseline points" "baseline median %" "baseline worst ratio"} [classes [dict get $all records]]]
    } else {
        lappend lines "" "`bin/ostic validate -all` was not run at the commit of this library, so the full-grid errors are not given."
    }
    lappend lines "" "## One shared curve" ""
    lappend lines "Each arc predicted with the curves of every other configuration of its family and input pin, at the same unseen points. The worst point per cell and figure is given."
    lappend lines "" [markdown_table {cell "curves of" figure "error %" "ratio to bound" "at"} [shared_curve $records $parameters [dict get $validation limits]]]
    lappend lines "" "## Runs" ""
    lappend lines "Model calibration, baseline and validation runs are counted apart. A full table is $full_table runs per arc (7 x 7 points, two edges). The written grid is the kit's, grown until the lookup is within 1% or 0.4 ps of the model."
    lappend lines "" [markdown_table {cell "model calibration" baseline validation "full table" "written grid"} $run_rows]
    lappend lines "" "## Calibrated figures" ""
    lappend lines "tOUTFast = S (CL + Cpar) per output edge, k is the P/N width ratio of the output stage's input pair, and capacitance is charge over swing for a rising and a falling input. tST and R are those of the reference inverters; DW is a gate stage's fast slope over that of an inverter with the same input pair."
    lappend lines "" [markdown_table {cell arc k "S fall (ps/fF)" "Cpar fall (fF)" "S rise (ps/fF)" "Cpar rise (fF)" "C rise (fF)" "C fall (fF)" "tST (ps)" R "DW fall" "DW rise"} $cell_rows]
    lappend lines "" [markdown_table {configuration reference edge n0 n1 rho0 "CM (fF)" "slew fit worst %" "delay fit worst %"} $curve_rows]

    # the kit median is given only from a signoff run on this very library
    set signoff_report [file join $home build signoff ostic report.json]
    if {[file readable $signoff_report] && [file mtime $signoff_report] >= [file mtime [dict get $paths lib]]
            && [regexp "\"kit_median_error_${corner}_plain_pct\": (\[0-9.eE+-\]+)" [load $signoff_report] -> median]} {
        lappend lines "" "The median error against the kit's own tables is [format %.1f $median]% (plain netlists), from `signoff run signoff/ostic.toml` on this library."
    } else {
        lappend lines "" "No `signoff run` on this library was found, so the kit median is not given."
    }

    set path [file join $home reports $corner.md]
    file mkdir [file dirname $path]
    ostic::write_file $path [join $lines \n]\n
    return $path
}
