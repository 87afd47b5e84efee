# ngspice runner

namespace eval ostic::run {
    variable cells [dict create]
    variable state
    variable counters [dict create simulated 0 cached 0 void 0]
    # deck seconds and points per cell and arc
    variable costs [dict create]
    variable keys [dict create]
    # tOUTFast of each cell's arcs at each corner, and the fast-ramp keys behind a point's step
    variable expected [dict create]
    variable basis [dict create]
    # deck size limits
    variable deck_points 240
    variable deck_least 40
}

proc ostic::run::workers {} {
    if {[info exists ::env(OSTIC_WORKERS)]} {
        set count $::env(OSTIC_WORKERS)
        if {![string is integer -strict $count] || $count < 1} {
            error "OSTIC_WORKERS is '$count', not a positive count"
        }
        return $count
    }
    return [cores]
}

proc ostic::run::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        error "cannot read the core count with nproc"
    }
    return $count
}

proc ostic::run::cell {context name} {
    variable cells
    set kit [dict get $context kit]
    if {![dict exists $cells $kit $name]} {
        dict set cells $kit $name [ostic::cells::cell $kit $name]
    }
    return [dict get $cells $kit $name]
}

# expected output slews

proc ostic::run::pending_slew {point} {
    return [expr {![dict exists $point tof] && !([dict exists $point fast] && [dict get $point fast])}]
}

# A point without its expected output slew takes the tOUTFast of its arc at its load, from
# the fast ramps of its cell at its corner, which run first.
proc ostic::run::resolve {items} {
    variable expected
    variable basis
    set wanted [dict create]
    foreach item $items {
        lassign $item context point
        ostic::deck::check_point $point
        if {![pending_slew $point]} continue
        set group [list [dict get $context kit] [dict get $context corner name] [dict get $point cell]]
        if {![dict exists $expected {*}$group] && ![dict exists $wanted $group]} {
            dict set wanted $group $context
        }
    }
    if {[dict size $wanted]} {
        set fast_items {}
        dict for {group context} $wanted {
            foreach point [ostic::calibrate::fast_points $context [list [lindex $group 2]]] {
                lappend fast_items [list $context $point]
            }
        }
        set results [spread $fast_items]
        dict for {group context} $wanted {
            set name [lindex $group 2]
            set points {}
            set found {}
            set keys {}
            foreach item $fast_items result $results {
                lassign $item fast_context point
                if {$fast_context ne $context || [dict get $point cell] ne $name} continue
                lappend points $point
                lappend found $result
                lappend keys [key $context $point]
            }
            ostic::calibrate::check $points $found "fast ramps for the step of $name at [lindex $group 1]"
            set lines [ostic::calibrate::lines $context [list $name] $points $found]
            dict set expected {*}$group [dict create lines [dict get $lines $name arcs] keys $keys]
        }
    }
    set resolved {}
    foreach item $items {
        lassign $item context point
        if {[pending_slew $point]} {
            set group [list [dict get $context kit] [dict get $context corner name] [dict get $point cell]]
            set entry [dict get $expected {*}$group]
            set line [dict get $entry lines "[dict get $point from] [dict get $point to]" lines [dict get $point edge]]
            dict set point tof [ostic::model::fast $line [dict get $point load]]
            dict set basis [step_name $context $point] [dict get $entry keys]
        }
        lappend resolved [list $context $point]
    }
    return $resolved
}

proc ostic::run::step_name {context point} {
    return [list [dict get $context kit] [dict get $context corner name] \
        {*}[lmap field {cell from to edge tin load} {dict get $point $field}]]
}

# a cell entry that the cell table does not hold, under a name of its own
proc ostic::run::add_cell {kit name entry} {
    variable cells
    dict set cells $kit $name $entry
}

# Keys are kept for the life of the process, because run counts ask again for points that
# have already run.
proc ostic::run::key {context point} {
    variable keys
    if {[pending_slew $point]} {
        lassign [lindex [resolve [list [list $context $point]]] 0] - point
    }
    set name [step_name $context $point]
    lappend name [expr {[dict exists $point tof] ? [dict get $point tof] : "fast"}]
    if {![dict exists $keys $name]} {
        dict set keys $name [ostic::deck::key $context [cell $context [dict get $point cell]] $point]
    }
    return [dict get $keys $name]
}

# Run counts take in the fast ramps that set a point's step.
proc ostic::run::cell_keys {context points} {
    variable basis
    set found [dict create]
    foreach point $points {
        set name [dict get $point cell]
        dict set found $name [key $context $point] 1
        if {[pending_slew $point] && [dict exists $basis [step_name $context $point]]} {
            foreach fast_key [dict get $basis [step_name $context $point]] {
                dict set found $name $fast_key 1
            }
        }
    }
    return [dict map {name keys} $found {dict keys $keys}]
}

