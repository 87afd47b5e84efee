# OSTIC package: loads every stage in data-flow order
package require Tcl 8.6

namespace eval ostic {
    variable home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable build [expr {[info exists ::env(OSTIC_BUILD)] ? [file normalize $::env(OSTIC_BUILD)] : [file join $home build]}]
}

foreach stage {numeric kit cells deck measure run model calibrate table liberty validate report} {
    source [file join [file dirname [info script]] $stage.tcl]
}

package provide ostic 0.1
