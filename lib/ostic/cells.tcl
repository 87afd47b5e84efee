# Cell table: pins, functions, arcs, side inputs and supplies of the cells we model

namespace eval ostic::cells {
    # Supplies give each pg pin its level: vdd (the corner's supply) or 0.
    # KAPWR powers clkinvkapwr; VPWR is only a port of it.
    variable families {
        lpflow_clkinvkapwr {
            drives {1 2 4 8 16}
            ports {A KAPWR VGND VNB VPB VPWR Y}
            pg {
                KAPWR {type backup_power level vdd}
                VGND {type primary_ground level 0 bias VNB}
                VNB {type pwell level 0}
                VPB {type nwell level vdd}
                VPWR {type primary_power level vdd bias VPB}
            }
            inputs {
                A {power KAPWR ground VGND}
            }
            outputs {
                Y {function "(!A)" power KAPWR ground VGND power_down "(!KAPWR+VGND)"}
            }
            arcs {
                {from A to Y sense negative_unate type combinational side {}}
            }
            attributes {always_on true}
        }
    }
}

proc ostic::cells::family_of {cell} {
    variable families
    foreach family [dict keys $families] {
        if {[regexp "(?:^|__)${family}_(\\d+)\$" $cell -> drive]} {
            return [list $family $drive]
        }
    }
    error "no family in the cell table for $cell"
}

proc ostic::cells::cell {kit cell} {
    variable families
    lassign [family_of $cell] family drive
    set entry [dict get $families $family]
    if {$drive ni [dict get $entry drives]} {
        error "$cell: drive $drive is not in the cell table"
    }
    set full [dict get [ostic::kit::describe $kit] prefix]${family}_$drive
    set netlist [ostic::kit::subckt $kit $full]
    set ports [lrange [lindex [split $netlist \n] 0] 2 end]
    if {$ports ne [dict get $entry ports]} {
        error "$full: netlist ports '$ports' differ from the cell table's '[dict get $entry ports]'"
    }
    dict set entry name $full
    dict set entry family $family
    dict set entry drive $drive
    dict set entry netlist $netlist
    dict set entry configuration [configuration $family $netlist]
    return $entry
}

# Configuration key: family and P/N width ratio of the devices on the output

proc ostic::cells::devices {netlist} {
    set devices {}
    foreach line [split $netlist \n] {
        if {![regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$} $line -> drain gate source bulk model parameters]} {
            continue
        }
        if {![regexp {(?:^|\s)w=([0-9.eE+-]+)u?} $parameters -> width]} {
            error "device without width: $line"
        }
        set kind [expr {[string match *pfet* $model] ? "p" : "n"}]
        lappend devices [dict create kind $kind drain $drain gate $gate source $source width $width model $model]
    }
    return $devices
}

proc ostic::cells::pn_ratio {netlist output} {
    set width [dict create p 0.0 n 0.0]
    foreach device [devices $netlist] {
        if {$output in [list [dict get $device drain] [dict get $device source]]} {
            dict set width [dict get $device kind] [expr {[dict get $width [dict get $device kind]] + [dict get $device width]}]
        }
    }
    if {[dict get $width n] <= 0 || [dict get $width p] <= 0} {
        error "no complementary devices on $output"
    }
    return [expr {[dict get $width p] / [dict get $width n]}]
}

proc ostic::cells::configuration {family netlist} {
    set output [lindex [split [lindex [split $netlist \n] 0]] end]
    return [format "%s/pn%.2f" $family [pn_ratio $netlist $output]]
}

proc ostic::cells::supply_level {level vdd} {
    switch -- $level {
        vdd { return $vdd }
        0 { return 0.0 }
        default { error "unknown supply level $level" }
    }
}

# The cells that a job covers by default
proc ostic::cells::default_cells {kit} {
    variable families
    set prefix [dict get [ostic::kit::describe $kit] prefix]
    set cells {}
    foreach family {lpflow_clkinvkapwr} {
        foreach drive [dict get $families $family drives] {
            lappend cells $prefix${family}_$drive
        }
    }
    return $cells
}