proc ostic::run::tally {sets} {
    set seen [dict create]
    set tallies {}
    foreach set $sets {
        set counts [dict create]
        dict for {name keys} $set {
            dict set counts $name 0
            foreach key $keys {
                if {![dict exists $seen $key]} {
                    dict set seen $key 1
                    dict incr counts $name
                }
            }
        }
        lappend tallies $counts
    }
    return $tallies
}

# cache entries

proc ostic::run::cache_path {key} {
    return [file join $::ostic::build cache [string range $key 0 1] $key]
}

# Entries carry a digest and an end marker, and one that is cut short, edited or of another
# form is deleted and simulated again.
proc ostic::run::cache_read {key {names {}}} {
    if {![llength $names]} {
        set names $ostic::measure::raw_names
    }
    set path [cache_path $key]
    if {![file exists $path]} {
        return {}
    }
    set lines [split [string trimright [ostic::read_file $path "cache entry"] \n] \n]
    set body [lrange $lines 0 end-2]
    set raw [dict create]
    foreach line [lrange $body 1 end] {
        lassign $line name value
        dict set raw $name $value
    }
    if {[lindex $lines end] ne "end" || [lindex $lines 0] ne "key $key"
            || [lindex $lines end-1] ne "digest [sha2::sha256 -hex [join $body \n]]"
            || [lsort [dict keys $raw]] ne [lsort $names]} {
        file delete $path
        return {}
    }
    dict for {name value} $raw {
        if {![string is double -strict $value]} {
            file delete $path
            return {}
        }
    }
    return $raw
}

proc ostic::run::cache_write {key raw {names {}}} {
    if {![llength $names]} {
        set names $ostic::measure::raw_names
    }
    set lines [list "key $key"]
    foreach name $names {
        lappend lines "$name [dict get $raw $name]"
    }
    lappend lines "digest [sha2::sha256 -hex [join $lines \n]]" end
    ostic::write_file [cache_path $key] [join $lines \n]\n
}

# figures from raw measures
proc ostic::run::figures {context point raw} {
    set cell [cell $context [dict get $point cell]]
    set swing [ostic::deck::pin_supply $cell [dict get $point from] [dict get $context corner vdd]]
    set arc [ostic::deck::arc $cell [dict get $point from] [dict get $point to]]
    set in_edge [ostic::deck::input_edge [dict get $arc sense] [dict get $point edge]]
    return [ostic::measure::figures $raw [dict get $point edge] \
        [dict get $context header slew_derate_from_library] $swing [ostic::deck::far_share [dict get $context header] $in_edge] \
        [ostic::deck::delay_share [dict get $context header] $in_edge]]
}

# batching the misses

proc ostic::run::batches {misses count} {
    variable deck_points
    variable deck_least
    set groups [dict create]
    foreach miss $misses {
        set point [dict get $miss point]
        set group [list [dict get $miss context kit] [dict get $miss context corner process] \
            [dict get $point cell] [dict get $point from] [dict get $point to]]
        dict lappend groups $group $miss
    }
    set total [llength $misses]
    # A small stage gets one deck per worker and a large one about three, so that the last
    # decks to finish leave few workers idle.
    set even [expr {int(ceil(double($total) / $count))}]
    set third [expr {int(ceil(double($total) / (3 * $count)))}]
    set size [expr {max(4, min($deck_points, $even, max($deck_least, $third)))}]
    set batches {}
    dict for {group members} $groups {
        set pieces [expr {int(ceil(double([llength $members]) / $size))}]
        set share [expr {int(ceil(double([llength $members]) / $pieces))}]
        for {set first 0} {$first < [llength $members]} {incr first $share} {
            lappend batches [lrange $members $first [expr {$first + $share - 1}]]
        }
    }
    return [lsort -command {apply {{a b} {expr {[llength $b] - [llength $a]}}}} $batches]
}

# worker pool

proc ostic::run::decks {texts on_done} {
    variable pool
    set pool [dict create queue {} running {} on_done $on_done]
    set index 0
    foreach text $texts {
        dict lappend pool queue [list $index $text]
        incr index
    }
    set count [expr {min([workers], [llength $texts])}]
    for {set worker 0} {$worker < $count} {incr worker} {
        launch $worker
    }
    if {$count} {
        set ::ostic::run::idle 0
        vwait ::ostic::run::idle
    }
}

