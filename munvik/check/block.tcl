# ==============================================================================
#  block.tcl   Whole-block operating point against the sizing
# ==============================================================================

namespace eval ::munvik::check::block {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # Process, temperature and supply of each condition
    variable conditions {
        tt   27   1.8
        ff   125  1.62
        ss   -40  1.62
    }

    # Branch and supply tolerance
    variable branch_tolerance 0.05

    # Device on the vdd side of each supply branch
    variable branch_devices {
        tail        tail
        load        {top_p top_n}
        tail_diode  tail_diode
        pcas_bias   pcas_bias
        ncas_bias   ncas_source
        sink_ref    sink_source
    }

    variable quantities {id gm gds vds}
    variable judged     {id gm gds}

    # Prediction keys of the simulated quantities
    variable predicted_keys {id current gm gm gds gds vds vds}

    variable levels_file benches/levels.inc
}

# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

proc ::munvik::check::block::condition_list {} {
    variable conditions
    set result {}
    foreach {process temperature vdd} $conditions {
        set corner [::munvik::tables::corner_name $process $temperature]
        lappend result [dict create process $process temperature $temperature \
            vdd $vdd corner $corner \
            name [::munvik::size::condition_name $corner $vdd]]
    }
    return $result
}

# The size file must hold every cell and role of the block, and the error
# names the file as well as the missing key.
proc ::munvik::check::block::load_sizing {path} {
    set sizing [::munvik::cells::load_sizing $path]
    foreach {name cell role drain gate source body} $::munvik::topologies::block {
        if {![dict exists $sizing $cell]} {
            error "size file $path has no cell $cell, which the block's $name needs"
        }
        if {![dict exists $sizing $cell $role]} {
            error "size file $path: cell $cell has no role $role, which the\
                   block's $name needs"
        }
    }
    return $sizing
}

# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

proc ::munvik::check::block::vector {name quantity} {
    string tolower ${name}_$quantity
}

# Names of every printed value of a deck
proc ::munvik::check::block::printed {devices} {
    variable quantities
    variable branch_devices
    set names {}
    foreach device $devices {
        foreach quantity $quantities {
            lappend names [vector [dict get $device name] $quantity]
        }
    }
    foreach branch [dict keys $branch_devices] {
        lappend names [vector branch $branch]
    }
    lappend names supply_current
    return $names
}

