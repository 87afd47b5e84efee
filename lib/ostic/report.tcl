# Markdown report of one corner

namespace eval ostic::report {
    variable predictors {table "Written table's lookup" model "Model alone" baseline "Linear baseline"}
    # histogram bins, error over bound
    variable bin_low -2.0
    variable bin_width 0.25
    variable bin_count 16
    variable class_header {"arc class" points "model median %" "model worst ratio" "table median %" "table worst ratio" "baseline points" "baseline median %" "baseline worst ratio"}

    # calibration stages and headings
    variable stages {fast sweep bend column screen own pin}
    variable stage_header {fast-ramp sweep bend column screening "own sweep" "pin capacitance"}

    # sources of a configuration's curves
    variable sources {reference "family reference sweep" column "column on the family's curves" own "own sweep"}

    # curve coefficient names by index
    variable slew_terms {a0 a1 n0 n1 q m}
    variable delay_terms {rho0 rho1 rho2 beta gamma kappa0 kappa1 mu h1 h2 h3}
}

proc ostic::report::load {path} {
    return [ostic::read_file $path "the output of an earlier stage,"]
}

# Changes in reports/ and doc/ are outputs of runs and move no figure, so they do not mark
# the tree as changed.
proc ostic::report::commit {home} {
    if {[catch {exec git -C $home rev-parse --short HEAD} hash]} {
        return "no commit"
    }
    if {![catch {exec git -C $home status --porcelain -- . :(exclude)reports :(exclude)doc} changes] && $changes ne ""} {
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

# error figures per arc class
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

# written and left-out records
proc ostic::report::by_library {records written left} {
    foreach cell $left {
        if {$cell in $written} {
            error "$cell is both in the library and in its left-out file"
        }
    }
    set parts [dict create written {} left {}]
    foreach record $records {
        set cell [field $record cell]
        if {$cell in $written} {
            dict lappend parts written $record
        } elseif {$cell in $left} {
            dict lappend parts left $record
        } else {
            error "validation record [label $record] is of a cell that is neither in the library nor in its left-out file"
        }
    }
    return $parts
}

proc ostic::report::cells_of {records} {
    return [lsort -unique [lmap record $records {dict get $record cell}]]
}

proc ostic::report::counted {count noun} {
    return "$count $noun[expr {$count == 1 ? "" : "s"}]"
}

proc ostic::report::point_count {records} {
    set void 0
    foreach record $records {
        if {[dict exists $record void]} {
            incr void
        }
    }
    set text [counted [llength $records] point]
    if {$void} {
        append text ", $void of them void"
    }
    return $text
}

# class tables of one run
proc ostic::report::class_tables {records written left} {
    variable class_header
    set parts [by_library $records $written $left]
    if {[llength [dict get $parts written]]} {
        set library_lines [list [markdown_table $class_header [classes [dict get $parts written]]]]
    } else {
        set library_lines [list "No point of a cell in the library is in this run."]
    }
    set left_records [dict get $parts left]
    if {[llength $left_records]} {
        set left_lines [list "The cells left out of the library ([counted [llength [cells_of $left_records]] cell], [point_count $left_records] of this run) are scored on the tables that would have been written for them." \
            "" [markdown_table $class_header [classes $left_records]]]
    } elseif {[llength $left]} {
        set left_lines [list "No point of a left-out cell is in this run."]
    } else {
        set left_lines [list "No cell is left out of the library."]
    }
    return [list $library_lines $left_lines]
}


# arc verdict rows
proc ostic::report::verdict_rows {verdicts cells} {
    set rows {}
    dict for {unit verdict} $verdicts {
        if {[lindex $unit 0] ni $cells} continue
        lappend rows [list [lindex $unit 0] "[lindex $unit 1]-[lindex $unit 2]" [dict get $verdict measured] \
            [format %.2f [dict get $verdict worst]] [expr {[dict get $verdict passes] ? "passes" : "misses"}]]
    }
    return $rows
}

# A release run of another commit is still given, with both commits named, because the
# release run is not repeated for every library.
proc ostic::report::full_grid {all commit written left} {
    if {![dict size $all]} {
        return [list "No release run (`bin/ostic validate -all`) has been made in this build folder, so no full-grid errors are given."]
    }
    foreach name {commit points records} {
        if {![dict exists $all $name]} {
            error "the run of `bin/ostic validate -all` has no $name"
        }
    }
    set run_commit [dict get $all commit]
    set lines [list "From `bin/ostic validate -all` at commit $run_commit ([dict get $all points] points, calibration points excluded). This release run is not part of CI."]
    if {$run_commit ne $commit} {
        lappend lines "Note that this release run is of commit $run_commit, while the library was written at commit $commit, so its figures are those of the model and tables of $run_commit. Its cells are split into written and left-out ones by the library of $commit."
    }
    lassign [class_tables [dict get $all records] $written $left] library_lines left_lines
    lappend lines "" {*}$library_lines "" {*}$left_lines
    return $lines
}

proc ostic::report::markdown_table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

# record name for messages
proc ostic::report::label {record} {
    set words {}
    foreach name {cell from to edge} {
        if {[dict exists $record $name]} {
            lappend words [dict get $record $name]
        }
    }
    if {[dict exists $record tin] && [dict exists $record load]} {
        lappend words [format "at %.2f ps, %.3f fF" [expr {[dict get $record tin] * 1e12}] [expr {[dict get $record load] * 1e15}]]
    }
    return [join $words]
}

proc ostic::report::field {record args} {
    for {set depth 1} {$depth <= [llength $args]} {incr depth} {
        if {![dict exists $record {*}[lrange $args 0 $depth-1]]} {
            error "validation record [label $record] has no [join [lrange $args 0 $depth-1]]"
        }
    }
    return [dict get $record {*}$args]
}

# signed error over the bound
proc ostic::report::signed_ratio {value reference limits} {
    set ratio [ostic::validate::bound_ratio $value $reference $limits]
    return [expr {$value < $reference ? -$ratio : $ratio}]
}

proc ostic::report::bin_labels {} {
    variable bin_low
    variable bin_width
    variable bin_count
    set labels [list "< [format %g $bin_low]"]
    for {set bin 0} {$bin < $bin_count} {incr bin} {
        lappend labels [format %g [expr {$bin_low + $bin * $bin_width}]]
    }
    lappend labels ">= [format %g [expr {$bin_low + $bin_count * $bin_width}]]"
    return $labels
}

# bin counts per arc class
proc ostic::report::histogram {records predictor limits} {
    variable predictors
    variable bin_low
    variable bin_width
    variable bin_count
    if {![dict exists $predictors $predictor]} {
        error "no predictor $predictor, only [join [dict keys $predictors] {, }]"
    }
    set empty [lrepeat [expr {$bin_count + 2}] 0]
    array set counts {}
    foreach record $records {
        if {[dict exists $record void]} continue
        if {$predictor eq "baseline" && [field $record baseline_fit]} continue
        set arc "[family [field $record cell]] [field $record from]-[field $record to]"
        set edge [field $record edge]
        foreach figure {delay slew} {
            set ratio [signed_ratio [field $record $figure $predictor] [field $record $figure ngspice] $limits]
            # A ratio within 1e-9 of a bin edge counts as on it, so that the rounding of
            # values held in seconds does not move a point into the bin below.
            set position [expr {($ratio - $bin_low) / $bin_width + 1e-9}]
            if {$position < 0} {
                set bin 0
            } elseif {$position >= $bin_count} {
                set bin [expr {$bin_count + 1}]
            } else {
                set bin [expr {1 + int(floor($position))}]
            }
            set class "$arc $figure $edge"
            if {![info exists counts($class)]} {
                set counts($class) $empty
            }
            lset counts($class) $bin [expr {[lindex $counts($class) $bin] + 1}]
        }
    }
    set result [dict create]
    foreach class [lsort [array names counts]] {
        dict set result $class $counts($class)
    }
    return $result
}

proc ostic::report::histogram_rows {histogram} {
    set rows {}
    dict for {class counts} $histogram {
        lappend rows [list $class [tcl::mathop::+ {*}$counts] {*}$counts]
    }
    return $rows
}

# histogram PNG in build/report
proc ostic::report::plot {folder name title histogram} {
    variable bin_low
    variable bin_width
    variable bin_count
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH, and the report needs it for the error histograms"
    }
    set high [expr {$bin_low + $bin_count * $bin_width}]
    set data [file join $folder $name.dat]
    set script [file join $folder $name.gp]
    set png [file join $folder $name.png]
    file mkdir $folder
    file delete $png

    # data blocks per class
    set blocks {}
    dict for {class counts} $histogram {
        set lines [list "# $class"]
        set bin 0
        foreach count $counts {
            if {$bin == 0} {
                set centre [expr {$bin_low - 2 * $bin_width}]
            } elseif {$bin > $bin_count} {
                set centre [expr {$high + 2 * $bin_width}]
            } else {
                set centre [expr {$bin_low + ($bin - 0.5) * $bin_width}]
            }
            lappend lines "$centre $count [expr {$bin == 0 || $bin > $bin_count}]"
            incr bin
        }
        lappend blocks [join $lines \n]
    }
    ostic::write_file $data [join $blocks \n\n\n]\n

    # script, overflow bins in red
    set columns 4
    set rows [expr {([dict size $histogram] + $columns - 1) / $columns}]
    set below [expr {$bin_low - 2 * $bin_width}]
    set above [expr {$high + 2 * $bin_width}]
    set lines [list \
        "set terminal png size 900,600 font 'DejaVu Sans,8' noenhanced" \
        "set output '$png'" \
        "set multiplot layout $rows,$columns title \"$title\" font ',10'" \
        "set style fill solid 0.85 noborder" \
        "set key off" \
        "set xrange \[[expr {$below - $bin_width}]:[expr {$above + $bin_width}]\]" \
        "set xtics ('<[format %g $bin_low]' $below, '' $bin_low, '-1' -1, '0' 0, '1' 1, '' $high, '>=[format %g $high]' $above) scale 0.5" \
        "set ytics scale 0.5" \
        "set arrow 1 from first -1, graph 0 to first -1, graph 1 nohead dashtype 2 linecolor rgb 'gray50'" \
        "set arrow 2 from first 1, graph 0 to first 1, graph 1 nohead dashtype 2 linecolor rgb 'gray50'" \
        "set tmargin 2" \
        "set bmargin 1.5"]
    set index 0
    dict for {class counts} $histogram {
        set most [tcl::mathfunc::max 1 {*}$counts]
        # short titles without lpflow_
        lappend lines "set title '[regsub {^lpflow_} $class {}], [tcl::mathop::+ {*}$counts] points' offset 0,-0.6" \
            "set yrange \[0:[expr {$most * 1.15}]\]" \
            "plot '$data' index $index using 1:2:([expr {0.9 * $bin_width}]):(\$3 > 0 ? 0xc0392b : 0x2e6da4) with boxes linecolor rgb variable"
        incr index
    }
    lappend lines "unset multiplot"
    ostic::write_file $script [join $lines \n]\n

    if {[catch {exec gnuplot $script 2>@1} output]} {
        error "gnuplot failed on $script: $output"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no plot $png from $script"
    }
    return $png
}

# validation apart from calibration
proc ostic::report::apart {parameters records run} {
    set used [dict create]
    foreach point [dict get $parameters points] {
        dict set used [ostic::validate::point_key $point] 1
    }
    foreach record $records {
        if {[dict exists $used [ostic::validate::point_key $record]]} {
            error "$run holds [label $record], a point that model calibration used"
        }
    }
}

# kit grid sizes per arc
proc ostic::report::kit_grids {context cell} {
    set sizes {}
    foreach arc [dict get [ostic::run::cell $context $cell] arcs] {
        set grid [ostic::calibrate::grid $context $cell [dict get $arc from]]
        lappend sizes [list [llength [dict get $grid slews]] [llength [dict get $grid loads]]]
    }
    return $sizes
}

# calibration runs by stage
proc ostic::report::split_stages {counts total what} {
    variable stages
    if {![regexp {^(0|[1-9][0-9]*)$} $total]} {
        error "$what: total '$total' is not a count"
    }
    if {[catch {dict size $counts}]} {
        error "$what: garbled stages '$counts'"
    }
    dict for {stage count} $counts {
        if {$stage ni $stages} {
            error "$what: no calibration stage $stage, only [join $stages {, }]"
        }
        if {![regexp {^(0|[1-9][0-9]*)$} $count]} {
            error "$what: $stage count '$count' is not a count"
        }
    }
    set split [lmap stage $stages {expr {[dict exists $counts $stage] ? [dict get $counts $stage] : 0}}]
    if {[tcl::mathop::+ {*}$split] != $total} {
        error "$what: the stages add up to [tcl::mathop::+ {*}$split] runs, not to the total of $total"
    }
    return $split
}

proc ostic::report::run_ratio {calibration direct} {
    if {$direct == 0} {
        error "no ratio over 0 direct runs"
    }
    return [format %.3f [expr {double($calibration) / $direct}]]
}

# validation key of a record
proc ostic::report::record_key {record} {
    foreach name {cell from to edge tin load} {
        field $record $name
    }
    return [ostic::validate::point_key $record]
}

# A validation run counts each point once, because a pending point can repeat one of the
# fixed sample.
proc ostic::report::run_counts {context cells parameters runs} {
    foreach name {runs run_stages baseline_runs} {
        if {![dict exists $parameters $name]} {
            error "the model has no $name, so its calibration runs cannot be counted by stage"
        }
    }
    set rows {}
    foreach cell $cells {
        foreach name {runs run_stages baseline_runs} {
            if {![dict exists $parameters $name $cell]} {
                error "the model's $name has no $cell"
            }
        }
        set calibration [dict get $parameters runs $cell]
        set split [split_stages [dict get $parameters run_stages $cell] $calibration "calibration runs of $cell"]
        set direct [ostic::bench::direct_runs $context $cell]
        set row [list $cell {*}$split $calibration [dict get $parameters baseline_runs $cell]]
        foreach records $runs {
            set points [dict create]
            foreach record $records {
                if {[field $record cell] eq $cell} {
                    dict set points [record_key $record] 1
                }
            }
            lappend row [dict size $points]
        }
        lappend rows [list {*}$row $direct [run_ratio $calibration $direct]]
    }
    return $rows
}

# counts summed per family
proc ostic::report::family_sums {rows} {
    set sums [dict create]
    foreach row $rows {
        set family [family [lindex $row 0]]
        set counts [lrange $row 1 end]
        if {[dict exists $sums $family]} {
            dict set sums $family [lmap total [dict get $sums $family] count $counts {expr {$total + $count}}]
        } else {
            dict set sums $family $counts
        }
    }
    return $sums
}

# calibration target per family
proc ostic::report::meets_target {calibration direct} {
    return [expr {3 * $calibration <= $direct}]
}

# run counts per family
proc ostic::report::family_runs {rows} {
    variable stages
    set calibration_index [llength $stages]
    set sums [family_sums [lmap row $rows {list [lindex $row 0] {*}[lrange $row 1 end-1]}]]
    set family_rows {}
    set totals {}
    foreach family [lsort [dict keys $sums]] {
        set counts [dict get $sums $family]
        set calibration [lindex $counts $calibration_index]
        set direct [lindex $counts end]
        lappend family_rows [list $family {*}$counts [run_ratio $calibration $direct] \
            [expr {[meets_target $calibration $direct] ? "met" : "missed"}]]
        if {[llength $totals]} {
            set totals [lmap total $totals count $counts {expr {$total + $count}}]
        } else {
            set totals $counts
        }
    }
    if {[llength $totals]} {
        lappend family_rows [list "all [llength $family_rows] families" {*}$totals \
            [run_ratio [lindex $totals $calibration_index] [lindex $totals end]] -]
    }
    return $family_rows
}

# target sentence per family
proc ostic::report::target_text {family_rows} {
    variable stages
    set calibration_index [expr {[llength $stages] + 1}]
    set sentences {}
    foreach row [lrange $family_rows 0 end-1] {
        set family [lindex $row 0]
        set calibration [lindex $row $calibration_index]
        set direct [lindex $row end-2]
        set ratio [lindex $row end-1]
        if {[lindex $row end] eq "met"} {
            lappend sentences "$family meets it, with $calibration calibration runs against $direct direct ones ($ratio)."
        } else {
            lappend sentences "$family misses it, with $calibration calibration runs against $direct direct ones ($ratio)."
        }
    }
    return [join $sentences " "]
}

# timed path lines
proc ostic::report::timed_paths {path commit} {
    if {![file readable $path]} {
        return [list "`bin/ostic paths` was not run on this library, so no timed path is given."]
    }
    set result [load $path]
    if {[dict get $result commit] ne $commit} {
        return [list "The last `bin/ostic paths` is of commit [dict get $result commit], not of this library's $commit, so no timed path is given."]
    }
    set rows {}
    foreach record [dict get $result records] {
        set row [list "[dict get $record from] [dict get $record from_edge]" "[dict get $record to] [dict get $record to_edge]" \
            [dict get $record depth] [format %.2f [expr {[dict get $record sta] * 1e12}]]]
        if {[dict exists $record void]} {
            lappend row - void
        } else {
            lappend row [format %.2f [expr {[dict get $record spice] * 1e12}]] [format %+.2f [dict get $record error_pct]]
        }
        lappend rows $row
    }
    set lines [list "From `bin/ostic paths` at commit [dict get $result commit]. Yosys maps tests/cases/iso_boundary.v onto the library, OpenSTA times it with the lumped wires of our SPEF and reads its own SDF back, and ngspice plays each path back on the cells' transistor netlists with the same wires, loads and input ramp. The error is the STA path delay against ngspice, and the bound is [set ostic::paths::error_pct]%. The cells of the mapped design are [join [dict get $result cells] {, }]."]
    lappend lines "" [markdown_table {start end stages "STA (ps)" "ngspice (ps)" "error %"} $rows]
    if {![dict exists $result stages]} {
        error "the timed paths of commit $commit hold no one-stage paths"
    }
    lappend lines "" {*}[stage_paths [dict get $result stages]]
    return $lines
}

# one-stage path lines
proc ostic::report::stage_paths {stages} {
    set rows {}
    foreach record [dict get $stages records] {
        set row [list [dict get $record cell] "[dict get $record pin] [dict get $record from_edge]" \
            "[dict get $record to] [dict get $record to_edge]" [dict get $record driver] [dict get $record receivers]]
        if {[dict exists $record void]} {
            lappend row - - - void
        } else {
            lappend row [format %.1f [expr {[dict get $record slew] * 1e12}]] [format %.2f [expr {[dict get $record sta] * 1e12}]] \
                [format %.2f [expr {[dict get $record spice] * 1e12}]] [format %+.2f [dict get $record error_pct]]
        }
        lappend rows $row
    }
    set files [lmap file [dict get $stages cases_files] {file tail $file}]
    set lines [list "The one-stage paths of [join $files { and }]: the edge of a kit cell, one of the drivers that the file names, reaches one written cell, whose output is a port and also drives the same input of the file's count of receivers, copies of that cell. OpenSTA takes the slew that ngspice shows at the cell's input, and its stage delay is held to ngspice's within the same bound."]
    foreach entry [dict get $stages untimed] {
        lappend lines "" "[lindex $entry 0] is left out of the library and not timed."
    }
    lappend lines "" [markdown_table {cell input output driver receivers "input slew (ps)" "STA (ps)" "ngspice (ps)" "error %"} $rows]
    return $lines
}

proc ostic::report::require {dictionary what args} {
    foreach name $args {
        if {![dict exists $dictionary $name]} {
            error "$what has no $name"
        }
    }
}

# We show a gamma shift negated, because the delay basis holds x (1 - 1/F) with the
# coefficient -gamma.
proc ostic::report::shift_text {curves what} {
    variable slew_terms
    variable delay_terms
    require $curves $what stages shifts
    require [dict get $curves shifts] "the shifts of $what" slew delay
    require $curves $what shifted
    set terms [dict get $curves shifted]
    require $terms "the shifted terms of $what" slew delay
    set words {}
    foreach curve {slew delay} names [list $slew_terms $delay_terms] {
        set shifts [dict get $curves shifts $curve]
        if {[llength $shifts] != [llength [dict get $terms $curve]]} {
            error "$what has [llength $shifts] $curve shifts, not [llength [dict get $terms $curve]]"
        }
        foreach term [dict get $terms $curve] shift $shifts {
            if {![string is double -strict $shift]} {
                error "$what has a $curve shift '$shift' that is not a number"
            }
            set name [lindex $names $term]
            if {$name eq "gamma"} {
                set shift [expr {-$shift}]
            }
            lappend words [format "%s %+.4f" $name $shift]
        }
    }
    return [join $words {, }]
}

# screening worst and its point
proc ostic::report::screen_cells {members what} {
    require $members $what screen
    set screen [dict get $members screen]
    require $screen "the screening of $what" worst points at column
    set worst [dict get $screen worst]
    foreach name {worst column} {
        if {![string is double -strict [dict get $screen $name]]} {
            error "the screening of $what has a $name '[dict get $screen $name]' that is not a number"
        }
    }
    if {[llength [dict get $screen at]] != 4} {
        error "the screening of $what gives its worst point as '[dict get $screen at]', not as figure, edge, tIN and load"
    }
    lassign [dict get $screen at] figure edge tin load
    return [list [format %.2f $worst] "$figure $edge, [ps $tin] ps, [format %.3f [expr {$load * 1e15}]] fF, of [dict get $screen points] points" \
        [format %.2f [dict get $screen column]]]
}

# one row per configuration
proc ostic::report::shared_rows {parameters} {
    variable sources
    set limit $ostic::calibrate::screen_limit
    require $parameters "the model" configurations families
    set configurations [dict get $parameters configurations]
    set rows {}
    set placed {}
    dict for {family entry} [dict get $parameters families] {
        require $entry "family $family" reference configurations
        set reference [dict get $entry reference]
        if {$reference ni [dict get $entry configurations]} {
            error "family $family has the reference $reference, which is not among its configurations"
        }
        foreach configuration [list $reference {*}[lsearch -all -inline -not -exact [dict get $entry configurations] $reference]] {
            if {![dict exists $configurations $configuration]} {
                error "family $family holds $configuration, which the model does not"
            }
            if {$configuration in $placed} {
                error "$configuration is in more than one family"
            }
            lappend placed $configuration
            set members [dict get $configurations $configuration]
            require $members $configuration family cells source edges
            if {[dict get $members family] ne $family} {
                error "$configuration is of family [dict get $members family] but listed under $family"
            }
            set source [dict get $members source]
            if {![dict exists $sources $source]} {
                error "$configuration has the source '$source', not one of [join [dict keys $sources] {, }]"
            }
            if {($source eq "reference") != ($configuration eq $reference)} {
                error "$configuration has the source $source, but $reference is the reference of $family"
            }
            set shifts {- -}
            if {$source eq "reference"} {
                set screen {- - -}
            } else {
                set screen [screen_cells $members $configuration]
                set worst [expr {max([dict get $members screen worst], [dict get $members screen column])}]
                set own [ostic::calibrate::own_sweep [dict get $members screen]]
                if {$source eq "column" && $own} {
                    error "$configuration keeps its family's curves, but its screening or column worst [format %.2f $worst] is above the limit of $limit"
                }
                if {$source eq "own" && !$own} {
                    error "$configuration has an own sweep, but its screening and column worst [format %.2f $worst] is within the limit of $limit"
                }
                if {$source eq "column"} {
                    set shifts [lmap edge {fall rise} {
                        require [dict get $members edges] "$configuration" $edge
                        shift_text [dict get $members edges $edge] "$configuration $edge"
                    }]
                }
            }
            set drives [join [lmap cell [dict get $members cells] {lindex [ostic::cells::family_of $cell] 1}] {, }]
            lappend rows [list $configuration $family $reference $drives [dict get $sources $source] {*}$screen {*}$shifts]
        }
    }
    foreach configuration [dict keys $configurations] {
        if {$configuration ni $placed} {
            error "$configuration is in no family"
        }
    }
    return $rows
}

# sample worst per configuration
proc ostic::report::sample_rows {records parameters} {
    variable sources
    require $parameters "the model" configurations cells
    foreach record $records {
        if {[dict exists $record void]} continue
        set cell [field $record cell]
        set pins "[field $record from] [field $record to]"
        if {![dict exists $parameters cells $cell arcs $pins configuration]} {
            error "validation record [label $record] is of an arc that the model does not hold"
        }
        set configuration [dict get $parameters cells $cell arcs $pins configuration]
        incr count($configuration)
        foreach figure {delay slew} {
            set ratio [field $record $figure model_ratio]
            if {![string is double -strict $ratio]} {
                error "validation record [label $record] has a $figure model_ratio '$ratio' that is not a number"
            }
            if {![info exists worst($configuration)] || $ratio > [lindex $worst($configuration) 0]} {
                set worst($configuration) [list $ratio $cell $figure [field $record edge] [field $record tin] [field $record load]]
            }
        }
    }
    set rows {}
    dict for {configuration members} [dict get $parameters configurations] {
        require $members $configuration source
        set source [dict get $members source]
        if {![dict exists $sources $source]} {
            error "$configuration has the source '$source', not one of [join [dict keys $sources] {, }]"
        }
        set screen -
        if {$source ne "reference"} {
            set screen [lindex [screen_cells $members $configuration] 0]
        }
        if {[info exists worst($configuration)]} {
            lassign $worst($configuration) ratio cell figure edge tin load
            lappend rows [list $configuration [dict get $sources $source] $screen $count($configuration) [format %.2f $ratio] \
                "$cell $figure $edge, [ps $tin] ps, [format %.3f [expr {$load * 1e15}]] fF"]
        } else {
            lappend rows [list $configuration [dict get $sources $source] $screen 0 - "no measured point"]
        }
    }
    return $rows
}

# No expr ternary here, because it would turn the formatted string back into a number and
# drop its trailing zeros.
proc ostic::report::optional {dictionary path pattern {scale 1.0}} {
    if {![dict exists $dictionary {*}$path]} {
        return -
    }
    return [format $pattern [expr {[dict get $dictionary {*}$path] * $scale}]]
}

# calibrated figures per arc
proc ostic::report::figure_rows {parameters} {
    set rows {}
    dict for {cell entry} [dict get $parameters cells] {
        dict for {pins arc} [dict get $entry arcs] {
            set lines [dict get $arc lines]
            set input [lindex $pins 0]
            set row [list $cell [join $pins -] [format %.3f [dict get $arc k]]]
            foreach edge {fall rise} {
                set line [dict get $lines $edge]
                lappend row [format %.4g [expr {[dict get $line slope] * 1e-3}]] [format %.3f [expr {[dict get $line parasitic] * 1e15}]]
                if {[dict exists $line floor]} {
                    lappend row [format %.4g [expr {[dict get $line floor] * 1e12}]] [format %.3f [dict get $line exponent]]
                } else {
                    lappend row - -
                }
            }
            foreach figure {capacitance pin_capacitance} {
                lappend row [format %.3f [expr {[dict get $entry $figure $input rise] * 1e15}]] \
                    [format %.3f [expr {[dict get $entry $figure $input fall] * 1e15}]]
            }
            foreach name {tST R} scale {1e12 1.0} {
                lappend row [optional $entry $name %.3f $scale]
            }
            foreach edge {fall rise} {
                lappend row [optional $arc [list DW $edge] %.3f]
            }
            lappend rows $row
        }
    }
    return $rows
}

# title and source runs
proc ostic::report::opening_section {corner commit validation library written left} {
    set lines [list "# OSTIC results at $corner" ""]
    lappend lines "Written by `bin/ostic report -corner $corner`. Every figure below comes from these runs: calibration and tables by `bin/ostic lib` at commit $commit, and the fixed sample by `bin/ostic validate` at commit [dict get $validation commit]."
    if {[llength $left]} {
        lappend lines "The library [file tail $library] holds [counted [llength $written] cell]. The [counted [llength $left] cell] that `bin/ostic lib` left out of it are kept apart in every table below, after those of the library, and are listed with their errors under Left-out cells."
    } else {
        lappend lines "The library [file tail $library] holds [counted [llength $written] cell], and `bin/ostic lib` left no cell out of it."
    }
    lappend lines "" "The fixed sample holds the points that `bin/ostic validate` runs, and the release set holds those of `bin/ostic validate -all`. Neither holds a calibration point of its arc, but design choices were scored on both, so both are selection sets. The study chose the sweep sizes on the fixed sample and the release points. The screening points chose which configurations get sweeps of their own. The corners' column loads and slews were chosen on the corners' release runs. The fixed sample and the pending rows from release and proof runs decide which cells are written. The proof set (`bin/ostic validate -proof`) was fixed before the forms of release 2 changed, and no choice reads it, but a proof point that misses joins every fixed sample through its pending row."
    return $lines
}

# fixed sample section
proc ostic::report::sample_section {validation written left} {
    set records [dict get $validation records]
    set parts [by_library $records $written $left]
    lassign [class_tables $records $written $left] library_lines left_lines
    set lines [list "## Errors at the fixed sample" ""]
    lappend lines "The written table's lookup and the model alone, against direct ngspice runs on the cells of the library at the points of the fixed sample ([point_count [dict get $parts written]]). A ratio is the error over its bound (5% or 2 ps, whichever is larger), so 1.00 is the limit."
    lappend lines "The linear baseline is scored on the same points less the five it was fitted to."
    lappend lines "" {*}$library_lines
    lappend lines "" [markdown_table {cell arc points "worst ratio" verdict} [verdict_rows [dict get $validation verdicts] $written]]
    lappend lines "" {*}$left_lines
    return $lines
}

proc ostic::report::grid_section {all commit written left} {
    return [list "## Errors over every grid point and interval midpoint" "" {*}[full_grid $all $commit $written $left]]
}

# histogram plot name
proc ostic::report::plot_name {corner predictor} {
    return $corner.histogram.$predictor
}

# error histograms section
proc ostic::report::histogram_section {corner validation all commit release written left} {
    variable predictors
    if {$release} {
        set source $all
        set source_command "bin/ostic validate -all"
        set source_reason ""
    } else {
        set source $validation
        set source_command "bin/ostic validate"
        if {[dict exists $all commit]} {
            set source_reason " The release run is of commit [dict get $all commit], not of this library's $commit, so the histograms are of the listed points of the CI run."
        } else {
            set source_reason " No release run has been made in this build folder, so the histograms are of the listed points of the CI run."
        }
    }
    foreach name {limits records commit} {
        if {![dict exists $source $name]} {
            error "the run of `$source_command` has no $name"
        }
    }
    set limits [dict get $source limits]
    foreach name {arc_error_pct arc_error_ps} {
        if {![dict exists $limits $name]} {
            error "the limits of the `$source_command` run have no $name"
        }
    }
    set source_parts [by_library [dict get $source records] $written $left]
    set source_records [dict get $source_parts written]
    set source_left [dict get $source_parts left]
    set measured 0
    set baseline_points 0
    foreach record $source_records {
        if {![dict exists $record void]} {
            incr measured
            if {![field $record baseline_fit]} {
                incr baseline_points
            }
        }
    }
    if {!$measured} {
        error "the run of `$source_command` has no measured point of a cell in the library"
    }
    set histograms [dict create]
    dict for {predictor description} $predictors {
        set histogram [histogram $source_records $predictor $limits]
        dict set histograms $predictor $histogram
        set title "bin/ostic report -corner $corner: [string tolower $description] against ngspice, library cells only\\n(predicted - ngspice) / bound, from $source_command at commit [dict get $source commit]"
        plot [file join $::ostic::build report] [plot_name $corner $predictor] $title $histogram
    }

    set lines [list "## Error histograms" ""]
    lappend lines "From `$source_command` at commit [dict get $source commit], $measured points of the cells in the library[expr {[llength $source_records] > $measured ? " less [expr {[llength $source_records] - $measured}] void ones" : ""}], each with a delay and a slew. The baseline is scored on $baseline_points of them, the points it was not fitted to.$source_reason"
    if {[llength $left]} {
        lappend lines "The histograms hold the cells of the library only. The [point_count $source_left] of the [counted [llength [cells_of $source_left]] "left-out cell"] in this run are not counted, and their classes are given in the tables above."
    }
    lappend lines "The error is taken over the bound that validation gates, (predicted - ngspice) / max([dict get $limits arc_error_pct]% of |ngspice|, [dict get $limits arc_error_ps] ps), so a point within -1 to 1 passes. A positive error is a late or slow prediction. Each column is headed by the lower edge of its bin, which holds its lower edge but not its upper one."
    dict for {predictor description} $predictors {
        lappend lines "" "### $description" ""
        lappend lines "!\[$description\]([plot_name $corner $predictor].png)" ""
        lappend lines [markdown_table [list "arc class" points {*}[bin_labels]] [histogram_rows [dict get $histograms $predictor]]]
    }
    return $lines
}

# left-out cells section
proc ostic::report::left_section {left_file left_path validation all release written} {
    set left [dict keys [dict get $left_file cells]]
    set lines [list "## Left-out cells" ""]
    if {![llength $left]} {
        lappend lines "[file tail $left_path], which [dict get $left_file origin] wrote beside the library, lists no cell."
        return $lines
    }

    set missed_rows {}
    dict for {cell arcs} [dict get $left_file cells] {
        foreach arc $arcs {
            lappend missed_rows [list $cell [string map {| \\|} $arc]]
        }
    }

    # CI and release verdicts
    set verdicts [dict get $validation verdicts]
    set left_header {cell arc "CI points" "CI worst ratio" "CI verdict"}
    if {$release} {
        if {![dict exists $all verdicts]} {
            error "the run of `bin/ostic validate -all` has no verdicts"
        }
        lappend left_header "release points" "release worst ratio"
    }
    set left_rows {}
    foreach row [verdict_rows $verdicts $left] {
        if {$release} {
            set unit [list [lindex $row 0] {*}[split [lindex $row 1] -]]
            if {[dict exists $all verdicts $unit]} {
                lappend row [dict get $all verdicts $unit measured] [format %.2f [dict get $all verdicts $unit worst]]
            } else {
                lappend row 0 -
            }
        }
        lappend left_rows $row
    }
    set ci_left [dict get [by_library [dict get $validation records] $written $left] left]
    foreach cell $left {
        if {$cell ni [cells_of $ci_left]} {
            lappend left_rows [list $cell - 0 - "not in the run" {*}[expr {$release ? {- -} : {}}]]
        }
    }

    lappend lines "`bin/ostic lib` leaves out whole every cell with an arc that misses at the fixed sample of the corner, because STA would find no path through the pin of a missing arc and say nothing. The missed arcs below are read from [file tail $left_path], which [dict get $left_file origin] wrote beside the library. Each gives the count of points past the bound and the worst point."
    lappend lines "" [markdown_table {cell "missed arc"} $missed_rows]
    lappend lines "" "Every arc of the left-out cells, with its worst error over the bound in the CI run (`bin/ostic validate` at commit [dict get $validation commit])[expr {$release ? " and in the release run" : ""}]. The tables scored are those that would have been written."
    lappend lines "" [markdown_table $left_header $left_rows]
    return $lines
}

# shared curves section
proc ostic::report::shared_section {parameters validation} {
    variable sources
    set shared_rows [shared_rows $parameters]
    set own_rows {}
    foreach row $shared_rows {
        if {[lindex $row 4] eq [dict get $sources own]} {
            lappend own_rows [list [lindex $row 0] [lindex $row 2] [lindex $row 5] [lindex $row 6] [lindex $row 7]]
        }
    }
    set sample_rows [sample_rows [dict get $validation records] $parameters]

    set lines [list "## Shared curves" ""]
    lappend lines "A family of curves is one cell family's arcs from one input pin with the switching device at one place in the stack. Its reference configuration, the one holding the family's largest drive, is swept in full. Every other configuration gets a short column at the smallest load on its largest drive, and its curves are the reference's with a few terms shifted to fit that column. It is then screened on its largest drive at points kept apart from the fixed sample, and if its worst error there or on its own column is above [set ostic::calibrate::screen_limit] of the bound, it gets a sweep and curves of its own."
    lappend lines "The shifts are in the coefficients of the forms in doc/method.rst: a0 of the slew curve, gamma and kappa0 of the delay, and for a two-stage arc beta and h1 to h3 in place of gamma and kappa0. The screening worst is the larger of the delay and slew errors over the bound, at the point given."
    lappend lines "" [markdown_table {configuration family "family reference" drives curves "screening worst ratio" "screening worst at" "column fit worst ratio" "fall shifts" "rise shifts"} $shared_rows]
    if {[llength $own_rows]} {
        lappend lines "" "These configurations missed their screening or their own column on the family's curves, so they got sweeps of their own. The error that sharing had is the larger of the two figures."
        lappend lines "" [markdown_table {configuration "family reference" "screening worst ratio on the family's curves" at "column fit worst ratio"} $own_rows]
    } else {
        lappend lines "" "Every shared configuration passed its screening on the family's curves, so none has a sweep of its own."
    }
    lappend lines "" "The model alone at the fixed sample of `bin/ostic validate` at commit [dict get $validation commit], per configuration, with the cells in the library and those left out alike. For a configuration on its family's curves, the fixed sample's worst stands beside its screening worst."
    lappend lines "" [markdown_table {configuration curves "screening worst ratio" "CI points" "CI worst ratio" "CI worst at"} $sample_rows]
    return $lines
}

proc ostic::report::timed_section {paths commit} {
    return [list "## Timed paths" "" {*}[timed_paths [dict get $paths timed_result] $commit]]
}

# run counts section
proc ostic::report::run_section {context cells parameters tables validation all release left} {
    variable stage_header
    set records [dict get $validation records]
    set runs [list $records]
    set count_header [list {*}$stage_header "model calibration" baseline "validation (CI)"]
    if {$release} {
        lappend runs [dict get $all records]
        lappend count_header "validation (release)"
    }
    lappend count_header "direct tables" "calibration / direct"
    set cell_counts [run_counts $context $cells $parameters $runs]
    set run_rows {}
    foreach row $cell_counts {
        set cell [lindex $row 0]
        set sizes {}
        dict for {pins table} [dict get $tables $cell] {
            lappend sizes "[join $pins -] [llength [dict get $table index_1]] x [llength [dict get $table index_2]]"
        }
        set grid [join $sizes {, }]
        if {$cell in $left} {
            set grid "left out ($grid)"
        }
        lappend run_rows [list {*}$row $grid]
    }
    set family_rows [family_runs $cell_counts]
    set grids [lsort -unique [concat {*}[lmap cell $cells {kit_grids $context $cell}]]]
    set full_text [join [lmap size $grids {
        lassign $size slews loads
        format "%d runs per arc on a %d x %d grid" [expr {2 * $slews * $loads}] $slews $loads
    }] {, }]
    set shared 0
    foreach record $records {
        if {![dict exists $record void] && [field $record baseline_fit]} {
            incr shared
        }
    }

    set lines [list "## Runs" ""]
    lappend lines "Model calibration, baseline and validation runs are counted apart, and no validation point is one that model calibration used. The linear baseline keeps its own points and is counted apart from model calibration, which does not need it.[expr {$shared ? " $shared of the CI validation points are also baseline points. The baseline is not scored on them, and their ngspice runs are the baseline's, taken from the cache." : ""}]"
    lappend lines "Model calibration is split by stage: the fast-ramp runs of every arc, the family sweep on the largest drive of its reference configuration, the column and screening points of every other configuration, and the sweeps of configurations that missed their screening. Screening runs count as calibration, because they decide which curves a configuration gets. Every stage but the fast ramp runs on one cell and is counted there, so most drives show their fast-ramp runs alone."
    lappend lines "A direct table is two edges over every point of the arc's kit grid ($full_text), and the ratio is model calibration runs over the direct-table runs of the same arcs. The written grid is the kit's, grown until the lookup is within 1% or 0.4 ps of the model."
    lappend lines "" [markdown_table [list cell {*}$count_header "written grid"] $run_rows]
    lappend lines "" "The same counts per cell family. The target is at most a third of the direct runs per family, model calibration alone. [target_text $family_rows]"
    lappend lines "" [markdown_table [list family {*}$count_header target] $family_rows]
    return $lines
}

# calibrated figures section
proc ostic::report::figure_section {parameters corner home library} {
    variable sources
    set cell_rows [figure_rows $parameters]
    set curve_rows {}
    dict for {configuration entry} [dict get $parameters configurations] {
        dict for {edge curves} [dict get $entry edges] {
            lassign [dict get $curves slew] a0 a1 n0 n1 q m
            lassign [dict get $curves delay] rho0
            set inner -
            if {$m ne ""} {
                set inner [format %.3f $m]
            }
            set bend -
            if {[dict exists $curves bend]} {
                lassign [dict get $curves bend] b0 b1 width ramp late
                set bend [format "%.3f + %.3f c, w %.2f, l %.3f + %.3f c" $b0 $b1 $width {*}$late]
            }
            lappend curve_rows [list $configuration [dict get $entry reference] [dict get $sources [dict get $entry source]] $edge \
                [format %.3f $n0] [format %.3f $n1] $inner [format %.3f $rho0] \
                [optional $curves first_stage_scale %.3f] $bend \
                [optional $curves coupling %.3f 1e15] \
                [format %.2f [expr {100 * [dict get $curves fit_slew]}]] \
                [format %.2f [expr {100 * [dict get $curves fit_delay]}]]]
        }
    }

    set lines [list "## Calibrated figures" ""]
    lappend lines "tOUTFast = S (CL + Cpar) per output edge for a single-stage arc. k is the P/N width ratio of the output stage's input pair, capacitance C is charge over swing for a rising and a falling input, and the written pin capacitance Cpin is the greater of two charges, each over the part of the swing that it spans: up to the input's far slew threshold at the kit's second slew, and up to its delay threshold at the kit's fifth slew. tST and R = k S_rise / S_fall are those of the reference inverters, and DW is a gate stage's fast slope over that of an inverter with the same input pair."
    lappend lines "A two-stage arc (isobufsrc A-X) has tOUTFast = L (1 + (B / L)^(2 n))^(1/2) with L = S (CL + Cpar), the line of its output stage, which the edge of the inner net stretches at small loads. Its S and Cpar are the slope and intercept of that line. A straight line has no B or n."
    lappend lines "" [markdown_table {cell arc k "S fall (ps/fF)" "Cpar fall (fF)" "B fall (ps)" "n fall" "S rise (ps/fF)" "Cpar rise (fF)" "B rise (ps)" "n rise" "C rise (fF)" "C fall (fF)" "Cpin rise (fF)" "Cpin fall (fF)" "tST (ps)" R "DW fall" "DW rise"} $cell_rows]
    lappend lines "" "CM = rho1 Cpar / (2 rho0) is the coupling capacitance that the published delay form would need for our rho1. It is given for single-stage configurations with curves of their own. A two-stage configuration has none, because the intercept of its output stage's line holds no coupling term that we can read. A configuration on its family's curves keeps the reference's n0, n1, rho0 and rho1, so it has no CM of its own, and its fit worst is over its column points."
    lappend lines "" "A two-stage arc's slew has the inner net's exponent m, and its first stage time is S Cpar of the reference drive times the scale given. A bending edge has the bend b = b0 + b1 c over the width w in ln x, with its breaks taken at the late share l (doc/method.rst, step 4)."
    lappend lines "" [markdown_table {configuration reference curves edge n0 n1 m rho0 "t1 scale" bend "CM (fF)" "slew fit worst %" "delay fit worst %"} $curve_rows]

    # kit median, this library only
    set signoff_report [file join $home build signoff ostic report.json]
    if {[file readable $signoff_report] && [file mtime $signoff_report] >= [file mtime $library]
            && [regexp "\"kit_median_error_${corner}_plain_pct\": (\[0-9.eE+-\]+)" [load $signoff_report] -> median]} {
        lappend lines "" "The median error against the kit's own tables is [format %.1f $median]% (plain netlists), from `signoff run signoff/ostic.toml` on this library."
    } else {
        lappend lines "" "No `signoff run` on this library was found, so the kit median is not given."
    }
    return $lines
}

proc ostic::report::write {context cells paths home} {
    variable predictors
    set corner [dict get $context corner name]
    set parameters [load [dict get $paths model]]
    set tables [load [dict get $paths tables]]
    set validation [load [dict get $paths validate]]
    set all_path [dict get $paths validate_all]
    set all {}
    if {[file readable $all_path]} {
        set all [load $all_path]
    }
    set commit [dict get $parameters commit]
    set release [expr {[dict exists $all commit] && [dict get $all commit] eq $commit}]

    # written and left-out cells
    set library [dict get $paths lib]
    set written [ostic::liberty::cell_names $library]
    set left_path [dict get $paths left_out]
    set left_file [ostic::liberty::read_left_out $left_path]
    if {[dict get $left_file library] ne [file tail $library]} {
        error "[file tail $left_path] lists the cells left out of [dict get $left_file library], not of [file tail $library]"
    }
    set left [dict keys [dict get $left_file cells]]

    # validation points apart
    apart $parameters [dict get $validation records] "the CI validation run"
    if {$release} {
        apart $parameters [dict get $all records] "the release validation run"
    }

    set lines [opening_section $corner $commit $validation $library $written $left]
    foreach section [list \
            [sample_section $validation $written $left] \
            [grid_section $all $commit $written $left] \
            [histogram_section $corner $validation $all $commit $release $written $left] \
            [left_section $left_file $left_path $validation $all $release $written] \
            [shared_section $parameters $validation] \
            [timed_section $paths $commit] \
            [run_section $context $cells $parameters $tables $validation $all $release $left] \
            [figure_section $parameters $corner $home $library]] {
        lappend lines "" {*}$section
    }

    set path [file join $home reports $corner.md]
    file mkdir [file dirname $path]
    foreach predictor [dict keys $predictors] {
        set png [plot_name $corner $predictor].png
        file copy -force [file join $::ostic::build report $png] [file join [file dirname $path] $png]
    }
    ostic::write_file $path [join $lines \n]\n
    return $path
}