proc ostic::run::launch {worker} {
    variable pool
    lassign [lindex [dict get $pool queue] 0] index text
    dict set pool queue [lrange [dict get $pool queue] 1 end]
    set folder [file join $::ostic::build run w$worker]
    file mkdir $folder
    set deck [file join $folder deck.sp]
    ostic::write_file $deck $text

    # ngspice is started in the worker's folder so that its side files stay there
    set here [pwd]
    cd $folder
    try {
        set pipe [open |[list ngspice -b deck.sp 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $pipe -blocking 0
    dict set pool running $worker [dict create pipe $pipe index $index deck $deck output "" start [clock milliseconds]]
    fileevent $pipe readable [list ostic::run::collect $worker]
}

proc ostic::run::collect {worker} {
    variable pool
    set pipe [dict get $pool running $worker pipe]
    dict set pool running $worker output [dict get $pool running $worker output][read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    set job [dict get $pool running $worker]
    dict unset pool running $worker
    set ::ostic::run::seconds [expr {([clock milliseconds] - [dict get $job start]) / 1000.0}]
    {*}[dict get $pool on_done] [dict get $job index] [dict get $job deck] [dict get $job output] $failed $message
    if {[llength [dict get $pool queue]]} {
        launch $worker
    } elseif {[dict size [dict get $pool running]] == 0} {
        set ::ostic::run::idle 1
    }
}

# batch results
proc ostic::run::finish {batches index deck output failed message} {
    variable state
    variable counters
    set batch [lindex $batches $index]
    set results [ostic::measure::parse $output [llength $batch]]
    set voids 0
    set position 0
    foreach miss $batch {
        set raw [dict get $results $position]
        set figures [figures [dict get $miss context] [dict get $miss point] $raw]
        if {[dict exists $figures void]} {
            incr voids
            set kept [file join $::ostic::build void [dict get $miss key].sp]
            file mkdir [file dirname $kept]
            file copy -force $deck $kept
            ostic::write_file [file rootname $kept].log $output
            dict set state results [dict get $miss key] [dict create void [dict get $figures void] deck $kept]
        } else {
            cache_write [dict get $miss key] $raw
            dict set state results [dict get $miss key] $figures
        }
        incr position
    }
    dict incr counters simulated [llength $batch]
    dict incr counters void $voids
    set first [dict get [lindex $batch 0] point]
    set arc [list [dict get $first cell] [dict get $first from] [dict get $first to]]
    variable costs
    variable seconds
    if {![dict exists $costs $arc]} {
        dict set costs $arc {0.0 0 0}
    }
    lassign [dict get $costs $arc] total points decks
    dict set costs $arc [list [expr {$total + $seconds}] [expr {$points + [llength $batch]}] [incr decks]]
    dict incr state finished
    dict incr state points [llength $batch]
    puts stderr [format "run: deck %d/%d done, %d/%d points, %d void%s" \
        [dict get $state finished] [dict get $state decks] [dict get $state points] \
        [dict get $state misses] [dict get $counters void] \
        [expr {$failed ? " (ngspice: [lindex [split $message \n] 0])" : ""}]]
}

# running points
proc ostic::run::points {context points} {
    return [spread [lmap point $points {list $context $point}]]
}

proc ostic::run::spread {items} {
    variable state
    variable counters
    set items [resolve $items]
    set keys {}
    set misses {}
    set known [dict create]
    foreach item $items {
        lassign $item context point
        set key [key $context $point]
        lappend keys $key
        if {[dict exists $known $key]} continue
        # Figures are derived again on every read, so that a change in measure.tcl is never
        # masked. A void entry is run again to keep its deck.
        set cached [cache_read $key]
        if {[dict size $cached]} {
            set cached [figures $context $point $cached]
        }
        if {[dict size $cached] && ![dict exists $cached void]} {
            dict set known $key $cached
            dict incr counters cached
        } else {
            dict set known $key {}
            lappend misses [dict create key $key point $point context $context]
        }
    }

    if {[llength $misses]} {
        set count [workers]
        set batches [batches $misses $count]
        set state [dict create results {} finished 0 decks [llength $batches] points 0 misses [llength $misses]]
        puts stderr "run: [llength $misses] points to simulate in [llength $batches] decks on $count workers"
        set texts {}
        foreach batch $batches {
            lappend texts [ostic::deck::span [lmap miss $batch {list [dict get $miss context] [dict get $miss point]}]]
        }
        decks $texts [list ostic::run::finish $batches]
        dict for {key result} [dict get $state results] {
            dict set known $key $result
        }
    }

    set results {}
    foreach key $keys {
        lappend results [dict get $known $key]
    }
    return $results
}

# Deck wall time per point, model load included, per cell and arc: one process per core
# makes it the CPU time of the process.
proc ostic::run::cost_lines {} {
    variable costs
    set lines {}
    foreach arc [lsort [dict keys $costs]] {
        lassign [dict get $costs $arc] total points decks
        lappend lines [format "cost: %-42s %-9s %6d points in %4d decks, %8.1f s, %.3f s a point" \
            [lindex $arc 0] "[lindex $arc 1]-[lindex $arc 2]" $points $decks $total [expr {$total / $points}]]
    }
    return $lines
}

proc ostic::run::counters {} {
    variable counters
    return $counters
}
