# OSTIC package
package require Tcl 8.6

namespace eval ostic {
    variable home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable build [expr {[info exists ::env(OSTIC_BUILD)] ? [file normalize $::env(OSTIC_BUILD)] : [file join $home build]}]
}

# file helpers
proc ostic::read_file {path what} {
    if {![file readable $path]} {
        error "cannot read $what $path"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc ostic::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# Digests go through coreutils sha256sum, because Tcl's own sha256 takes seconds on a model file.
proc ostic::file_digest {path} {
    if {![file readable $path]} {
        error "cannot read $path to take its digest"
    }
    if {[catch {exec sha256sum -b $path} output] || ![regexp {^([0-9a-f]{64}) } $output -> digest]} {
        error "sha256sum gave no digest of $path: $output"
    }
    return $digest
}

# A row is signoff's (ostic:CHECK...) or our own (spec:...). A row of signoff's liberty check
# may only leave out a corner or a cell at a corner.
proc ostic::pending_rows {path} {
    set rows {}
    set number 0
    foreach line [split [read_file $path "pending list"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^((?:ostic|spec):\S+)\s+(\S.*)$} $line -> key reason]
                || ([string match ostic:liberty:* $key] && ![regexp {^ostic:liberty:(?:[^/]+/)?[a-z]{2}_n?\d+C_\dv\d+/present$} $key])} {
            error "[file tail $path]: unreadable row at line $number: $line"
        }
        lappend rows [list $key $reason $number]
    }
    return $rows
}

foreach stage {numeric kit cells deck measure run model calibrate table liberty validate paths report bench study bend sensitivity grid corner} {
    source [file join [file dirname [info script]] $stage.tcl]
}

package provide ostic 0.1
