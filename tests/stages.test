# One-stage timed paths: case file, decks, netlist and constraints, the gate, OpenSTA and ngspice
source [file join [file dirname [info script]] common.tcl]

set context [ostic::kit::context sky130hd tt_025C_1v80]
set cases [ostic::stages::read_cases [case fanout_stages]]
set plan [ostic::stages::plan $context $cases \
    {{sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A} {sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP}}]

proc case_file {name text} {
    return [makeFile $text $name [temporaryDirectory]]
}

proc stage_record {from error {void ""}} {
    set record [dict create from $from/A/inv/4 from_edge rise to Y to_edge fall sta 1e-10]
    if {$void ne ""} {
        dict set record void $void
    } else {
        dict set record error_pct $error
    }
    return $record
}

proc gate_of {records listed} {
    return [ostic::stages::gate [dict create records $records] $listed]
}

# case file

test stages-1 "the case file in SI units" -body {
    list [dict get $cases drivers buf] [dict get $cases drivers inv] [dict get $cases stages] \
        [dict get $cases receivers] [dict get $cases loads]
} -result {{cell sky130_fd_sc_hd__buf_4 input A output X slew 3e-11 load 0.0} {cell sky130_fd_sc_hd__inv_1 input A output Y slew 6e-10 load 3e-14} {{family lpflow_clkinvkapwr pin A} {family lpflow_isobufsrc pin SLEEP}} 4 {port 2e-15 receiver 1e-15}}

test stages-2 "a missing file, a garbled line, a zero and a negative number fail" -body {
    set good "driver buf sky130_fd_sc_hd__buf_4 A X 0.03ns none\nstage lpflow_clkinvkapwr A\nreceivers 4\nload port 0.002pF\n"
    set results {}
    foreach {name text} [list \
            garbled "$good[string map {{driver buf} {driver: buf}} $good]load receiver 0.001pF\n" \
            zero_slew "[string map {0.03ns 0ns} $good]load receiver 0.001pF\n" \
            negative_load "${good}load receiver -0.001pF\n" \
            zero_receivers "[string map {{receivers 4} {receivers 0}} $good]load receiver 0.001pF\n" \
            no_unit "${good}load receiver 0.001\n"] {
        catch {ostic::stages::read_cases [case_file $name $text]} message
        lappend results $message
    }
    lappend results [catch {ostic::stages::read_cases [file join [temporaryDirectory] no_such_cases]} message] $message
    lappend results [dict get [ostic::stages::read_cases [case_file good "${good}load receiver 1fF\n"]] loads receiver]
    join $results \n
} -match glob -result {garbled line 5: unreadable line: driver: buf sky130_fd_sc_hd__buf_4 A X 0.03ns none
zero_slew line 1: '0ns' is not positive
negative_load line 5: '-0.001pF' is not positive
zero_receivers line 3: '0' is not a positive count of receivers
no_unit line 5: '0.001' is not a number in pF or fF
1
cannot read stage case file */no_such_cases
1e-15}

test stages-3 "a case file without a driver or a load fails" -body {
    list [catch {ostic::stages::read_cases [case_file no_driver "stage lpflow_clkinvkapwr A\nreceivers 4\nload port 2fF\nload receiver 1fF\n"]} first] $first \
        [catch {ostic::stages::read_cases [case_file no_load "driver buf sky130_fd_sc_hd__buf_4 A X 30ps none\nstage lpflow_clkinvkapwr A\nreceivers 4\nload port 2fF\n"]} second] $second
} -result {1 {no_driver: no driver} 1 {no_load: no receiver load}}

# drivers and cases

test stages-4 "the kit's drivers: their sense and supplies from the kit's Liberty" -body {
    set buf [ostic::stages::driver_cell $context [dict get $cases drivers buf]]
    set inv [ostic::stages::driver_cell $context [dict get $cases drivers inv]]
    list [dict get $buf sense] [dict get $inv sense] [dict map {pin group} [dict get $inv pg] {dict get $group level}]
} -result {positive_unate negative_unate {VGND 0 VNB 0 VPB vdd VPWR vdd}}

