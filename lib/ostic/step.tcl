# time step study

namespace eval ostic::step {
    # candidates: share of tOUTFast, fast-ramp divisor of the guessed edge, ngspice trtol
    variable candidates {
        {0.01 100 7} {0.02 100 7} {0.05 100 7} {0.1 100 7} {0.2 100 7}
        {0.02 400 7} {0.1 400 1} {0.2 400 1} {0.5 400 1} {0.2 400 0.5} {0.5 400 0.5}
    }
    variable today {kind edge divisor 100}
    variable reference {kind edge divisor 1000}
    variable finer {kind edge divisor 2000}
    # every measure within limit of the bound, the reference within converged of its halving
    variable limit 0.1
    variable converged 0.01
    variable deck_points 12

    # The level shifter is not in the cell table yet, so it runs from a hand-written entry
    # with LOWLVPWR at a fixed level while VPWR follows the corner.
    variable shifter sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
    variable shifter_settings {{1.62 {tt_025C_1v80}} {1.2 {tt_025C_1v80 tt_n40C_1v80}}}

    variable outputs
}

# level shifter entry
proc ostic::step::shifter_entry {kit low} {
    variable shifter
    set netlist [ostic::kit::subckt $kit $shifter]
    set ports [lrange [lindex [split $netlist \n] 0] 2 end]
    if {$ports ne {A LOWLVPWR VGND VPB VPWR X}} {
        error "$shifter: netlist ports '$ports' are not A LOWLVPWR VGND VPB VPWR X"
    }
    return [dict create name $shifter family lpflow_lsbuf_lh_isowell_tap drive 1 netlist $netlist ports $ports \
        pg [dict create LOWLVPWR [list type primary_power level "volts $low"] VGND {type primary_ground level 0} \
            VPB {type nwell level vdd} VPWR {type primary_power level vdd}] \
        inputs {A {power LOWLVPWR ground VGND}} \
        outputs {X {function "A" power VPWR ground VGND}} \
        arcs [list [dict create from A to X sense positive_unate type combinational side {} stages 1 input A \
            configuration lpflow_lsbuf_lh_isowell_tap/A]]]
}

# study subjects
proc ostic::step::subjects {kit cells} {
    variable shifter
    variable shifter_settings
    set nominal [ostic::kit::context $kit $ostic::corner::nominal]
    set process [dict get $nominal corner process]
    set supplies $ostic::sensitivity::supplies
    set temperatures $ostic::sensitivity::temperatures
    set hot [ostic::sensitivity::corner_name $process [tcl::mathfunc::min {*}$supplies] [tcl::mathfunc::max {*}$temperatures]]
    set cold [ostic::sensitivity::corner_name $process [tcl::mathfunc::max {*}$supplies] [tcl::mathfunc::min {*}$temperatures]]
    set subjects {}
    dict for {configuration members} [ostic::calibrate::configurations $nominal $cells] {
        lappend subjects [dict create label $configuration cell [dict get $members reference] \
            pins [dict get $members pins] corners [list $ostic::corner::nominal $hot $cold] grid_cell [dict get $members reference]]
    }
    foreach setting $shifter_settings {
        lassign $setting low corners
        set name [format "lsbuf_lowlvpwr_%dmv" [expr {round($low * 1000)}]]
        ostic::run::add_cell $kit $name [shifter_entry $kit $low]
        lappend subjects [dict create label "lsbuf_lh_isowell_tap_1, LOWLVPWR $low V" cell $name pins {A X} \
            corners $corners grid_cell $shifter]
    }
    return $subjects
}

# fast ramp, fastest and slowest slews, smallest and largest loads
proc ostic::step::points {kit subject} {
    lassign [dict get $subject pins] from to
    set items {}
    foreach corner [dict get $subject corners] {
        set context [ostic::kit::context $kit $corner]
        set grid [ostic::calibrate::grid $context [dict get $subject grid_cell] $from]
        set slews [dict get $grid slews]
        set loads [dict get $grid loads]
        set fast [expr {[lindex $slews 0] / 10.0}]
        foreach edge {fall rise} {
            foreach load [list [lindex $loads 0] [lindex $loads end]] {
                foreach tin [list $fast [lindex $slews 0] [lindex $slews end]] {
                    set point [dict create cell [dict get $subject cell] from $from to $to edge $edge tin $tin load $load]
                    if {$tin == $fast} {
                        dict set point fast 1
                    }
                    # the flow reads Cin from the fast ramp at the smallest load alone
                    if {$tin == $fast && $load == [lindex $loads 0]} {
                        dict set point charge 1
                    }
                    lappend items [list $context $point]
                }
            }
        }
    }
    return $items
}

