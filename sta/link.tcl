# Checks that every variable the calling script names is set, then reads the library and links
# the netlist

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
