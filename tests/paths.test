# Timed paths: netlist, SPEF and SDC readers, sensitisation, the path gate, OpenSTA and ngspice
source [file join [file dirname [info script]] common.tcl]

set context [ostic::kit::context sky130hd tt_025C_1v80]
set header [dict get $context header]

proc path_record {from error {void ""}} {
    set record [dict create from $from from_edge rise to y to_edge fall sta 1e-10]
    if {$void ne ""} {
        dict set record void $void
    } else {
        dict set record error_pct $error
    }
    return $record
}

test paths-1 "a mapped netlist: bit-blasted ports and instance pins" -body {
    set netlist [ostic::paths::read_netlist [case hand_sum.v]]
    list [dict get $netlist top] [dict get $netlist ports] [dict get $netlist instances u2]
} -result {hand_sum {a input s input y output} {cell sky130_fd_sc_hd__lpflow_clkinvkapwr_1 pins {A n1 Y y}}}

test paths-2 "an assign joins an inner net to its port" -body {
    set netlist [ostic::paths::read_netlist [case joined_nets.v]]
    list [dict get $netlist instances u1 pins X] [dict get $netlist instances u2 pins A]
} -result {y y}

test paths-3 "a statement the reader does not know fails with its line" -body {
    ostic::paths::read_netlist [case garbled_netlist.v]
} -returnCodes error -match glob -result {garbled_netlist.v: unreadable statement near line 9: always*}

test paths-4 "wire of each net by hand: 1 fF and 1 fF a sink; every sink hangs off its driver in the SPEF" -body {
    set netlist [ostic::paths::read_netlist [case joined_nets.v]]
    set wires [ostic::paths::wires $netlist $context]
    set spef [ostic::paths::spef $netlist $context $wires]
    # y drives u2/A and the port y: 3 fF
    list [lmap net {a s y z} {format %.3g [expr {[dict get $wires $net] * 1e15}]}] \
        [regexp {\*D_NET y 3.0000\n\*CONN\n\*I u1:X O\n\*I u2:A I\n\*P y O\n\*CAP\n1 u1:X 3.0000\n\*RES\n1 u1:X u2:A 1\n2 u1:X y 1\n\*END} $spef]
} -result {{2 2 3 2} 1}

test paths-5 "constraints in SI units" -body {
    set netlist [ostic::paths::read_netlist [case hand_sum.v]]
    set conditions [ostic::paths::read_sdc [case hand_sum.sdc] $netlist $header]
    list [lmap {port value} [dict get $conditions slews] {list $port [format %.3g $value]}] \
        [lmap {port value} [dict get $conditions loads] {list $port [format %.3g $value]}]
} -result {{{a 5e-11} {s 5e-11}} {{y 1e-14}}}

test paths-6 "an SDC command outside the subset fails" -body {
    ostic::paths::read_sdc [case sdc_unknown.sdc] [ostic::paths::read_netlist [case hand_sum.v]] $header
} -returnCodes error -match glob -result {sdc_unknown.sdc: invalid command name "set_driving_cell"}

test paths-7 "an output without a load and an input delay other than 0 fail" -body {
    set netlist [ostic::paths::read_netlist [case hand_sum.v]]
    list [catch {ostic::paths::read_sdc [case sdc_no_load.sdc] $netlist $header} first] $first \
        [catch {ostic::paths::read_sdc [case sdc_input_delay.sdc] $netlist $header} second] $second
} -result {1 {sdc_no_load.sdc: output y has no set_load} 1 {sdc_input_delay.sdc: input a needs an input delay of 0, which the playback assumes}}

test paths-8 "a garbled arrival and a path without its end fail" -body {
    list [catch {ostic::paths::read_paths [case paths_garbled.txt]} first] $first \
        [catch {ostic::paths::read_paths [case paths_unended.txt]} second] $second
} -result {1 {paths_garbled.txt line 6: '1.37e-1O' is not a number} 1 {paths_unended.txt: the last path has no end}}