# decks of one rule
proc ostic::step::decks {rule items} {
    variable deck_points
    set saved $ostic::deck::step_rule
    set ostic::deck::step_rule $rule
    try {
        set groups [dict create]
        set index 0
        foreach item $items {
            lassign $item context point
            dict lappend groups [list [dict get $context corner process] [dict get $point cell] [dict get $point from]] $index
            incr index
        }
        set decks {}
        dict for {group indices} $groups {
            for {set first 0} {$first < [llength $indices]} {incr first $deck_points} {
                set members [lrange $indices $first [expr {$first + $deck_points - 1}]]
                set text [ostic::deck::span [lmap i $members {lindex $items $i}]]
                lappend decks [list $members [string map [list "destroy all" "rusage time tranpoints\ndestroy all"] $text]]
            }
        }
    } finally {
        set ostic::deck::step_rule $saved
    }
    return $decks
}

proc ostic::step::collect {index deck output failed message} {
    variable outputs
    dict set outputs $index [list $output $failed $message]
}

# Analysis time and timepoints are running totals in ngspice, so each point takes the
# difference from the one before it in its deck.
proc ostic::step::costs {output count} {
    set seconds {}
    set timepoints {}
    foreach line [split $output \n] {
        if {[regexp {Total analysis time \(seconds\) = (\S+)} $line -> value]} {
            lappend seconds $value
        } elseif {[regexp {Transient timepoints = (\d+)} $line -> value]} {
            lappend timepoints $value
        }
    }
    if {[llength $seconds] != $count || [llength $timepoints] != $count} {
        error "a study deck gave [llength $seconds] analysis times and [llength $timepoints] timepoint counts for $count points"
    }
    set costs {}
    set last_seconds 0.0
    set last_points 0
    foreach value $seconds points $timepoints {
        if {![string is double -strict $value]} {
            error "unreadable analysis time '$value'"
        }
        lappend costs [list [expr {$value - $last_seconds}] [expr {$points - $last_points}]]
        set last_seconds $value
        set last_points $points
    }
    return $costs
}

proc ostic::step::rule_text {rule} {
    set saved $ostic::deck::step_rule
    set ostic::deck::step_rule $rule
    try {
        return [ostic::deck::step_setting]
    } finally {
        set ostic::deck::step_rule $saved
    }
}

# Results are kept by rule text and point, so that a study with a new candidate runs that
# candidate alone.
proc ostic::step::store_key {rule item} {
    lassign $item context point
    return [list [rule_text $rule] [ostic::run::step_name $context $point] \
        [expr {[dict exists $point tof] ? [format %.6g [dict get $point tof]] : "fast"}]]
}

# runs under several rules
proc ostic::step::simulate {runs} {
    variable outputs
    variable store
    if {![info exists store]} {
        set store [dict create]
    }
    set found [dict create]
    set sets [dict create]
    set rules [dict create]
    foreach {name rule items} $runs {
        dict set sets $name $items
        dict set rules $name $rule
        set list {}
        foreach item $items {
            set key [store_key $rule $item]
            lappend list [expr {[dict exists $store $key] ? [dict get $store $key] : {}}]
        }
        dict set found $name $list
    }
    set decks {}
    set owners {}
    foreach {name rule items} $runs {
        set missing {}
        set index 0
        foreach result [dict get $found $name] {
            if {$result eq ""} {
                lappend missing $index
            }
            incr index
        }
        foreach deck [decks $rule [lmap index $missing {lindex $items $index}]] {
            lassign $deck members text
            lappend decks [list [lmap member $members {lindex $missing $member}] $text]
            lappend owners $name
        }
    }
    set outputs [dict create]
    puts stderr "step study: [llength $decks] decks of [join [dict keys $sets] {, }] to run"
    ostic::run::decks [lmap deck $decks {lindex $deck 1}] ostic::step::collect
    set index 0
    foreach deck $decks name $owners {
        lassign [dict get $outputs $index] output failed message
        set members [lindex $deck 0]
        set items [dict get $sets $name]
        set raws [ostic::measure::parse $output [llength $members]]
        set costs [costs $output [llength $members]]
        set position 0
        foreach member $members {
            lassign [lindex $items $member] context point
            set figures [ostic::run::figures $context $point [dict get $raws $position]]
            if {[dict exists $figures void]} {
                error "step study, $name: [dict get $point cell] [dict get $point edge] tin [dict get $point tin] load [dict get $point load] at [dict get $context corner name] is void: [dict get $figures void]"
            }
            lassign [lindex $costs $position] seconds timepoints
            dict set figures seconds $seconds
            dict set figures timepoints $timepoints
            set list [dict get $found $name]
            lset list $member $figures
            dict set found $name $list
            dict set store [store_key [dict get $rules $name] [lindex $items $member]] $figures
            incr position
        }
        incr index
    }
    return $found
}

