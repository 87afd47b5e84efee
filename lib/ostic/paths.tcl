# Timed paths, STA against ngspice

namespace eval ostic::paths {
    # whole-path bound of the specification
    variable error_pct 10.0
    # lumped wire of short routes
    variable wire_base 1.0e-15
    variable wire_per_sink 1.0e-15
    variable design iso_boundary
    variable families {lpflow_clkinvkapwr lpflow_isobufsrc}
}

# Mapped netlist

# flat Yosys netlist, -noattr -noexpr
proc ostic::paths::read_netlist {path} {
    set text [ostic::read_file $path "mapped netlist"]
    set top ""
    set ports [dict create]
    set instances [dict create]
    set aliases {}
    set statement ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "/\**" $line] || [string match "//*" $line]} continue
        append statement " " $line
        if {![regexp {;\s*$} $statement] && ![regexp {^\s*endmodule} $statement]} continue
        set statement [string trim $statement]
        set current $statement
        set statement ""

        if {[regexp {^module\s+(\w+)\s*\(.*\);$} $current -> name]} {
            if {$top ne ""} {
                error "[file tail $path]: more than one module"
            }
            set top $name
        } elseif {[regexp {^(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+);$} $current -> direction high low name]} {
            if {$high eq ""} {
                dict set ports $name $direction
            } else {
                for {set bit [expr {min($high, $low)}]} {$bit <= max($high, $low)} {incr bit} {
                    dict set ports "$name\[$bit\]" $direction
                }
            }
        } elseif {[regexp {^wire\s+(?:\[\d+:\d+\]\s+)?\w+;$} $current]} {
            continue
        } elseif {[regexp {^assign\s+(\S+)\s*=\s*(\S+);$} $current -> left right]} {
            lappend aliases [list [net_name $left $path] [net_name $right $path]]
        } elseif {[regexp {^(\w+)\s+(\w+)\s*\((.*)\);$} $current -> cell name connections]} {
            set pins [dict create]
            foreach {-> pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $connections] {
                dict set pins $pin [net_name [string trim $net] $path]
            }
            if {![dict size $pins]} {
                error "[file tail $path]: instance $name has no pin connections"
            }
            dict set instances $name [dict create cell $cell pins $pins]
        } elseif {$current eq "endmodule"} {
            continue
        } else {
            error "[file tail $path]: unreadable statement near line $number: $current"
        }
    }
    if {$top eq ""} {
        error "[file tail $path]: no module"
    }
    if {![dict size $instances]} {
        error "[file tail $path]: no cell instances"
    }

    # merge assigned nets onto ports
    foreach pair $aliases {
        lassign $pair left right
        set keep [expr {[dict exists $ports $right] && ![dict exists $ports $left] ? $right : $left}]
        set drop [expr {$keep eq $left ? $right : $left}]
        if {[dict exists $ports $drop]} {
            error "[file tail $path]: ports $left and $right are joined"
        }
        dict for {name instance} $instances {
            dict for {pin net} [dict get $instance pins] {
                if {$net eq $drop} {
                    dict set instances $name pins $pin $keep
                }
            }
        }
    }
    return [dict create top $top ports $ports instances $instances]
}

proc ostic::paths::net_name {text path} {
    if {![regexp {^\w+(\[\d+\])?$} $text]} {
        error "[file tail $path]: net '$text' is not a plain or bit-select name"
    }
    return $text
}

# sink pins per net
proc ostic::paths::sinks {netlist context} {
    set sinks [dict create]
    dict for {name instance} [dict get $netlist instances] {
        set cell [ostic::run::cell $context [dict get $instance cell]]
        dict for {pin net} [dict get $instance pins] {
            if {[dict exists $cell inputs $pin]} {
                dict lappend sinks $net [list $name $pin]
            }
        }
    }
    dict for {port direction} [dict get $netlist ports] {
        if {$direction eq "output"} {
            dict lappend sinks $port [list $port]
        }
    }
    return $sinks
}

# driver per net
proc ostic::paths::drivers {netlist context} {
    set drivers [dict create]
    dict for {port direction} [dict get $netlist ports] {
        if {$direction eq "input"} {
            dict set drivers $port [list $port]
        }
    }
    dict for {name instance} [dict get $netlist instances] {
        set cell [ostic::run::cell $context [dict get $instance cell]]
        dict for {pin net} [dict get $instance pins] {
            if {[dict exists $cell outputs $pin]} {
                if {[dict exists $drivers $net]} {
                    error "net $net has two drivers"
                }
                dict set drivers $net [list $name $pin]
            }
        }
    }
    return $drivers
}

