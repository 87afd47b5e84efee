# Liberty writer and reader

namespace eval ostic::liberty {
    variable figures {cell_rise rise rise_transition rise cell_fall fall fall_transition fall}
}

proc ostic::liberty::number {value} {
    return [format %.7g $value]
}

proc ostic::liberty::quoted_list {values scale} {
    set items {}
    foreach value $values {
        lappend items [number [expr {$value / $scale}]]
    }
    return "\"[join $items {, }]\""
}

# cells pending at a corner
proc ostic::liberty::left_out {pending_file corner} {
    set cells {}
    foreach row [ostic::pending_rows $pending_file] {
        if {[regexp {^ostic:liberty:([^/]+)/([^/]+)/present$} [lindex $row 0] -> cell row_corner] && $row_corner eq $corner} {
            lappend cells $cell
        }
    }
    return $cells
}

# cells pending anywhere
proc ostic::liberty::listed_anywhere {pending_file corners} {
    set cells {}
    foreach corner $corners {
        lappend cells {*}[left_out $pending_file $corner]
    }
    return [lsort -unique $cells]
}

# unlisted corner remark
proc ostic::liberty::unlisted_remark {corner count left} {
    set remark "No release run is made at $corner, which is not a corner of the specification."
    if {$left} {
        append remark " $left of $count cells were left out on its fixed sample, which holds every corner's known-miss regions."
    } else {
        append remark " Every one of the $count cells passed its fixed sample, which holds every corner's known-miss regions."
    }
    return $remark
}

# written cell names
proc ostic::liberty::cell_names {path} {
    set names {}
    foreach {-> name} [regexp -all -inline -line {^\s*cell\s*\(\s*"([^"]+)"\s*\)\s*\{} [ostic::read_file $path "Liberty file"]] {
        lappend names $name
    }
    return $names
}

# library header
proc ostic::liberty::header {context name supplies} {
    set header [dict get $context header]
    set corner [dict get $context corner]
    set lines {}
    lappend lines "library (\"$name\") \{"
    lappend lines "    technology (\"cmos\");"
    lappend lines "    delay_model : \"table_lookup\";"
    foreach unit {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit} {
        lappend lines "    $unit : \"[dict get $header $unit]\";"
    }
    lassign [dict get $header capacitive_load_unit] factor unit
    lappend lines "    capacitive_load_unit ([number $factor], \"$unit\");"
    foreach attribute {
        input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise
        slew_upper_threshold_pct_fall slew_derate_from_library
    } {
        lappend lines "    $attribute : [number [dict get $header $attribute]];"
    }
    set process [dict get $header operating_conditions process]
    lappend lines "    nom_process : [number $process];"
    lappend lines "    nom_temperature : [number [dict get $corner temp]];"
    lappend lines "    nom_voltage : [number [dict get $corner vdd]];"
    lappend lines "    operating_conditions (\"[dict get $corner name]\") \{"
    lappend lines "        process : [number $process];"
    lappend lines "        temperature : [number [dict get $corner temp]];"
    lappend lines "        voltage : [number [dict get $corner vdd]];"
    lappend lines "        tree_type : \"balanced_tree\";"
    lappend lines "    \}"
    lappend lines "    default_operating_conditions : \"[dict get $corner name]\";"
    dict for {pin level} $supplies {
        lappend lines "    voltage_map (\"$pin\", [number $level]);"
    }
    return $lines
}

proc ostic::liberty::template_name {index1 index2 templates} {
    set key [list $index1 $index2]
    if {![dict exists $templates $key]} {
        return ""
    }
    return [dict get $templates $key]
}

