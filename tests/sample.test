# CI's sample of cells and its signoff configuration
source [file join [file dirname [info script]] common.tcl]

set clkinv [lmap drive {1 2 4 8 16} {format sky130_fd_sc_hd__lpflow_clkinvkapwr_%d $drive}]
set isobuf [lmap drive {1 2 4 8 16} {format sky130_fd_sc_hd__lpflow_isobufsrc_%d $drive}]

# nominal model of two families, each a configuration or two, as the calibration writes it
proc small_model {} {
    set configurations [dict create \
        inv/a [dict create family inv cells {inv_1} reference inv_1] \
        inv/b [dict create family inv cells {inv_2 inv_4} reference inv_4] \
        iso/a [dict create family iso cells {iso_1 iso_2} reference iso_2]]
    set families [dict create inv {reference inv/b configurations {inv/a inv/b}} iso {reference iso/a configurations iso/a}]
    set cells [dict create inv_1 {} inv_2 {} inv_4 {} iso_1 {} iso_2 {}]
    return [dict create configurations $configurations families $families cells $cells commit abc]
}

test sample-1 "CI's sample is the clkinvkapwr family, and the rest is every other default cell" -body {
    lassign [ostic::corner::sample sky130hd {}] sampled rest
    list [expr {$sampled eq $clkinv}] [expr {$rest eq $isobuf}]
} -result {1 1}

test sample-2 "a cell with a pending row outside the sample fails, in either order of the rows" -body {
    list [catch {ostic::corner::sample sky130hd [list [lindex $clkinv 0] [lindex $isobuf 2]]} one] $one \
        [catch {ostic::corner::sample sky130hd [list [lindex $isobuf 2] [lindex $clkinv 0]]}] \
        [catch {ostic::corner::sample sky130hd [list [lindex $clkinv 3]]}]
} -result {1 {sky130_fd_sc_hd__lpflow_isobufsrc_4 has a row in signoff/pending but is not in CI's sample (lpflow_clkinvkapwr)} 1 0}

test sample-3 "a subset keeps whole families: one drive of a family keeps all its configurations" -body {
    set model [ostic::corner::restrict [small_model] {inv_2}]
    list [dict keys [dict get $model configurations]] [dict keys [dict get $model families]] [dict keys [dict get $model cells]] \
        [dict get $model commit]
} -result {{inv/a inv/b} inv {inv_1 inv_2 inv_4} abc}

test sample-4 "every cell keeps the model whole, and a cell of each family keeps both" -body {
    set whole [small_model]
    list [expr {[ostic::corner::restrict $whole {inv_1 inv_2 inv_4 iso_1 iso_2}] eq $whole}] \
        [dict keys [dict get [ostic::corner::restrict $whole {iso_1 inv_4}] families]]
} -result {1 {inv iso}}

test sample-5 "signoff/ci.toml reads the sample's own libraries at every corner but the nominal one" -body {
    lassign [ostic::corner::sample sky130hd {}] sampled
    set root [ostic::cells_root sky130hd $sampled]
    set subset [file tail $root]
    set text [ostic::read_file [file join $project_home signoff ci.toml] "CI's signoff configuration"]
    set found [regexp -all -inline {lib = \["([^"]+)"\]} $text]
    set paths [lmap {- path} $found {set path}]
    list [lindex $paths 0] [lmap path [lrange $paths 1 end] {expr {[string match "build/subsets/$subset/lib/*" $path]}}] \
        [llength [regexp -all -inline {\[\[fault\]\]} $text]] \
        [expr {[llength [regexp -all -inline {\[\[fault\]\]} $text]] == [llength [regexp -all -inline {\[\[fault\]\]} [ostic::read_file [file join $project_home signoff ostic.toml] "release configuration"]]]}]
} -result {build/lib/tt_025C_1v80/*.lib {1 1 1} 5 1}

test sample-6 "CI's rows may name cells by a pattern, and our gates read the release rows alone" -body {
    list [llength [ostic::pending_rows [case pending_rows]]] [ostic::liberty::left_out [case pending_rows] tt_100C_1v80] \
        [catch {ostic::pending_rows [case pending_pattern]} message] $message
} -result {5 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 1 {pending_pattern: unreadable row at line 2: ostic:liberty:sky130_fd_sc_hd__lpflow_isobufsrc_*/tt_100C_1v80/present    every isobufsrc drive}}

cleanupTests
