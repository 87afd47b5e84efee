# bench against direct tables

namespace eval ostic::bench {
    variable parts {model baseline direct}
}

# direct table points
proc ostic::bench::direct_points {context cells} {
    set points {}
    foreach name $cells {
        set cell [ostic::run::cell $context $name]
        foreach arc [dict get $cell arcs] {
            set grid [ostic::calibrate::grid $context $name [dict get $arc from]]
            foreach edge {fall rise} {
                foreach tin [dict get $grid slews] {
                    foreach load [dict get $grid loads] {
                        lappend points [ostic::calibrate::point $name $arc $edge $tin $load]
                    }
                }
            }
        }
    }
    return $points
}

proc ostic::bench::direct_runs {context cell} {
    return [llength [direct_points $context [list $cell]]]
}

# direct characterisation
proc ostic::bench::direct {context cells} {
    set points [direct_points $context $cells]
    set results [ostic::run::points $context $points]
    ostic::calibrate::check $points $results "direct characterisation"
    return [ostic::calibrate::run_counts $context $points]
}

# count and time checks
proc ostic::bench::amount {what value} {
    if {![regexp {^(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value] || !(double($value) < Inf)} {
        error "$what '$value' is not a count or a time"
    }
    return $value
}

proc ostic::bench::ratio {flow direct} {
    amount "flow figure" $flow
    amount "direct figure" $direct
    if {$direct == 0} {
        error "no ratio over a direct figure of 0"
    }
    return [expr {double($flow) / $direct}]
}

# one bench side
proc ostic::bench::side {kit corner cells side} {
    set context [ostic::kit::context $kit $corner]
    set parts [dict create]
    switch -- $side {
        flow {
            set start [clock milliseconds]
            set model [ostic::calibrate::model $context $cells]
            dict set parts model [dict create runs [dict get $model runs] stages [dict get $model run_stages] \
                wall [expr {[clock milliseconds] - $start}]]
            set start [clock milliseconds]
            set baseline [ostic::calibrate::baseline $context $cells]
            dict set parts baseline [dict create runs [dict get $baseline baseline_runs] wall [expr {[clock milliseconds] - $start}]]
        }
        direct {
            set start [clock milliseconds]
            set runs [direct $context $cells]
            dict set parts direct [dict create runs $runs wall [expr {[clock milliseconds] - $start}]]
        }
        default {
            error "no bench side $side, only flow and direct"
        }
    }
    return [dict create side $side workers [ostic::run::workers] parts $parts counters [ostic::run::counters]]
}

# Each side runs in a fresh tclsh with an empty OSTIC_BUILD of its own, because in our
# process it would find the other side's netlists and digests already made.
proc ostic::bench::measure {kit corner cells} {
    set folder [file join $::ostic::build bench $corner]
    file delete -force $folder
    set measured [dict create corner $corner cells $cells]
    foreach side {flow direct} {
        set build [file join $folder $side]
        file mkdir $build
        set result [file join $build result.tcl]
        set script [list lappend ::auto_path [file join $::ostic::home lib]]\n
        append script {package require ostic
lassign $argv result kit corner cells side
ostic::write_file $result [ostic::bench::side $kit $corner $cells $side]\n
}
        ostic::write_file [file join $build side.tcl] $script
        if {[catch {exec env OSTIC_BUILD=$build [info nameofexecutable] [file join $build side.tcl] \
                $result $kit $corner $cells $side 2>@ stderr} message]} {
            error "bench $side side failed: $message"
        }
        dict set measured $side [read_side [ostic::read_file $result "bench result"] $side]
    }
    if {[dict get $measured flow workers] != [dict get $measured direct workers]} {
        error "the sides ran on [dict get $measured flow workers] and [dict get $measured direct workers] workers"
    }
    return $measured
}

# reading a side's result
proc ostic::bench::read_side {text side} {
    variable parts
    if {[catch {dict size $text}] || ![dict exists $text side] || [dict get $text side] ne $side} {
        error "$side side: garbled result"
    }
    foreach key {workers parts counters} {
        if {![dict exists $text $key]} {
            error "$side side: the result has no $key"
        }
    }
    if {![string is integer -strict [dict get $text workers]]} {
        error "$side side: worker count '[dict get $text workers]' is not a count"
    }
    dict for {part figures} [dict get $text parts] {
        if {$part ni $parts || ![dict exists $figures runs] || ![dict exists $figures wall]} {
            error "$side side: garbled part $part"
        }
        amount "$side side: $part wall time" [dict get $figures wall]
        dict for {cell runs} [dict get $figures runs] {
            amount "$side side: $part runs of $cell" $runs
        }
        if {$part eq "model"} {
            read_stages $figures $side
        }
    }
    return $text
}

# model runs by stage
proc ostic::bench::read_stages {figures side} {
    if {![dict exists $figures stages]} {
        error "$side side: the model part has no run stages"
    }
    set stages [dict get $figures stages]
    if {[catch {dict size $stages}]} {
        error "$side side: garbled run stages of the model part"
    }
    dict for {cell runs} [dict get $figures runs] {
        if {![dict exists $stages $cell]} {
            error "$side side: the model part has no run stages of $cell"
        }
        ostic::report::split_stages [dict get $stages $cell] $runs "$side side: model runs of $cell"
    }
    foreach cell [dict keys $stages] {
        if {![dict exists $figures runs $cell]} {
            error "$side side: the model part has run stages of $cell but no runs"
        }
    }
}

# bench report

proc ostic::bench::sum {values} {
    return [tcl::mathop::+ 0 {*}$values]
}

proc ostic::bench::part {measured name} {
    set side [expr {$name eq "direct" ? "direct" : "flow"}]
    if {![dict exists $measured $side parts $name]} {
        error "the bench result has no $name part"
    }
    return [dict get $measured $side parts $name]
}

proc ostic::bench::seconds {milliseconds} {
    return [format %.1f [expr {$milliseconds / 1000.0}]]
}

# totals and ratios
proc ostic::bench::totals {measured} {
    foreach name {model baseline direct} {
        set runs($name) [sum [dict values [dict get [part $measured $name] runs]]]
        set wall($name) [dict get [part $measured $name] wall]
    }
    set rows {}
    foreach {label names} {"model calibration" model "linear baseline" baseline "model and baseline" {model baseline} "direct full tables" direct} {
        set count [sum [lmap name $names {set runs($name)}]]
        set time [sum [lmap name $names {set wall($name)}]]
        lappend rows [list $label $count [seconds $time] [format %.3f [ratio $count $runs(direct)]] \
            [format %.3f [ratio $time $wall(direct)]]]
    }
    return $rows
}

proc ostic::bench::markdown {measured command commit} {
    set workers [dict get $measured flow workers]
    set lines [list "Generated by `$command` at commit $commit, with $workers workers on [ostic::run::cores] cores." ""]
    lappend lines "# Calibration against direct full tables at [dict get $measured corner]" ""
    lappend lines "Each side ran cold in a tclsh of its own with an empty cache, through the same runner and\
        worker count. The model calibration is the fast-ramp runs, the family sweeps, the columns and\
        screening points of the shared configurations, the sweeps of those that missed screening, and\
        the fits. The linear baseline is its own five points per arc and edge, a comparison that the\
        model does not need. The direct side runs every point of the kit's index grid of every arc at\
        both output edges. Wall times are taken around each part, so loading the package and reading\
        the kit are left out."
    lappend lines "" [ostic::report::markdown_table {part runs "wall time (s)" "runs over direct" "wall time over direct"} [totals $measured]]
    lappend lines "" "Runs per cell, with model calibration split by stage. Every stage but the fast ramp runs on\
        one cell and is counted there (a family sweep on the largest drive of the family's reference\
        configuration)."
    set model [part $measured model]
    read_stages $model flow
    set rows {}
    foreach cell [dict get $measured cells] {
        set counts [lmap name {model baseline direct} {
            set runs [dict get [part $measured $name] runs]
            expr {[dict exists $runs $cell] ? [dict get $runs $cell] : 0}
        }]
        set stages [expr {[dict exists $model stages $cell] ? [dict get $model stages $cell] : {}}]
        lappend rows [list $cell {*}[ostic::report::split_stages $stages [lindex $counts 0] "model runs of $cell"] \
            {*}$counts [format %.3f [ratio [lindex $counts 0] [lindex $counts 2]]]]
    }
    lappend lines "" [ostic::report::markdown_table [list cell {*}$ostic::report::stage_header "model calibration" \
        baseline direct "model over direct"] $rows]
    return [join $lines \n]\n
}

proc ostic::bench::summary {measured} {
    set lines {}
    foreach row [totals $measured] {
        lassign $row label runs wall run_ratio wall_ratio
        lappend lines "bench: $label $runs runs in $wall s, over direct $run_ratio in runs and $wall_ratio in wall time"
    }
    return [join $lines \n]
}
