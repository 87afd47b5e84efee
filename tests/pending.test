# Pending rows written by a release run, and the known-miss regions that join every sample
source [file join [file dirname [info script]] common.tcl]

proc miss_record {cell edge tin load delay_ratio slew_ratio} {
    set record [dict create cell $cell from SLEEP to X edge $edge tin $tin load $load]
    foreach figure {delay slew} ratio [list $delay_ratio $slew_ratio] {
        # the table is late by ratio times a 2 ps bound on a 30 ps figure
        dict set record $figure [dict create ngspice 3e-11 table [expr {3e-11 + $ratio * 2e-12}] table_ratio $ratio]
    }
    return $record
}

set cell sky130_fd_sc_hd__lpflow_isobufsrc_8
set records [list \
    [miss_record $cell rise 8.78034e-11 5e-16 0.40 1.62] \
    [miss_record $cell rise 1.22474e-10 5e-16 0.30 1.10] \
    [miss_record $cell fall 1e-11 5e-16 0.20 0.50] \
    [miss_record $cell rise 1e-11 5e-16 0.10 0.90]]

test pending-1 "a release run's row: misses past the bound of the points measured, the worst as its bracket" -body {
    set verdicts [ostic::validate::verdicts $records [dict create [list $cell SLEEP X] 4]]
    ostic::validate::pending_lines tt_050C_1v70 $verdicts $records "bin/ostic validate -all -corner tt_050C_1v70 at 0000000"
} -result {{ostic:liberty:sky130_fd_sc_hd__lpflow_isobufsrc_8/tt_050C_1v70/present    misses in bin/ostic validate -all -corner tt_050C_1v70 at 0000000: SLEEP-X misses at 2 of 4 measured points: [SLEEP-X rise at 87.8034 ps, 0.5 fF] rise slew 33.24 ps in the table against 30.00 ps, 1.62 of the bound}}

test pending-2 "the row reads back as a pending bracket with its recorded ratio, in both orders of the records" -body {
    set results {}
    foreach order [list $records [lreverse $records]] {
        set verdicts [ostic::validate::verdicts $order [dict create [list $cell SLEEP X] 4]]
        set path [file join [temporaryDirectory] pending-2]
        ostic::write_file $path [join [ostic::validate::pending_lines tt_050C_1v70 $verdicts $order "a run"] \n]\n
        set point [lindex [ostic::validate::pending_points $path tt_050C_1v70] 0]
        lappend results [format "%s %s %.6g %.6g %s %s" [dict get $point cell] [dict get $point edge] \
            [dict get $point tin] [dict get $point load] [dict get $point figure] [dict get $point recorded]]
    }
    set results
} -result {{sky130_fd_sc_hd__lpflow_isobufsrc_8 rise 8.78034e-11 5e-16 slew 1.62} {sky130_fd_sc_hd__lpflow_isobufsrc_8 rise 8.78034e-11 5e-16 slew 1.62}}

test pending-3 "a passing cell gets no row" -body {
    set passing [list [miss_record $cell rise 1e-11 5e-16 0.10 0.90]]
    ostic::validate::pending_lines tt_050C_1v70 [ostic::validate::verdicts $passing [dict create [list $cell SLEEP X] 1]] $passing "a run"
} -result {}

test pending-4 "a bracket's region: its slew and the slews halfway to its neighbours in the release lattice" -body {
    # isobufsrc_8 slews 10, 23.05, 53.13, 122.5 ps and their midpoints 16.53, 38.09, 87.80 ps:
    # 87.80 lies between 53.13 and 122.5, so (87.80 + 53.13) / 2 = 70.47 and (87.80 + 122.5) / 2 = 105.1;
    # 10 ps is the smallest slew, so only (10 + 16.53) / 2 = 13.26
    set path [file join [temporaryDirectory] pending-4]
    ostic::write_file $path [join [list \
        "ostic:liberty:$cell/tt_100C_1v80/present    misses: \[SLEEP-X rise at 87.8034 ps, 0.5 fF\] rise slew 30.72 ps in the table against 33.96 ps, 1.62 of the bound" \
        "ostic:liberty:$cell/tt_085C_1v62/present    misses: \[A-X fall at 10 ps, 30.5088 fF\] fall delay 9 ps in the table against 12 ps, 1.50 of the bound" \
        "ostic:liberty:sky130_fd_sc_hd__lpflow_clkinvkapwr_1/tt_085C_1v62/present    misses: \[A-Y fall at 10 ps, 1 fF\] fall delay 9 ps in the table against 12 ps, 1.50 of the bound"] \n]\n
    set context [ostic::kit::context sky130hd tt_025C_1v80]
    lmap point [ostic::validate::known_points $path $context [list $cell]] {
        format "%s %s %.4g %.6g" [dict get $point from] [dict get $point edge] [expr {[dict get $point tin] * 1e12}] [expr {[dict get $point load] * 1e15}]
    }
} -result {{A fall 10 30.5088} {A fall 13.26 30.5088} {SLEEP rise 87.8 0.5} {SLEEP rise 70.47 0.5} {SLEEP rise 105.1 0.5}}

test pending-5 "a corner outside the specification holds every pending point of its cells, from every corner" -body {
    set pending [file join $project_home signoff pending]
    set context [ostic::kit::context sky130hd $ostic::corner::other]
    set cells [ostic::cells::default_cells sky130hd]
    set planned [dict create]
    foreach point [ostic::validate::plan $context $cells {} sample [ostic::validate::known_points $pending $context $cells]] {
        dict set planned [ostic::validate::point_key $point] 1
    }
    set missing {}
    set count 0
    foreach corner [ostic::corner::specified [file join $project_home signoff ostic.limits.toml]] {
        foreach point [ostic::validate::pending_points $pending $corner] {
            incr count
            if {![dict exists $planned [ostic::validate::point_key $point]]} {
                lappend missing [ostic::validate::point_key $point]
            }
        }
    }
    list [expr {$count > 0}] $missing
} -result {1 {}}

test pending-6 "a pending point that repeats a sample point is planned once" -body {
    set context [ostic::kit::context sky130hd tt_025C_1v80]
    set name sky130_fd_sc_hd__lpflow_clkinvkapwr_1
    set grid [ostic::calibrate::grid $context $name A]
    lassign [lindex [ostic::validate::listed_points $grid] 0] tin load
    set repeat [dict create cell $name from A to Y edge rise tin $tin load $load figure slew recorded 1.5]
    set other [dict create cell $name from A to Y edge rise tin 1e-10 load $load figure slew recorded 1.5]
    set plain [llength [ostic::validate::plan $context [list $name] {} sample]]
    list [expr {[llength [ostic::validate::plan $context [list $name] {} sample [list $repeat $repeat]]] - $plain}] \
        [expr {[llength [ostic::validate::plan $context [list $name] {} sample [list $repeat $other]]] - $plain}]
} -result {0 1}

test pending-7 "neighbours: a value within 1e-5 of a listed one is that one, and just past it is not" -body {
    list [ostic::validate::neighbours 100.0009 {50.0 100.0 200.0}] [ostic::validate::neighbours 100.002 {50.0 100.0 200.0}] \
        [ostic::validate::neighbours 99.998 {50.0 100.0 200.0}] [ostic::validate::neighbours 50.0 {50.0 100.0}] \
        [ostic::validate::neighbours 300.0 {50.0 100.0}]
} -result {{50.0 200.0} {100.0 200.0} {50.0 100.0} 100.0 100.0}

cleanupTests