test stages-5 "each cell takes both edges from each driver; the inverter turns its input edge over" -body {
    lmap case $plan {
        list [dict get $case index] [lindex [split [dict get $case cell] _] end-1] [dict get $case pin] [dict get $case driver] \
            [dict get $case driver_edge] [dict get $case in_edge] [dict get $case out] [dict get $case out_edge]
    }
} -result {{0 clkinvkapwr A buf rise rise Y fall} {1 clkinvkapwr A buf fall fall Y rise} {2 clkinvkapwr A inv rise fall Y rise} {3 clkinvkapwr A inv fall rise Y fall} {4 isobufsrc SLEEP buf rise rise X fall} {5 isobufsrc SLEEP buf fall fall X rise} {6 isobufsrc SLEEP inv rise fall X rise} {7 isobufsrc SLEEP inv fall rise X fall}}

test stages-6 "written cells are timed, left-out cells are listed, and any other cell fails" -body {
    set cells {sky130_fd_sc_hd__lpflow_clkinvkapwr_1 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_isobufsrc_4}
    set left [dict create sky130_fd_sc_hd__lpflow_clkinvkapwr_2 {{A-Y misses at 3 of 40 measured points}}]
    list [ostic::stages::select sky130hd $cases $cells {sky130_fd_sc_hd__lpflow_clkinvkapwr_1 sky130_fd_sc_hd__lpflow_isobufsrc_4} $left] \
        [catch {ostic::stages::select sky130hd $cases $cells {sky130_fd_sc_hd__lpflow_clkinvkapwr_1} $left} message] $message
} -result {{{{sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A} {sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP}} {{sky130_fd_sc_hd__lpflow_clkinvkapwr_2 {{A-Y misses at 3 of 40 measured points}}}}} 1 {sky130_fd_sc_hd__lpflow_isobufsrc_4 is neither written in the library nor left out of it}}

# deck

