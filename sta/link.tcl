# Checks that every variable the calling script names is set, then reads the library and links
# the netlist. Also lists a worst path in the form that lib/ostic/paths.tcl reads.

proc ostic_link {names} {
    foreach name [concat OSTIC_LIBERTY OSTIC_NETLIST OSTIC_TOP $names] {
        if {![info exists ::env($name)]} {
            puts "Error: $name is not set"
            exit 1
        }
    }
    read_liberty $::env(OSTIC_LIBERTY)
    read_verilog $::env(OSTIC_NETLIST)
    link_design $::env(OSTIC_TOP)
}

# worst path from a port at one edge, to any end or to the one given; arrivals in seconds
proc ostic_path_lines {index port edge {end {}}} {
    set options [list -path_delay max -${edge}_from [get_ports $port] -group_path_count 1 -endpoint_path_count 1]
    if {$end ne ""} {
        lappend options -to [get_ports $end]
    }
    set ends [find_timing_paths {*}$options]
    if {[llength $ends] != 1} {
        puts "Error: no path from $port at $edge[expr {$end eq "" ? "" : " to $end"}]"
        exit 1
    }
    set found [lindex $ends 0]
    set points [get_property $found points]
    set last [lindex $points end]
    set lines [list [format "path %d from %s %s to %s %s arrival %.6e" $index $port $edge \
        [get_full_name [get_property $found endpoint]] [expr {[$last edge] eq "^" ? "rise" : "fall"}] [$last arrival]]]
    foreach point $points {
        lappend lines [format "point %s %s %.6e" [get_full_name [$point pin]] \
            [expr {[$point edge] eq "^" ? "rise" : "fall"}] [$point arrival]]
    }
    lappend lines end
    return $lines
}

proc ostic_write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