# wire capacitance per net
proc ostic::paths::wires {netlist context} {
    variable wire_base
    variable wire_per_sink
    set drivers [drivers $netlist $context]
    set sinks [sinks $netlist $context]
    set wires [dict create]
    dict for {net driver} $drivers {
        if {![dict exists $sinks $net]} {
            error "net $net drives nothing"
        }
        dict set wires $net [expr {$wire_base + $wire_per_sink * [llength [dict get $sinks $net]]}]
    }
    dict for {net -} $sinks {
        if {![dict exists $drivers $net]} {
            error "net $net has no driver"
        }
    }
    return $wires
}

# SPEF of the lumped wires
proc ostic::paths::spef {netlist context wires} {
    set drivers [drivers $netlist $context]
    set sinks [sinks $netlist $context]
    set lines [list \
        {*SPEF "IEEE 1481-1998"} "*DESIGN \"[dict get $netlist top]\"" {*DATE "not dated"} \
        {*VENDOR "OSTIC"} {*PROGRAM "bin/ostic paths"} {*VERSION "0.1"} \
        {*DESIGN_FLOW "NETLIST_TYPE_VERILOG"} {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER [ ]} \
        {*T_UNIT 1 PS} {*C_UNIT 1 FF} {*R_UNIT 1 OHM} {*L_UNIT 1 HENRY} "" *PORTS]
    dict for {port direction} [dict get $netlist ports] {
        lappend lines "$port [expr {$direction eq "input" ? "I" : "O"}]"
    }
    foreach net [lsort [dict keys $wires]] {
        set femto [format %.4f [expr {[dict get $wires $net] * 1e15}]]
        lappend lines "" "*D_NET $net $femto" *CONN
        foreach pin [concat [list [dict get $drivers $net]] [dict get $sinks $net]] {
            lassign $pin owner name
            if {[llength $pin] == 1} {
                lappend lines "*P $owner [expr {[dict get $netlist ports $owner] eq "input" ? "I" : "O"}]"
            } else {
                lappend lines "*I $owner:$name [expr {$pin eq [dict get $drivers $net] ? "O" : "I"}]"
            }
        }
        # Each sink hangs off the driver by a 1 ohm resistor, because STA counts a load only where
        # a resistor reaches it. The resistor adds a few femtoseconds at these loads.
        set driver [join [dict get $drivers $net] :]
        lappend lines *CAP "1 $driver $femto" *RES
        set count 1
        foreach sink [dict get $sinks $net] {
            lappend lines "$count $driver [join $sink :] 1"
            incr count
        }
        lappend lines *END
    }
    return [join $lines \n]\n
}

# SDC constraints

# SDC subset, other commands fail
proc ostic::paths::read_sdc {path netlist header} {
    set text [ostic::read_file $path "design constraints"]
    set ports [dict get $netlist ports]
    set interp [interp create -safe]
    set state [dict create slews {} loads {} delays {}]
    try {
        foreach command [$interp eval {info commands}] {
            if {$command ni {if expr set list foreach}} {
                $interp hide $command
            }
        }
        $interp alias all_inputs ostic::paths::sdc_ports $ports input
        $interp alias all_outputs ostic::paths::sdc_ports $ports output
        $interp alias get_ports ostic::paths::sdc_get_ports $ports
        foreach command {create_clock set_input_delay set_output_delay set_input_transition set_load} {
            $interp alias $command ostic::paths::sdc_record $command
        }
        set ::ostic::paths::sdc_state $state
        if {[catch {$interp eval $text} message]} {
            error "[file tail $path]: $message"
        }
        set state $::ostic::paths::sdc_state
    } finally {
        interp delete $interp
    }

    set time [dict get $header time_scale]
    set farad [dict get $header capacitance_scale]
    set result [dict create slews {} loads {}]
    dict for {port direction} $ports {
        if {$direction eq "input"} {
            if {![dict exists $state slews $port]} {
                error "[file tail $path]: input $port has no set_input_transition"
            }
            if {![dict exists $state delays $port] || [dict get $state delays $port] != 0} {
                error "[file tail $path]: input $port needs an input delay of 0, which the playback assumes"
            }
            dict set result slews $port [expr {[dict get $state slews $port] * $time}]
        } else {
            if {![dict exists $state loads $port]} {
                error "[file tail $path]: output $port has no set_load"
            }
            dict set result loads $port [expr {[dict get $state loads $port] * $farad}]
        }
    }
    return $result
}

