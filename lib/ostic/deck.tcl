# deck writer

package require sha256

namespace eval ostic::deck {
    variable digests [dict create]
    variable netlists [dict create]
    # maximum step, a share of the expected output slew on a ladder of quarter octaves
    variable step_rule {kind slew share 0.02 ladder 4 fast 400 trtol 7}
}

proc ostic::deck::template {name} {
    set channel [open [file join $::ostic::home decks $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc ostic::deck::fill {text values} {
    set map {}
    dict for {name value} $values {
        lappend map "{{$name}}" $value
    }
    set filled [string map $map $text]
    if {[regexp {\{\{([A-Z_]+)\}\}} $filled -> missing]} {
        error "deck template: no value for $missing"
    }
    return $filled
}

# step rule, as it enters the cache key
proc ostic::deck::step_setting {} {
    variable step_rule
    switch -- [dict get $step_rule kind] {
        slew {
            return [format "step: %g of tOUTFast at the load, rounded down to 1 ps times a power of 2^(1/%d); fast ramps 1/%g of the guessed output edge%s" \
                [dict get $step_rule share] [dict get $step_rule ladder] [dict get $step_rule fast] [trtol_text]]
        }
        edge {
            return [format "step: 1/%g of the guessed output edge%s" [dict get $step_rule divisor] [trtol_text]]
        }
        default { error "unknown step rule [dict get $step_rule kind]" }
    }
}

proc ostic::deck::trtol_text {} {
    variable step_rule
    return [expr {[dict exists $step_rule trtol] ? "; trtol [dict get $step_rule trtol]" : ""}]
}

# ngspice's own default is 7
proc ostic::deck::trtol {} {
    variable step_rule
    return [expr {[dict exists $step_rule trtol] ? [dict get $step_rule trtol] : 7}]
}

# RC guess of the output edge
proc ostic::deck::guess {cell load} {
    return [expr {10e3 * ($load + 2e-15 * [dict get $cell drive]) / [dict get $cell drive]}]
}

proc ostic::deck::fast_ramp {point} {
    return [expr {[dict exists $point fast] && [dict get $point fast]}]
}

# expected output slew
proc ostic::deck::expected {cell point} {
    if {![dict exists $point tof]} {
        error "point of [dict get $cell name] [dict get $point from]->[dict get $point to] [dict get $point edge] has no expected output slew (tof) and is not a fast ramp"
    }
    set expected [dict get $point tof]
    if {![string is double -strict $expected] || $expected <= 0} {
        error "point of [dict get $cell name] has an expected output slew '$expected', not a positive time"
    }
    return $expected
}

proc ostic::deck::edge_step {cell point ramp divisor} {
    set guess [guess $cell [dict get $point load]]
    set edge_time [expr {max($guess, sqrt($ramp * $guess))}]
    return [expr {max(0.05e-12, $edge_time / $divisor)}]
}

# A fast ramp has no tOUTFast to follow yet, so it keeps a share of the guessed edge.
proc ostic::deck::maximum_step {cell point ramp} {
    variable step_rule
    switch -- [dict get $step_rule kind] {
        slew {
            if {[fast_ramp $point]} {
                return [edge_step $cell $point $ramp [dict get $step_rule fast]]
            }
            set raw [expr {[dict get $step_rule share] * [expected $cell $point]}]
            set ladder [dict get $step_rule ladder]
            set rung [expr {floor($ladder * log($raw / 1e-12) / log(2.0) + 1e-9)}]
            return [expr {1e-12 * 2.0 ** ($rung / $ladder)}]
        }
        edge {
            return [edge_step $cell $point $ramp [dict get $step_rule divisor]]
        }
        default { error "unknown step rule [dict get $step_rule kind]" }
    }
}

proc ostic::deck::format_number {value} {
    return [format %.6g $value]
}

# cache key digests

proc ostic::deck::model_files {path section} {
    set path [file normalize $path]
    set files [list $path]
    set queue [list [list $path $section]]
    while {[llength $queue]} {
        set queue [lassign $queue entry]
        lassign $entry file part
        set lines [split [ostic::kit::read_text $file] \n]
        if {$part ne ""} {
            set first [lsearch -regexp $lines "(?i)^\\s*\\.lib\\s+$part\\s*\$"]
            set last [lsearch -regexp $lines "(?i)^\\s*\\.endl\\s+$part\\s*\$"]
            if {$first < 0 || $last < $first} {
                error "[file tail $file] has no section $part"
            }
            set lines [lrange $lines $first+1 $last-1]
        }
        foreach line $lines {
            if {![regexp -nocase {^\s*\.(include|inc|lib)\s+"?([^"\s]+)"?(?:\s+(\S+))?} $line -> kind target inner]} continue
            set target [file normalize [file join [file dirname $file] $target]]
            if {![file readable $target]} {
                error "[file tail $file] includes [file tail $target], which cannot be read"
            }
            set next [list $target [expr {[string equal -nocase $kind lib] ? $inner : ""}]]
            if {$next in $queue || ($target in $files && [lindex $next 1] eq "")} continue
            if {$target ni $files} {
                lappend files $target
            }
            lappend queue $next
        }
    }
    return $files
}

proc ostic::deck::models_digest {path section} {
    variable digests
    if {![dict exists $digests $path $section]} {
        set files [model_files $path $section]
        set root [file dirname [file dirname [file dirname [file normalize $path]]]]
        set sums {}
        foreach line [split [exec sha256sum {*}$files] \n] {
            lassign $line sum file
            lappend sums "$sum [string map [list $root/ {}] $file]"
        }
        dict set digests $path $section [sha2::sha256 -hex [join [lsort $sums] \n]]
    }
    return [dict get $digests $path $section]
}

# The whole version text goes into the key, so that any rebuild of ngspice misses the cache.
# models and simulator as they enter a cache key
proc ostic::deck::models_key {context} {
    return "sha256:[models_digest [dict get $context models] [dict get $context corner process]] [simulator_version]"
}

proc ostic::deck::simulator_version {} {
    variable digests
    if {![dict exists $digests ngspice]} {
        if {[catch {exec ngspice -v} output]} {
            # Some ngspice builds exit non-zero on -v, and the text is still good.
        }
        if {![regexp {ngspice-\d+} $output]} {
            error "cannot read the ngspice version from: $output"
        }
        set lines {}
        foreach line [split $output \n] {
            set line [string trim $line "* \t"]
            if {$line ne ""} {
                lappend lines $line
            }
        }
        dict set digests ngspice [join $lines " | "]
    }
    return [dict get $digests ngspice]
}

proc ostic::deck::netlist_file {cell} {
    variable netlists
    set name [dict get $cell name]
    if {![dict exists $netlists $name]} {
        set folder [file join $::ostic::build netlists]
        file mkdir $folder
        set path [file join $folder $name.sp]
        set text "* $name from the kit's SPICE netlist\n[dict get $cell netlist]\n"
        ostic::write_file $path $text
        dict set netlists $name [dict create path $path digest [sha2::sha256 -hex $text]]
    }
    return [dict get $netlists $name]
}

# edges and levels

proc ostic::deck::input_edge {sense edge} {
    switch -- $sense {
        positive_unate { return $edge }
        negative_unate { return [expr {$edge eq "rise" ? "fall" : "rise"}] }
        default { error "unknown timing sense $sense" }
    }
}

proc ostic::deck::pin_supply {cell pin vdd} {
    foreach group {inputs outputs} {
        if {[dict exists $cell $group $pin]} {
            set power [dict get $cell $group $pin power]
            return [ostic::cells::supply_level [dict get $cell pg $power level] $vdd]
        }
    }
    error "[dict get $cell name]: no pin $pin"
}

proc ostic::deck::arc {cell from to} {
    foreach arc [dict get $cell arcs] {
        if {[dict get $arc from] eq $from && [dict get $arc to] eq $to} {
            return $arc
        }
    }
    error "[dict get $cell name]: no arc $from to $to"
}

# deck header

proc ostic::deck::header {context cell from to edge} {
    set corner [dict get $context corner]
    set vdd [dict get $corner vdd]
    set arc [arc $cell $from $to]
    set in_edge [input_edge [dict get $arc sense] $edge]
    set vin [pin_supply $cell $from $vdd]

    set sources {}
    dict for {pin group} [dict get $cell pg] {
        lappend sources "v[string tolower $pin] $pin 0 [format_number [ostic::cells::supply_level [dict get $group level] $vdd]]"
    }
    dict for {pin level} [dict get $arc side] {
        lappend sources "vside[string tolower $pin] $pin 0 [format_number [ostic::cells::supply_level $level $vdd]]"
    }

    lassign [expr {$in_edge eq "rise" ? [list 0 $vin] : [list $vin 0]}] v0 v1
    return [dict create \
        CELL [dict get $cell name] FROM $from TO $to CORNER [dict get $corner name] \
        SECTION [dict get $corner process] TEMP [format_number [dict get $corner temp]] \
        SOURCES [join $sources \n] PORTS [dict get $cell ports] \
        V0 [format_number $v0] V1 [format_number $v1]]
}

# rail-to-rail input ramp
proc ostic::deck::ramp {header slew in_edge} {
    set span [expr {([dict get $header slew_upper_threshold_pct_$in_edge] - [dict get $header slew_lower_threshold_pct_$in_edge]) / 100.0}]
    return [expr {$slew * [dict get $header slew_derate_from_library] / $span}]
}

proc ostic::deck::check_point {point} {
    set tin [dict get $point tin]
    set load [dict get $point load]
    if {![string is double -strict $tin] || ![string is double -strict $load] || $tin < 0 || $load < 0} {
        error "point of [dict get $point cell] has a negative or unreadable input slew '$tin' or load '$load'"
    }
}

# share of the input swing at the slew threshold that the input edge crosses last
proc ostic::deck::far_share {header in_edge} {
    return [crossed_share $in_edge [dict get $header slew_upper_threshold_pct_rise] \
        [dict get $header slew_lower_threshold_pct_fall] "far slew threshold"]
}

# share of the input swing that the input edge has crossed at its delay threshold
proc ostic::deck::delay_share {header in_edge} {
    return [crossed_share $in_edge [dict get $header input_threshold_pct_rise] \
        [dict get $header input_threshold_pct_fall] "delay threshold"]
}

proc ostic::deck::crossed_share {in_edge rise_pct fall_pct name} {
    switch -- $in_edge {
        rise { set share [expr {$rise_pct / 100.0}] }
        fall { set share [expr {1.0 - $fall_pct / 100.0}] }
        default { error "unknown input edge $in_edge" }
    }
    if {$share <= 0 || $share > 1} {
        error "$name of a $in_edge input is at [format %g [expr {100.0 * $share}]]% of the swing, outside (0, 100]"
    }
    return $share
}

# point block

proc ostic::deck::point_values {context cell point index} {
    set header [dict get $context header]
    set vdd [dict get $context corner vdd]
    set from [dict get $point from]
    set to [dict get $point to]
    set edge [dict get $point edge]
    set arc [arc $cell $from $to]
    set in_edge [input_edge [dict get $arc sense] $edge]
    set vin [pin_supply $cell $from $vdd]
    set vout [pin_supply $cell $to $vdd]

    check_point $point
    set tin [dict get $point tin]
    set load [dict get $point load]
    set ramp [ramp $header $tin $in_edge]

    # stop after a count of guessed output time constants
    set guess [guess $cell $load]
    set start 20e-12
    set stop [expr {$start + $ramp + 20.0 * $guess + 200e-12}]
    set step [maximum_step $cell $point $ramp]

    lassign [expr {$in_edge eq "rise" ? [list 0 $vin] : [list $vin 0]}] v0 v1
    set low [expr {$vout * [dict get $header slew_lower_threshold_pct_$edge] / 100.0}]
    set high [expr {$vout * [dict get $header slew_upper_threshold_pct_$edge] / 100.0}]
    return [dict create \
        N $index TIN [format_number $tin] LOAD [format_number $load] \
        V0 [format_number $v0] V1 [format_number $v1] START [format_number $start] \
        RAMP [format_number $ramp] WIDTH [format_number [expr {4 * $stop}]] \
        PERIOD [format_number [expr {10 * $stop}]] STEP [format_number $step] STOP [format_number $stop] \
        FROM $from TO $to IN_EDGE $in_edge OUT_EDGE $edge \
        VIN [format_number [expr {$vin * [dict get $header input_threshold_pct_$in_edge] / 100.0}]] \
        VOUT [format_number [expr {$vout * [dict get $header output_threshold_pct_$edge] / 100.0}]] \
        REACH_FAR [format_number [expr {$start + $ramp * [far_share $header $in_edge]}]] \
        REACH_DELAY [format_number [expr {$start + $ramp * [delay_share $header $in_edge]}]] \
        VLOW [format_number $low] VHIGH [format_number $high]]
}

proc ostic::deck::point_block {context cell point index} {
    return [fill [template point.sp.tpl] [point_values $context $cell $point $index]]
}

# whole decks

proc ostic::deck::text {context cell points {for_key 0}} {
    set blocks {}
    set index 0
    foreach point $points {
        lappend blocks [point_block $context $cell $point $index]
        incr index
    }
    return [frame $context $cell [lindex $points 0] [join $blocks \n] $for_key]
}

# deck frame
proc ostic::deck::frame {context cell first blocks {for_key 0}} {
    set values [header $context $cell [dict get $first from] [dict get $first to] [dict get $first edge]]
    set netlist [netlist_file $cell]
    set models [dict get $context models]
    if {$for_key} {
        dict set values MODELS [models_key $context]
        dict set values NETLIST "sha256:[dict get $netlist digest]"
    } else {
        dict set values MODELS $models
        dict set values NETLIST [dict get $netlist path]
    }
    dict set values POINTS $blocks
    dict set values STEP_RULE [step_setting]
    dict set values TRTOL [format_number [trtol]]
    return [fill [template arc.sp.tpl] $values]
}

# decks across corners
proc ostic::deck::span {items} {
    lassign [lindex $items 0] context first
    set cell [ostic::run::cell $context [dict get $first cell]]
    set blocks {}
    set index 0
    set corner [dict get $context corner name]
    foreach item $items {
        lassign $item context point
        if {[dict get $context corner process] ne [dict get [lindex $items 0 0] corner process]} {
            error "a deck spans one model section, not [dict get [lindex $items 0 0] corner process] and [dict get $context corner process]"
        }
        if {[dict get $context corner name] ne $corner} {
            lappend blocks [corner_block $context $cell [dict get $point from] [dict get $point to]]
            set corner [dict get $context corner name]
        }
        lappend blocks [point_block $context $cell $point $index]
        incr index
    }
    return [frame [lindex $items 0 0] $cell $first [join $blocks \n]]
}

# corner change inside a deck
proc ostic::deck::corner_block {context cell from to} {
    set vdd [dict get $context corner vdd]
    set lines [list "* corner [dict get $context corner name]"]
    dict for {pin group} [dict get $cell pg] {
        lappend lines "alter v[string tolower $pin] dc = [format_number [ostic::cells::supply_level [dict get $group level] $vdd]]"
    }
    dict for {pin level} [dict get [arc $cell $from $to] side] {
        lappend lines "alter vside[string tolower $pin] dc = [format_number [ostic::cells::supply_level $level $vdd]]"
    }
    lappend lines "option temp=[format_number [dict get $context corner temp]]"
    return [join $lines \n]
}

proc ostic::deck::key {context cell point} {
    return [sha2::sha256 -hex [text $context $cell [list $point] 1]]
}
