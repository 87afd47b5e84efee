# kit reader

namespace eval ostic::kit {
    # kits by signoff name
    variable kits {
        sky130hd {
            pdk sky130A
            library sky130_fd_sc_hd
            models libs.tech/combined/sky130.lib.spice
        }
    }
    variable text_cache [dict create]
}

proc ostic::kit::describe {kit} {
    variable kits
    if {![dict exists $kits $kit]} {
        error "unknown kit $kit (known: [join [dict keys $kits] {, }])"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so kit $kit cannot be found"
    }
    set entry [dict get $kits $kit]
    set root [file join $::env(PDK_ROOT) [dict get $entry pdk]]
    set library [dict get $entry library]
    set ref [file join $root libs.ref $library]
    set description [dict create \
        name $kit \
        root $root \
        library $library \
        prefix ${library}__ \
        libdir [file join $ref lib] \
        spice [file join $ref spice $library.spice] \
        lefdir [file join $ref lef] \
        models [file join $root [dict get $entry models]]]
    foreach key {libdir spice lefdir models} {
        if {![file exists [dict get $description $key]]} {
            error "kit $kit: [dict get $description $key] does not exist"
        }
    }
    return $description
}

proc ostic::kit::read_text {path} {
    variable text_cache
    if {![dict exists $text_cache $path]} {
        dict set text_cache $path [ostic::read_file $path "kit file"]
    }
    return [dict get $text_cache $path]
}

# Liberty header

proc ostic::kit::header_text {path} {
    set channel [open $path r]
    set text ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*cell\s*\(} $line]} break
        append text $line \n
    }
    close $channel
    return $text
}

proc ostic::kit::number {value what} {
    if {![string is double -strict $value]} {
        error "$what: '$value' is not a number"
    }
    return [expr {double($value)}]
}

proc ostic::kit::unit_scale {text base what} {
    # multiplier to SI
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 {} 1.0}
    set base [string tolower $base]
    set text [string tolower $text]
    if {![regexp -nocase "^(\[0-9.eE+-\]+)(\[fpnumk\]?)${base}\$" $text -> factor prefix]} {
        error "$what: cannot read unit '$text'"
    }
    return [expr {[number $factor $what] * [dict get $prefixes $prefix]}]
}