test paths-9 "cell functions by hand, and an operator the reader does not know" -body {
    set netlist [ostic::paths::read_netlist [case hand_sum.v]]
    set table {}
    foreach {a s} {0 0 0 1 1 0 1 1} {
        set values [ostic::paths::evaluate $netlist $context [dict create a $a s $s]]
        lappend table [dict get $values n1][dict get $values y]
    }
    list $table [catch {ostic::paths::expression "A'"} message] $message
} -result {{01 01 10 01} 1 {function 'A'' has an operator that is not read}}

test paths-10 "side inputs hold the other pin of the isolation cell at its passing level" -body {
    set netlist [ostic::paths::read_netlist [case hand_sum.v]]
    set through_a [dict create index 0 from a from_edge rise to y to_edge fall arrival 1e-10 points \
        {{a rise 0} {u1/A rise 0} {u1/X rise 1e-10} {u2/A rise 1e-10} {u2/Y fall 1e-10} {y fall 1e-10}}]
    set through_s [dict create index 1 from s from_edge rise to y to_edge rise arrival 1e-10 points \
        {{s rise 0} {u1/SLEEP rise 0} {u1/X fall 1e-10} {u2/A fall 1e-10} {u2/Y rise 1e-10} {y rise 1e-10}}]
    list [ostic::paths::side_inputs $through_a $netlist $context] [ostic::paths::side_inputs $through_s $netlist $context]
} -result {{s 0} {a 1}}

test paths-11 "a path whose edges no input state gives fails" -body {
    set netlist [ostic::paths::read_netlist [case hand_sum.v]]
    set wrong [dict create index 2 from a from_edge rise to y to_edge rise arrival 1e-10 points \
        {{a rise 0} {u1/A rise 0} {u1/X rise 1e-10} {u2/A rise 1e-10} {u2/Y rise 1e-10} {y rise 1e-10}}]
    ostic::paths::side_inputs $wrong $netlist $context
} -returnCodes error -result {path 2 from a: no side inputs make it switch}

test paths-12 "the 10% bound at the limit and just past it, both signs" -body {
    list [ostic::paths::passes [ostic::paths::error_pct 110e-12 100e-12]] \
        [ostic::paths::passes [ostic::paths::error_pct 110.01e-12 100e-12]] \
        [ostic::paths::passes [ostic::paths::error_pct 90e-12 100e-12]] \
        [ostic::paths::passes [ostic::paths::error_pct 89.99e-12 100e-12]] \
        [format %.3f [ostic::paths::error_pct 95e-12 100e-12]]
} -result {1 0 1 0 -5.000}

test paths-13 "an ngspice delay that is not positive fails" -body {
    ostic::paths::error_pct 1e-10 0.0
} -returnCodes error -match glob -result {ngspice path delay 0 s is not positive}

test paths-14 "gate: an unlisted miss and a void path fail, a pass passes" -body {
    set result [dict create sdf_failures {} records [list [path_record a 9.9] [path_record b -10.2] [path_record c 0 "no result line"]]]
    ostic::paths::gate $result {}
} -result {{path b rise y fall misses: -10.20% against ngspice} {path c rise y fall is void: no result line}}

test paths-15 "gate: a listed miss holds its figure, fails when it grows, passes or goes void" -body {
    set listed [dict create {a rise y fall} 12.0 {b rise y fall} 12.0 {c rise y fall} 12.0 {d rise y fall} 12.0 {e rise y fall} 12.0]
    set result [dict create sdf_failures {} records [list [path_record a 11.5] [path_record b 12.5] \
        [path_record c 4.0] [path_record d 0 "no result line"]]]
    ostic::paths::gate $result $listed
} -result {{path b rise y fall misses by 12.50%, more than its listed 12.0%} {path c rise y fall is a listed miss of 12.0% but now passes at 4.00%; remove it from the list} {path d rise y fall is a listed miss of 12.0% but is void: no result line} {listed miss path e rise y fall was not timed}}

test paths-16 "SDF read back: a few femtoseconds pass, a doubled delay and another path fail" -body {
    set points {{a rise 0} {u1/X rise 1e-10} {y rise 1e-10}}
    set first [list [dict create index 0 from a from_edge rise to y to_edge rise arrival 1.000e-10 points $points] \
        [dict create index 1 from a from_edge fall to y to_edge fall arrival 1.000e-10 points $points] \
        [dict create index 2 from s from_edge rise to y to_edge rise arrival 1.000e-10 points $points]]
    set again [list [dict create index 0 from a from_edge rise to y to_edge rise arrival 1.00002e-10 points $points] \
        [dict create index 1 from a from_edge fall to y to_edge fall arrival 2.000e-10 points $points] \
        [dict create index 2 from s from_edge rise to y to_edge fall arrival 1.000e-10 points $points]]
    ostic::paths::compare_sdf $first $again
} -result {{path 1 (a fall y fall): 100.0000 ps without SDF, 200.0000 ps with it} {path 2 is s rise y rise without SDF and s rise y fall with it}}

test paths-17 "the list of path misses reads, and a garbled row fails" -body {
    list [ostic::paths::listed_misses [file join $project_home sta listed_misses]] \
        [catch {ostic::paths::listed_misses [case path_misses_garbled]} message] $message
} -result {{} 1 {path_misses_garbled: unreadable line 2: data_in[2] rise active rise  grows along the chain}}

test paths-18 "warnings and errors of a tool's log are found" -body {
    ostic::paths::complaints "Found 0 unannotated drivers.\nWarning: cells.lib line 3, unknown attribute\nError 2204: bad\nWarnings are fine here"
} -result {{Warning: cells.lib line 3, unknown attribute} {Error 2204: bad}}

test paths-19 "the design must use both families" -body {
    list [catch {ostic::paths::check_families [ostic::paths::read_netlist [case hand_sum.v]]}] \
        [catch {ostic::paths::check_families [ostic::paths::read_netlist [case one_inverter.v]]} message] $message
} -result {0 1 {the mapped design holds no lpflow_isobufsrc cell}}

# OpenSTA and Yosys

test paths-20 "STA path delay against a hand sum of the table delays, at both edges of both inputs" -body {
    set folder [file join [temporaryDirectory] hand_sum]
    file mkdir $folder
    set netlist [ostic::paths::read_netlist [case hand_sum.v]]
    set spef [file join $folder hand_sum.spef]
    ostic::write_file $spef [ostic::paths::spef $netlist $context [ostic::paths::wires $netlist $context]]
    set files [dict create library [case hand_sum.lib] netlist [case hand_sum.v] top hand_sum spef $spef \
        sdc [case hand_sum.sdc] sdf [file join $folder hand_sum.sdf]]
    set paths [ostic::paths::time_paths $folder $files write]
    # loads: n1 = 3 fF pin + 2 fF wire = 5 fF, y = 10 fF set + 2 fF wire = 12 fF
    # a rise: X rise 0.1 + 1.0 x 0.005 = 0.105 ns, Y fall 0.02 + 1.0 x 0.012 = 0.032 ns, 137.0 ps
    # a fall: X fall 0.06 + 0.5 x 0.005 = 0.0625 ns, Y rise 0.03 + 2.0 x 0.012 = 0.054 ns, 116.5 ps
    # s rise: X fall 0.04 + 0.5 x 0.005 = 0.0425 ns, Y rise 0.054 ns, 96.5 ps
    # s fall: X rise 0.08 + 1.0 x 0.005 = 0.085 ns, Y fall 0.032 ns, 117.0 ps
    set hand {{a rise 137.0} {a fall 116.5} {s rise 96.5} {s fall 117.0}}
    set read_back [ostic::paths::time_paths $folder $files read]
    set misses {}
    foreach path $paths expected $hand {
        lassign $expected from edge picoseconds
        if {[dict get $path from] ne $from || [dict get $path from_edge] ne $edge
                || abs([dict get $path arrival] * 1e12 - $picoseconds) > 0.05} {
            lappend misses "$from $edge: [dict get $path arrival]"
        }
    }
    list $misses [ostic::paths::compare_sdf $paths $read_back]
} -result {{} {}}

test paths-21 "a library without the design's cells, and a design with a register, fail to map" -body {
    set folder [file join [temporaryDirectory] map_fails]
    file mkdir $folder
    set library [file join $::ostic::build lib tt_025C_1v80 ostic__tt_025C_1v80.lib]
    list [catch {ostic::paths::map $folder [case hand_sum.lib] [file join $project_home tests cases iso_boundary.v]} first] \
        [string match "Yosys failed to map the design*" $first] \
        [catch {ostic::paths::map $folder [case hand_sum.lib] [case unmapped_flop.v]} second] \
        [string match "Yosys failed to map the design*" $second]
} -result {1 1 1 1}

test paths-23 "STA finds a path through every input of every cell, and not through an input whose arc is missing" -body {
    list [ostic::paths::coverage $context [case hand_sum.lib] [file join [temporaryDirectory] coverage_full]] \
        [ostic::paths::coverage $context [case missing_arc.lib] [file join [temporaryDirectory] coverage_missing]]
} -result {{} {{sky130_fd_sc_hd__lpflow_isobufsrc_1 A}}}

# ngspice

test paths-22 "playback of one inverter against the arc deck at the same slew and load, both edges" -body {
    set folder [file join [temporaryDirectory] one_inverter]
    file mkdir $folder
    set netlist [ostic::paths::read_netlist [case one_inverter.v]]
    set wires [ostic::paths::wires $netlist $context]
    set conditions [dict create slews {a 80e-12} loads {y 5e-15}]
    set paths [list \
        [dict create index 0 from a from_edge rise to y to_edge fall arrival 3e-11 points {{a rise 0} {u1/A rise 0} {u1/Y fall 3e-11} {y fall 3e-11}}] \
        [dict create index 1 from a from_edge fall to y to_edge rise arrival 3e-11 points {{a fall 0} {u1/A fall 0} {u1/Y rise 3e-11} {y rise 3e-11}}]]
    set output [ostic::paths::simulate $folder $context $netlist $wires $conditions $paths {{} {}}]
    set records [ostic::paths::compare $paths [ostic::paths::read_playback $output $paths $netlist] $netlist]
    # the output net carries its 2 fF wire and the 5 fF load
    set cell sky130_fd_sc_hd__lpflow_clkinvkapwr_4
    set arcs [ostic::run::points $context [list \
        [dict create cell $cell from A to Y edge fall tin 80e-12 load 7e-15] \
        [dict create cell $cell from A to Y edge rise tin 80e-12 load 7e-15]]]
    set misses {}
    foreach record $records arc $arcs {
        set spice [dict get $record spice]
        set delay [dict get $arc delay]
        if {abs($spice - $delay) > max(0.01 * abs($delay), 0.3e-12)} {
            lappend misses [format "%s: playback %.3f ps, arc deck %.3f ps" [dict get $record to_edge] \
                [expr {$spice * 1e12}] [expr {$delay * 1e12}]]
        }
    }
    set misses
} -result {}

cleanupTests
