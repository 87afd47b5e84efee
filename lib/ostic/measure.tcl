# deck measurements

namespace eval ostic::measure {
    # echo line order
    variable raw_names {tin tout tlow thigh charge reach_far reach_delay}
}

# results by point index
proc ostic::measure::parse {output count} {
    set results [dict create]
    foreach line [split $output \n] {
        if {![string match "ostic point *" $line]} continue
        set fields [lrange [split [string trim $line]] 2 end]
        set index [lindex $fields 0]
        if {![string is integer -strict $index] || $index < 0 || $index >= $count} {
            error "unreadable result line: $line"
        }
        set values [lrange $fields 1 end]
        if {[llength $values] != [llength $ostic::measure::raw_names]} {
            dict set results $index [dict create void "a measure failed: $line"]
            continue
        }
        set numbers {}
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                dict set results $index [dict create void "not a number in: $line"]
                break
            }
            lappend numbers [expr {double($value)}]
        }
        if {[llength $numbers] == [llength $values]} {
            set raw [dict create]
            foreach name $ostic::measure::raw_names number $numbers {
                dict set raw $name $number
            }
            dict set results $index $raw
        }
    }
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $results $index]} {
            dict set results $index [dict create void "no result line"]
        }
    }
    return $results
}

# first and last slew threshold crossings of an edge
proc ostic::measure::slew_crossings {raw edge {where ""}} {
    set first [dict get $raw [expr {$edge eq "rise" ? "tlow" : "thigh"}]]
    set second [dict get $raw [expr {$edge eq "rise" ? "thigh" : "tlow"}]]
    if {$second <= $first} {
        return [dict create void "slew thresholds${where} crossed out of order for a $edge edge"]
    }
    return [list $first $second]
}

# delay, slew, late share, Cin, pin capacitance to the far slew and the delay threshold
proc ostic::measure::figures {raw edge derate swing far_share delay_share} {
    if {[dict exists $raw void]} {
        return $raw
    }
    set crossings [ostic::measure::slew_crossings $raw $edge]
    if {[dict exists $crossings void]} {
        return $crossings
    }
    lassign $crossings first second
    if {$derate <= 0 || $derate > 1} {
        error "slew derate $derate is outside (0, 1]"
    }
    if {$swing <= 0} {
        error "input swing $swing is not positive"
    }
    foreach {name share} [list "far slew threshold" $far_share "delay threshold" $delay_share] {
        if {$share <= 0 || $share > 1} {
            error "$name share $share is outside (0, 1]"
        }
    }
    return [dict create \
        delay [expr {[dict get $raw tout] - [dict get $raw tin]}] \
        slew [expr {($second - $first) / $derate}] \
        late [expr {($second - [dict get $raw tout]) / ($second - $first)}] \
        capacitance [expr {abs([dict get $raw charge]) / $swing}] \
        pin_far [expr {abs([dict get $raw reach_far]) / ($swing * $far_share)}] \
        pin_delay [expr {abs([dict get $raw reach_delay]) / ($swing * $delay_share)}]]
}