proc ostic::liberty::cell_lines {context cell parameters tables templates} {
    set header [dict get $context header]
    set time [dict get $header time_scale]
    set farad [dict get $header capacitance_scale]
    set name [dict get $cell name]
    set lines {}
    lappend lines "    cell (\"$name\") \{"
    lassign [ostic::kit::size [dict get $context kit] $name] width height
    lappend lines "        area : [number [expr {$width * $height}]];"
    dict for {attribute value} [dict get $cell attributes] {
        lappend lines "        $attribute : \"$value\";"
    }
    dict for {pin group} [dict get $cell pg] {
        lappend lines "        pg_pin (\"$pin\") \{"
        lappend lines "            pg_type : \"[dict get $group type]\";"
        if {[dict get $group type] in {nwell pwell deepnwell deeppwell}} {
            lappend lines "            physical_connection : \"device_layer\";"
        }
        if {[dict exists $group bias]} {
            lappend lines "            related_bias_pin : \"[dict get $group bias]\";"
        }
        lappend lines "            voltage_name : \"$pin\";"
        lappend lines "        \}"
    }

    dict for {pin group} [dict get $cell inputs] {
        if {![dict exists $parameters cells $name pin_capacitance $pin rise] || ![dict exists $parameters cells $name pin_capacitance $pin fall]} {
            error "$name $pin: the model has no pin capacitance of both input edges to write"
        }
        set rise [dict get $parameters cells $name pin_capacitance $pin rise]
        set fall [dict get $parameters cells $name pin_capacitance $pin fall]
        set slews {}
        foreach table [dict values $tables] {
            lappend slews [lindex [dict get $table index_1] end]
        }
        lappend lines "        pin (\"$pin\") \{"
        lappend lines "            direction : \"input\";"
        lappend lines "            capacitance : [number [expr {($rise + $fall) / 2.0 / $farad}]];"
        lappend lines "            rise_capacitance : [number [expr {$rise / $farad}]];"
        lappend lines "            fall_capacitance : [number [expr {$fall / $farad}]];"
        lappend lines "            max_transition : [number [expr {[tcl::mathfunc::max {*}$slews] / $time}]];"
        lappend lines "            related_power_pin : \"[dict get $group power]\";"
        lappend lines "            related_ground_pin : \"[dict get $group ground]\";"
        if {[dict exists $group attributes]} {
            dict for {attribute value} [dict get $group attributes] {
                lappend lines "            $attribute : \"$value\";"
            }
        }
        lappend lines "        \}"
    }

    dict for {pin group} [dict get $cell outputs] {
        lappend lines "        pin (\"$pin\") \{"
        lappend lines "            direction : \"output\";"
        lappend lines "            function : \"[dict get $group function]\";"
        if {[dict exists $group power_down]} {
            lappend lines "            power_down_function : \"[dict get $group power_down]\";"
        }
        lappend lines "            related_power_pin : \"[dict get $group power]\";"
        lappend lines "            related_ground_pin : \"[dict get $group ground]\";"
        set loads {}
        foreach arc [dict get $cell arcs] {
            if {[dict get $arc to] eq $pin} {
                lappend loads [lindex [dict get $tables "[dict get $arc from] $pin" index_2] end]
            }
        }
        lappend lines "            max_capacitance : [number [expr {[tcl::mathfunc::max {*}$loads] / $farad}]];"
        foreach arc [dict get $cell arcs] {
            if {[dict get $arc to] ne $pin} continue
            set table [dict get $tables "[dict get $arc from] $pin"]
            set index1 [dict get $table index_1]
            set index2 [dict get $table index_2]
            set template [template_name $index1 $index2 $templates]
            lappend lines "            timing () \{"
            lappend lines "                related_pin : \"[dict get $arc from]\";"
            lappend lines "                timing_sense : \"[dict get $arc sense]\";"
            lappend lines "                timing_type : \"[dict get $arc type]\";"
            foreach figure {cell_rise rise_transition cell_fall fall_transition} {
                lappend lines "                $figure (\"$template\") \{"
                lappend lines "                    index_1 ([quoted_list $index1 $time]);"
                lappend lines "                    index_2 ([quoted_list $index2 $farad]);"
                set rows {}
                foreach row [dict get $table tables $figure] {
                    lappend rows [quoted_list $row $time]
                }
                lappend lines "                    values ([join $rows ", \\\n                        "]);"
                lappend lines "                \}"
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}

# library of the passing cells
proc ostic::liberty::write_passing {context cells parameters tables left path left_path origin {remark {}}} {
    set written {}
    foreach name $cells {
        if {![dict exists $left $name]} {
            lappend written [ostic::run::cell $context $name]
        }
    }
    if {![llength $written]} {
        error "every cell misses at [dict get $context corner name], so no library is written"
    }
    write $context $written $parameters $tables $path $remark
    set lines [list "# Cells left out of [file tail $path], from $origin"]
    dict for {name arcs} $left {
        foreach arc $arcs {
            lappend lines "$name $arc"
        }
    }
    ostic::write_file $left_path [join $lines \n]\n
}

# left-out file reader
proc ostic::liberty::read_left_out {path} {
    set name [file tail $path]
    set lines [split [ostic::read_file $path "list of left-out cells"] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {![regexp {^# Cells left out of (\S+), from (.+)$} [lindex $lines 0] -> library origin]} {
        error "$name: the first line does not name the library and the run that wrote it"
    }
    set cells [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![regexp {^(\S+) (\S+-\S+ misses at [0-9]+ of [0-9]+ measured points.*)$} $line -> cell text]} {
            error "$name line $number is not a cell and a missed arc: $line"
        }
        dict lappend cells $cell $text
    }
    return [dict create library $library origin $origin cells $cells]
}

# library writer
proc ostic::liberty::write {context cells parameters tables path {remark {}}} {
    set header [dict get $context header]
    set corner [dict get $context corner]
    set supplies [dict create]
    set templates [dict create]
    set count 0
    foreach cell $cells {
        dict for {pin group} [dict get $cell pg] {
            dict set supplies $pin [ostic::cells::supply_level [dict get $group level] [dict get $corner vdd]]
        }
        dict for {pins table} [dict get $tables [dict get $cell name]] {
            set key [list [dict get $table index_1] [dict get $table index_2]]
            if {![dict exists $templates $key]} {
                incr count
                dict set templates $key [format "ostic_%dx%d_%d" [llength [lindex $key 0]] [llength [lindex $key 1]] $count]
            }
        }
    }

    set name "ostic_[dict get [ostic::kit::describe [dict get $context kit]] library]__[dict get $corner name]"
    set lines [list "/* Written by bin/ostic lib from our own ngspice runs through the calibrated model; do not edit. */"]
    if {$remark ne ""} {
        lappend lines "/* $remark */"
    }
    lappend lines {*}[header $context $name $supplies]
    dict for {key template} $templates {
        lassign $key index1 index2
        lappend lines "    lu_table_template (\"$template\") \{"
        lappend lines "        variable_1 : \"input_net_transition\";"
        lappend lines "        variable_2 : \"total_output_net_capacitance\";"
        lappend lines "        index_1 ([quoted_list $index1 [dict get $header time_scale]]);"
        lappend lines "        index_2 ([quoted_list $index2 [dict get $header capacitance_scale]]);"
        lappend lines "    \}"
    }
    foreach cell $cells {
        lappend lines {*}[cell_lines $context $cell $parameters [dict get $tables [dict get $cell name]] $templates]
    }
    lappend lines "\}"

    ostic::write_file $path [join $lines \n]\n
    return $path
}

# table reader, SI units
proc ostic::liberty::read_tables {path} {
    variable figures
    set text [ostic::read_file $path "Liberty file"]
    set first_cell [string first "\n    cell (" $text]
    if {$first_cell < 0} {
        error "[file tail $path]: no cell"
    }
    set header [ostic::kit::parse_header [string range $text 0 $first_cell] [file tail $path]]
    set time [dict get $header time_scale]
    set farad [dict get $header capacitance_scale]

    # groups on a stack
    set result [dict create]
    set stack {}
    set statement ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "/\**" $line]} continue
        if {[string index $line end] eq "\\"} {
            append statement [string range $line 0 end-1]
            continue
        }
        set line "$statement$line"
        set statement ""
        if {[regexp {^([A-Za-z_0-9]+)\s*\(\s*"?([^")]*)"?\s*\)\s*\{$} $line -> kind name]} {
            lappend stack [list $kind $name]
            switch -- $kind {
                timing { set group [dict create] }
                cell_rise - cell_fall - rise_transition - fall_transition { set table [dict create] }
            }
            continue
        }
        if {$line eq "\}"} {
            if {![llength $stack]} {
                error "[file tail $path]: unbalanced brace at line $number"
            }
            lassign [lindex $stack end] kind name
            set stack [lrange $stack 0 end-1]
            switch -- $kind {
                cell_rise - cell_fall - rise_transition - fall_transition {
                    foreach key {index_1 index_2 values} {
                        if {![dict exists $table $key]} {
                            error "[file tail $path]: $cell $kind table has no $key"
                        }
                    }
                    # row and column count check
                    ostic::table::lookup [dict get $table index_1] [dict get $table index_2] \
                        [dict get $table values] [lindex [dict get $table index_1] 0] [lindex [dict get $table index_2] 0]
                    dict set group $kind [dict get $table values]
                    dict set group index_1 [dict get $table index_1]
                    dict set group index_2 [dict get $table index_2]
                }
                timing {
                    foreach key [list related_pin timing_sense {*}[dict keys $figures]] {
                        if {![dict exists $group $key]} {
                            error "[file tail $path]: $cell $pin has a timing group without $key"
                        }
                    }
                    dict set group sense [dict get $group timing_sense]
                    dict set result $cell "[dict get $group related_pin] $pin" \
                        [dict remove $group related_pin timing_sense]
                }
            }
            continue
        }
        set kind [lindex $stack end 0]
        switch -- $kind {
            cell { set cell [lindex $stack end 1] }
            pin { set pin [lindex $stack end 1] }
        }
        if {$kind eq "timing" && [regexp {^(related_pin|timing_sense)\s*:\s*"([^"]*)";$} $line -> key value]} {
            dict set group $key $value
        } elseif {$kind in [dict keys $figures]} {
            if {[regexp {^(index_1|index_2)\s*\(\s*"([^"]*)"\s*\);$} $line -> key values]} {
                dict set table $key [scaled [split $values ,] [expr {$key eq "index_1" ? $time : $farad}] "$cell $kind $key"]
            } elseif {[regexp {^values\s*\((.*)\);$} $line -> rows]} {
                set list {}
                foreach {-> row} [regexp -all -inline {"([^"]*)"} $rows] {
                    lappend list [scaled [split $row ,] $time "$cell $kind values"]
                }
                dict set table values $list
            } else {
                error "[file tail $path]: unreadable line in a $kind table: $line"
            }
        }
    }
    if {[llength $stack]} {
        error "[file tail $path]: [llength $stack] groups are not closed"
    }
    if {[dict size $result] == 0} {
        error "[file tail $path]: no timing tables"
    }
    return $result
}

proc ostic::liberty::scaled {values scale what} {
    set result {}
    foreach value $values {
        set value [string trim $value]
        if {![string is double -strict $value]} {
            error "$what: '$value' is not a number"
        }
        lappend result [expr {$value * $scale}]
    }
    return $result
}
