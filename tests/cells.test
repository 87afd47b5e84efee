# Cell table
source [file join [file dirname [info script]] common.tcl]

test cells-1 "configuration keys from the netlist's P/N ratio" -body {
    list [dict get [ostic::cells::cell sky130hd sky130_fd_sc_hd__lpflow_clkinvkapwr_1] configuration] \
        [dict get [ostic::cells::cell sky130hd sky130_fd_sc_hd__lpflow_clkinvkapwr_16] configuration]
} -result {lpflow_clkinvkapwr/pn4.00 lpflow_clkinvkapwr/pn3.57}

test cells-2 "KAPWR powers the pins; VPWR is only a port" -body {
    set cell [ostic::cells::cell sky130hd sky130_fd_sc_hd__lpflow_clkinvkapwr_4]
    list [dict get $cell inputs A power] [dict get $cell outputs Y power] [dict get $cell pg VPWR type]
} -result {KAPWR KAPWR primary_power}

test cells-3 "a drive that the table lacks fails" -body {
    ostic::cells::cell sky130hd sky130_fd_sc_hd__lpflow_clkinvkapwr_3
} -returnCodes error -match glob -result {*drive 3 is not in the cell table}

test cells-4 "a cell outside the table fails" -body {
    ostic::cells::family_of sky130_fd_sc_hd__inv_1
} -returnCodes error -result {no family in the cell table for sky130_fd_sc_hd__inv_1}

cleanupTests
