# ==============================================================================
#  tables.tcl   Characterisation decks and table files
# ==============================================================================

namespace eval ::munvik::tables {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # Grid
    variable devices     {nfet_01v8 pfet_01v8}
    variable lengths     {0.15 0.18 0.25 0.35 0.5 0.75 1.0 1.5 2.0}
    variable processes   {tt ss ff sf fs}
    variable temperatures {-40 27 125}
    variable vgs         {0.0 1.8 0.025}    ;# start, stop, step in V
    variable vds         {0.05 1.8 0.05}
    variable vsb         {0.0 0.2 0.4 0.6}

    # One finger between two shared diffusions, as Magic extracts it
    variable finger {w 5 nf 1 ad 1.25 as 1.25 pd 5.5 ps 5.5}

    # Columns of every table, in order, and their units
    variable columns {vgs vds vsb id_w gm_id gm_gds ft gmb_gm cgg_w cgd_w cdb_w}
    variable units   {V V V A/um 1/V - Hz - F/um F/um F/um}

    variable folder [file join build tables]
}

# ------------------------------------------------------------------------------
#  Names and paths
# ------------------------------------------------------------------------------
# A corner is named by process and temperature, with m for a minus sign
# (tt_27, ss_m40). A length is written as Tcl's shortest form (L0.5, L1).

proc ::munvik::tables::corners {} {
    variable processes
    variable temperatures
    set names {}
    foreach process $processes {
        foreach temperature $temperatures {
            lappend names [corner_name $process $temperature]
        }
    }
    return $names
}

proc ::munvik::tables::corner_name {process temperature} {
    return ${process}_[string map {- m} $temperature]
}

proc ::munvik::tables::corner_parts {corner} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(m?)(\d+)$} $corner -> process minus value]} {
        error "no corner named '$corner'; corners are [join [corners] {, }]"
    }
    set temperature [expr {$minus eq "m" ? -$value : $value}]
    return [list $process $temperature]
}

proc ::munvik::tables::length_name {length} {
    return L[expr {$length == round($length) ? int($length) : double($length)}]
}

proc ::munvik::tables::path {device length corner} {
    variable folder
    file join $folder $device $corner [length_name $length].tsv
}

# Values of one sweep axis, from start, stop and step, exact to 1 uV
proc ::munvik::tables::axis {name} {
    variable $name
    set spec [set $name]
    if {$name eq "vsb"} {
        return $spec
    }
    lassign $spec start stop step
    set count [expr {int(round(($stop - $start) / $step)) + 1}]
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values [expr {round(($start + $k * $step) * 1e6) / 1e6}]
    }
    return $values
}