proc ostic::paths::sdc_ports {ports direction} {
    set names {}
    dict for {port kind} $ports {
        if {$kind eq $direction} {
            lappend names $port
        }
    }
    return $names
}

proc ostic::paths::sdc_get_ports {ports patterns} {
    set names {}
    foreach pattern $patterns {
        set found 0
        # brackets match bus bits literally
        set glob [string map {[ \\[ ] \\]} $pattern]
        foreach port [dict keys $ports] {
            if {[string match $glob $port]} {
                lappend names $port
                set found 1
            }
        }
        if {!$found} {
            error "get_ports: no port matches $pattern"
        }
    }
    return $names
}

proc ostic::paths::sdc_record {command args} {
    variable sdc_state
    switch -- $command {
        create_clock {
            return
        }
        set_input_delay - set_input_transition - set_load {
            set value [lindex $args 0]
            set targets [lindex $args end]
            if {![string is double -strict $value] || $value < 0} {
                error "$command: '$value' is not a value"
            }
            set key [dict get {set_input_delay delays set_input_transition slews set_load loads} $command]
            foreach port $targets {
                dict set sdc_state $key $port $value
            }
        }
        set_output_delay {
            return
        }
    }
}

# OpenSTA's path list

# path list of sta/paths.tcl
proc ostic::paths::read_paths {path} {
    set text [ostic::read_file $path "OpenSTA path list"]
    set paths {}
    set current ""
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[regexp {^path (\d+) from (\S+) (rise|fall) to (\S+) (rise|fall) arrival (\S+)$} $line -> index from from_edge to to_edge arrival]} {
            if {$current ne ""} {
                error "[file tail $path]: line $number starts a path before the last one ended"
            }
            set current [dict create index $index from $from from_edge $from_edge to $to to_edge $to_edge \
                arrival [number $arrival "[file tail $path] line $number"] points {}]
        } elseif {[regexp {^point (\S+) (rise|fall) (\S+)$} $line -> pin edge arrival] && $current ne ""} {
            dict lappend current points [list $pin $edge [number $arrival "[file tail $path] line $number"]]
        } elseif {$line eq "end" && $current ne ""} {
            set points [dict get $current points]
            if {[llength $points] < 2 || [lindex $points 0 0] ne [dict get $current from]
                    || [lindex $points end 0] ne [dict get $current to]
                    || [lindex $points 0 1] ne [dict get $current from_edge]
                    || [lindex $points end 1] ne [dict get $current to_edge]} {
                error "[file tail $path]: path [dict get $current index] does not run from its start to its end"
            }
            lappend paths $current
            set current ""
        } else {
            error "[file tail $path]: unreadable line $number: $line"
        }
    }
    if {$current ne ""} {
        error "[file tail $path]: the last path has no end"
    }
    if {![llength $paths]} {
        error "[file tail $path]: no paths"
    }
    return $paths
}

proc ostic::paths::number {value what} {
    if {![string is double -strict $value] || $value != $value} {
        error "$what: '$value' is not a number"
    }
    return [expr {double($value)}]
}

# nets along a path
proc ostic::paths::path_nets {path netlist} {
    set nets {}
    foreach point [dict get $path points] {
        lassign $point pin edge arrival
        if {[dict exists $netlist ports $pin]} {
            set net $pin
        } elseif {[regexp {^(.+)/(\w+)$} $pin -> instance name] && [dict exists $netlist instances $instance pins $name]} {
            set net [dict get $netlist instances $instance pins $name]
        } else {
            error "path [dict get $path index]: pin $pin is not in the netlist"
        }
        if {[llength $nets] && [lindex $nets end 0] eq $net} {
            if {[lindex $nets end 1] ne $edge} {
                error "path [dict get $path index]: net $net changes edge between two pins"
            }
            continue
        }
        lappend nets [list $net $edge $arrival]
    }
    return $nets
}

# Netlist logic

