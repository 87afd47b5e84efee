# Command line of bin/ostic: options, the worker count, a failed library run, subsets
source [file join [file dirname [info script]] common.tcl]

# exit code and standard error of one bin/ostic run in a build folder of its own
proc ostic_run {build environment args} {
    dict set environment OSTIC_BUILD $build
    set saved [dict create]
    dict for {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    try {
        set code [catch {exec [info nameofexecutable] [file join $::project_home bin ostic] {*}$args 2>@1} output options]
    } finally {
        # unsetting the whole env array would drop its link to the environment
        dict for {name value} $environment {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset ::env($name)
            }
        }
    }
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [lindex [split $output \n] 0]]
}

set build [file join [temporaryDirectory] command-build]

test command-1 "an unknown option, a missing value and an unknown command are named" -body {
    list [ostic_run $build {} lib -corners tt_100C_1v80] [ostic_run $build {} lib -corner] [ostic_run $build {} libs] \
        [ostic_run $build {} validate -all -proof]
} -result {{2 {ostic: unknown option '-corners'}} {2 {ostic: option -corner needs a value}} {2 {ostic: unknown command 'libs'}} {2 {ostic: -all and -proof are two point sets, and a run takes one}}}

test command-2 "OSTIC_WORKERS is checked before anything runs: 0, abc, -2, 1.5 and empty fail, 1 passes" -body {
    set results {}
    foreach count {0 abc -2 1.5 {} 1} {
        lappend results [ostic_run $build [list OSTIC_WORKERS $count] predicted]
    }
    set results
} -result {{2 {ostic: OSTIC_WORKERS is '0', not a positive count}} {2 {ostic: OSTIC_WORKERS is 'abc', not a positive count}} {2 {ostic: OSTIC_WORKERS is '-2', not a positive count}} {2 {ostic: OSTIC_WORKERS is '1.5', not a positive count}} {2 {ostic: OSTIC_WORKERS is '', not a positive count}} {0 tt_100C_1v80}}

test command-3 "after a failed library run, validate and paths say that lib failed at that corner" -body {
    set failed [file join [temporaryDirectory] command-3]
    file delete -force $failed
    # no nominal model in this build folder, so the corner cannot be predicted
    set lib [ostic_run $failed {} lib -corner tt_110C_1v62]
    set note [ostic::corner_files $failed tt_110C_1v62]
    list [lindex $lib 0] [file exists [dict get $note failed]] \
        [string match "ostic validate: bin/ostic lib failed at tt_110C_1v62 at commit *, so there is no library of that run: cannot read calibrated model of tt_025C_1v80*" \
            [lindex [ostic_run $failed {} validate -corner tt_110C_1v62] 1]] \
        [string match "ostic paths: bin/ostic lib failed at tt_110C_1v62 *" [lindex [ostic_run $failed {} paths -corner tt_110C_1v62] 1]] \
        [lindex [ostic_run $failed {} validate -corner tt_100C_1v80] 1]
} -match glob -result {1 1 1 1 {ostic validate: cannot read calibrated model (run the earlier stage first): *tt_100C_1v80.tcl}}

test command-4 "a garbled note of a failed library run fails, and no note passes" -body {
    set files [ostic::corner_files [file join [temporaryDirectory] command-4] tt_110C_1v62]
    file delete [dict get $files failed]
    set none [catch {ostic::lib_failed $files tt_110C_1v62}]
    ostic::write_file [dict get $files failed] "commit\n"
    list $none [catch {ostic::lib_failed $files tt_110C_1v62} message] $message
} -result {0 1 {bin/ostic lib failed at tt_110C_1v62, and its note ostic__tt_110C_1v62.failed does not read}}

test command-5 "a subset of the cells keeps its files apart from the nominal model; the whole set in any order does not" -body {
    set all [ostic::cells::default_cells sky130hd]
    set subset [ostic::cells_root sky130hd sky130_fd_sc_hd__lpflow_isobufsrc_1]
    list [expr {[ostic::cells_root sky130hd {}] eq $ostic::build}] [expr {[ostic::cells_root sky130hd [lreverse $all]] eq $ostic::build}] \
        [string match [file join $ostic::build subsets cells-*] $subset] \
        [expr {[dict get [ostic::corner_files $subset tt_025C_1v80] model] ne [dict get [ostic::corner_files $ostic::build tt_025C_1v80] model]}] \
        [expr {$subset eq [ostic::cells_root sky130hd [lrange $all 0 1]]}] \
        [expr {[ostic::cells_root sky130hd [lrange $all 0 1]] eq [ostic::cells_root sky130hd [lreverse [lrange $all 0 1]]]}]
} -result {1 1 1 1 0 1}

cleanupTests
