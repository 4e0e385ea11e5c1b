# ==============================================================================
#  munvik.tcl   Package root, loads every concern of munvik
# ==============================================================================

namespace eval ::munvik {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ------------------------------------------------------------------------------
#  Output files
# ------------------------------------------------------------------------------
# Every view is written under a temporary name and renamed, so that a failed
# run leaves no partial file under the final name.

proc ::munvik::write_file {path text} {
    set partial $path.[pid].part
    set channel [open $partial w]
    try {
        fconfigure $channel -translation lf -encoding utf-8
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
    file rename -force $partial $path
}

# ------------------------------------------------------------------------------
#  Concerns
# ------------------------------------------------------------------------------

foreach concern {
    toml.tcl
    ngspice.tcl
    tables.tcl
    lookup.tcl
    equations.tcl
    topologies.tcl
    topologies/telescopic.tcl
    topologies/miller.tcl
    topologies/symmetrical.tcl
    cells.tcl
    xschem.tcl
    layout/devices.tcl
    layout/arrays.tcl
    layout/rings.tcl
    layout/routing.tcl
    layout/floorplan.tcl
    layout/magic.tcl
    check/gds.tcl
    check/guard_rings.tcl
} {
    source [file join [file dirname [info script]] $concern]
}

package provide munvik 0.1
