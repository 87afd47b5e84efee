# Runner and cache, with ngspice
source [file join [file dirname [info script]] common.tcl]

set context [ostic::kit::context sky130hd tt_025C_1v80]
proc inverter_point {edge tin load} {
    return [dict create cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2 from A to Y edge $edge tin $tin load $load]
}
set first [list [inverter_point fall 31e-12 1.11e-15] [inverter_point rise 31e-12 1.11e-15] [inverter_point fall 310e-12 11.1e-15]]

test run-1 "a cold run simulates each point once, duplicates included, after the four fast ramps of its cell" -body {
    # the fast ramps may be cached by an earlier test file
    set fresh 0
    foreach point [ostic::calibrate::fast_points $context sky130_fd_sc_hd__lpflow_clkinvkapwr_2] {
        if {![dict size [ostic::run::cache_read [ostic::run::key $context $point]]]} {
            incr fresh
        }
    }
    set before [dict get [ostic::run::counters] simulated]
    set results [ostic::run::points $context [concat $first [lrange $first 0 0]]]
    list [expr {[dict get [ostic::run::counters] simulated] - $before - $fresh}] [llength $results] \
        [expr {[lindex $results 0] eq [lindex $results 3]}] [dict exists [lindex $results 1] delay]
} -result {3 4 1 1}

test run-2 "one added point reruns one point only" -body {
    set before [ostic::run::counters]
    ostic::run::points $context [concat $first [list [inverter_point rise 310e-12 11.1e-15]]]
    set after [ostic::run::counters]
    list [expr {[dict get $after simulated] - [dict get $before simulated]}] \
        [expr {[dict get $after cached] - [dict get $before cached]}]
} -result {1 3}

test run-3 "an entry without its end marker is run again" -body {
    set cell [ostic::run::cell $context sky130_fd_sc_hd__lpflow_clkinvkapwr_2]
    set key [ostic::run::key $context [lindex $first 2]]
    set path [ostic::run::cache_path $key]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [expr {[string first "\nend" $text] - 1}]]
    close $channel
    set before [dict get [ostic::run::counters] simulated]
    set result [lindex [ostic::run::points $context [lrange $first 2 2]] 0]
    list [expr {[dict get [ostic::run::counters] simulated] - $before}] [dict exists $result slew] \
        [string match "*\nend\n" [read [set channel [open $path r]]][close $channel]]
} -result {1 1 1}

test run-4 "the key follows the point, not the checkout" -body {
    set cell [ostic::run::cell $context sky130_fd_sc_hd__lpflow_clkinvkapwr_2]
    set a [ostic::run::key $context [lindex $first 0]]
    set b [ostic::run::key $context [lindex $first 1]]
    set text [ostic::deck::text $context $cell [list [dict merge [lindex $first 0] {tof 20e-12}]] 1]
    list [expr {$a ne $b}] [string match "*$::project_home*" $text] [regexp {set num_threads=1} $text]
} -result {1 0 1}

test run-5 "a simulator that stops half-way voids the rest, each with its deck kept" -body {
    set path $::env(PATH)
    set ::env(PATH) [case crashing]:$path
    try {
        set results [ostic::run::points $context [lmap load {2.2e-15 3.3e-15 4.4e-15} {
            dict merge [inverter_point fall 47e-12 $load] {tof 20e-12}}]]
    } finally {
        set ::env(PATH) $path
    }
    list [dict exists [lindex $results 0] slew] [dict get [lindex $results 1] void] \
        [dict get [lindex $results 2] void] [file exists [dict get [lindex $results 2] deck]]
} -result {1 {a measure failed: ostic point 1 1.0E-10} {no result line} 1}

test run-6 "a garbled point fails before any run" -body {
    ostic::run::points $context [list [inverter_point fall 47e-12 -2e-15]]
} -returnCodes error -match glob -result {*negative*}