# The block as the shifted follower of the bench levels. The supply reaches
# the block's vdd pin through Vsense, whose current is the supply current.
# Iref is fed from the supply node ahead of Vsense, so the reference current
# is not counted in it.
proc ::munvik::check::block::deck {sizing levels_path condition} {
    variable quantities
    variable branch_devices
    set devices [::munvik::topologies::block_devices $sizing]
    set lines [list \
        "* folded cascode block check at [dict get $condition name]" \
        ".include \"[file normalize $levels_path]\"" \
        ".param vdd=[dict get $condition vdd]" \
        ".lib \"[::munvik::tables::library]\" [dict get $condition process]" \
        ".temp [dict get $condition temperature]" ""]

    # Supply, reference and follower
    lappend lines \
        "Vsupply supply 0 {vdd}" \
        "Vsense  supply vdd 0" \
        "Vground vss 0 0" \
        "Iref    supply ibias {iref}" \
        "Vinp    inp 0 {vin_cm}" \
        "Vshift  out inn {vshift}" \
        "CL      out 0 {cload}" ""

    # Fingers
    lappend lines {*}[::munvik::topologies::finger_lines $devices]

    # Operating point
    lappend lines "" .control "set num_threads=1" op
    foreach device $devices {
        set name [dict get $device name]
        set instance "@m.x${name}_1.msky130_fd_pr__[dict get $device model]"
        foreach quantity $quantities {
            set scale [expr {$quantity eq "vds" ? 1 : [dict get $device fingers]}]
            lappend lines "let [vector $name $quantity] =\
                abs($instance\[$quantity\]) * $scale"
        }
    }
    dict for {branch names} $branch_devices {
        lappend lines "let [vector branch $branch] =\
            [join [lmap name $names {vector $name id}] { + }]"
    }
    lappend lines "let supply_current = i(vsense)"
    foreach name [printed $devices] {
        lappend lines "print $name"
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

# One run per condition, each in a folder of its own under folder. Returns
# the printed values of each condition by its name.
proc ::munvik::check::block::simulate {sizing levels_path conditions folder} {
    set devices [::munvik::topologies::block_devices $sizing]
    set runs {}
    foreach condition $conditions {
        set name [dict get $condition name]
        lappend runs [dict create name $name \
            folder [file join $folder $name] \
            text [deck $sizing $levels_path $condition] \
            values [printed $devices]]
    }
    ::munvik::ngspice::run_all $runs
}

proc ::munvik::check::block::value {run values name} {
    if {![dict exists $values $name]} {
        error "ngspice run $run printed no $name"
    }
    dict get $values $name
}

# Entries of one condition: the devices, each with predicted and simulated
# id, gm, gds and vds, then the branches and the supply, each with current.
proc ::munvik::check::block::entries {run op values} {
    variable quantities
    variable predicted_keys
    variable branch_devices
    set devices {}
    dict for {name device} [dict get $op devices] {
        set entry [dict create name $name role [dict get $device role]]
        foreach quantity $quantities {
            dict set entry predicted $quantity \
                [dict get $device [dict get $predicted_keys $quantity]]
            dict set entry simulated $quantity \
                [value $run $values [vector $name $quantity]]
        }
        lappend devices $entry
    }
    set branches {}
    foreach branch [dict keys $branch_devices] {
        lappend branches [dict create name $branch role branch \
            predicted [dict create current [dict get $op branches $branch]] \
            simulated [dict create current \
                           [value $run $values [vector branch $branch]]]]
    }
    set supply [dict create name supply role supply \
        predicted [dict create current [dict get $op supply]] \
        simulated [dict create current [value $run $values supply_current]]]
    dict create devices $devices branches $branches supply [list $supply]
}

# ------------------------------------------------------------------------------
#  Judging
# ------------------------------------------------------------------------------

proc ::munvik::check::block::ratio {entry quantity} {
    set predicted [dict get $entry predicted $quantity]
    if {!($predicted > 0)} {
        error "[dict get $entry name] predicted $quantity is $predicted"
    }
    expr {[dict get $entry simulated $quantity] / $predicted}
}

# The ratio farthest from one
proc ::munvik::check::block::worst {entries quantity} {
    set worst ""
    foreach entry $entries {
        set ratio [ratio $entry $quantity]
        if {$worst eq "" || abs($ratio - 1) > abs([lindex $worst 1] - 1)} {
            set worst [list [dict get $entry name] $ratio]
        }
    }
    if {$worst eq ""} {
        error "no entry to judge for $quantity"
    }
    return $worst
}

proc ::munvik::check::block::misses {entries quantities tolerance} {
    set misses {}
    foreach entry $entries {
        foreach quantity $quantities {
            set ratio [ratio $entry $quantity]
            # a ratio exactly at the limit passes despite rounding
            if {abs($ratio - 1) > $tolerance + 1e-12} {
                lappend misses [format "%s %s ratio %.3f" \
                                    [dict get $entry name] $quantity $ratio]
            }
        }
    }
    return $misses
}

# Misses of one condition's entries, each naming the condition
proc ::munvik::check::block::judge {name entries tolerance} {
    variable judged
    variable branch_tolerance
    set found [concat \
        [misses [dict get $entries devices] $judged $tolerance] \
        [misses [dict get $entries branches] current $branch_tolerance] \
        [misses [dict get $entries supply] current $branch_tolerance]]
    lmap miss $found {string cat "$name " $miss}
}

# ------------------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------------------

proc ::munvik::check::block::report {name entries tolerance} {
    variable judged
    variable branch_tolerance
    set lines [list [format "%-13s %-12s %-13s %10s %10s %6s  %9s %9s %6s  %9s %9s %6s  %6s %6s" \
        $name device role "ID pred" "ID sim" ratio "gm pred" "gm sim" ratio \
        "gds pred" "gds sim" ratio "VDS pr" "VDS si"]]
    foreach entry [dict get $entries devices] {
        set row [list $name [dict get $entry name] [dict get $entry role]]
        foreach quantity $judged scale {1e6 1e3 1e6} {
            lappend row [expr {[dict get $entry predicted $quantity] * $scale}] \
                [expr {[dict get $entry simulated $quantity] * $scale}] \
                [ratio $entry $quantity]
        }
        lappend row [dict get $entry predicted vds] [dict get $entry simulated vds]
        lappend lines [format "%-13s %-12s %-13s %8.2fuA %8.2fuA %6.3f  %7.4fmS %7.4fmS %6.3f  %7.3fuS %7.3fuS %6.3f  %6.3f %6.3f" {*}$row]
    }

    lappend lines "" [format "%-13s %-12s %10s %10s %6s" $name branch \
                          "pred" "sim" ratio]
    foreach entry [concat [dict get $entries branches] [dict get $entries supply]] {
        lappend lines [format "%-13s %-12s %8.2fuA %8.2fuA %6.3f" $name \
            [dict get $entry name] \
            [expr {[dict get $entry predicted current] * 1e6}] \
            [expr {[dict get $entry simulated current] * 1e6}] \
            [ratio $entry current]]
    }

    lappend lines ""
    foreach quantity $judged {
        lassign [worst [dict get $entries devices] $quantity] device ratio
        lappend lines [format "%-13s worst %-6s ratio %.3f (%s), tolerance %.0f %%" \
            $name $quantity $ratio $device [expr {100 * $tolerance}]]
    }
    foreach {group label} {branches branch supply supply} {
        lassign [worst [dict get $entries $group] current] which ratio
        lappend lines [format "%-13s worst %-6s ratio %.3f (%s), tolerance %.0f %%" \
            $name $label $ratio $which [expr {100 * $branch_tolerance}]]
    }
    join $lines \n
}

# ------------------------------------------------------------------------------
#  Check
# ------------------------------------------------------------------------------

# Simulates the block at each condition and holds it against the sizing's
# own operating point. Returns the entries, misses and report of each
# condition and every miss. Without a list of conditions the three of the
# check are run.
proc ::munvik::check::block::check {sizing_path levels_path folder {conditions {}}} {
    if {![llength $conditions]} {
        set conditions [condition_list]
    }
    set sizing    [load_sizing $sizing_path]
    set levels    [::munvik::size::load_levels $levels_path]
    set tolerance [::munvik::topologies::tolerance]

    # The sizing's model first, so that a point it cannot find fails early
    set points [dict create]
    foreach condition $conditions {
        dict set points [dict get $condition name] \
            [::munvik::size::operating $sizing $levels $condition]
    }

    set values  [simulate $sizing $levels_path $conditions $folder]
    set results [dict create]
    set all     {}
    dict for {name op} $points {
        if {![dict exists $values $name]} {
            error "ngspice run $name returned no values"
        }
        set entries [entries $name $op [dict get $values $name]]
        set misses  [judge $name $entries $tolerance]
        lappend all {*}$misses
        dict set results $name [dict create entries $entries misses $misses \
            report [report $name $entries $tolerance]]
    }
    dict create conditions $results misses $all tolerance $tolerance
}

# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

proc ::munvik::check::block::usage {message} {
    puts stderr "munvik check block: $message"
    puts stderr "usage: munvik check block --sizing FILE ?--levels FILE?\
                 ?--folder DIR?"
    return 2
}

# The runner empties each run folder first, so the default folder names the
# process.
proc ::munvik::check::block::run_folder {} {
    file join $::munvik::root build check_block [pid]
}

proc ::munvik::check::block::command {arguments} {
    variable levels_file
    if {[catch {::munvik::options $arguments {sizing levels folder}} given]} {
        return [usage $given]
    }
    set values [dict merge \
        [dict create levels [file join $::munvik::root $levels_file]] $given]
    if {![dict exists $values sizing]} {
        return [usage "option --sizing is required"]
    }
    set own [expr {![dict exists $values folder]}]
    if {$own} {
        dict set values folder [run_folder]
    }

    set folder [dict get $values folder]
    set result [check [dict get $values sizing] [dict get $values levels] $folder]
    set reports [lmap entry [dict values [dict get $result conditions]] {
        dict get $entry report
    }]
    puts [join $reports \n\n]
    puts ""
    if {[llength [dict get $result misses]]} {
        foreach miss [dict get $result misses] {
            puts "check block: miss: $miss"
        }
        puts "check block: decks and logs kept in $folder"
        return 1
    }
    if {$own} {
        file delete -force $folder
    }
    puts "check block: every device, branch and the supply within tolerance"
    return 0
}