# Liberty function over array values
proc ostic::paths::expression {function} {
    if {[regexp {\w\s+\w} $function]} {
        error "function '$function': AND by juxtaposition is not read"
    }
    if {![regexp {^[\w\s!&|+*^()]+$} $function]} {
        error "function '$function' has an operator that is not read"
    }
    regsub -all {([A-Za-z_]\w*)} $function {$values(\1)} body
    return [string map {& && | || + || * &&} $body]
}

# logic values of every net
proc ostic::paths::evaluate {netlist context inputs} {
    array set values {}
    set known [dict create]
    dict for {port value} $inputs {
        dict set known $port $value
    }
    set pending [dict get $netlist instances]
    while {[dict size $pending]} {
        set progress 0
        dict for {name instance} $pending {
            set cell [ostic::run::cell $context [dict get $instance cell]]
            set ready 1
            array unset values
            foreach pin [dict keys [dict get $cell inputs]] {
                set net [dict get $instance pins $pin]
                if {![dict exists $known $net]} {
                    set ready 0
                    break
                }
                set values($pin) [dict get $known $net]
            }
            if {!$ready} continue
            dict for {pin output} [dict get $cell outputs] {
                dict set known [dict get $instance pins $pin] [expr [expression [dict get $output function]] ? 1 : 0]
            }
            dict unset pending $name
            set progress 1
        }
        if {!$progress} {
            error "the netlist has a loop or an undriven input among [join [dict keys $pending] {, }]"
        }
    }
    return $known
}

# We take the first side inputs in counting order that make every net of the path switch as
# STA says, so that the choice is fixed.
proc ostic::paths::side_inputs {path netlist context} {
    set start [dict get $path from]
    set others {}
    dict for {port direction} [dict get $netlist ports] {
        if {$direction eq "input" && $port ne $start} {
            lappend others $port
        }
    }
    if {[llength $others] > 16} {
        error "[llength $others] side inputs are too many to search"
    }
    set nets [path_nets $path $netlist]
    set before [expr {[dict get $path from_edge] eq "rise" ? 0 : 1}]
    for {set code 0} {$code < (1 << [llength $others])} {incr code} {
        set sides [dict create]
        set bit 0
        foreach port $others {
            dict set sides $port [expr {($code >> $bit) & 1}]
            incr bit
        }
        set first [evaluate $netlist $context [dict merge $sides [dict create $start $before]]]
        set second [evaluate $netlist $context [dict merge $sides [dict create $start [expr {1 - $before}]]]]
        set switches 1
        foreach entry $nets {
            lassign $entry net edge
            set rising [expr {$edge eq "rise"}]
            if {[dict get $first $net] != !$rising || [dict get $second $net] != $rising} {
                set switches 0
                break
            }
        }
        if {$switches} {
            return $sides
        }
    }
    error "path [dict get $path index] from $start: no side inputs make it switch"
}

# ngspice playback

proc ostic::paths::node {net} {
    return n_[regsub -all {[^A-Za-z0-9_]} $net _]
}

