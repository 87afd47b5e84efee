# Liberty writer and reader
source [file join [file dirname [info script]] common.tcl]

proc small_library {corner path {remark {}}} {
    set context [ostic::kit::context sky130hd $corner]
    set cell [ostic::cells::cell sky130hd sky130_fd_sc_hd__lpflow_clkinvkapwr_1]
    set parameters [dict create cells [dict create [dict get $cell name] \
        [dict create capacitance {A {rise 3.1e-15 fall 3.1e-15}} pin_capacitance {A {rise 2.4e-15 fall 2.6e-15}}]]]
    set rows {{1e-11 2e-11} {3e-11 5e-11}}
    set table [dict create index_1 {1e-11 1.5e-9} index_2 {5e-16 1e-13} tables \
        [dict create cell_rise $rows rise_transition [lreverse $rows] cell_fall {{1e-11 1e-11} {1e-11 9e-11}} fall_transition $rows]]
    set tables [dict create [dict get $cell name] [dict create {A Y} $table]]
    ostic::liberty::write $context [list $cell] $parameters $tables $path $remark
}

test liberty-1 "every voltage_map entry is the corner's supply, at a corner the kit does not ship" -body {
    set path [file join [temporaryDirectory] liberty-1.lib]
    small_library tt_085C_1v62 $path
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set maps [regexp -all -inline {voltage_map \("([A-Z]+)", ([0-9.]+)\)} $text]
    list [lmap {- pin level} $maps {list $pin $level}] \
        [regexp {voltage : 1.62;} $text] [regexp {temperature : 85;} $text] [regexp {nom_voltage : 1.62;} $text]
} -result {{{KAPWR 1.62} {VGND 0} {VNB 0} {VPB 1.62} {VPWR 1.62}} 1 1 1}

test liberty-2 "tables read back as written, in SI units" -body {
    set path [file join [temporaryDirectory] liberty-2.lib]
    small_library tt_025C_1v80 $path
    set tables [ostic::liberty::read_tables $path]
    set entry [dict get $tables sky130_fd_sc_hd__lpflow_clkinvkapwr_1 {A Y}]
    proc rounded {rows} {
        lmap row $rows {lmap value $row {format %.6g $value}}
    }
    list [dict get $entry sense] [dict get $entry index_2] [rounded [dict get $entry cell_fall]] \
        [rounded [dict get $entry rise_transition]]
} -result {negative_unate {5e-16 1e-13} {{1e-11 1e-11} {1e-11 9e-11}} {{3e-11 5e-11} {1e-11 2e-11}}}

test liberty-3 "pin capacitances in the kit's unit" -body {
    set path [file join [temporaryDirectory] liberty-3.lib]
    small_library tt_025C_1v80 $path
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regexp {capacitance : ([0-9.e-]+);\s*rise_capacitance : ([0-9.e-]+);\s*fall_capacitance : ([0-9.e-]+);} $text -> both rise fall
    list $both $rise $fall
} -result {0.0025 0.0024 0.0026}

test liberty-3b "a model without the pin capacitance of an input edge fails to write" -body {
    set context [ostic::kit::context sky130hd tt_025C_1v80]
    set cell [ostic::cells::cell sky130hd sky130_fd_sc_hd__lpflow_clkinvkapwr_1]
    set parameters [dict create cells [dict create [dict get $cell name] \
        [dict create capacitance {A {rise 3.1e-15 fall 3.1e-15}} pin_capacitance {A {rise 2.4e-15}}]]]
    set table [dict create index_1 {1e-11 1.5e-9} index_2 {5e-16 1e-13} tables \
        [dict create cell_rise {{1 2} {3 4}} rise_transition {{1 2} {3 4}} cell_fall {{1 2} {3 4}} fall_transition {{1 2} {3 4}}]]
    ostic::liberty::write $context [list $cell] $parameters [dict create [dict get $cell name] [dict create {A Y} $table]] \
        [file join [temporaryDirectory] liberty-3b.lib]
} -returnCodes error -result {sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A: the model has no pin capacitance of both input edges to write}

