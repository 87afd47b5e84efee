# One-stage timed paths into written receivers

namespace eval ostic::stages {
    variable cases_files [list [file join $::ostic::home tests cases fanout_stages] \
        [file join $::ostic::home tests cases fanout_stages_eight]]
    # fixed maximum time step of every stage deck
    variable step 0.5e-12
    variable begin 50e-12
    # Every crossing of these stages lies within 1 ns of the ramp's end, so a stage that has
    # not crossed within 2 ns is void rather than given a longer run.
    variable window 2e-9
    # supply levels by pg_type of the kit's Liberty
    variable pg_levels {primary_power vdd backup_power vdd nwell vdd primary_ground 0 pwell 0}
    variable drivers [dict create]
    variable outputs
    # measures of a run, as cached
    variable raw_names {tin tlow thigh tout}
}

# Case file

proc ostic::stages::read_cases {path} {
    set name [file tail $path]
    set text [ostic::read_file $path "stage case file"]
    set drivers [dict create]
    set stages {}
    set receivers ""
    set loads [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set where "$name line $number"
        if {[regexp {^driver (\w+) (\w+) (\w+) (\w+) (\S+) (\S+)$} $line -> label cell input output slew load]} {
            if {[dict exists $drivers $label]} {
                error "$where: driver $label is given twice"
            }
            dict set drivers $label [dict create cell $cell input $input output $output \
                slew [quantity $slew {ns 1e-9 ps 1e-12} $where] \
                load [expr {$load eq "none" ? 0.0 : [quantity $load {pF 1e-12 fF 1e-15} $where]}]]
        } elseif {[regexp {^stage (\w+) (\w+)$} $line -> family pin]} {
            if {[lsearch -exact $stages [list family $family pin $pin]] >= 0} {
                error "$where: stage $family $pin is given twice"
            }
            lappend stages [dict create family $family pin $pin]
        } elseif {[regexp {^receivers (\S+)$} $line -> count]} {
            if {$receivers ne ""} {
                error "$where: the receiver count is given twice"
            }
            if {![regexp {^[0-9]+$} $count] || $count < 1} {
                error "$where: '$count' is not a positive count of receivers"
            }
            set receivers [scan $count %d]
        } elseif {[regexp {^load (port|receiver) (\S+)$} $line -> kind value]} {
            if {[dict exists $loads $kind]} {
                error "$where: the $kind load is given twice"
            }
            dict set loads $kind [quantity $value {pF 1e-12 fF 1e-15} $where]
        } else {
            error "$where: unreadable line: $line"
        }
    }
    if {![dict size $drivers]} {
        error "$name: no driver"
    }
    if {![llength $stages]} {
        error "$name: no stage"
    }
    if {$receivers eq ""} {
        error "$name: no receiver count"
    }
    foreach kind {port receiver} {
        if {![dict exists $loads $kind]} {
            error "$name: no $kind load"
        }
    }
    return [dict create drivers $drivers stages $stages receivers $receivers loads $loads]
}

# a positive decimal number with one of its units
proc ostic::stages::quantity {text units where} {
    set pattern "^(\[-+\]?(?:\[0-9\]+\\.?\[0-9\]*|\\.\[0-9\]+)(?:\[eE\]\[-+\]?\[0-9\]+)?)([join [dict keys $units] |])\$"
    if {![regexp $pattern $text -> value unit]} {
        error "$where: '$text' is not a number in [join [dict keys $units] { or }]"
    }
    if {$value <= 0} {
        error "$where: '$text' is not positive"
    }
    return [expr {double($value) * [dict get $units $unit]}]
}

# Kit drivers

