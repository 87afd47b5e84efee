# Saved grid calibration: the inputs digest, the reuse decision and the count of grid runs
source [file join [file dirname [info script]] common.tcl]

set folder [file join [temporaryDirectory] gridsave]
file mkdir $folder

# Stand-ins: a model file with a tt section, a nominal model and one netlist
proc stand_in_models {name text} {
    set path [file join $::folder $name models.spice]
    ostic::write_file $path "* stand-in models\n.lib tt\n$text\n.endl tt\n"
    return $path
}

set context [ostic::kit::context sky130hd tt_025C_1v80]
dict set context models [stand_in_models first ".param width=1.0"]
set nominal_path [file join $folder nominal.tcl]
ostic::write_file $nominal_path "corner {name tt_025C_1v80 process tt} commit c1\n"
set netlists [dict create cell_a ".subckt cell_a A Y\nX1 A Y n1 n2 nfet w=1\n.ends"]

# inputs whose digests differ
proc changed {before after} {
    lmap name [dict keys $before] {
        if {[dict get $before $name] eq [dict get $after $name]} continue
        set name
    }
}

test gridsave-1 "the inputs digest is the same when nothing changes, and the inputs name every part of the grid" -body {
    set first [ostic::corner::grid_inputs $context $nominal_path $netlists]
    set second [ostic::corner::grid_inputs $context $nominal_path $netlists]
    set names [dict keys $first]
    list [expr {[ostic::corner::inputs_digest $first] eq [ostic::corner::inputs_digest $second]}] [changed $first $second] \
        [lmap name {"nominal model" "model files" simulator "step rule" supplies temperatures "netlist cell_a"
            "liberty sky130_fd_sc_hd__tt_025C_1v80.lib" "file lib/ostic/corner.tcl" "file lib/ostic/grid.tcl" "file decks/arc.sp.tpl"} {
            expr {$name in $names}
        }] [expr {$names eq [lsort $names]}]
} -result {1 {} {1 1 1 1 1 1 1 1 1 1 1} 1}

test gridsave-2 "a changed cell netlist changes the digest" -body {
    set before [ostic::corner::grid_inputs $context $nominal_path $netlists]
    set after [ostic::corner::grid_inputs $context $nominal_path [dict create cell_a ".subckt cell_a A Y\nX1 A Y n1 n2 nfet w=2\n.ends"]]
    list [expr {[ostic::corner::inputs_digest $before] ne [ostic::corner::inputs_digest $after]}] [changed $before $after]
} -result {1 {{netlist cell_a}}}

test gridsave-3 "changed model files change the digest" -body {
    set before [ostic::corner::grid_inputs $context $nominal_path $netlists]
    set other [dict replace $context models [stand_in_models second ".param width=1.1"]]
    set after [ostic::corner::grid_inputs $other $nominal_path $netlists]
    list [expr {[ostic::corner::inputs_digest $before] ne [ostic::corner::inputs_digest $after]}] [changed $before $after]
} -result {1 {{model files}}}

test gridsave-4 "a changed step rule changes the digest" -body {
    set before [ostic::corner::grid_inputs $context $nominal_path $netlists]
    set rule [ostic::deck::step_setting]
    rename ostic::deck::step_setting ostic::deck::kept_step_setting
    proc ostic::deck::step_setting {} {
        return "step: a fiftieth of the guessed output edge"
    }
    try {
        set after [ostic::corner::grid_inputs $context $nominal_path $netlists]
    } finally {
        rename ostic::deck::step_setting {}
        rename ostic::deck::kept_step_setting ostic::deck::step_setting
    }
    list [expr {[ostic::corner::inputs_digest $before] ne [ostic::corner::inputs_digest $after]}] [changed $before $after] \
        [expr {[ostic::deck::step_setting] eq $rule}]
} -result {1 {{step rule}} 1}

test gridsave-5 "a changed nominal model changes the digest" -cleanup {
    ostic::write_file $nominal_path "corner {name tt_025C_1v80 process tt} commit c1\n"
} -body {
    set before [ostic::corner::grid_inputs $context $nominal_path $netlists]
    ostic::write_file $nominal_path "corner {name tt_025C_1v80 process tt} commit c2\n"
    set after [ostic::corner::grid_inputs $context $nominal_path $netlists]
    list [expr {[ostic::corner::inputs_digest $before] ne [ostic::corner::inputs_digest $after]}] [changed $before $after]
} -result {1 {{nominal model}}}

test gridsave-6 "the digest of a named list by hand, in any order" -body {
    # printf 'a 1\nb 2' | sha256sum
    list [ostic::corner::inputs_digest {b 2 a 1}] [expr {[ostic::corner::inputs_digest {a 1 b 2}] eq [ostic::corner::inputs_digest {b 2 a 1}]}]
} -result {4ef55c4d7168c5b14453c2bb63e3454be92d2faf69959a8ae5384deafb2dac4e 1}