test run-7 "an entry edited to a plausible wrong value is run again, and the result is the first one" -body {
    set cell [ostic::run::cell $context sky130_fd_sc_hd__lpflow_clkinvkapwr_2]
    set point [lindex $first 0]
    set before [lindex [ostic::run::points $context [list $point]] 0]
    set path [ostic::run::cache_path [ostic::run::key $context $point]]
    set text [ostic::read_file $path "cache entry"]
    regexp -line {^thigh (\S+)$} $text -> thigh
    ostic::write_file $path [regsub -line {^thigh \S+$} $text "thigh [expr {$thigh * 1.05}]"]
    set simulated [dict get [ostic::run::counters] simulated]
    set after [lindex [ostic::run::points $context [list $point]] 0]
    list [expr {[dict get [ostic::run::counters] simulated] - $simulated}] [expr {$before eq $after}]
} -result {1 1}

test run-8 "an entry holds the raw measures, and figures are derived from them on every reading" -body {
    set cell [ostic::run::cell $context sky130_fd_sc_hd__lpflow_clkinvkapwr_2]
    set point [lindex $first 1]
    set before [lindex [ostic::run::points $context [list $point]] 0]
    set names [lmap line [split [ostic::read_file [ostic::run::cache_path [ostic::run::key $context $point]] "entry"] \n] {
        lindex $line 0}]
    # a slew doubled in measurement shows at once on a warm cache
    rename ostic::measure::figures real_figures
    proc ostic::measure::figures {args} {
        set figures [real_figures {*}$args]
        dict set figures slew [expr {2.0 * [dict get $figures slew]}]
        return $figures
    }
    try {
        set simulated [dict get [ostic::run::counters] simulated]
        set doubled [lindex [ostic::run::points $context [list $point]] 0]
    } finally {
        rename ostic::measure::figures {}
        rename real_figures ostic::measure::figures
    }
    list $names [expr {[dict get [ostic::run::counters] simulated] - $simulated}] \
        [format %.6f [expr {[dict get $doubled slew] / [dict get $before slew]}]]
} -result {{key tin tout tlow thigh charge reach_far reach_delay digest end {}} 0 2.000000}