# netlist, supplies and sense from the kit's SPICE and Liberty
proc ostic::stages::driver_cell {context driver} {
    variable drivers
    variable pg_levels
    set kit [dict get $context kit]
    set name [dict get $driver cell]
    if {[dict exists $drivers $kit $name]} {
        return [dict get $drivers $kit $name]
    }
    set input [dict get $driver input]
    set output [dict get $driver output]
    set netlist [ostic::kit::subckt $kit $name]
    set ports [lrange [lindex [split $netlist \n] 0] 2 end]
    set text [ostic::kit::cell_text [dict get $context grid_file] $name]

    set pg [dict create]
    foreach {-> pin body} [regexp -all -inline {pg_pin\s*\(\s*"(\w+)"\s*\)\s*\{([^\}]*)\}} $text] {
        if {![regexp {pg_type\s*:\s*"?(\w+)"?\s*;} $body -> type] || ![dict exists $pg_levels $type]} {
            error "$name: pg_pin $pin has no pg_type of a known level"
        }
        dict set pg $pin [dict create type $type level [dict get $pg_levels $type]]
    }
    if {[lsort $ports] ne [lsort [concat [dict keys $pg] $input $output]]} {
        error "$name: netlist ports '$ports' are not its pg pins and $input and $output"
    }

    set sense ""
    foreach group [lrange [split [string map [list "timing () \{" \x01] $text] \x01] 1 end] {
        if {[regexp "related_pin\\s*:\\s*\"$input\"" $group] && [regexp {timing_sense\s*:\s*"(\w+)"} $group -> sense]} {
            break
        }
    }
    if {$sense ni {positive_unate negative_unate}} {
        error "$name: no unate timing from $input in [file tail [dict get $context grid_file]]"
    }
    set entry [dict create name $name netlist $netlist ports $ports pg $pg sense $sense input $input output $output \
        inputs [dict create $input {}] outputs [dict create $output {}]]
    dict set drivers $kit $name $entry
    return $entry
}

# Cases

# written cells are timed, left-out cells are listed
proc ostic::stages::select {kit cases cells written left} {
    set timed {}
    set untimed {}
    foreach stage [dict get $cases stages] {
        foreach drive [ostic::cells::drives [dict get $stage family]] {
            set name [ostic::cells::full_name $kit [dict get $stage family] $drive]
            if {$name ni $cells} continue
            if {$name in $written} {
                lappend timed [list $name [dict get $stage pin]]
            } elseif {[dict exists $left $name]} {
                lappend untimed [list $name [dict get $left $name]]
            } else {
                error "$name is neither written in the library nor left out of it"
            }
        }
    }
    return [list $timed $untimed]
}

# one case per cell, driver and edge, numbered from first
proc ostic::stages::plan {context cases timed {first 0}} {
    set plan {}
    set index $first
    foreach entry $timed {
        lassign $entry name pin
        set cell [ostic::run::cell $context $name]
        set found {}
        foreach arc [dict get $cell arcs] {
            if {[dict get $arc from] eq $pin} {
                set found $arc
            }
        }
        if {$found eq ""} {
            error "$name has no arc from $pin"
        }
        dict for {label driver} [dict get $cases drivers] {
            set sense [dict get [driver_cell $context $driver] sense]
            foreach driver_edge {rise fall} {
                set in_edge [ostic::deck::input_edge $sense $driver_edge]
                set out_edge [ostic::deck::input_edge [dict get $found sense] $in_edge]
                lappend plan [dict create index $index cell $name pin $pin out [dict get $found to] \
                    side [dict get $found side] driver $label settings $driver driver_edge $driver_edge \
                    in_edge $in_edge out_edge $out_edge receivers [dict get $cases receivers] loads [dict get $cases loads]]
                incr index
            }
        }
    }
    return $plan
}

# ngspice

proc ostic::stages::terminals {cell pin input output sides} {
    set terminals {}
    foreach port [dict get $cell ports] {
        if {[dict exists $cell pg $port]} {
            lappend terminals [string tolower $port]
        } elseif {$port eq $pin} {
            lappend terminals $input
        } elseif {[dict exists $cell outputs $port]} {
            lappend terminals $output
        } elseif {[dict exists $sides $port]} {
            lappend terminals [dict get $sides $port]
        } else {
            error "[dict get $cell name]: input $port is neither timed nor held"
        }
    }
    return [join $terminals]
}

