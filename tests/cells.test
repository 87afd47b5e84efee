# Cell table
source [file join [file dirname [info script]] common.tcl]

test cells-1 "configuration keys from the netlist's P/N ratio" -body {
    list [dict get [lindex [dict get [ostic::cells::cell sky130hd sky130_fd_sc_hd__lpflow_clkinvkapwr_1] arcs] 0] configuration] \
        [dict get [lindex [dict get [ostic::cells::cell sky130hd sky130_fd_sc_hd__lpflow_clkinvkapwr_16] arcs] 0] configuration]
} -result {lpflow_clkinvkapwr/A/pn4.00/single lpflow_clkinvkapwr/A/pn3.57/single}

test cells-2 "KAPWR powers the pins; VPWR is only a port" -body {
    set cell [ostic::cells::cell sky130hd sky130_fd_sc_hd__lpflow_clkinvkapwr_4]
    list [dict get $cell inputs A power] [dict get $cell outputs Y power] [dict get $cell pg VPWR type]
} -result {KAPWR KAPWR primary_power}

test cells-5 "isobufsrc arcs: stack position, first-stage sizing and the driven net" -body {
    set keys {}
    foreach drive {1 4 16} {
        set cell [ostic::cells::cell sky130hd sky130_fd_sc_hd__lpflow_isobufsrc_$drive]
        foreach arc [dict get $cell arcs] {
            lappend keys [dict get $arc configuration]
        }
    }
    list $keys [ostic::cells::driven_node [dict get [ostic::cells::cell sky130hd sky130_fd_sc_hd__lpflow_isobufsrc_1] netlist] A {A SLEEP VGND VNB VPB VPWR X}]
} -result {{lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.00/w0.51 lpflow_isobufsrc/A/pn1.54/near/inv1.00/w0.51 lpflow_isobufsrc/SLEEP/pn1.54/far/inv1.54/w0.25 lpflow_isobufsrc/A/pn1.54/near/inv1.54/w0.25 lpflow_isobufsrc/SLEEP/pn1.54/near/inv1.54/w0.25 lpflow_isobufsrc/A/pn1.54/far/inv1.54/w0.25} a_74_47#}

test cells-6 "k by hand from the netlist lines" -body {
    # isobufsrc_1: the internal net gates P 1.0 um and N 0.65 um; clkinvkapwr_1: P 2 x 0.84 um, N 0.42 um
    set iso [dict get [ostic::cells::cell sky130hd sky130_fd_sc_hd__lpflow_isobufsrc_1] netlist]
    set inv [dict get [ostic::cells::cell sky130hd sky130_fd_sc_hd__lpflow_clkinvkapwr_1] netlist]
    list [format %.4f [ostic::cells::pn_ratio $iso a_74_47#]] [format %.4f [expr {1.0 / 0.65}]] \
        [format %.4f [ostic::cells::pn_ratio $inv A]]
} -result {1.5385 1.5385 4.0000}

test cells-3 "a drive that the table lacks fails" -body {
    ostic::cells::cell sky130hd sky130_fd_sc_hd__lpflow_clkinvkapwr_3
} -returnCodes error -match glob -result {*drive 3 is not in the cell table}

test cells-4 "a cell outside the table fails" -body {
    ostic::cells::family_of sky130_fd_sc_hd__inv_1
} -returnCodes error -result {no family in the cell table for sky130_fd_sc_hd__inv_1}

cleanupTests
