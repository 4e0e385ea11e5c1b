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
#  Input scripts
# ------------------------------------------------------------------------------
# Size and target files are Tcl scripts that set one dict. They run in a safe
# interpreter, so a file can set values but reach nothing else.

proc ::munvik::script_dict {path kind name} {
    if {![file readable $path]} {
        error "$kind $path cannot be read"
    }
    set interp [interp create -safe]
    try {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {[catch {$interp eval $text} message]} {
            error "$kind $path does not evaluate: $message"
        }
        if {![$interp eval [list info exists $name]]} {
            error "$kind $path sets no dict named $name"
        }
        set value [$interp eval [list set $name]]
    } finally {
        interp delete $interp
    }
    if {[catch {dict size $value}]} {
        error "$kind $path: $name is not a dict"
    }
    return $value
}

# ------------------------------------------------------------------------------
#  Subcommand options
# ------------------------------------------------------------------------------
# Options come as --key value pairs, each known and given once. A wrong one
# raises an error for the subcommand to print beside its usage.

proc ::munvik::options {arguments known} {
    set values [dict create]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        set key [string range $word 2 end]
        if {![string match --* $word] || $key ni $known} {
            error "unknown option '$word'"
        }
        if {[dict exists $values $key]} {
            error "option $word is given twice"
        }
        if {![llength $arguments]} {
            error "option $word has no value"
        }
        set arguments [lassign $arguments value]
        dict set values $key $value
    }
    return $values
}

# ------------------------------------------------------------------------------
#  Concerns
# ------------------------------------------------------------------------------

foreach concern {
    toml.tcl
    ngspice.tcl
    tables.tcl
    fingers.tcl
    mismatch.tcl
    noise.tcl
    lookup.tcl
    equations.tcl
    topologies.tcl
    topologies/folded_cascode.tcl
    topologies/telescopic.tcl
    topologies/miller.tcl
    topologies/symmetrical.tcl
    report.tcl
    size.tcl
    characterise.tcl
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
    check/block.tcl
} {
    source [file join [file dirname [info script]] $concern]
}

package provide munvik 0.1
