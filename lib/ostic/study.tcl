# sweep study

namespace eval ostic::study {
    # levels, slews and sharing
    variable designs {
        {3 4 shared} {3 5 shared} {3 7 shared}
        {4 4 shared} {4 5 shared} {4 7 shared}
        {5 4 shared} {5 5 shared} {5 7 shared}
        {4 5 own} {5 7 own} {- - chosen}
    }
}

# one design's calibration
proc ostic::study::calibrate {context cells levels slews sharing} {
    if {$sharing eq "chosen"} {
        return [ostic::calibrate::model $context $cells]
    }
    if {$sharing ni {shared own}} {
        error "a design is shared, own or chosen, not '$sharing'"
    }
    set saved [list $ostic::calibrate::levels $ostic::calibrate::sweep_slews $ostic::calibrate::screen_limit \
        $ostic::calibrate::designs]
    set ostic::calibrate::designs {}
    set ostic::calibrate::levels $levels
    set ostic::calibrate::sweep_slews $slews
    if {$sharing eq "own"} {
        set ostic::calibrate::screen_limit -1.0
    }
    try {
        return [ostic::calibrate::model $context $cells]
    } finally {
        lassign $saved ostic::calibrate::levels ostic::calibrate::sweep_slews ostic::calibrate::screen_limit \
            ostic::calibrate::designs
    }
}

# scoring a design
proc ostic::study::score {model records limits} {
    set used [dict create]
    foreach point [dict get $model points] {
        dict set used [ostic::validate::point_key $point] 1
    }
    set scores [dict create]
    foreach record $records {
        set cell [dict get $record cell]
        if {[dict exists $record void]} {
            error "record [ostic::validate::point_key $record] is void, so the study cannot score it"
        }
        if {[dict exists $used [ostic::validate::point_key $record]]} continue
        if {![dict exists $scores $cell]} {
            dict set scores $cell [dict create points 0 worst 0.0 misses 0]
        }
        set predicted [ostic::model::predict $model $cell [dict get $record from] [dict get $record to] \
            [dict get $record edge] [dict get $record tin] [dict get $record load]]
        set ratio 0.0
        foreach figure {delay slew} {
            set ratio [expr {max($ratio, [ostic::validate::bound_ratio [dict get $predicted $figure] \
                [dict get $record $figure ngspice] $limits])}]
        }
        dict set scores $cell points [expr {[dict get $scores $cell points] + 1}]
        dict set scores $cell worst [expr {max([dict get $scores $cell worst], $ratio)}]
        if {$ratio > 1.0} {
            dict set scores $cell misses [expr {[dict get $scores $cell misses] + 1}]
        }
    }
    return $scores
}