test stages-7 "the deck: title line, fixed step, side input held, driver load and four loaded receivers" -body {
    set text [ostic::stages::deck $context [lindex $plan 6]]
    list [string match "* OSTIC stage sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP to X, sky130_fd_sc_hd__inv_1 input rise, *" $text] \
        [regexp -line {^\* maximum time step 5e-13 s} $text] [regexp -line {^tran 5e-13 3\.05e-09 0 5e-13$} $text] \
        [regexp -line {^vside_a side_a 0 1\.8$} $text] [regexp -line {^xcell side_a stage_in .* stage_out sky130_fd_sc_hd__lpflow_isobufsrc_1$} $text] \
        [regexp -all -line {^xr\d side_a stage_out .* r\d_out sky130_fd_sc_hd__lpflow_isobufsrc_1$} $text] \
        [regexp -all -line {^cr\d r\d_out 0 1e-15$} $text] [regexp -line {^cport stage_out 0 2e-15$} $text] \
        [regexp -line {^cdriver stage_in 0 3e-14$} $text] \
        [regexp -line {^vsource driver_in 0 pulse\(0 1\.8 5e-11 1e-09 1e-09 } $text] \
        [regexp -line {^meas tran tlow when v\(stage_in\)=0\.36 fall=1$} $text] \
        [regexp -line {^meas tran tout when v\(stage_out\)=0\.9 rise=1$} $text]
} -result {1 1 1 1 1 4 4 1 1 1 1 1}

test stages-8 "the buffer's deck adds no load and ramps in 50 ps" -body {
    set text [ostic::stages::deck $context [lindex $plan 0]]
    list [regexp -line {^cdriver} $text] [regexp -line {^\* no load added to stage_in$} $text] \
        [regexp -line {^vsource driver_in 0 pulse\(0 1\.8 5e-11 5e-11 5e-11 } $text] [regexp -line {^vside} $text]
} -result {0 1 1 0}

# ngspice output

test stages-9 "result lines: a missing line, a missing measure and NaN are void" -body {
    set output "ostic stage 3 1.0e-10 0.9e-10 1.1e-10 1.5e-10\nostic stage 4 1.0e-10 nan 1.1e-10 1.5e-10\nostic stage 5 1.0e-10 1.1e-10 1.5e-10"
    list [ostic::stages::read_output $output 3] [ostic::stages::read_output $output 4] \
        [ostic::stages::read_output $output 5] [ostic::stages::read_output $output 6]
} -result {{tin 1e-10 tlow 9e-11 thigh 1.1e-10 tout 1.5e-10} {void {not a number among: 1.0e-10 nan 1.1e-10 1.5e-10}} {void {3 of 4 measures: 1.0e-10 1.1e-10 1.5e-10}} {void {no result line}}}

test stages-10 "slew and delay of a run, and thresholds crossed out of order" -body {
    set header [dict get $context header]
    set raw [dict create tin 100e-12 tlow 90e-12 thigh 112e-12 tout 150e-12]
    set figures [ostic::stages::figures $raw $header rise]
    list [format "%.1f %.1f" [expr {[dict get $figures slew] * 1e12}] [expr {[dict get $figures delay] * 1e12}]] \
        [ostic::stages::figures $raw $header fall] [ostic::stages::figures {void {no result line}} $header rise] \
        [ostic::stages::figures [dict merge $raw {tout 90e-12}] $header rise]
} -result {{22.0 50.0} {void {slew thresholds at the cell's input crossed out of order for a fall edge}} {void {no result line}} {void {the output crosses 10.00 ps before the input}}}

# OpenSTA netlist and constraints

test stages-11 "netlist and constraints of a clkinvkapwr and an isobufsrc case" -body {
    set chosen [list [lindex $plan 3] [lindex $plan 4]]
    set slews [dict create 3 120e-12 4 18e-12]
    list [ostic::stages::netlist $context $chosen] \
        [ostic::stages::constraints $chosen $slews [dict get $context header]]
} -result {{module stages(c3_in, c3_out, c3_r0, c3_r1, c3_r2, c3_r3, c4_in, c4_out, c4_a, c4_r0, c4_r1, c4_r2, c4_r3);
  input c3_in;
  output c3_out;
  output c3_r0;
  output c3_r1;
  output c3_r2;
  output c3_r3;
  input c4_in;
  output c4_out;
  input c4_a;
  output c4_r0;
  output c4_r1;
  output c4_r2;
  output c4_r3;
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 c3_cell (.A(c3_in), .Y(c3_out));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 c3_receiver0 (.A(c3_out), .Y(c3_r0));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 c3_receiver1 (.A(c3_out), .Y(c3_r1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 c3_receiver2 (.A(c3_out), .Y(c3_r2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 c3_receiver3 (.A(c3_out), .Y(c3_r3));
  sky130_fd_sc_hd__lpflow_isobufsrc_1 c4_cell (.SLEEP(c4_in), .A(c4_a), .X(c4_out));
  sky130_fd_sc_hd__lpflow_isobufsrc_1 c4_receiver0 (.SLEEP(c4_out), .A(c4_a), .X(c4_r0));
  sky130_fd_sc_hd__lpflow_isobufsrc_1 c4_receiver1 (.SLEEP(c4_out), .A(c4_a), .X(c4_r1));
  sky130_fd_sc_hd__lpflow_isobufsrc_1 c4_receiver2 (.SLEEP(c4_out), .A(c4_a), .X(c4_r2));
  sky130_fd_sc_hd__lpflow_isobufsrc_1 c4_receiver3 (.SLEEP(c4_out), .A(c4_a), .X(c4_r3));
endmodule
} {create_clock -name virtual_clock -period 10
set_input_delay 0 -clock virtual_clock [all_inputs]
set_output_delay 0 -clock virtual_clock [all_outputs]
set_input_transition -rise 0.12 [get_ports c3_in]
set_load 0.002 [get_ports c3_out]
set_load 0.001 [get_ports {c3_r0 c3_r1 c3_r2 c3_r3}]
set_input_transition -rise 0.018 [get_ports c4_in]
set_case_analysis 1 [get_ports c4_a]
set_load 0.002 [get_ports c4_out]
set_load 0.001 [get_ports {c4_r0 c4_r1 c4_r2 c4_r3}]
}}

test stages-12 "a path through the side input is not the case's path" -body {
    set points {{c4_in rise 0} {c4_cell/SLEEP rise 0} {c4_cell/X fall 4e-11} {c4_out fall 4e-11}}
    set through_a {{c4_a rise 0} {c4_cell/A rise 0} {c4_cell/X rise 4e-11} {c4_out rise 4e-11}}
    list [ostic::stages::check_path [dict create index 4 arrival 4e-11 points $points] [lindex $plan 4]] \
        [catch {ostic::stages::check_path [dict create index 4 arrival 4e-11 points $through_a] [lindex $plan 4]} message] $message
} -result {4e-11 1 {OpenSTA times case 4 through c4_a rise, c4_cell/A rise, c4_cell/X rise, c4_out rise, not c4_in rise, c4_cell/SLEEP rise, c4_cell/X fall, c4_out fall}}

# gate

test stages-13 "gate: an unlisted miss and a void case fail, a pass passes" -body {
    gate_of [list [stage_record inv_1 9.9] [stage_record inv_2 -10.2] [stage_record inv_4 0 "no result line"]] {}
} -result {{stage inv_2/A/inv/4 rise Y fall misses: -10.20% against ngspice} {stage inv_4/A/inv/4 rise Y fall is void: no result line}}

test stages-14 "gate: a listed case holds its figure, fails when it grows, passes, goes void or is not timed" -body {
    set listed [dict create {a/A/inv/4 rise Y fall} 19.5 {b/A/inv/4 rise Y fall} 19.5 {c/A/inv/4 rise Y fall} 19.5 \
        {d/A/inv/4 rise Y fall} 19.5 {e/A/inv/4 rise Y fall} 19.5]
    gate_of [list [stage_record a 19.46] [stage_record b 19.6] [stage_record c 7.0] [stage_record d 0 "no result line"]] $listed
} -result {{stage b/A/inv/4 rise Y fall misses by 19.60%, more than its listed 19.5%} {stage c/A/inv/4 rise Y fall is a listed miss of 19.5% but now passes at 7.00%; remove it from the list} {stage d/A/inv/4 rise Y fall is a listed miss of 19.5% but is void: no result line} {listed miss stage e/A/inv/4 rise Y fall was not timed}}

test stages-15 "the worst error is the greatest either side, in either order, void cases aside" -body {
    set records [list [stage_record a 6.5] [stage_record b -7.25] [stage_record c 0 "no result line"] [stage_record d 7.0]]
    list [dict get [ostic::stages::worst $records] from] [dict get [ostic::stages::worst [lreverse $records]] from] \
        [dict get [ostic::stages::worst [lrange $records 0 0]] from] [ostic::stages::worst [lrange $records 2 2]]
} -result {b/A/inv/4 b/A/inv/4 a/A/inv/4 {}}

test stages-16 "listed misses: a stage line and a design path line read and part by kind" -body {
    set path [makeFile "# both kinds\ndata_in\[2\] rise active rise -11.20%  grows along the chain\nsky130_fd_sc_hd__lpflow_clkinvkapwr_16/A/inv/8 rise Y fall +19.50%  receivers' input capacitance\n" listed_both [temporaryDirectory]]
    ostic::stages::split_listed [ostic::paths::listed_misses $path]
} -result {{{{data_in[2]} rise active rise} -11.20} {{sky130_fd_sc_hd__lpflow_clkinvkapwr_16/A/inv/8 rise Y fall} +19.50}}

test stages-17 "one line per case, and a void case says why" -body {
    set record [dict create cell sky130_fd_sc_hd__lpflow_clkinvkapwr_16 pin A from_edge rise to Y to_edge fall \
        driver inv driver_edge fall receivers 8 slew 700e-12 sta 210e-12 spice 175e-12 error_pct 20.0]
    list [ostic::stages::line $record] [ostic::stages::line [dict merge $record {void {no result line}}]]
} -result {{stage sky130_fd_sc_hd__lpflow_clkinvkapwr_16 A rise to Y fall, driver inv fall, 8 receivers  input slew  700.0 ps  STA  210.00 ps  ngspice  175.00 ps  +20.00%} {stage sky130_fd_sc_hd__lpflow_clkinvkapwr_16 A rise to Y fall, driver inv fall, 8 receivers  void: no result line}}

test stages-18 "a list of the cells left out of another library fails before anything runs" -body {
    set left [makeFile "# Cells left out of ostic__tt_100C_1v80.lib, from bin/ostic lib at commit ebef8a6" other.left_out [temporaryDirectory]]
    ostic::stages::run $context [case hand_sum.lib] [file join [temporaryDirectory] stages_other] {} $left
} -returnCodes error -result {other.left_out lists the cells left out of ostic__tt_100C_1v80.lib, not of hand_sum.lib}

# OpenSTA

test stages-19 "OpenSTA delays against a hand calculation on hand_sum.lib" -body {
    # Both cells' tables are flat in slew and linear in load between 0.001 and 0.1 pF.
    # clkinvkapwr_1 Y carries 0.002 + 4 x 0.003 (A) = 0.014 pF.
    #   A rise, Y fall: 0.021 + (0.12 - 0.021) x (0.014 - 0.001) / 0.099 = 0.034 ns
    #   A fall, Y rise: 0.032 + (0.23 - 0.032) x 0.013 / 0.099 = 0.058 ns
    # isobufsrc_1 X carries 0.002 + 4 x 0.002 (SLEEP) = 0.010 pF.
    #   SLEEP rise, X fall: 0.0405 + (0.09 - 0.0405) x (0.010 - 0.001) / 0.099 = 0.045 ns
    #   SLEEP fall, X rise: 0.081 + (0.18 - 0.081) x 0.009 / 0.099 = 0.090 ns
    # Through A, X would rise at 0.101 + 0.099 x 0.009 / 0.099 = 0.110 ns instead.
    set chosen [list [lindex $plan 0] [lindex $plan 1] [lindex $plan 4] [lindex $plan 5]]
    set slews [dict create 0 50e-12 1 50e-12 4 50e-12 5 50e-12]
    set arrivals [ostic::stages::time_cases [file join [temporaryDirectory] stages_hand] $context [case hand_sum.lib] \
        $chosen $slews]
    dict map {index arrival} $arrivals {format %.2f [expr {$arrival * 1e12}]}
} -result {0 34.00 1 58.00 4 45.00 5 90.00}

# ngspice

test stages-20 "one case against a deck written by hand: clkinvkapwr_1 A rising from buf_4" -body {
    set description [ostic::kit::describe sky130hd]
    set text [string map [list @MODELS@ [dict get $context models] @KIT_SPICE@ [dict get $description spice]] \
        [ostic::read_file [case stage_reference.sp] "hand deck"]]
    set folder [file join [temporaryDirectory] stage_reference]
    ostic::write_file [file join $folder hand.sp] $text
    set output [exec ngspice -b [file join $folder hand.sp] 2>@1]
    if {![regexp -line {^hand (\S+) (\S+) (\S+) (\S+)$} $output -> tin tout tlow thigh]} {
        error "the hand deck printed no result line"
    }
    set figures [lindex [ostic::stages::simulate $folder $context [lrange $plan 0 0]] 0]
    list [close_to [dict get $figures delay] [expr {$tout - $tin}] 0.01] [close_to [dict get $figures slew] [expr {$thigh - $tlow}] 0.01] \
        [expr {[dict get $figures delay] > 20e-12 && [dict get $figures delay] < 200e-12}]
} -result {1 1 1}

test stages-21 "a second case file's cases number on from the first and carry its own receiver count" -body {
    set eight [ostic::stages::read_cases [case fanout_stages_eight]]
    set more [ostic::stages::plan $context $eight {{sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A}} [llength $plan]]
    set text [ostic::stages::deck $context [lindex $more 0]]
    list [lmap case $more {dict get $case index}] [lsort -unique [lmap case $more {dict get $case receivers}]] \
        [regexp -all -line {^xr\d side_a stage_out|^xr\d stage_out} $text] [dict get [lindex $plan 0] receivers] \
        [lindex [split [ostic::stages::netlist $context [lrange $more 0 0]] \n] 0]
} -result {{8 9 10 11} 8 8 4 {module stages(c8_in, c8_out, c8_r0, c8_r1, c8_r2, c8_r3, c8_r4, c8_r5, c8_r6, c8_r7);}}

test stages-22 "a stage run is read back from the cache with no ngspice run, and an edited entry is run again" -body {
    set folder [file join [temporaryDirectory] stage_cache]
    file mkdir $folder
    set case [lindex $plan 0]
    set first [lindex [ostic::stages::simulate $folder $context [list $case]] 0]
    set path [ostic::run::cache_path [sha2::sha256 -hex [ostic::stages::deck $context $case 1]]]
    set saved $::env(PATH)
    set ::env(PATH) [case crashing]:$saved
    try {
        set again [lindex [ostic::stages::simulate $folder $context [list $case]] 0]
        set text [ostic::read_file $path "cache entry"]
        regexp -line {^tout (\S+)$} $text -> tout
        ostic::write_file $path [regsub -line {^tout \S+$} $text "tout [expr {$tout * 1.05}]"]
        set edited [lindex [ostic::stages::simulate $folder $context [list $case]] 0]
    } finally {
        set ::env(PATH) $saved
    }
    list [expr {$again eq $first}] [dict exists $edited void] [string match "*ngspice*" [dict get $edited void]]
} -result {1 1 1}

cleanupTests