proc ostic::stages::deck {context case {for_key 0}} {
    variable step
    variable begin
    variable window
    set header [dict get $context header]
    set corner [dict get $context corner]
    set vdd [dict get $corner vdd]
    set fmt ostic::deck::format_number
    set cell [ostic::run::cell $context [dict get $case cell]]
    set settings [dict get $case settings]
    set driver [driver_cell $context $settings]
    set pin [dict get $case pin]
    set out [dict get $case out]
    set in_edge [dict get $case in_edge]
    set out_edge [dict get $case out_edge]

    # supplies and held side inputs
    set levels [dict create]
    foreach owner [list $cell $driver] {
        dict for {port group} [dict get $owner pg] {
            set level [ostic::cells::supply_level [dict get $group level] $vdd]
            if {[dict exists $levels $port] && [dict get $levels $port] != $level} {
                error "supply $port is at [dict get $levels $port] V in one cell and $level V in another"
            }
            dict set levels $port $level
        }
    }
    set supplies {}
    dict for {port level} $levels {
        set node [string tolower $port]
        lappend supplies "v$node $node 0 [$fmt $level]"
    }
    set sides [dict create]
    dict for {port level} [dict get $case side] {
        set node side_[string tolower $port]
        dict set sides $port $node
        lappend supplies "v$node $node 0 [$fmt [ostic::cells::supply_level $level $vdd]]"
    }

    # driver ramp, rail to rail
    set ramp [ostic::deck::ramp $header [dict get $settings slew] [dict get $case driver_edge]]
    set stop [expr {$begin + $ramp + $window}]
    lassign [expr {[dict get $case driver_edge] eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
    set driver_load [expr {[dict get $settings load] > 0
        ? "cdriver stage_in 0 [$fmt [dict get $settings load]]" : "* no load added to stage_in"}]

    set receivers {}
    for {set count 0} {$count < [dict get $case receivers]} {incr count} {
        lappend receivers "xr$count [terminals $cell $pin stage_out r${count}_out $sides] [dict get $cell name]" \
            "cr$count r${count}_out 0 [$fmt [dict get $case loads receiver]]"
    }

    # thresholds at the cell's input and output
    set vin [ostic::deck::pin_supply $cell $pin $vdd]
    set vout [ostic::deck::pin_supply $cell $out $vdd]

    # files, or their digests in the cache key
    set driver_file [ostic::deck::netlist_file $driver]
    set cell_file [ostic::deck::netlist_file $cell]
    set files [expr {$for_key
        ? [dict create MODELS [ostic::deck::models_key $context] DRIVER_NETLIST "sha256:[dict get $driver_file digest]" \
            CELL_NETLIST "sha256:[dict get $cell_file digest]"]
        : [dict create MODELS [dict get $context models] DRIVER_NETLIST [dict get $driver_file path] \
            CELL_NETLIST [dict get $cell_file path]]}]
    return [ostic::deck::fill [ostic::deck::template stage.sp.tpl] [dict merge $files [dict create \
        N [dict get $case index] CELL [dict get $cell name] PIN $pin OUT $out \
        DRIVER [dict get $driver name] DRIVER_EDGE [dict get $case driver_edge] CORNER [dict get $corner name] \
        STEP [$fmt $step] SECTION [dict get $corner process] \
        TEMP [$fmt [dict get $corner temp]] SUPPLIES [join $supplies \n] \
        V0 [$fmt $v0] V1 [$fmt $v1] BEGIN [$fmt $begin] RAMP [$fmt $ramp] \
        WIDTH [$fmt [expr {4 * $stop}]] PERIOD [$fmt [expr {10 * $stop}]] \
        DRIVER_PORTS [terminals $driver [dict get $driver input] driver_in stage_in {}] DRIVER_LOAD $driver_load \
        CELL_PORTS [terminals $cell $pin stage_in stage_out $sides] \
        PORT_LOAD [$fmt [dict get $case loads port]] RECEIVERS [join $receivers \n] STOP [$fmt $stop] \
        IN_EDGE $in_edge OUT_EDGE $out_edge \
        VIN [$fmt [expr {$vin * [dict get $header input_threshold_pct_$in_edge] / 100.0}]] \
        VLOW [$fmt [expr {$vin * [dict get $header slew_lower_threshold_pct_$in_edge] / 100.0}]] \
        VHIGH [$fmt [expr {$vin * [dict get $header slew_upper_threshold_pct_$in_edge] / 100.0}]] \
        VOUT [$fmt [expr {$vout * [dict get $header output_threshold_pct_$out_edge] / 100.0}]]]]]
}

# crossing times of one run
proc ostic::stages::read_output {output index} {
    set values ""
    set found 0
    foreach line [split $output \n] {
        if {[regexp {^ostic stage (\d+)(.*)$} [string trim $line] -> number rest] && $number == $index} {
            set values [string trim $rest]
            set found 1
        }
    }
    if {!$found} {
        return [dict create void "no result line"]
    }
    variable raw_names
    set names $raw_names
    if {[llength $values] != [llength $names]} {
        return [dict create void "[llength $values] of [llength $names] measures: $values"]
    }
    set raw [dict create]
    foreach name $names value $values {
        if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
            return [dict create void "not a number among: $values"]
        }
        dict set raw $name [expr {double($value)}]
    }
    return $raw
}

# input slew and stage delay
proc ostic::stages::figures {raw header in_edge} {
    if {[dict exists $raw void]} {
        return $raw
    }
    set crossings [ostic::measure::slew_crossings $raw $in_edge " at the cell's input"]
    if {[dict exists $crossings void]} {
        return $crossings
    }
    lassign $crossings first second
    set delay [expr {[dict get $raw tout] - [dict get $raw tin]}]
    if {$delay <= 0} {
        return [dict create void "the output crosses [format %.2f [expr {-$delay * 1e12}]] ps before the input"]
    }
    return [dict create slew [expr {($second - $first) / [dict get $header slew_derate_from_library]}] delay $delay]
}

# one deck per case not in the cache
proc ostic::stages::simulate {folder context plan} {
    variable raw_names
    set keys {}
    set texts {}
    set missed {}
    set cached [dict create]
    set position 0
    foreach case $plan {
        set key [sha2::sha256 -hex [deck $context $case 1]]
        lappend keys $key
        set raw [ostic::run::cache_read $key $raw_names]
        if {[llength $raw]} {
            dict set cached $position $raw
        } else {
            lappend texts [deck $context $case]
            lappend missed $position
        }
        incr position
    }
    set ::ostic::stages::outputs [dict create]
    ostic::run::decks $texts [list apply {{folder positions index deck output failed message} {
        set position [lindex $positions $index]
        file copy -force $deck [file join $folder stage$position.sp]
        ostic::write_file [file join $folder stage$position.log] $output
        dict set ::ostic::stages::outputs $position [list $output [expr {$failed ? [lindex [split $message \n] 0] : ""}]]
    }} $folder $missed]
    set measured {}
    set position 0
    foreach case $plan key $keys {
        if {[dict exists $::ostic::stages::outputs $position]} {
            lassign [dict get $::ostic::stages::outputs $position] output failure
            set raw [read_output $output [dict get $case index]]
            if {[dict exists $raw void] && $failure ne ""} {
                dict append raw void ", ngspice: $failure"
            }
            if {![dict exists $raw void]} {
                ostic::run::cache_write $key $raw $raw_names
            }
        } else {
            set raw [dict get $cached $position]
        }
        lappend measured [figures $raw [dict get $context header] [dict get $case in_edge]]
        incr position
    }
    return $measured
}

# OpenSTA

# every case under its own ports
proc ostic::stages::netlist {context plan} {
    set ports {}
    set instances {}
    foreach case $plan {
        set prefix c[dict get $case index]
        set cell [ostic::run::cell $context [dict get $case cell]]
        set pin [dict get $case pin]
        lappend ports [list input ${prefix}_in] [list output ${prefix}_out]
        set sides {}
        foreach port [dict keys [dict get $case side]] {
            set name ${prefix}_[string tolower $port]
            lappend ports [list input $name]
            lappend sides ".$port\($name\)"
        }
        foreach port [dict keys [dict get $cell inputs]] {
            if {$port ne $pin && ![dict exists $case side $port]} {
                error "[dict get $cell name]: input $port is neither timed nor held"
            }
        }
        set out [dict get $case out]
        lappend instances "  [dict get $cell name] ${prefix}_cell ([join [concat ".$pin\(${prefix}_in\)" $sides ".$out\(${prefix}_out\)"] {, }]);"
        for {set count 0} {$count < [dict get $case receivers]} {incr count} {
            set name ${prefix}_r$count
            lappend ports [list output $name]
            lappend instances "  [dict get $cell name] ${prefix}_receiver$count ([join [concat ".$pin\(${prefix}_out\)" $sides ".$out\($name\)"] {, }]);"
        }
    }
    set text "module stages([join [lmap port $ports {lindex $port 1}] {, }]);\n"
    foreach port $ports {
        append text "  [lindex $port 0] [lindex $port 1];\n"
    }
    append text [join $instances \n] \n endmodule \n
    return $text
}

# slews in seconds by case index, scales of the library's units
proc ostic::stages::constraints {plan slews scales} {
    set time [dict get $scales time_scale]
    set farad [dict get $scales capacitance_scale]
    set lines {
        "create_clock -name virtual_clock -period 10"
        "set_input_delay 0 -clock virtual_clock \[all_inputs\]"
        "set_output_delay 0 -clock virtual_clock \[all_outputs\]"
    }
    foreach case $plan {
        set prefix c[dict get $case index]
        lappend lines [format "set_input_transition -%s %.6g \[get_ports %s_in\]" \
            [dict get $case in_edge] [expr {[dict get $slews [dict get $case index]] / $time}] $prefix]
        dict for {port level} [dict get $case side] {
            lappend lines "set_case_analysis [expr {$level eq "0" ? 0 : 1}] \[get_ports ${prefix}_[string tolower $port]\]"
        }
        lappend lines [format "set_load %.6g \[get_ports %s_out\]" [expr {[dict get $case loads port] / $farad}] $prefix]
        set receivers {}
        for {set count 0} {$count < [dict get $case receivers]} {incr count} {
            lappend receivers ${prefix}_r$count
        }
        lappend lines [format "set_load %.6g \[get_ports {%s}\]" [expr {[dict get $case loads receiver] / $farad}] $receivers]
    }
    return [join $lines \n]\n
}

# The path must run through the cell's own arc, so a side input can never be the one timed.
proc ostic::stages::check_path {path case} {
    set prefix c[dict get $case index]
    set in [dict get $case in_edge]
    set out [dict get $case out_edge]
    set expected [list [list ${prefix}_in $in] [list ${prefix}_cell/[dict get $case pin] $in] \
        [list ${prefix}_cell/[dict get $case out] $out] [list ${prefix}_out $out]]
    set found [lmap point [dict get $path points] {lrange $point 0 1}]
    if {$found ne $expected} {
        error "OpenSTA times case [dict get $case index] through [join $found {, }], not [join $expected {, }]"
    }
    if {[lindex [dict get $path points] 0 2] != 0} {
        error "OpenSTA starts case [dict get $case index] at [lindex [dict get $path points] 0 2] s, not at 0"
    }
    return [dict get $path arrival]
}

# arrival in seconds by case index
proc ostic::stages::time_cases {folder context library plan slews} {
    file mkdir $folder
    set netlist [file join $folder stages.v]
    set sdc [file join $folder stages.sdc]
    set requests [file join $folder requests.txt]
    set paths [file join $folder paths.txt]
    ostic::write_file $netlist [netlist $context $plan]
    ostic::write_file $sdc [constraints $plan $slews [ostic::kit::header $library]]
    ostic::write_file $requests [join [lmap case $plan {
        set prefix c[dict get $case index]
        list [dict get $case index] ${prefix}_in [dict get $case in_edge] ${prefix}_out
    }] \n]\n
    ostic::paths::run_sta stages.tcl [dict create OSTIC_LIBERTY $library OSTIC_NETLIST $netlist OSTIC_TOP stages \
        OSTIC_SDC $sdc OSTIC_REQUESTS $requests OSTIC_PATHS $paths] [file join $folder sta.log] "on the stage netlist"

    set found [ostic::paths::read_paths $paths]
    if {[llength $found] != [llength $plan]} {
        error "OpenSTA listed [llength $found] stage paths for [llength $plan] cases"
    }
    set arrivals [dict create]
    foreach path $found case $plan {
        if {[dict get $path index] != [dict get $case index]} {
            error "OpenSTA listed case [dict get $path index] where case [dict get $case index] was asked"
        }
        dict set arrivals [dict get $case index] [check_path $path $case]
    }
    return $arrivals
}

# STA against ngspice

proc ostic::stages::compare {plan measured arrivals} {
    set records {}
    foreach case $plan figures $measured {
        set index [dict get $case index]
        set record [dict create index $index cell [dict get $case cell] pin [dict get $case pin] \
            driver [dict get $case driver] driver_edge [dict get $case driver_edge] \
            receivers [dict get $case receivers] \
            from [join [list [dict get $case cell] [dict get $case pin] [dict get $case driver] [dict get $case receivers]] /] \
            from_edge [dict get $case in_edge] to [dict get $case out] to_edge [dict get $case out_edge]]
        if {[dict exists $figures void]} {
            dict set record void [dict get $figures void]
        } elseif {![dict exists $arrivals $index]} {
            dict set record void "OpenSTA gave no arrival"
        } else {
            set sta [dict get $arrivals $index]
            dict set record slew [dict get $figures slew]
            dict set record spice [dict get $figures delay]
            dict set record sta $sta
            dict set record error_pct [ostic::paths::error_pct $sta [dict get $figures delay]]
        }
        lappend records $record
    }
    return $records
}

# case files, simulate, time and compare
proc ostic::stages::run {context library folder cells left_out {paths {}}} {
    variable cases_files
    set files [expr {[llength $paths] ? $paths : $cases_files}]
    set left [ostic::liberty::read_left_out $left_out]
    if {[dict get $left library] ne [file tail $library]} {
        error "[file tail $left_out] lists the cells left out of [dict get $left library], not of [file tail $library]"
    }
    set written [ostic::liberty::cell_names $library]
    set plan {}
    set untimed {}
    foreach file $files {
        set cases [read_cases $file]
        lassign [select [dict get $context kit] $cases $cells $written [dict get $left cells]] timed left_here
        lappend plan {*}[plan $context $cases $timed [llength $plan]]
        foreach entry $left_here {
            if {$entry ni $untimed} {
                lappend untimed $entry
            }
        }
    }
    file delete -force $folder
    file mkdir $folder

    set measured [simulate $folder $context $plan]
    set slews [dict create]
    set measured_plan {}
    foreach case $plan figures $measured {
        if {![dict exists $figures void]} {
            dict set slews [dict get $case index] [dict get $figures slew]
            lappend measured_plan $case
        }
    }
    set arrivals [dict create]
    if {[llength $measured_plan]} {
        set arrivals [time_cases $folder $context $library $measured_plan $slews]
    }
    return [dict create cases_files $files records [compare $plan $measured $arrivals] untimed $untimed]
}

# Reporting and the gate

proc ostic::stages::line {record} {
    set name [format "%s %s %s to %s %s, driver %s %s, %d receivers" [dict get $record cell] [dict get $record pin] \
        [dict get $record from_edge] [dict get $record to] [dict get $record to_edge] \
        [dict get $record driver] [dict get $record driver_edge] [dict get $record receivers]]
    if {[dict exists $record void]} {
        return "stage $name  void: [dict get $record void]"
    }
    return [format "stage %s  input slew %6.1f ps  STA %7.2f ps  ngspice %7.2f ps  %+6.2f%%" $name \
        [expr {[dict get $record slew] * 1e12}] [expr {[dict get $record sta] * 1e12}] \
        [expr {[dict get $record spice] * 1e12}] [dict get $record error_pct]]
}

# greatest error either side, void records aside
proc ostic::stages::worst {records} {
    set worst {}
    foreach record $records {
        if {[dict exists $record void]} continue
        if {$worst eq "" || abs([dict get $record error_pct]) > abs([dict get $worst error_pct])} {
            set worst $record
        }
    }
    return $worst
}

# A stage case is listed under CELL/PIN/DRIVER/RECEIVERS and the edge at the cell's input,
# where a design path starts at a port, whose name holds no slash.
proc ostic::stages::split_listed {listed} {
    set paths [dict create]
    set stages [dict create]
    dict for {key error} $listed {
        if {[regexp {^[^/]+/[^/]+/[^/]+/[0-9]+$} [lindex $key 0]]} {
            dict set stages $key $error
        } else {
            dict set paths $key $error
        }
    }
    return [list $paths $stages]
}

proc ostic::stages::gate {result listed} {
    return [ostic::paths::gate [dict create sdf_failures {} records [dict get $result records]] $listed stage]
}