proc ostic::paths::deck {context netlist wires conditions paths sides} {
    set header [dict get $context header]
    set corner [dict get $context corner]
    set vdd [dict get $corner vdd]

    # one node per net
    set nodes [dict create]
    set used [dict create]
    foreach net [dict keys $wires] {
        set node [node $net]
        if {[dict exists $used $node]} {
            error "nets $net and [dict get $used $node] map to one node $node"
        }
        dict set used $node $net
        dict set nodes $net $node
    }

    set includes {}
    set supplies [dict create]
    set instances {}
    dict for {name instance} [dict get $netlist instances] {
        set cell [ostic::run::cell $context [dict get $instance cell]]
        set include ".include \"[dict get [ostic::deck::netlist_file $cell] path]\""
        if {$include ni $includes} {
            lappend includes $include
        }
        set terminals {}
        foreach port [dict get $cell ports] {
            if {[dict exists $cell pg $port]} {
                dict set supplies $port [ostic::cells::supply_level [dict get $cell pg $port level] $vdd]
                lappend terminals [string tolower $port]
            } elseif {[dict exists $instance pins $port]} {
                lappend terminals [dict get $nodes [dict get $instance pins $port]]
            } else {
                error "instance $name leaves pin $port of [dict get $instance cell] open"
            }
        }
        lappend instances "x$name [join $terminals] [dict get $instance cell]"
    }
    set supply_lines {}
    dict for {pin level} $supplies {
        lappend supply_lines "v[string tolower $pin] [string tolower $pin] 0 [ostic::deck::format_number $level]"
    }

    set capacitors {}
    set count 0
    foreach net [lsort [dict keys $wires]] {
        lappend capacitors "cw$count [dict get $nodes $net] 0 [ostic::deck::format_number [dict get $wires $net]]"
        incr count
    }
    dict for {port load} [dict get $conditions loads] {
        lappend capacitors "cl$count [dict get $nodes $port] 0 [ostic::deck::format_number $load]"
        incr count
    }

    set inputs {}
    set sources [dict create]
    dict for {port direction} [dict get $netlist ports] {
        if {$direction ne "input"} continue
        set source vin[dict size $sources]
        dict set sources $port $source
        lappend inputs "$source [dict get $nodes $port] 0 pulse(0 0 0 1p 1p 1 2)"
    }

    set runs {}
    foreach path $paths side $sides {
        lappend runs [run_block $context $path $side $sources $nodes $conditions $netlist]
    }

    return [ostic::deck::fill [ostic::deck::template path.sp.tpl] [dict create \
        DESIGN [dict get $netlist top] CORNER [dict get $corner name] \
        MODELS [dict get $context models] SECTION [dict get $corner process] \
        TEMP [ostic::deck::format_number [dict get $corner temp]] \
        INCLUDES [join $includes \n] SUPPLIES [join $supply_lines \n] \
        INSTANCES [join $instances \n] CAPACITORS [join $capacitors \n] \
        INPUTS [join $inputs \n] RUNS [join $runs \n]]]
}

# one transient per path
proc ostic::paths::run_block {context path side sources nodes conditions netlist} {
    set header [dict get $context header]
    set vdd [dict get $context corner vdd]
    set index [dict get $path index]
    set start [dict get $path from]
    set in_edge [dict get $path from_edge]
    set slew [dict get $conditions slews $start]
    set ramp [ostic::deck::ramp $header $slew $in_edge]
    set begin 50e-12
    # The window is capped at 3 ns, twice the longest window of the design, so that a library
    # gone wrong fails the path instead of stalling the run.
    set stop [expr {$begin + $ramp + min(1.5 * [dict get $path arrival] + 300e-12, 3e-9)}]
    # The step caps ngspice's time step at 2 ps, which moves a crossing by under 0.1 ps here.
    set step [expr {min(2e-12, $ramp / 50.0)}]
    set fmt ostic::deck::format_number

    set alters {}
    dict for {port source} $sources {
        if {$port eq $start} {
            lassign [expr {$in_edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
            lappend alters "alter @$source\[pulse\] = \[ [$fmt $v0] [$fmt $v1] [$fmt $begin] [$fmt $ramp] [$fmt $ramp] [$fmt [expr {4 * $stop}]] [$fmt [expr {10 * $stop}]] \]"
        } else {
            set level [expr {[dict get $side $port] ? $vdd : 0.0}]
            lappend alters "alter @$source\[pulse\] = \[ [$fmt $level] [$fmt $level] 0 1p 1p 1 2 \]"
        }
    }

    set measures {}
    set values {}
    set position 0
    foreach entry [path_nets $path $netlist] {
        lassign $entry net edge
        set kind [expr {$position == 0 ? "input" : "output"}]
        set threshold [expr {$vdd * [dict get $header ${kind}_threshold_pct_$edge] / 100.0}]
        lappend measures "meas tran t${index}_$position when v([dict get $nodes $net])=[$fmt $threshold] $edge=1"
        lappend values "\$&t${index}_$position"
        incr position
    }
    return [ostic::deck::fill [ostic::deck::template path_run.sp.tpl] [dict create \
        N $index PATH "[dict get $path from] $in_edge to [dict get $path to] [dict get $path to_edge]" \
        ALTERS [join $alters \n] STEP [$fmt $step] STOP [$fmt $stop] \
        MEASURES [join $measures \n] VALUES [join $values]]]
}

# crossing times per run
proc ostic::paths::read_playback {output paths netlist} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^ostic path (\d+) (.*)$} [string trim $line] -> index values]} {
            dict set found $index $values
        }
    }
    set results [dict create]
    foreach path $paths {
        set index [dict get $path index]
        set count [llength [path_nets $path $netlist]]
        if {![dict exists $found $index]} {
            dict set results $index [dict create void "no result line"]
            continue
        }
        set values [dict get $found $index]
        if {[llength $values] != $count} {
            dict set results $index [dict create void "[llength $values] of $count crossings measured: $values"]
            continue
        }
        set times {}
        foreach value $values {
            if {![string is double -strict $value] || $value != $value} {
                set times {}
                break
            }
            lappend times [expr {double($value)}]
        }
        if {![llength $times]} {
            dict set results $index [dict create void "not a number among: $values"]
        } else {
            dict set results $index [dict create times $times]
        }
    }
    return $results
}

