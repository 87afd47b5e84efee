# OSTIC package: loads every stage in data-flow order
package require Tcl 8.6

namespace eval ostic {
    variable home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable build [expr {[info exists ::env(OSTIC_BUILD)] ? [file normalize $::env(OSTIC_BUILD)] : [file join $home build]}]
}

# Whole text of a file that a stage needs; a missing one fails with what it was for.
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

# Writes a file under a temporary name and renames it, so a stopped run leaves no half file.
proc ostic::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# Rows of the pending list as {key reason}; comments and blank lines are skipped.
proc ostic::pending_rows {path} {
    set rows {}
    foreach line [split [read_file $path "pending list"] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        regexp {^(\S+)\s*(.*)$} $line -> key reason
        lappend rows [list $key $reason]
    }
    return $rows
}

foreach stage {numeric kit cells deck measure run model calibrate table liberty validate paths report bench} {
    source [file join [file dirname [info script]] $stage.tcl]
}

package provide ostic 0.1
