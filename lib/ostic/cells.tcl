# cell table

namespace eval ostic::cells {
    # KAPWR powers clkinvkapwr, and VPWR is only a port of it.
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
            reference 1
        }
        lpflow_isobufsrc {
            drives {1 2 4 8 16}
            ports {A SLEEP VGND VNB VPB VPWR X}
            pg {
                VGND {type primary_ground level 0 bias VNB}
                VNB {type pwell level 0}
                VPB {type nwell level vdd}
                VPWR {type primary_power level vdd bias VPB}
            }
            inputs {
                A {power VPWR ground VGND attributes {isolation_cell_data_pin true}}
                SLEEP {power VPWR ground VGND attributes {isolation_cell_enable_pin true}}
            }
            outputs {
                X {function "(A&!SLEEP)" power VPWR ground VGND power_down "(!VPWR+VGND)"}
            }
            arcs {
                {from SLEEP to X sense negative_unate type combinational side {A vdd}}
                {from A to X sense positive_unate type combinational side {SLEEP 0} stages 2}
            }
            attributes {is_isolation_cell true}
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
    # The first stage's sizing goes into the configuration key of every arc of the cell,
    # because that stage also holds its net while the other arcs switch.
    set output [lindex $ports end]
    set inner ""
    set arcs {}
    foreach arc [dict get $entry arcs] {
        if {![dict exists $arc stages]} {
            dict set arc stages 1
        }
        switch -- [dict get $arc stages] {
            1 { dict set arc input [dict get $arc from] }
            2 {
                dict set arc input [driven_node $netlist [dict get $arc from] $ports]
                set inner [format "/inv%.2f/w%.2f" [pn_ratio $netlist [dict get $arc from]] \
                    [expr {[gate_width $netlist [dict get $arc from]] / [gate_width $netlist [dict get $arc input]]}]]
            }
            default { error "$full: arcs of [dict get $arc stages] stages are not modelled" }
        }
        lappend arcs $arc
    }
    set entry_arcs {}
    foreach arc $arcs {
        dict set arc configuration [stage_key $family [dict get $arc from] $netlist [dict get $arc input] $output $ports]$inner
        lappend entry_arcs $arc
    }
    dict set entry arcs $entry_arcs
    return $entry
}

# netlist devices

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

proc ostic::cells::driven_node {netlist input ports} {
    set nodes {}
    foreach device [devices $netlist] {
        if {[dict get $device gate] ne $input} continue
        foreach terminal [list [dict get $device drain] [dict get $device source]] {
            if {$terminal ni $ports && $terminal ni $nodes} {
                lappend nodes $terminal
            }
        }
    }
    if {[llength $nodes] != 1} {
        error "input $input drives [llength $nodes] internal nets ([join $nodes {, }]), not one"
    }
    return [lindex $nodes 0]
}

proc ostic::cells::gate_width {netlist gate} {
    set width 0.0
    foreach device [devices $netlist] {
        if {[dict get $device gate] eq $gate} {
            set width [expr {$width + [dict get $device width]}]
        }
    }
    return $width
}

proc ostic::cells::pn_ratio {netlist gate} {
    set width [dict create p 0.0 n 0.0]
    foreach device [devices $netlist] {
        if {[dict get $device gate] eq $gate} {
            dict set width [dict get $device kind] [expr {[dict get $width [dict get $device kind]] + [dict get $device width]}]
        }
    }
    if {[dict get $width n] <= 0 || [dict get $width p] <= 0} {
        error "net $gate gates no complementary pair"
    }
    return [expr {[dict get $width p] / [dict get $width n]}]
}

# P device stack position
proc ostic::cells::stack_position {netlist gate output ports} {
    set positions {}
    foreach device [devices $netlist] {
        if {[dict get $device gate] ne $gate || [dict get $device kind] ne "p"} continue
        set terminals [list [dict get $device drain] [dict get $device source]]
        set at_output [expr {$output in $terminals}]
        set at_rail 0
        foreach terminal $terminals {
            if {$terminal in $ports && $terminal ne $output} {
                set at_rail 1
            }
        }
        lappend positions [expr {$at_output && $at_rail ? "single" : ($at_output ? "near" : "far")}]
    }
    set positions [lsort -unique $positions]
    if {[llength $positions] != 1} {
        error "net $gate gates P devices at mixed stack positions: $positions"
    }
    return [lindex $positions 0]
}

# configuration key
proc ostic::cells::stage_key {family from netlist input output ports} {
    return [format "%s/%s/pn%.2f/%s" $family $from [pn_ratio $netlist $input] \
        [stack_position $netlist $input $output $ports]]
}

proc ostic::cells::supply_level {level vdd} {
    switch -- $level {
        vdd { return $vdd }
        0 { return 0.0 }
        default {
            # a fixed level in volts, for a second supply such as LOWLVPWR
            if {[regexp {^volts ([0-9.]+)$} $level -> volts] && [string is double -strict $volts] && $volts > 0} {
                return [expr {double($volts)}]
            }
            error "unknown supply level $level"
        }
    }
}

# reference families
proc ostic::cells::reference_family {} {
    variable families
    set found {}
    dict for {family entry} $families {
        if {[dict exists $entry reference] && [dict get $entry reference]} {
            lappend found $family
        }
    }
    if {![llength $found]} {
        error "the cell table has no reference family"
    }
    return $found
}

proc ostic::cells::drives {family} {
    variable families
    if {![dict exists $families $family]} {
        error "no family $family in the cell table"
    }
    return [dict get $families $family drives]
}

proc ostic::cells::full_name {kit family drive} {
    if {$drive ni [drives $family]} {
        error "$family has no drive $drive in the cell table"
    }
    return [dict get [ostic::kit::describe $kit] prefix]${family}_$drive
}

# default cells
proc ostic::cells::default_cells {kit} {
    variable families
    set prefix [dict get [ostic::kit::describe $kit] prefix]
    set cells {}
    foreach family {lpflow_clkinvkapwr lpflow_isobufsrc} {
        foreach drive [dict get $families $family drives] {
            lappend cells $prefix${family}_$drive
        }
    }
    return $cells
}