# STA against ngspice

# signed error in percent
proc ostic::paths::error_pct {sta spice} {
    if {$spice <= 0} {
        error "ngspice path delay [format %.4g $spice] s is not positive"
    }
    return [expr {100.0 * ($sta - $spice) / $spice}]
}

# The 1e-9 margin only absorbs rounding, so an error at the bound passes.
proc ostic::paths::passes {error} {
    variable error_pct
    return [expr {abs($error) <= $error_pct + 1e-9}]
}

# one record per path
proc ostic::paths::compare {paths playback netlist} {
    set records {}
    foreach path $paths {
        set index [dict get $path index]
        set nets [path_nets $path $netlist]
        set record [dict create index $index from [dict get $path from] from_edge [dict get $path from_edge] \
            to [dict get $path to] to_edge [dict get $path to_edge] sta [dict get $path arrival] \
            depth [expr {[llength $nets] - 1}]]
        set result [dict get $playback $index]
        if {[dict exists $result void]} {
            dict set record void [dict get $result void]
            lappend records $record
            continue
        }
        set times [dict get $result times]
        set launch [lindex $times 0]
        set stages {}
        foreach entry $nets time $times {
            lassign $entry net edge arrival
            lappend stages [list $net $edge $arrival [expr {$time - $launch}]]
        }
        set spice [expr {[lindex $times end] - $launch}]
        dict set record spice $spice
        dict set record stages $stages
        dict set record error_pct [error_pct [dict get $path arrival] $spice]
        lappend records $record
    }
    return $records
}

# SDF read-back against first run
proc ostic::paths::compare_sdf {paths again} {
    set failures {}
    if {[llength $paths] != [llength $again]} {
        return [list "the SDF run lists [llength $again] paths, the first run [llength $paths]"]
    }
    foreach path $paths other $again {
        set key [list [dict get $path from] [dict get $path from_edge] [dict get $path to] [dict get $path to_edge]]
        set other_key [list [dict get $other from] [dict get $other from_edge] [dict get $other to] [dict get $other to_edge]]
        if {$key ne $other_key} {
            lappend failures "path [dict get $path index] is $key without SDF and $other_key with it"
            continue
        }
        # SDF holds each delay to 1 fs
        set allowed [expr {1e-15 * [llength [dict get $path points]]}]
        if {abs([dict get $path arrival] - [dict get $other arrival]) > $allowed} {
            lappend failures [format "path %d (%s): %.4f ps without SDF, %.4f ps with it" [dict get $path index] $key \
                [expr {[dict get $path arrival] * 1e12}] [expr {[dict get $other arrival] * 1e12}]]
        }
    }
    return $failures
}