# The file ends on a whole line inside the cell_fall table, so that library, cell, pin, timing
# and the table itself are open.
test liberty-4 "a cut-short file fails to read" -body {
    set path [file join [temporaryDirectory] liberty-4.lib]
    small_library tt_025C_1v80 $path
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [string first \n $text [string first "cell_fall" $text]]]
    close $channel
    ostic::liberty::read_tables $path
} -returnCodes error -result {liberty-4.lib: 5 groups are not closed}

test liberty-5 "a garbled value fails to read" -body {
    set path [file join [temporaryDirectory] liberty-5.lib]
    small_library tt_025C_1v80 $path
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {"0.05" "0.O5"} $text]
    close $channel
    ostic::liberty::read_tables $path
} -returnCodes error -match glob -result {*'0.O5' is not a number}

test liberty-5b "the well pins, and only they, connect through the device layer" -body {
    set path [file join [temporaryDirectory] liberty-5b.lib]
    small_library tt_025C_1v80 $path
    set text [ostic::read_file $path "test library"]
    lmap {- pin body} [regexp -all -inline {pg_pin \("([A-Z]+)"\) \{([^\}]*)\}} $text] {
        list $pin [regexp {physical_connection : "device_layer";} $body]
    }
} -result {{KAPWR 0} {VGND 0} {VNB 1} {VPB 1} {VPWR 0}}

test liberty-6 "pending rows leave out cells at their own corner only" -body {
    list [ostic::liberty::left_out [case pending_rows] tt_025C_1v80] [ostic::liberty::left_out [case pending_rows] tt_100C_1v80]
} -result {sky130_fd_sc_hd__lpflow_clkinvkapwr_1 sky130_fd_sc_hd__lpflow_clkinvkapwr_2}

test liberty-7 "a pending row that leaves out one arc fails" -body {
    ostic::liberty::left_out [case pending_arc_row] tt_025C_1v80
} -returnCodes error -result {pending_arc_row: unreadable row at line 3: arc:sky130_fd_sc_hd__lpflow_isobufsrc_2/tt_025C_1v80/A-X    one arc left out}

proc sample_record {cell from to ratio} {
    return [dict create cell $cell from $from to $to edge fall tin 1e-11 load 5e-16 \
        delay [dict create table 1e-11 ngspice 1e-11 table_ratio 0.1] \
        slew [dict create table [expr {2e-11 * (1 + 0.05 * $ratio)}] ngspice 2e-11 table_ratio $ratio]]
}

test liberty-7b "a corner whose sample misses on one arc of a cell writes the library without that cell" -body {
    set context [ostic::kit::context sky130hd tt_025C_1v80]
    set inverter sky130_fd_sc_hd__lpflow_clkinvkapwr_1
    set isolation sky130_fd_sc_hd__lpflow_isobufsrc_1
    set records [list [sample_record $inverter A Y 0.5] [sample_record $isolation SLEEP X 0.4] [sample_record $isolation A X 1.2]]
    set sample [dict create records $records verdicts [ostic::validate::verdicts $records \
        [dict create [list $inverter A Y] 1 [list $isolation SLEEP X] 1 [list $isolation A X] 1]]]
    set rows {{1e-11 2e-11} {3e-11 5e-11}}
    set table [dict create index_1 {1e-11 1.5e-9} index_2 {5e-16 1e-13} sense negative_unate tables \
        [dict create cell_rise $rows rise_transition $rows cell_fall $rows fall_transition $rows]]
    set tables [dict create $inverter [dict create {A Y} $table] $isolation [dict create {SLEEP X} $table {A X} $table]]
    set parameters [dict create cells [dict create $inverter [dict create pin_capacitance {A {rise 2.4e-15 fall 2.6e-15}}] \
        $isolation [dict create pin_capacitance {A {rise 1.4e-15 fall 1.5e-15} SLEEP {rise 2.4e-15 fall 2.5e-15}}]]]
    set path [file join [temporaryDirectory] liberty-7b.lib]
    set left [ostic::validate::left_out [dict get $sample verdicts] [dict get $sample records]]
    ostic::liberty::write_passing $context [list $inverter $isolation] $parameters $tables $left \
        $path [file rootname $path].left_out "test liberty-7b"
    list [ostic::liberty::cell_names $path] [dict keys $left] \
        [lindex [split [ostic::read_file [file rootname $path].left_out "left-out list"] \n] 1]
} -result {sky130_fd_sc_hd__lpflow_clkinvkapwr_1 sky130_fd_sc_hd__lpflow_isobufsrc_1 {sky130_fd_sc_hd__lpflow_isobufsrc_1 A-X misses at 1 of 1 measured points: [A-X fall at 10 ps, 0.5 fF] fall slew 21.20 ps in the table against 20.00 ps, 1.20 of the bound}}

