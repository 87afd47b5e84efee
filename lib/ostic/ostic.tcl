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

# A row is signoff's, of the release configuration (ostic:CHECK...) or CI's (ci:CHECK...), or
# our own (spec:...). A row of signoff's liberty check may only leave out a corner or a cell at
# a corner, and only CI's rows may name cells by a pattern.
proc ostic::pending_rows {path} {
    set rows {}
    set number 0
    foreach line [split [read_file $path "pending list"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^((?:ostic|ci|spec):\S+)\s+(\S.*)$} $line -> key reason]
                || ([string match ostic:liberty:* $key] && ![regexp {^ostic:liberty:(?:[^/*]+/)?[a-z]{2}_n?\d+C_\dv\d+/present$} $key])
                || ([string match ci:liberty:* $key] && ![regexp {^ci:liberty:(?:[^/]+/)?[a-z]{2}_n?\d+C_\dv\d+/present$} $key])} {
            error "[file tail $path]: unreadable row at line $number: $line"
        }
        lappend rows [list $key $reason $number]
    }
    return $rows
}

# files of one corner under a build root
proc ostic::corner_files {root corner} {
    return [dict create \
        model [file join $root model $corner.tcl] \
        tables [file join $root tables $corner.tcl] \
        lib [file join $root lib $corner ostic__$corner.lib] \
        left_out [file join $root lib $corner ostic__$corner.left_out] \
        failed [file join $root lib $corner ostic__$corner.failed] \
        validate [file join $root validate $corner.tcl] \
        validate_all [file join $root validate $corner.all.tcl] \
        validate_proof [file join $root validate $corner.proof.tcl] \
        pending_rows [file join $root validate $corner.pending] \
        proof_rows [file join $root validate $corner.proof.pending] \
        timed [file join $root paths $corner] \
        timed_result [file join $root paths $corner.tcl]]
}

# A subset of the cells keeps its files apart, so that it never replaces the nominal model that
# the corners are carried from.
proc ostic::cells_root {kit cells} {
    variable build
    set all [lsort -unique [ostic::cells::default_cells $kit]]
    set chosen [lsort -unique $cells]
    if {![llength $chosen] || $chosen eq $all} {
        return $build
    }
    return [file join $build subsets cells-[string range [sha2::sha256 -hex [join $chosen " "]] 0 7]]
}

# A library run that fails leaves a note beside its library, so that later stages name the
# failure rather than a missing file.
proc ostic::lib_failed {files corner} {
    set note [dict get $files failed]
    if {![file exists $note]} return
    set failure [read_file $note "note of the failed library run"]
    if {[catch {dict get $failure message} message] || [catch {dict get $failure commit} commit]} {
        error "bin/ostic lib failed at $corner, and its note [file tail $note] does not read"
    }
    error "bin/ostic lib failed at $corner at commit $commit, so there is no library of that run: $message"
}

foreach stage {numeric kit cells deck measure run model calibrate table liberty validate paths stages report bench study bend sensitivity grid corner step} {
    source [file join [file dirname [info script]] $stage.tcl]
}

package provide ostic 0.1
