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

# Worst and median of |error| as a percentage and as a share of the bound, per class
proc ostic::report::classes {records parameters} {
    set rows {}
    foreach record $records {
        if {[dict exists $record void]} continue
        set family [dict get $parameters cells [dict get $record cell] configuration]
        set family [lindex [split $family /] 0]
        foreach figure {delay slew} {
            set class "$family $figure [dict get $record edge]"
            set entry [dict get $record $figure]
            set reference [dict get $entry ngspice]
            lappend table_pct($class) [expr {100.0 * abs([dict get $entry table] - $reference) / abs($reference)}]
            lappend model_pct($class) [expr {100.0 * abs([dict get $entry model] - $reference) / abs($reference)}]
            lappend table_ratio($class) [dict get $entry table_ratio]
            lappend model_ratio($class) [dict get $entry model_ratio]
        }
    }
    foreach class [lsort [array names table_pct]] {
        lappend rows [list $class [llength $table_pct($class)] \
            [format %.2f [ostic::validate::median $model_pct($class)]] \
            [format %.2f [tcl::mathfunc::max {*}$model_ratio($class)]] \
            [format %.2f [ostic::validate::median $table_pct($class)]] \
            [format %.2f [tcl::mathfunc::max {*}$table_ratio($class)]]]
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

# Error that one shared curve would have had: each cell predicted with the curves of
# every other configuration of its family
proc ostic::report::shared_curve {records parameters limits} {
    set rows {}
    set configurations [dict keys [dict get $parameters configurations]]
    foreach record $records {
        if {[dict exists $record void]} continue
        set cell [dict get $record cell]
        set own [dict get $parameters cells $cell configuration]
        set family [lindex [split $own /] 0]
        foreach other $configurations {
            if {$other eq $own || [lindex [split $other /] 0] ne $family} continue
            set model [ostic::model::predict $parameters $cell [dict get $record from] [dict get $record to] \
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
    set total 0
    foreach cell $cells {
        set arcs [llength [dict get [ostic::run::cell $context $cell] arcs]]
        set calibration [expr {[dict exists $parameters runs $cell] ? [dict get $parameters runs $cell] : 0}]
        incr total $calibration
        set sizes {}
        dict for {pins table} [dict get $tables $cell] {
            lappend sizes "[llength [dict get $table index_1]] x [llength [dict get $table index_2]]"
        }
        lappend run_rows [list $cell $calibration [dict get $validation_runs $cell] [expr {$arcs * $full_table}] [join $sizes {, }]]
    }
    lappend run_rows [list "all [llength $cells] cells" $total "" [expr {[llength $cells] * $full_table}] ""]

    # calibrated figures
    set cell_rows {}
    dict for {cell entry} [dict get $parameters cells] {
        set pins [lindex [dict keys [dict get $entry arcs]] 0]
        set line [dict get $entry arcs $pins]
        set input [lindex $pins 0]
        lappend cell_rows [list $cell [dict get $entry configuration] \
            [format %.4g [expr {[dict get $line fall slope] * 1e-3}]] [format %.3f [expr {[dict get $line fall parasitic] * 1e15}]] \
            [format %.4g [expr {[dict get $line rise slope] * 1e-3}]] [format %.3f [expr {[dict get $line rise parasitic] * 1e15}]] \
            [format %.3f [expr {[dict get $entry capacitance $input rise] * 1e15}]] \
            [format %.3f [expr {[dict get $entry capacitance $input fall] * 1e15}]] \
            [format %.3f [expr {[dict get $entry tST] * 1e12}]] [format %.3f [dict get $entry R]]]
    }
    set curve_rows {}
    dict for {configuration entry} [dict get $parameters configurations] {
        dict for {pins edges} [dict get $entry arcs] {
            dict for {edge curves} $edges {
                lassign [dict get $curves slew] a0 a1 n0 n1 q
                lassign [dict get $curves delay] rho0
                lappend curve_rows [list $configuration [dict get $entry reference] $edge \
                    [format %.3f $n0] [format %.3f $n1] [format %.3f $rho0] \
                    [format %.3f [expr {[dict get $curves coupling] * 1e15}]] \
                    [format %.2f [expr {100 * [dict get $curves fit_slew]}]] \
                    [format %.2f [expr {100 * [dict get $curves fit_delay]}]]]
            }
        }
    }

    set lines {}
    lappend lines "# OSTIC results at $corner" ""
    lappend lines "Written by `bin/ostic report -corner $corner`. Every figure below comes from these runs: calibration and tables by `bin/ostic lib` at commit [dict get $parameters commit], and the unseen points by `bin/ostic validate` at commit [dict get $validation commit]."
    lappend lines "" "## Errors at the listed unseen points" ""
    lappend lines "The written table's lookup and the model alone, against direct ngspice runs at points that calibration did not use ([llength $records] points). A ratio is the error over its bound (5% or 2 ps, whichever is larger), so 1.00 is the limit."
    lappend lines "" [markdown_table {"arc class" points "model median %" "model worst ratio" "table median %" "table worst ratio"} [classes $records $parameters]]
    if {[file readable $all_path]} {
        set all [load $all_path]
        lappend lines "" "## Errors over every grid point and interval midpoint" ""
        lappend lines "From `bin/ostic validate -all` at commit [dict get $all commit] ([dict get $all points] points, calibration points excluded). This release run is not part of CI."
        lappend lines "" [markdown_table {"arc class" points "model median %" "model worst ratio" "table median %" "table worst ratio"} [classes [dict get $all records] $parameters]]
    } else {
        lappend lines "" "`bin/ostic validate -all` was not run for this report, so the full-grid errors are not given."
    }
    lappend lines "" "## One shared curve" ""
    lappend lines "Each cell predicted with the curves of the other configuration of its family, at the same unseen points. The worst point per cell and figure is given."
    lappend lines "" [markdown_table {cell "curves of" figure "error %" "ratio to bound" "at"} [shared_curve $records $parameters [dict get $validation limits]]]
    lappend lines "" "## Runs" ""
    lappend lines "Calibration runs and validation runs are counted apart. A full table is $full_table runs per arc (7 x 7 points, two edges). The written grid is the kit's, grown until the lookup is within 1% or 0.4 ps of the model."
    lappend lines "" [markdown_table {cell calibration validation "full table" "written grid"} $run_rows]
    lappend lines "" "## Calibrated figures" ""
    lappend lines "tOUTFast = S (CL + Cpar) per output edge. Capacitance is charge over swing for a rising and a falling input."
    lappend lines "" [markdown_table {cell configuration "S fall (ps/fF)" "Cpar fall (fF)" "S rise (ps/fF)" "Cpar rise (fF)" "C rise (fF)" "C fall (fF)" "tST (ps)" R} $cell_rows]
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