test run-12 "a deck that spans corners by alter and option temp gives each point what a fresh deck at its own corner gives" -body {
    set hot [ostic::kit::context sky130hd tt_085C_1v62]
    set gate [dict create cell sky130_fd_sc_hd__lpflow_isobufsrc_1 from A to X edge rise tin 80e-12 load 3e-15 tof 30e-12]
    # SLEEP to X holds A at the supply, so its side source moves with the corner
    set sleep [dict create cell sky130_fd_sc_hd__lpflow_isobufsrc_1 from SLEEP to X edge fall tin 80e-12 load 3e-15 tof 30e-12]
    set inverter [dict merge [inverter_point fall 200e-12 5e-15] {tof 30e-12}]
    set items [list [list $context $gate] [list $hot $gate] [list $hot $inverter] \
        [list $context $inverter] [list $context $sleep] [list $hot $sleep]]
    set folder [file join [tcltest::temporaryDirectory] span]
    file mkdir $folder
    set decks [list [ostic::deck::span [lrange $items 0 1]] [ostic::deck::span [lrange $items 2 3]] [ostic::deck::span [lrange $items 4 5]]]
    foreach item $items {
        lassign $item corner point
        lappend decks [ostic::deck::text $corner [ostic::run::cell $corner [dict get $point cell]] [list $point]]
    }
    set raws {}
    foreach deck $decks count {2 2 2 1 1 1 1 1 1} {
        ostic::write_file [file join $folder deck.sp] $deck
        set output [exec ngspice -b [file join $folder deck.sp] 2>@1]
        lappend raws {*}[dict values [ostic::measure::parse $output $count]]
    }
    lassign $raws a b c d e f g h i j k l
    # the spanned decks switch supplies, the side inputs and temperature both ways
    list [expr {$a eq $g}] [expr {$b eq $h}] [expr {$c eq $i}] [expr {$d eq $j}] [expr {$e eq $k}] [expr {$f eq $l}] \
        [expr {$a ne $b}] [expr {$c ne $d}] [expr {$e ne $f}] \
        [regexp -all {alter vside} [lindex $decks 0]] [regexp -all {option temp=85} [lindex $decks 0]] [regexp -all {option temp=25} [lindex $decks 1]] \
        [regexp -all {alter vsidea dc = 1.62} [lindex $decks 2]]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

test run-13 "misses of one section, cell and arc share a deck whatever their corner; another section or arc does not" -body {
    set hot [ostic::kit::context sky130hd tt_085C_1v62]
    set slow [ostic::kit::context sky130hd ss_100C_1v60]
    set misses {}
    foreach corner [list $context $hot $slow $context] point [list [lindex $first 0] [lindex $first 2] [lindex $first 0] \
            [dict create cell sky130_fd_sc_hd__lpflow_isobufsrc_1 from A to X edge rise tin 80e-12 load 3e-15]] {
        lappend misses [dict create key k[llength $misses] point $point context $corner]
    }
    lsort [lmap batch [ostic::run::batches $misses 1] {lmap miss $batch {dict get $miss key}}]
} -result {{k0 k1} k2 k3}

test run-14 "a spanned deck of two model sections fails" -body {
    set slow [ostic::kit::context sky130hd ss_100C_1v60]
    set point [dict merge [lindex $first 0] {tof 20e-12}]
    catch {ostic::deck::span [list [list $context $point] [list $slow $point]]} message
    set message
} -result {a deck spans one model section, not tt and ss}

test run-15 "deck sizes: a small stage one deck per worker, a large one about three per worker, at most 240 points" -body {
    # 12 on 6: 4 at least, so 3 decks; 100 on 6: 17 each, one per worker; 601 on 6: a third per
    # worker is 34, raised to 40, so 16 decks of 38; 2000 on 2: 334 capped at 240, so 9 of 223
    set sizes {}
    foreach {total count} {12 6 100 6 601 6 2000 2 9920 2} {
        set misses {}
        for {set i 0} {$i < $total} {incr i} {
            lappend misses [dict create key k$i point [lindex $first 0] context $context]
        }
        set batches [ostic::run::batches $misses $count]
        lappend sizes [llength $batches] [tcl::mathfunc::max {*}[lmap batch $batches {llength $batch}]]
    }
    set sizes
} -result {3 4 6 17 16 38 9 223 42 237}

test run-9 "the key covers every model file that the section reads, and the whole simulator version" -body {
    set models [dict get $context models]
    set files [ostic::deck::model_files $models tt]
    list [expr {[llength [lsearch -all $files *libs.ref/sky130_fd_pr/spice/*]] > 10}] \
        [expr {[lsearch $files */combined/corners/tt.spice] >= 0}] [expr {[lsearch $files */corners/ss.spice] >= 0}] \
        [expr {[ostic::deck::models_digest $models tt] ne [ostic::deck::models_digest $models ss]}] \
        [string match "ngspice-45 : *|*" [ostic::deck::simulator_version]]
} -result {1 1 0 1 1}

test run-10 "runs are distinct deck keys: a point shared by two stages counts once, in the first" -body {
    set name sky130_fd_sc_hd__lpflow_clkinvkapwr_2
    set arc [lindex [dict get [ostic::run::cell $context $name] arcs] 0]
    set shared [ostic::calibrate::point $name $arc rise 1e-10 1e-15]
    set fast [list $shared [ostic::calibrate::point $name $arc fall 1e-10 1e-15]]
    # the same point again, with its load written another way, and one point of its own; the
    # cell's four fast ramps, which set the step of every point here, count with the first stage
    set column [list [ostic::calibrate::point $name $arc rise 1e-10 1.0e-15] [ostic::calibrate::point $name $arc rise 2e-10 1e-15]]
    list [ostic::calibrate::run_counts $context [concat $fast $column]] \
        [ostic::calibrate::stage_counts $context [dict create fast $fast column $column]] \
        [ostic::calibrate::stage_counts $context [dict create column $column fast $fast]]
} -result {{sky130_fd_sc_hd__lpflow_clkinvkapwr_2 7} {sky130_fd_sc_hd__lpflow_clkinvkapwr_2 {fast 6 column 1}} {sky130_fd_sc_hd__lpflow_clkinvkapwr_2 {column 6 fast 1}}}

test run-11 "tally: each set counts the keys that no earlier set holds" -body {
    ostic::run::tally {{a {k1 k2} b {k3}} {a {k2 k4} c {k1}} {a {k4}}}
} -result {{a 2 b 1} {a 1 c 0} {a 0}}

cleanupTests