# a saved grid with every key that predict takes
set inputs [dict create "model files" m1 "netlist cell_a" n1 "nominal model" d1]
set digest [ostic::corner::inputs_digest $inputs]
set saved [dict create kit sky130hd process tt nominal tt_025C_1v80 base_vdd 1.8 base_temp 25.0 base_figures {} \
    inverter cell_a forms {} ratios {} kfactors {} points {} run_keys {} grid {} form {{} {}} \
    nominal_digest d1 commit c1 inputs_digest $digest inputs $inputs]

test gridsave-7 "a saved grid of the same inputs is reused" -body {
    set path [file join $folder equal.grid.tcl]
    ostic::write_file $path $saved\n
    set decision [ostic::corner::saved_grid $path $digest $inputs]
    list [dict keys $decision] [dict get $decision calibration commit] [dict get $decision calibration nominal_digest]
} -result {calibration c1 d1}

test gridsave-8 "no saved grid, a garbled one, one without its digest, and one that lacks a key are run again, each with its reason" -body {
    set results {}
    set path [file join $folder refused.grid.tcl]
    file delete $path
    lappend results [ostic::corner::saved_grid $path $digest $inputs]
    foreach text [list "kit sky130hd process \{tt" "kit sky130hd process" [dict remove $saved inputs_digest] [dict remove $saved grid form]] {
        ostic::write_file $path $text\n
        lappend results [ostic::corner::saved_grid $path $digest $inputs]
    }
    set results
} -result {{reason {no saved grid}} {reason {the saved grid does not read as a dict}} {reason {the saved grid does not read as a dict}} {reason {the saved grid has no inputs digest}} {reason {the saved grid lacks grid, form}}}

test gridsave-9 "a saved grid of other inputs is run again, naming the inputs that changed" -body {
    set path [file join $folder other.grid.tcl]
    ostic::write_file $path $saved\n
    set now [dict replace $inputs "netlist cell_a" n2 "netlist cell_b" n3]
    set changed [ostic::corner::saved_grid $path [ostic::corner::inputs_digest $now] $now]
    # a digest that its named inputs do not explain
    set unexplained [ostic::corner::saved_grid $path [string repeat 0 64] $inputs]
    list $changed $unexplained
} -result {{reason {the saved grid's inputs differ: netlist cell_a, netlist cell_b}} {reason {the saved grid's inputs digest differs, though none of its named inputs does}}}

test gridsave-10 "grid runs counted from the plan by hand, and the note that gives them" -setup {
    set kept [list $ostic::sensitivity::supplies $ostic::sensitivity::temperatures]
    set ostic::sensitivity::supplies {1.60 1.80}
    set ostic::sensitivity::temperatures {-40 25 125}
} -cleanup {
    lassign $kept ostic::sensitivity::supplies ostic::sensitivity::temperatures
} -body {
    set large sky130_fd_sc_hd__lpflow_clkinvkapwr_16
    set isolation sky130_fd_sc_hd__lpflow_isobufsrc_16
    set tof [list [dict create cell $large from A to Y edge fall tin 1e-12 load 1e-15] \
        [dict create cell $large from A to Y edge rise tin 1e-12 load 1e-15]]
    # the second configuration repeats the first's rise run, which runs once
    set plan [dict create \
        clk [dict create reference $large pins {A Y} tof $tof \
            edges [dict create fall {{column 1.0 1e-15} {column 2.0 1e-15} {window 3.0 1e-15}} rise {{column 1.0 1e-15} {column 2.0 1e-15}}]] \
        iso [dict create reference $isolation pins {A X} \
            tof [list [lindex $tof 1] [dict create cell $isolation from A to X edge fall tin 1e-12 load 2e-15]] \
            edges [dict create fall {} rise {{upper 4.0 2e-15}}]]]
    set count [ostic::corner::grid_count $context sky130_fd_sc_hd__lpflow_clkinvkapwr_1 $plan \
        $ostic::sensitivity::supplies $ostic::sensitivity::temperatures]
    # 6 corners; fast: the inverter's 4 and 3 tOUTFast runs, 42; columns: 3 + 2 + 0 + 1, 36
    list $count [ostic::corner::running_note {corners 20 fast 1680 columns 9920 total 11600} "no saved grid"]
} -result {{corners 6 fast 42 columns 36 total 78} {grid: running 11,600 points at 20 corners (1,680 fast ramps, 9,920 column points), because no saved grid}}

file delete -force $folder
cleanupTests