# error over the bound, per measure
proc ostic::step::ratio {measure value reference limits} {
    if {$measure eq "capacitance"} {
        return [expr {abs($value - $reference) / ([dict get $limits arc_error_pct] / 100.0 * abs($reference))}]
    }
    return [ostic::validate::bound_ratio $value $reference $limits]
}

proc ostic::step::score {subjects items results reference limits} {
    set worst [dict create]
    set where [dict create]
    foreach item $items result $results base $reference {
        lassign $item context point subject
        set label [dict get $subject label]
        foreach measure {delay slew capacitance} {
            if {$measure eq "capacitance" && ![dict exists $point charge]} continue
            set value [ratio $measure [dict get $result $measure] [dict get $base $measure] $limits]
            if {![dict exists $worst $label $measure] || $value > [dict get $worst $label $measure]} {
                dict set worst $label $measure $value
                dict set where $label $measure [format "%s %s %s tin %.4g ps load %.4g fF: %.5g against %.5g" \
                    [dict get $point cell] [dict get $point edge] [dict get $context corner name] \
                    [expr {[dict get $point tin] * 1e12}] [expr {[dict get $point load] * 1e15}] \
                    [dict get $result $measure] [dict get $base $measure]]
            }
        }
    }
    return [list $worst $where]
}

# whole study
proc ostic::step::run {kit cells limits} {
    variable candidates
    variable today
    variable reference
    variable finer
    variable limit
    variable converged
    variable store
    set store_path [file join $::ostic::build study step-runs.tcl]
    set store [expr {[file exists $store_path] ? [ostic::read_file $store_path "step study runs"] : [dict create]}]
    set subjects [subjects $kit $cells]
    set items {}
    foreach subject $subjects {
        foreach item [points $kit $subject] {
            lappend items [list {*}$item $subject]
        }
    }
    set plain [lmap item $items {lrange $item 0 1}]

    # reference first, for the tOUTFast of every load
    set reference_results [dict get [simulate [list reference $reference $plain]] reference]
    set fast [dict create]
    foreach item $plain result $reference_results {
        lassign $item context point
        if {[dict exists $point fast]} {
            dict set fast [list [dict get $context corner name] [dict get $point cell] [dict get $point edge] [dict get $point load]] [dict get $result slew]
        }
    }
    set placed {}
    foreach item $plain {
        lassign $item context point
        if {![dict exists $point fast]} {
            dict set point tof [dict get $fast [list [dict get $context corner name] [dict get $point cell] [dict get $point edge] [dict get $point load]]]
        }
        lappend placed [list $context $point]
    }

    # finer, today and the candidates
    set runs [list finer $finer $placed today $today $placed]
    set named {}
    foreach candidate $candidates {
        lassign $candidate share fast trtol
        lappend named "share $share, fast 1/$fast, trtol $trtol" [list kind slew share $share ladder 4 fast $fast trtol $trtol]
    }
    foreach {name rule} $named {
        lappend runs $name $rule $placed
    }
    set found [simulate $runs]
    dict set found reference $reference_results
    ostic::write_file $store_path $store

    set rows {}
    foreach {name rule} [list reference $reference finer $finer today $today {*}$named] {
        set results [dict get $found $name]
        set against [expr {$name eq "finer" ? $results : $reference_results}]
        set scored [expr {$name eq "finer" ? $reference_results : $results}]
        lassign [score $subjects $items $scored $against $limits] worst where
        set seconds [tcl::mathop::+ {*}[lmap result $results {dict get $result seconds}]]
        set timepoints [tcl::mathop::+ {*}[lmap result $results {dict get $result timepoints}]]
        set saved $ostic::deck::step_rule
        set ostic::deck::step_rule $rule
        set text [ostic::deck::step_setting]
        set ostic::deck::step_rule $saved
        lappend rows [dict create name $name rule $rule text $text worst $worst where $where \
            seconds $seconds timepoints $timepoints points [llength $results]]
    }

    set chosen [choose $rows $limit]
    foreach row $rows {
        if {[dict get $row name] eq "finer"} {
            set convergence [worst_of [dict get $row worst]]
        }
    }
    return [dict create rows $rows chosen $chosen \
        convergence $convergence limit $limit converged $converged labels [lmap subject $subjects {dict get $subject label}] \
        points [llength $items] flow [ostic::deck::step_setting]]
}

