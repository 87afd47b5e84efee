# OpenSTA: times the mapped netlist with the written library, lumped SPEF and the design's
# constraints, writes or reads SDF, and lists the worst path from each input at each edge
# (arrivals in seconds).
# Run as: sta -exit -no_init -no_splash sta/paths.tcl, with OSTIC_LIBERTY, OSTIC_NETLIST,
# OSTIC_TOP, OSTIC_SPEF, OSTIC_SDC, OSTIC_SDF, OSTIC_SDF_MODE (write or read) and OSTIC_PATHS set.

source [file join [file dirname [info script]] link.tcl]
ostic_link {OSTIC_SPEF OSTIC_SDC OSTIC_SDF OSTIC_SDF_MODE OSTIC_PATHS}
read_spef $::env(OSTIC_SPEF)
read_sdc $::env(OSTIC_SDC)
report_parasitic_annotation

switch -- $::env(OSTIC_SDF_MODE) {
    write { write_sdf -digits 6 $::env(OSTIC_SDF) }
    read { read_sdf $::env(OSTIC_SDF) }
    default {
        puts "Error: OSTIC_SDF_MODE is $::env(OSTIC_SDF_MODE), not write or read"
        exit 1
    }
}

# worst path from every input port at each input edge
set lines {}
set index 0
set ports {}
foreach port [all_inputs] {
    lappend ports [get_full_name $port]
}
foreach port [lsort $ports] {
    foreach edge {rise fall} {
        set ends [find_timing_paths -path_delay max -${edge}_from [get_ports $port] -group_path_count 1 -endpoint_path_count 1]
        if {[llength $ends] != 1} {
            puts "Error: no path from $port at $edge"
            exit 1
        }
        set end [lindex $ends 0]
        set points [get_property $end points]
        set last [lindex $points end]
        lappend lines [format "path %d from %s %s to %s %s arrival %.6e" $index $port $edge \
            [get_full_name [get_property $end endpoint]] [expr {[$last edge] eq "^" ? "rise" : "fall"}] [$last arrival]]
        foreach point $points {
            lappend lines [format "point %s %s %.6e" [get_full_name [$point pin]] \
                [expr {[$point edge] eq "^" ? "rise" : "fall"}] [$point arrival]]
        }
        lappend lines end
        incr index
    }
}

set channel [open $::env(OSTIC_PATHS) w]
puts $channel [join $lines \n]
close $channel
