# OpenSTA: counts the paths through every input pin of a netlist that holds each library cell
# once. Run as: sta -exit -no_init -no_splash sta/coverage.tcl, with OSTIC_LIBERTY,
# OSTIC_NETLIST, OSTIC_TOP and OSTIC_PINS (the output file) set.

source [file join [file dirname [info script]] link.tcl]
ostic_link {OSTIC_PINS}
create_clock -name virtual_clock -period 10
set_input_delay 0 -clock virtual_clock [all_inputs]
set_output_delay 0 -clock virtual_clock [all_outputs]

set lines {}
foreach pin [get_pins -hierarchical *] {
    if {[get_property $pin direction] ne "input"} continue
    set name [get_full_name $pin]
    set ends [find_timing_paths -through [get_pins $name] -path_delay max -group_path_count 1]
    lappend lines "pin $name paths [llength $ends]"
}

set channel [open $::env(OSTIC_PINS) w]
puts $channel [join $lines \n]
close $channel