test liberty-8 "isolation attributes and senses of isobufsrc" -body {
    set path [file join [temporaryDirectory] liberty-8.lib]
    set context [ostic::kit::context sky130hd tt_025C_1v80]
    set cell [ostic::cells::cell sky130hd sky130_fd_sc_hd__lpflow_isobufsrc_1]
    set parameters [dict create cells [dict create [dict get $cell name] \
        [dict create pin_capacitance {A {rise 1.4e-15 fall 1.5e-15} SLEEP {rise 2.4e-15 fall 2.5e-15}}]]]
    set rows {{1e-11 2e-11} {3e-11 5e-11}}
    set table [dict create index_1 {1e-11 1.5e-9} index_2 {5e-16 1e-13} tables \
        [dict create cell_rise $rows rise_transition $rows cell_fall $rows fall_transition $rows]]
    ostic::liberty::write $context [list $cell] $parameters \
        [dict create [dict get $cell name] [dict create {A X} $table {SLEEP X} $table]] $path
    set text [ostic::read_file $path "test library"]
    set tables [ostic::liberty::read_tables $path]
    list [regexp {is_isolation_cell : "true";} $text] \
        [regexp {pin \("A"\) \{[^\}]*isolation_cell_data_pin : "true";} $text] \
        [regexp {pin \("SLEEP"\) \{[^\}]*isolation_cell_enable_pin : "true";} $text] \
        [regexp {function : "\(A&!SLEEP\)";} $text] \
        [dict get $tables sky130_fd_sc_hd__lpflow_isobufsrc_1 {A X} sense] \
        [dict get $tables sky130_fd_sc_hd__lpflow_isobufsrc_1 {SLEEP X} sense]
} -result {1 1 1 1 positive_unate negative_unate}

test liberty-12 "a remark goes into the header comment, and the file still reads" -body {
    set path [file join [temporaryDirectory] liberty-12.lib]
    small_library tt_050C_1v70 $path "No release run is made at tt_050C_1v70."
    set lines [split [ostic::read_file $path library] \n]
    list [lindex $lines 1] [dict size [ostic::liberty::read_tables $path]]
} -result {{/* No release run is made at tt_050C_1v70. */} 1}

test liberty-13 "a corner outside the specification says how many cells its sample left out, none included" -body {
    list [ostic::liberty::unlisted_remark tt_050C_1v75 10 0] [ostic::liberty::unlisted_remark tt_050C_1v75 10 2]
} -result {{No release run is made at tt_050C_1v75, which is not a corner of the specification. Every one of the 10 cells passed its fixed sample, which holds every corner's known-miss regions.} {No release run is made at tt_050C_1v75, which is not a corner of the specification. 2 of 10 cells were left out on its fixed sample, which holds every corner's known-miss regions.}}

test liberty-14 "cells pending at any corner of the specification, each once" -body {
    list [ostic::liberty::listed_anywhere [case pending_rows] {tt_025C_1v80 tt_100C_1v80}] \
        [ostic::liberty::listed_anywhere [case pending_rows] {tt_100C_1v80 tt_025C_1v80}] \
        [ostic::liberty::listed_anywhere [case pending_rows] {}]
} -result {{sky130_fd_sc_hd__lpflow_clkinvkapwr_1 sky130_fd_sc_hd__lpflow_clkinvkapwr_2} {sky130_fd_sc_hd__lpflow_clkinvkapwr_1 sky130_fd_sc_hd__lpflow_clkinvkapwr_2} {}}

cleanupTests
