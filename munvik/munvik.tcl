# ==============================================================================
#  munvik.tcl   Package root, loads every concern of munvik
# ==============================================================================

namespace eval ::munvik {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ------------------------------------------------------------------------------
#  Concerns
# ------------------------------------------------------------------------------

foreach concern {
    cells.tcl
    xschem.tcl
    layout/devices.tcl
    layout/arrays.tcl
    layout/rings.tcl
    layout/routing.tcl
    layout/floorplan.tcl
    check/gds.tcl
    check/guard_rings.tcl
} {
    source [file join [file dirname [info script]] $concern]
}

package provide munvik 0.1