proc ostic::kit::parse_header {text {origin header}} {
    set header [dict create]

    # simple attributes
    foreach {-> name value} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*:\s*([^;]*?)\s*;} $text] {
        set value [string trim $value {" }]
        if {![dict exists $header $name]} {
            dict set header $name $value
        }
    }

    set required {
        delay_model time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_voltage nom_temperature nom_process
    }
    foreach name $required {
        if {![dict exists $header $name]} {
            error "$origin: no $name in the Liberty header"
        }
    }
    if {[dict get $header delay_model] ne "table_lookup"} {
        error "$origin: delay_model is [dict get $header delay_model], not table_lookup"
    }

    set result [dict create]
    foreach name $required {
        if {[string match *_unit $name] || $name eq "delay_model"} {
            dict set result $name [dict get $header $name]
        } else {
            dict set result $name [number [dict get $header $name] "$origin: $name"]
        }
    }
    foreach name {
        input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
        output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    } {
        set value [dict get $result $name]
        if {$value <= 0 || $value >= 100} {
            error "$origin: $name is $value, outside 0 to 100"
        }
    }
    foreach edge {rise fall} {
        if {[dict get $result slew_lower_threshold_pct_$edge] >= [dict get $result slew_upper_threshold_pct_$edge]} {
            error "$origin: slew thresholds of $edge are not in order"
        }
    }
    set derate [dict get $result slew_derate_from_library]
    if {$derate <= 0 || $derate > 1} {
        error "$origin: slew_derate_from_library is $derate, outside (0, 1]"
    }

    # unit scales to SI
    dict set result time_scale [unit_scale [dict get $result time_unit] s "$origin: time_unit"]
    dict set result voltage_scale [unit_scale [dict get $result voltage_unit] V "$origin: voltage_unit"]
    dict set result current_scale [unit_scale [dict get $result current_unit] A "$origin: current_unit"]
    if {![regexp {capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?([a-zA-Z]+)"?\s*\)} $text -> factor unit]} {
        error "$origin: no capacitive_load_unit in the Liberty header"
    }
    set farads {ff 1e-15 pf 1e-12 nf 1e-9 uf 1e-6}
    if {![dict exists $farads [string tolower $unit]]} {
        error "$origin: capacitive_load_unit $unit is not known"
    }
    dict set result capacitive_load_unit [list [number $factor "$origin: capacitive_load_unit"] [string tolower $unit]]
    dict set result capacitance_scale [expr {[number $factor "$origin: capacitive_load_unit"] * [dict get $farads [string tolower $unit]]}]

    # operating conditions
    if {![regexp {operating_conditions\s*\(\s*"?([^")]+)"?\s*\)\s*\{([^\}]*)\}} $text -> name body]} {
        error "$origin: no operating_conditions group"
    }
    set conditions [dict create name $name]
    foreach key {voltage process temperature} {
        if {![regexp "$key\\s*:\\s*(\[^;\]+);" $body -> value]} {
            error "$origin: operating_conditions $name has no $key"
        }
        dict set conditions $key [number [string trim $value] "$origin: operating_conditions $key"]
    }
    dict set result operating_conditions $conditions
    return $result
}

proc ostic::kit::header {path} {
    if {![file readable $path]} {
        error "cannot read Liberty file $path"
    }
    return [parse_header [header_text $path] [file tail $path]]
}

# corners from operating_conditions

proc ostic::kit::corners {kit} {
    set description [describe $kit]
    set corners [dict create]
    foreach path [lsort [glob -nocomplain -directory [dict get $description libdir] *.lib]] {
        set conditions [dict get [header $path] operating_conditions]
        set name [dict get $conditions name]
        if {![regexp {^([a-z]+)_} $name -> process]} {
            error "[file tail $path]: cannot read a process from corner name $name"
        }
        # Variants such as _ccsnoise repeat a corner, and the plain file is kept.
        set plain [string equal [file rootname [file tail $path]] [dict get $description prefix]$name]
        if {[dict exists $corners $name] && !$plain} continue
        dict set corners $name [dict create name $name process $process \
            voltage [dict get $conditions voltage] temperature [dict get $conditions temperature] \
            file $path]
    }
    if {[dict size $corners] == 0} {
        error "kit $kit: no Liberty files in [dict get $description libdir]"
    }
    return $corners
}

proc ostic::kit::nearest_corner {corners process voltage temperature} {
    set best ""
    set best_distance Inf
    dict for {name corner} $corners {
        if {[dict get $corner process] ne $process} continue
        # 0.1 V counts as much as 25 C
        set distance [expr {hypot(([dict get $corner voltage] - $voltage) / 0.1, ([dict get $corner temperature] - $temperature) / 25.0)}]
        if {$distance < $best_distance} {
            set best $name
            set best_distance $distance
        }
    }
    if {$best eq ""} {
        error "no shipped $process corner"
    }
    return $best
}

# delay table index grid

proc ostic::kit::cell_text {path cell} {
    set text [read_text $path]
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "[file tail $path]: no cell $cell"
    }
    set next [string first "\n    cell (" $text [expr {$start + 1}]]
    if {$next < 0} {
        set next [string length $text]
    }
    return [string range $text $start $next]
}

proc ostic::kit::grid {path cell {related {}}} {
    set text [cell_text $path $cell]
    set found 0
    foreach group [lrange [split [string map [list "timing () \{" \x01] $text] \x01] 1 end] {
        if {$related ne "" && ![regexp "related_pin\\s*:\\s*\"$related\"" $group]} continue
        if {[regexp {cell_(?:rise|fall)\s*\([^)]*\)\s*\{\s*index_1\s*\(\s*"([^"]*)"\s*\)\s*;\s*index_2\s*\(\s*"([^"]*)"\s*\)} $group -> index1 index2]} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "[file tail $path]: cell $cell has no delay table with two indices[expr {$related eq "" ? "" : " from $related"}]"
    }
    set grid [dict create]
    foreach name {index_1 index_2} values [list $index1 $index2] {
        set list {}
        foreach value [split $values ,] {
            lappend list [number [string trim $value] "$cell $name"]
        }
        if {[llength $list] < 2} {
            error "$cell $name has fewer than two points"
        }
        foreach a [lrange $list 0 end-1] b [lrange $list 1 end] {
            if {$b <= $a} {
                error "$cell $name is not increasing"
            }
        }
        dict set grid $name $list
    }
    return $grid
}

# netlist and size

proc ostic::kit::subckt {kit cell} {
    set text [read_text [dict get [describe $kit] spice]]
    set start [string first "\n.subckt $cell " $text]
    if {$start < 0} {
        error "kit $kit: no subcircuit $cell"
    }
    set end [string first "\n.ends" $text $start]
    if {$end < 0} {
        error "kit $kit: subcircuit $cell has no .ends"
    }
    return [string range $text [expr {$start + 1}] [expr {$end + 5}]]
}

proc ostic::kit::size {kit cell} {
    set description [describe $kit]
    set path [file join [dict get $description lefdir] [dict get $description library].lef]
    set text [read_text $path]
    set start [string first "\nMACRO $cell\n" $text]
    set end [string first "\nEND $cell" $text $start]
    if {$start < 0 || $end < 0
            || ![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [string range $text $start $end] -> width height]} {
        error "kit $kit: no SIZE for $cell in [file tail $path]"
    }
    return [list [number $width "$cell width"] [number $height "$cell height"]]
}

# corner from its name
proc ostic::kit::corner_from_name {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(?:(n)(\d{2})|(\d{3}))C_(\d)v(\d{2})$} $name -> process negative below above volts fraction]} {
        error "corner name $name is not in the kit's form, such as tt_025C_1v80, tt_100C_1v80 or ss_n40C_1v44"
    }
    # scan reads 085 as decimal, where expr would take it for octal
    if {$negative eq "n"} {
        set temperature [expr {-[scan $below %d]}]
    } else {
        set temperature [scan $above %d]
    }
    return [dict create name $name process $process vdd [expr {double("$volts.$fraction")}] temp [expr {double($temperature)}]]
}

# kit context of a corner
proc ostic::kit::context {kit name} {
    set corner [corner_from_name $name]
    set corners [corners $kit]
    if {[dict exists $corners $name]} {
        set shipped [dict get $corners $name]
        if {abs([dict get $shipped voltage] - [dict get $corner vdd]) > 1e-9
                || abs([dict get $shipped temperature] - [dict get $corner temp]) > 1e-9} {
            error "kit corner $name has [dict get $shipped voltage] V and [dict get $shipped temperature] C, not what its name says"
        }
        set grid_corner $name
    } else {
        set grid_corner [nearest_corner $corners [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
    }
    set grid_file [dict get $corners $grid_corner file]
    return [dict create kit $kit corner $corner header [header $grid_file] \
        grid_file $grid_file grid_corner $grid_corner shipped [dict exists $corners $name] \
        models [dict get [describe $kit] models]]
}
