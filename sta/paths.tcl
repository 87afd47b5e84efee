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
        lappend lines {*}[ostic_path_lines $index $port $edge]
        incr index
    }
}
ostic_write_lines $::env(OSTIC_PATHS) $lines