# chosen designs as text
proc ostic::study::chosen_text {family designs} {
    set parts {}
    dict for {key design} $designs {
        if {$key eq $family} {
            set parts [linsert $parts 0 [join $design { x }]]
        } elseif {[string match $family/* $key]} {
            lappend parts "[string range $key [string length $family/] end] [join $design { x }]"
        }
    }
    return [join $parts {, }]
}

# study rows
proc ostic::study::run {context cells ci_records release_records limits} {
    variable designs
    set rows {}
    foreach design $designs {
        lassign $design levels slews sharing
        # A design too small for the curves' terms is a result of the study, given with its
        # reason. Any other error stops the study.
        if {[catch {calibrate $context $cells $levels $slews $sharing} model options]} {
            if {![string match "least squares: *" $model]} {
                return -options $options $model
            }
            lappend rows [dict create family all design "$levels x $slews" sharing $sharing failed $model]
            puts "study: $levels x $slews $sharing: $model"
            continue
        }
        set ci [score $model $ci_records $limits]
        set release [score $model $release_records $limits]
        set families [dict create]
        foreach cell $cells {
            set family [lindex [ostic::cells::family_of $cell] 0]
            if {![dict exists $families $family]} {
                dict set families $family [dict create runs 0 direct 0 members 0 passing 0 worst 0.0 misses 0 ci_worst 0.0]
            }
            if {![dict exists $ci $cell] || ![dict exists $release $cell]} {
                error "design $levels x $slews $sharing: no sample or release point of $cell to score"
            }
            dict with families $family {
                incr runs [dict get $model runs $cell]
                incr direct [ostic::bench::direct_runs $context $cell]
                incr members
                set ci_worst [expr {max($ci_worst, [dict get $ci $cell worst])}]
                if {[dict get $ci $cell worst] <= 1.0} {
                    incr passing
                    set worst [expr {max($worst, [dict get $release $cell worst])}]
                    incr misses [dict get $release $cell misses]
                }
            }
        }
        dict for {family figures} $families {
            set text "$levels x $slews"
            if {$sharing eq "chosen"} {
                set text [chosen_text $family $ostic::calibrate::designs]
            }
            lappend rows [dict merge [dict create family $family design $text sharing $sharing] $figures]
        }
        puts "study: $levels x $slews $sharing: [join [lmap row [lrange $rows end-[expr {[dict size $families] - 1}] end] {
            format {%s %d runs, %d of %d cells pass} [dict get $row family] [dict get $row runs] [dict get $row passing] [dict get $row members]}] {; }]"
    }
    return $rows
}

proc ostic::study::plot {folder name title rows} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH, and the study needs it for its plot"
    }
    file mkdir $folder
    set data [file join $folder $name.dat]
    set script [file join $folder $name.gp]
    set png [file join $folder $name.png]
    file delete $png
    set families [lsort -unique [lmap row $rows {expr {[dict exists $row failed] ? [continue] : [dict get $row family]}}]]
    set blocks {}
    foreach family $families {
        set lines [list "# $family"]
        foreach row $rows {
            if {[dict get $row family] ne $family || [dict exists $row failed] || ![dict get $row passing]} continue
            lappend lines "[dict get $row runs] [dict get $row worst] \"[dict get {shared {} own {own } chosen {chosen }} [dict get $row sharing]][dict get $row design]\""
        }
        lappend blocks [join $lines \n]
    }
    ostic::write_file $data [join $blocks \n\n\n]\n
    set plots {}
    set index 0
    foreach family $families {
        lappend plots "'$data' index $index using 1:2 with points pointtype [expr {$index + 5}] pointsize 1.5 title '$family', '' index $index using 1:2:3 with labels font ',8' offset 0,[expr {$index ? -1 : 1}] notitle"
        incr index
    }
    ostic::write_file $script [join [list \
        "set terminal png size 1000,600 noenhanced" \
        "set output '$png'" \
        "set title \"$title\"" \
        "set xlabel 'model calibration runs of the family'" \
        "set ylabel 'worst release error / bound (cells passing the sample)'" \
        "set grid" \
        "set key top right" \
        "set arrow from graph 0, first 1 to graph 1, first 1 nohead dashtype 2" \
        "plot [join $plots {, }]"] \n]\n
    if {[catch {exec gnuplot $script 2>@1} output]} {
        error "gnuplot failed on $script: $output"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no plot $png from $script"
    }
    return $png
}

proc ostic::study::markdown {rows corner commit ci_commit release_commit png} {
    set table {}
    foreach row $rows {
        dict with row {}
        if {[info exists failed]} {
            lappend table [list $family $design $sharing - - - - - - "no fit: $failed"]
            unset failed
            continue
        }
        set release [expr {$passing ? [list [format %.2f $worst] $misses] : {- -}}]
        lappend table [list $family $design $sharing $runs $direct [format %.3f [expr {double($runs) / $direct}]] \
            "$passing of $members" [format %.2f $ci_worst] {*}$release]
    }
    set lines [list "# Sweep study at $corner" ""]
    lappend lines "Written by `bin/ostic study -corner $corner` at commit $commit. Each design is a model calibration with its own family sweeps of levels x slews per edge, the columns and screening of the shared configurations, and own sweeps where screening asks for them (shared), or an own sweep for every configuration (own). The chosen rows are the designs that calibration uses, per cell family and family of curves. The model alone is scored against the ngspice runs of `bin/ostic validate` at commit $ci_commit (the fixed sample) and `bin/ostic validate -all` at commit $release_commit (every grid point and interval midpoint), less the points that a design calibrates on. A cell passes the fixed sample when its worst ratio there is at most 1. The release columns cover the cells that pass, and the plot leaves out designs with none. A design whose sweep has too few points for the curves' terms is given with the solver's reason."
    lappend lines "" [ostic::report::markdown_table {family design sharing "calibration runs" "direct runs" "runs over direct" "cells passing the sample" "sample worst ratio" "release worst ratio" "release misses"} $table]
    lappend lines "" "!\[worst release error against calibration runs\]([file tail $png])"
    return [join $lines \n]\n
}
