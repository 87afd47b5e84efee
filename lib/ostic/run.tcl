# Runner: cache lookup by single-point deck, multi-point decks for the misses, one ngspice per worker

namespace eval ostic::run {
    variable cells [dict create]
    variable state
    variable counters [dict create simulated 0 cached 0 void 0]
}

proc ostic::run::workers {} {
    if {[info exists ::env(OSTIC_WORKERS)]} {
        set count $::env(OSTIC_WORKERS)
        if {![string is integer -strict $count] || $count < 1} {
            error "OSTIC_WORKERS is '$count', not a positive count"
        }
        return $count
    }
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

# Cache entries

proc ostic::run::cache_path {key} {
    return [file join $::ostic::build cache [string range $key 0 1] $key]
}

proc ostic::run::cache_read {key} {
    set path [cache_path $key]
    if {![file exists $path]} {
        return {}
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines end] ne "end" || [lindex $lines 0] ne "key $key"} {
        # An entry cut short by a stopped run is dropped and simulated again.
        file delete $path
        return {}
    }
    set result [dict create]
    foreach line [lrange $lines 1 end-1] {
        lassign $line name value
        if {![string is double -strict $value]} {
            file delete $path
            return {}
        }
        dict set result $name $value
    }
    return $result
}

proc ostic::run::cache_write {key result} {
    set path [cache_path $key]
    file mkdir [file dirname $path]
    set channel [open $path.[pid] w]
    puts $channel "key $key"
    dict for {name value} $result {
        puts $channel "$name $value"
    }
    puts $channel end
    close $channel
    file rename -force $path.[pid] $path
}

# Batching of the misses

proc ostic::run::batches {misses count} {
    set groups [dict create]
    foreach miss $misses {
        set point [dict get $miss point]
        set group [list [dict get $point cell] [dict get $point from] [dict get $point to]]
        dict lappend groups $group $miss
    }
    set total [llength $misses]
    set size [expr {max(4, min(60, int(ceil(double($total) / $count))))}]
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

# Worker pool

proc ostic::run::start {worker batch context} {
    variable state
    set folder [file join $::ostic::build run w$worker]
    file mkdir $folder
    set first [dict get [lindex $batch 0] point]
    set cell [cell $context [dict get $first cell]]
    set points {}
    foreach miss $batch {
        lappend points [dict get $miss point]
    }
    set deck [file join $folder deck.sp]
    set channel [open $deck w]
    puts -nonewline $channel [ostic::deck::text $context $cell $points]
    close $channel
    set pipe [open |[list ngspice -b deck.sp 2>@1] r]
    # ngspice is started in the worker's folder so that its side files stay there
    fconfigure $pipe -blocking 0
    dict set state running $worker [dict create pipe $pipe batch $batch output "" deck $deck]
    fileevent $pipe readable [list ostic::run::collect $worker $context]
}

proc ostic::run::collect {worker context} {
    variable state
    set pipe [dict get $state running $worker pipe]
    set output [dict get $state running $worker output][read $pipe]
    dict set state running $worker output $output
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    finish $worker $context $failed $message
    dict unset state running $worker
    if {[llength [dict get $state queue]]} {
        set batch [lindex [dict get $state queue] 0]
        dict set state queue [lrange [dict get $state queue] 1 end]
        start_in $worker $batch $context
    } elseif {[dict size [dict get $state running]] == 0} {
        set ::ostic::run::done 1
    }
}

proc ostic::run::start_in {worker batch context} {
    set here [pwd]
    file mkdir [file join $::ostic::build run w$worker]
    cd [file join $::ostic::build run w$worker]
    try {
        start $worker $batch $context
    } finally {
        cd $here
    }
}

proc ostic::run::finish {worker context failed message} {
    variable state
    variable counters
    set job [dict get $state running $worker]
    set batch [dict get $job batch]
    set output [dict get $job output]
    set header [dict get $context header]
    set results [ostic::measure::parse $output [llength $batch]]
    set voids 0
    set index 0
    foreach miss $batch {
        set point [dict get $miss point]
        set cell [cell $context [dict get $point cell]]
        set swing [ostic::deck::pin_supply $cell [dict get $point from] [dict get $context corner vdd]]
        set figures [ostic::measure::figures [dict get $results $index] [dict get $point edge] \
            [dict get $header slew_derate_from_library] $swing]
        if {[dict exists $figures void]} {
            incr voids
            set kept [file join $::ostic::build void [dict get $miss key].sp]
            file mkdir [file dirname $kept]
            file copy -force [dict get $job deck] $kept
            set log [open [file rootname $kept].log w]
            puts -nonewline $log $output
            close $log
            dict set state results [dict get $miss key] [dict create void [dict get $figures void] deck $kept]
        } else {
            cache_write [dict get $miss key] $figures
            dict set state results [dict get $miss key] $figures
        }
        incr index
    }
    dict incr counters simulated [llength $batch]
    dict incr counters void $voids
    dict incr state finished
    dict incr state points [llength $batch]
    puts stderr [format "run: deck %d/%d done, %d/%d points, %d void%s" \
        [dict get $state finished] [dict get $state decks] [dict get $state points] \
        [dict get $state misses] [dict get $counters void] \
        [expr {$failed ? " (ngspice: [lindex [split $message \n] 0])" : ""}]]
}

# Results for a list of points, in their order: {delay slew capacitance} or {void reason deck}

proc ostic::run::points {context points} {
    variable state
    variable counters
    set keys {}
    set misses {}
    set known [dict create]
    foreach point $points {
        set cell [cell $context [dict get $point cell]]
        set key [ostic::deck::key $context $cell $point]
        lappend keys $key
        if {[dict exists $known $key]} continue
        set cached [cache_read $key]
        if {[dict size $cached]} {
            dict set known $key $cached
            dict incr counters cached
        } else {
            dict set known $key {}
            lappend misses [dict create key $key point $point]
        }
    }

    if {[llength $misses]} {
        set count [workers]
        set batches [batches $misses $count]
        set state [dict create running {} queue [lrange $batches $count end] results {} \
            finished 0 decks [llength $batches] points 0 misses [llength $misses]]
        puts stderr "run: [llength $misses] points to simulate in [llength $batches] decks on $count workers"
        set worker 0
        foreach batch [lrange $batches 0 [expr {$count - 1}]] {
            start_in $worker $batch $context
            incr worker
        }
        set ::ostic::run::done 0
        vwait ::ostic::run::done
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

proc ostic::run::counters {} {
    variable counters
    return $counters
}