# warning and error lines
proc ostic::paths::complaints {log} {
    set lines {}
    foreach line [split $log \n] {
        if {[regexp {^(Warning|Error|ERROR)\M} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# Tool runs

proc ostic::paths::map {folder library design} {
    foreach {source target} [list $library cells.lib $design design.v \
            [file join $::ostic::home synth cells_map.v] cells_map.v] {
        file copy -force $source [file join $folder $target]
    }
    set here [pwd]
    cd $folder
    try {
        set failed [catch {exec yosys -q -l map.log -s [file join $::ostic::home synth map.ys] 2>@1} output]
    } finally {
        cd $here
    }
    set log [ostic::read_file [file join $folder map.log] "Yosys log"]
    if {$failed} {
        error "Yosys failed to map the design:\n[join [lrange [split $output \n] end-5 end] \n]"
    }
    # ABC's own notes come prefixed with "ABC:" and say nothing about the library.
    set complaints [complaints $log]
    if {[llength $complaints]} {
        error "Yosys warns while mapping:\n[join $complaints \n]"
    }
    return [file join $folder mapped.v]
}

# script of sta/ with its variables; an error or a warning in its log fails
proc ostic::paths::run_sta {script environment log what} {
    set command [list env]
    dict for {name value} $environment {
        lappend command $name=$value
    }
    set failed [catch {exec {*}$command sta -exit -no_init -no_splash [file join $::ostic::home sta $script] 2>@1} output]
    ostic::write_file $log $output\n
    if {$failed} {
        error "OpenSTA failed $what: [join [lrange [split $output \n] end-5 end] \n]"
    }
    set complaints [complaints $output]
    if {[llength $complaints]} {
        error "OpenSTA warns $what:\n[join $complaints \n]"
    }
    return $output
}

proc ostic::paths::time_paths {folder files mode} {
    set environment [dict create OSTIC_LIBERTY [dict get $files library] OSTIC_NETLIST [dict get $files netlist] \
        OSTIC_TOP [dict get $files top] OSTIC_SPEF [dict get $files spef] OSTIC_SDC [dict get $files sdc] \
        OSTIC_SDF [dict get $files sdf] OSTIC_SDF_MODE $mode OSTIC_PATHS [file join $folder paths.$mode.txt]]
    set output [run_sta paths.tcl $environment [file join $folder sta.$mode.log] "($mode SDF)"]
    # SPEF annotation of every driver
    if {![regexp {Found (\d+) unannotated drivers} $output -> bare] || ![regexp {Found (\d+) partially unannotated drivers} $output -> partial]} {
        error "OpenSTA printed no parasitic annotation counts ($mode SDF)"
    }
    if {$bare != 0 || $partial != 0} {
        error "OpenSTA finds $bare unannotated and $partial partially annotated drivers ($mode SDF)"
    }
    return [read_paths [dict get $environment OSTIC_PATHS]]
}

# paths spread over worker decks
proc ostic::paths::simulate {folder context netlist wires conditions paths sides} {
    set groups [expr {min([ostic::run::workers], [llength $paths])}]
    set texts {}
    for {set group 0} {$group < $groups} {incr group} {
        set members {}
        set member_sides {}
        for {set index $group} {$index < [llength $paths]} {incr index $groups} {
            lappend members [lindex $paths $index]
            lappend member_sides [lindex $sides $index]
        }
        lappend texts [deck $context $netlist $wires $conditions $members $member_sides]
    }
    set ::ostic::paths::outputs [dict create]
    ostic::run::decks $texts [list apply {{folder index deck output failed message} {
        file copy -force $deck [file join $folder playback$index.sp]
        ostic::write_file [file join $folder playback$index.log] $output
        dict set ::ostic::paths::outputs $index $output
    }} $folder]
    return [join [dict values $::ostic::paths::outputs] \n]
}

# map, time and play back
proc ostic::paths::run {context library folder} {
    variable design
    file delete -force $folder
    file mkdir $folder
    set mapped [map $folder $library [file join $::ostic::home tests cases $design.v]]
    check_families [read_netlist $mapped]
    return [time_and_play $context $library $folder $mapped [file join $::ostic::home tests cases $design.sdc]]
}

# every family in the design
proc ostic::paths::check_families {netlist} {
    variable families
    set used [lsort -unique [lmap instance [dict values [dict get $netlist instances]] {
        lindex [ostic::cells::family_of [dict get $instance cell]] 0}]]
    foreach family $families {
        if {$family ni $used} {
            error "the mapped design holds no $family cell"
        }
    }
}

# SPEF, STA, SDF and playback
proc ostic::paths::time_and_play {context library folder mapped sdc} {
    set netlist [read_netlist $mapped]
    set top [dict get $netlist top]
    set wires [wires $netlist $context]
    set spef [file join $folder $top.spef]
    ostic::write_file $spef [spef $netlist $context $wires]
    set conditions [read_sdc $sdc $netlist [dict get $context header]]

    set files [dict create library $library netlist $mapped top $top spef $spef sdc $sdc \
        sdf [file join $folder $top.sdf]]
    set paths [time_paths $folder $files write]
    set sdf_failures [compare_sdf $paths [time_paths $folder $files read]]

    set sides [lmap path $paths {side_inputs $path $netlist $context}]
    set output [simulate $folder $context $netlist $wires $conditions $paths $sides]
    set records [compare $paths [read_playback $output $paths $netlist] $netlist]
    return [dict create corner [dict get $context corner name] library $library \
        cells [lsort -unique [lmap instance [dict values [dict get $netlist instances]] {dict get $instance cell}]] \
        records $records sides $sides sdf_failures $sdf_failures]
}

# failures against the listed misses, of design paths or of one-stage cases
proc ostic::paths::gate {result listed {kind path}} {
    set failures [dict get $result sdf_failures]
    set seen {}
    foreach record [dict get $result records] {
        set key [list [dict get $record from] [dict get $record from_edge] [dict get $record to] [dict get $record to_edge]]
        set name "$kind [join $key]"
        if {[dict exists $listed $key]} {
            lappend seen $key
            set recorded [dict get $listed $key]
            if {[dict exists $record void]} {
                lappend failures "$name is a listed miss of $recorded% but is void: [dict get $record void]"
            } elseif {[passes [dict get $record error_pct]]} {
                lappend failures [format "%s is a listed miss of %s%% but now passes at %.2f%%; remove it from the list" \
                    $name $recorded [dict get $record error_pct]]
            } elseif {abs([dict get $record error_pct]) > abs($recorded)} {
                lappend failures [format "%s misses by %.2f%%, more than its listed %s%%" $name [dict get $record error_pct] $recorded]
            }
        } elseif {[dict exists $record void]} {
            lappend failures "$name is void: [dict get $record void]"
        } elseif {![passes [dict get $record error_pct]]} {
            lappend failures [format "%s misses: %.2f%% against ngspice" $name [dict get $record error_pct]]
        }
    }
    dict for {key recorded} $listed {
        if {$key ni $seen} {
            lappend failures "listed miss $kind [join $key] was not timed"
        }
    }
    return $failures
}

# path misses of sta/listed_misses
proc ostic::paths::listed_misses {path} {
    set listed [dict create]
    set number 0
    foreach line [split [ostic::read_file $path "list of path misses"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+) (rise|fall) (\S+) (rise|fall) ([-+]?[0-9.]+)%\s+\S} $line -> from from_edge to to_edge error]
                || ![string is double -strict $error]} {
            error "[file tail $path]: unreadable line $number: $line"
        }
        dict set listed [list $from $from_edge $to $to_edge] $error
    }
    return $listed
}

# Input pin coverage

# one instance per cell
proc ostic::paths::coverage_netlist {context names} {
    set ports {}
    set lines {}
    set index 0
    foreach name $names {
        set cell [ostic::run::cell $context $name]
        set connections {}
        foreach pin [concat [dict keys [dict get $cell inputs]] [dict keys [dict get $cell outputs]]] {
            set port "u${index}_[string tolower $pin]"
            lappend ports [list [expr {[dict exists $cell inputs $pin] ? "input" : "output"}] $port]
            lappend connections ".$pin\($port\)"
        }
        lappend lines "  $name u$index ([join $connections {, }]);"
        incr index
    }
    set text "module coverage([join [lmap port $ports {lindex $port 1}] {, }]);\n"
    foreach port $ports {
        append text "  [lindex $port 0] [lindex $port 1];\n"
    }
    append text [join $lines \n] \n endmodule \n
    return $text
}

# input pins without a path
proc ostic::paths::coverage {context library folder} {
    file mkdir $folder
    set netlist [file join $folder coverage.v]
    ostic::write_file $netlist [coverage_netlist $context [ostic::liberty::cell_names $library]]
    set pins [file join $folder coverage.txt]
    run_sta coverage.tcl [dict create OSTIC_LIBERTY $library OSTIC_NETLIST $netlist OSTIC_TOP coverage OSTIC_PINS $pins] \
        [file join $folder coverage.log] "on the coverage netlist"
    set untimed {}
    set count 0
    foreach line [split [string trim [ostic::read_file $pins "coverage pin list"]] \n] {
        if {![regexp {^pin (\S+) paths (\d+)$} $line -> pin paths]} {
            error "[file tail $pins]: unreadable line: $line"
        }
        incr count
        if {$paths == 0} {
            regexp {^u(\d+)/(\w+)$} $pin -> index name
            lappend untimed "[lindex [ostic::liberty::cell_names $library] $index] $name"
        }
    }
    set inputs 0
    foreach name [ostic::liberty::cell_names $library] {
        incr inputs [dict size [dict get [ostic::run::cell $context $name] inputs]]
    }
    if {$count != $inputs} {
        error "OpenSTA listed $count input pins of the coverage netlist, which has $inputs"
    }
    return $untimed
}
