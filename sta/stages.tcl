# OpenSTA: times each one-stage case of a netlist without parasitics, from its input port at the
# asked edge to its own output port (arrivals in seconds).
# Run as: sta -exit -no_init -no_splash sta/stages.tcl, with OSTIC_LIBERTY, OSTIC_NETLIST,
# OSTIC_TOP, OSTIC_SDC, OSTIC_REQUESTS (lines of INDEX PORT EDGE END) and OSTIC_PATHS set.

source [file join [file dirname [info script]] link.tcl]
ostic_link {OSTIC_SDC OSTIC_REQUESTS OSTIC_PATHS}
read_sdc $::env(OSTIC_SDC)

set channel [open $::env(OSTIC_REQUESTS) r]
set requests [split [string trim [read $channel]] \n]
close $channel
if {![llength $requests]} {
    puts "Error: $::env(OSTIC_REQUESTS) asks for no path"
    exit 1
}

set lines {}
foreach request $requests {
    if {![regexp {^(\d+) (\S+) (rise|fall) (\S+)$} $request -> index port edge end]} {
        puts "Error: unreadable request: $request"
        exit 1
    }
    lappend lines {*}[ostic_path_lines $index $port $edge $end]
}
ostic_write_lines $::env(OSTIC_PATHS) $lines