# cheapest candidate by timepoints that holds the limit
proc ostic::step::choose {rows limit} {
    set chosen {}
    foreach row $rows {
        if {![string match "share *" [dict get $row name]]} continue
        if {[worst_of [dict get $row worst]] > $limit} continue
        if {$chosen eq "" || [dict get $row timepoints] < [dict get $chosen timepoints]} {
            set chosen $row
        }
    }
    return [expr {$chosen eq "" ? "" : [dict get $chosen name]}]
}

proc ostic::step::worst_of {worst} {
    set value 0.0
    dict for {label measures} $worst {
        dict for {measure ratio} $measures {
            set value [expr {max($value, $ratio)}]
        }
    }
    return $value
}

proc ostic::step::markdown {study command commit} {
    set lines [list "# Time step study" "" \
        "Made by `$command` at commit $commit over [dict get $study points] points: the reference drive of every configuration and the level shifter, both edges, the fast ramp and the kit's fastest and slowest slews, the smallest and largest loads, at the corners of each row below. Each rule is scored against the reference, a step of a thousandth of the guessed output edge (ten times finer than the rule of release 2a), as the worst error over the bound of delay, slew and input charge. The reference is scored against its own halving. CPU is ngspice's analysis time per point on one thread, without the model load. Results are kept in build/study/step-runs.tcl by rule and point, and a run that is kept there is not made again." ""]
    lappend lines "| rule | worst delay | worst slew | worst charge | CPU per point (ms) | timepoints per point |" "|---|---|---|---|---|---|"
    foreach row [dict get $study rows] {
        set measures [dict create delay 0.0 slew 0.0 capacitance 0.0]
        dict for {label worst} [dict get $row worst] {
            dict for {measure value} $worst {
                dict set measures $measure [expr {max([dict get $measures $measure], $value)}]
            }
        }
        set name [dict get $row name]
        lappend lines [format "| %s | %.3f | %.3f | %.3f | %.1f | %.0f |" \
            [expr {$name eq "finer" ? "reference against its halving" : [dict get $row text]}] \
            [dict get $measures delay] [dict get $measures slew] [dict get $measures capacitance] \
            [expr {1000.0 * [dict get $row seconds] / [dict get $row points]}] [expr {double([dict get $row timepoints]) / [dict get $row points]}]]
    }
    lappend lines "" "## Worst points" "" "| rule | measure | ratio | point: the rule's figure against the reference's |" "|---|---|---|---|"
    foreach row [dict get $study rows] {
        dict for {label measures} [dict get $row worst] {
            dict for {measure value} $measures {
                if {![info exists top($measure)] || $value > [lindex $top($measure) 0]} {
                    set top($measure) [list $value [dict get $row where $label $measure]]
                }
            }
        }
        foreach measure {delay slew capacitance} {
            lappend lines [format "| %s | %s | %.3f | %s |" [dict get $row name] [expr {$measure eq "capacitance" ? "charge" : $measure}] {*}$top($measure)]
        }
        array unset top
    }
    lappend lines "" "## Worst error over the bound per subject" ""
    set shown {}
    foreach row [dict get $study rows] {
        if {[dict get $row name] in [list today [dict get $study chosen]]} {
            lappend shown $row
        }
    }
    set header "| subject |"
    set rule_line "|---|"
    foreach row $shown {
        append header " [dict get $row name]: delay | slew | charge |"
        append rule_line "---|---|---|"
    }
    lappend lines $header $rule_line
    foreach label [dict get $study labels] {
        set line "| $label |"
        foreach row $shown {
            foreach measure {delay slew capacitance} {
                append line [format " %.3f |" [dict get $row worst $label $measure]]
            }
        }
        lappend lines $line
    }
    lappend lines ""
    set convergence [dict get $study convergence]
    lappend lines [format "The reference moves by at most %.4f of the bound when its step is halved (limit %.2f)." \
        $convergence [dict get $study converged]]
    if {[dict get $study chosen] eq ""} {
        lappend lines "No candidate holds every measure within [dict get $study limit] of the bound."
    } else {
        lappend lines "The cheapest candidate by timepoints that holds every measure within [dict get $study limit] of the bound is [dict get $study chosen]. The flow runs with: [dict get $study flow]."
    }
    return [join $lines \n]\n
}
