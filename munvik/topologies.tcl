# ==============================================================================
#  topologies.tcl   Devices, table sizing and netlists of four OTAs
# ==============================================================================

namespace eval ::munvik::topologies {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # Sizing proc of each topology, filled in by its own file
    variable sizers [dict create]

    # Keys of a target and of each of its roles
    variable target_keys {topology corner vdd gbw_hz cload_f input_v output_v roles}
    variable role_keys   {device length gm_id}

    # Fixed-point passes of the node-voltage loops
    variable passes 8
}

# ------------------------------------------------------------------------------
#  Targets
# ------------------------------------------------------------------------------
# A target file is a Tcl script that sets the dict `target`. It names the
# topology, the corner, the supply, GBW and load, the input and output levels
# and, for each role, device, length and gm/ID. Topologies read further keys
# of their own with `number`.

proc ::munvik::topologies::load_target {path} {
    variable target_keys
    variable role_keys
    variable sizers
    set target [::munvik::script_dict $path "target file" target]
    foreach key $target_keys {
        if {![dict exists $target $key]} {
            error "target file $path has no $key"
        }
    }
    if {![dict exists $sizers [dict get $target topology]]} {
        error "target file $path names topology '[dict get $target topology]';\
               topologies are [join [dict keys $sizers] {, }]"
    }
    ::munvik::tables::corner_parts [dict get $target corner]
    foreach key {vdd gbw_hz cload_f input_v output_v} {
        number $target $key
    }
    dict for {role entry} [dict get $target roles] {
        foreach key $role_keys {
            if {![dict exists $entry $key]} {
                error "target file $path: role $role has no $key"
            }
        }
        if {[dict get $entry device] ni $::munvik::tables::devices} {
            error "target file $path: role $role has device\
                   '[dict get $entry device]', not one of the tables'"
        }
        foreach key {length gm_id} {
            set value [dict get $entry $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "target file $path: role $role $key '$value' is not a\
                       positive number"
            }
        }
    }
    dict set target path $path
    return $target
}

# A positive number of the target
proc ::munvik::topologies::number {target key} {
    if {![dict exists $target $key]} {
        error "target [dict get $target topology] has no $key"
    }
    set value [dict get $target $key]
    if {![string is double -strict $value] || $value <= 0} {
        error "target [dict get $target topology] $key '$value' is not a\
               positive number"
    }
    return $value
}

proc ::munvik::topologies::role {target name} {
    if {![dict exists $target roles $name]} {
        error "target [dict get $target topology] has no role $name"
    }
    return [dict get $target roles $name]
}

# ------------------------------------------------------------------------------
#  Table reads
# ------------------------------------------------------------------------------
# Voltages are magnitudes, as the tables hold them: VSG, VSD and VBS for a
# pfet_01v8.

proc ::munvik::topologies::finger_width {} {
    dict get $::munvik::tables::finger w
}

# The row of a role at its gm/ID
proc ::munvik::topologies::at_gm_id {target name vds vsb} {
    set entry [role $target $name]
    ::munvik::lookup::inverse [dict get $entry device] [dict get $entry length] \
        [dict get $target corner] [dict get $entry gm_id] $vds $vsb
}

# Whole fingers of a role for a current at its gm/ID
proc ::munvik::topologies::fingers {target name current vds vsb} {
    set row [at_gm_id $target $name $vds $vsb]
    set width [expr {$current / [dict get $row id_w]}]
    return [max 1 [expr {int(round($width / [finger_width]))}]]
}

# The row of a role's drawn fingers at a current
proc ::munvik::topologies::at_current {target name fingers current vds vsb} {
    set entry [role $target $name]
    set id_w [expr {$current / ($fingers * [finger_width])}]
    ::munvik::lookup::at_current [dict get $entry device] \
        [dict get $entry length] [dict get $target corner] $id_w $vds $vsb
}

# The current of a role's drawn fingers at a set VGS, VDS and VSB, as a
# mirror output draws it at its diode's gate voltage
proc ::munvik::topologies::current_at_gate {target name fingers vgs vds vsb} {
    set entry [role $target $name]
    set row [::munvik::lookup::row [dict get $entry device] \
                 [dict get $entry length] [dict get $target corner] \
                 $vgs $vds $vsb]
    expr {[dict get $row id_w] * $fingers * [finger_width]}
}

# ------------------------------------------------------------------------------
#  Devices
# ------------------------------------------------------------------------------
# A device record holds its nets (drain gate source body), fingers, length,
# model and the predicted operating point: current, VGS, VDS, VSB, gm and gds.

proc ::munvik::topologies::device {target name role nets fingers current row vds vsb} {
    set entry [role $target $role]
    lassign $nets drain gate source body
    set gm [expr {[dict get $row gm_id] * $current}]
    dict create name $name role $role model [dict get $entry device] \
        length [dict get $entry length] fingers $fingers \
        drain $drain gate $gate source $source body $body \
        current $current vgs [dict get $row vgs] vds $vds vsb $vsb \
        gm $gm gds [expr {$gm / [dict get $row gm_gds]}]
}

# Sizes a device that carries a set current at a set VDS and VSB: fingers at
# the role's gm/ID, then the operating point of those fingers.
proc ::munvik::topologies::sized {target name role nets current vds vsb} {
    set count [fingers $target $role $current $vds $vsb]
    set row [at_current $target $role $count $current $vds $vsb]
    device $target $name $role $nets $count $current $row $vds $vsb
}

# ------------------------------------------------------------------------------
#  Sizing
# ------------------------------------------------------------------------------
# A sized topology is a dict: target, devices (records), sources (net and
# voltage of each fixed source), loop (the closed-loop element) and extra
# netlist lines.

proc ::munvik::topologies::size {target} {
    variable sizers
    [dict get $sizers [dict get $target topology]] $target
}

# The operating point of a device after its fingers were set to match
# another's: the same current at its own VDS and VSB.
proc ::munvik::topologies::resized {target record current} {
    set row [at_current $target [dict get $record role] \
                 [dict get $record fingers] $current [dict get $record vds] \
                 [dict get $record vsb]]
    device $target [dict get $record name] [dict get $record role] \
        [list [dict get $record drain] [dict get $record gate] \
             [dict get $record source] [dict get $record body]] \
        [dict get $record fingers] $current $row [dict get $record vds] \
        [dict get $record vsb]
}

# ------------------------------------------------------------------------------
#  Netlist
# ------------------------------------------------------------------------------
# Every device is written as its fingers of w=5, each an instance of its own,
# with the table's diffusion areas. The deck prints, for each device, its
# first finger's current, gm, gds and VDS times its finger count.

proc ::munvik::topologies::quantities {} {
    return {id gm gds vds}
}

proc ::munvik::topologies::printed {device quantity} {
    return [string tolower "[dict get $device name]_$quantity"]
}

# One instance line for every finger of every device, each of w=5 with the
# table's diffusion areas
proc ::munvik::topologies::finger_lines {devices} {
    set parameters [join [lmap {key value} $::munvik::tables::finger {
        string cat $key = $value
    }]]
    set lines {}
    foreach device $devices {
        set nets [list [dict get $device drain] [dict get $device gate] \
                      [dict get $device source] [dict get $device body]]
        for {set k 1} {$k <= [dict get $device fingers]} {incr k} {
            lappend lines "X[dict get $device name]_$k [join $nets]\
                sky130_fd_pr__[dict get $device model] $parameters\
                l=[dict get $device length]"
        }
    }
    return $lines
}

proc ::munvik::topologies::netlist {sized} {
    set target [dict get $sized target]
    lassign [::munvik::tables::corner_parts [dict get $target corner]] \
        process temperature
    set lines [list \
        "* [dict get $target topology] prediction check at\
           [dict get $target corner]" \
        ".lib \"[::munvik::tables::library]\" $process" \
        ".temp $temperature" ""]

    # Fixed sources and the loop
    dict for {net value} [dict get $sized sources] {
        lappend lines [format "V%s %s 0 %.6f" $net $net $value]
    }
    set loop [dict get $sized loop]
    switch -- [dict get $loop kind] {
        follower {
            lappend lines [format "Vshift %s %s %.6f" [dict get $loop output] \
                               [dict get $loop input] [dict get $loop shift]]
        }
        servo {
            # The input follows the output less the shift, which at DC is a
            # servo that holds the output away from the input level.
            lappend lines [format "Eservo %s servo_ref %s 0 1" \
                               [dict get $loop input] [dict get $loop output]] \
                [format "Vservo servo_ref 0 %.6f" [expr {-[dict get $loop shift]}]]
        }
        default {
            error "no closed loop of kind [dict get $loop kind]"
        }
    }
    lappend lines {*}[dict get $sized extra] ""

    # Fingers
    lappend lines {*}[finger_lines [dict get $sized devices]]

    # Operating point
    lappend lines "" .control "set num_threads=1" op
    set names {}
    foreach device [dict get $sized devices] {
        set instance "@m.x[dict get $device name]_1.msky130_fd_pr__[dict get $device model]"
        foreach quantity [quantities] {
            set scale [expr {$quantity eq "vds" ? 1 : [dict get $device fingers]}]
            lappend lines "let [printed $device $quantity] =\
                abs($instance\[$quantity\]) * $scale"
            lappend names [printed $device $quantity]
        }
    }
    foreach name $names {
        lappend lines "print $name"
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
#  Prediction check
# ------------------------------------------------------------------------------

proc ::munvik::topologies::tolerance {} {
    set path [file join $::munvik::root spec worked_examples.toml]
    set document [::munvik::toml::read $path]
    if {![dict exists $document prediction tolerance_pct]} {
        error "$path gives no prediction tolerance_pct"
    }
    expr {[dict get $document prediction tolerance_pct] / 100.0}
}

# Simulates a sized topology and returns, for each device, its predicted and
# simulated current, gm, gds and VDS.
proc ::munvik::topologies::simulate {sized folder} {
    set names {}
    foreach device [dict get $sized devices] {
        foreach quantity [quantities] {
            lappend names [printed $device $quantity]
        }
    }
    set values [::munvik::ngspice::run [dict create \
        name [dict get $sized target topology] folder $folder \
        text [netlist $sized] values $names]]
    set result {}
    foreach device [dict get $sized devices] {
        set entry [dict create name [dict get $device name] \
                       role [dict get $device role]]
        foreach quantity [quantities] key {current gm gds vds} {
            dict set entry predicted $quantity [dict get $device $key]
            dict set entry simulated $quantity \
                [dict get $values [printed $device $quantity]]
        }
        lappend result $entry
    }
    return $result
}

# Ratio of simulated to predicted, and how far it lies from one
proc ::munvik::topologies::ratio {entry quantity} {
    set predicted [dict get $entry predicted $quantity]
    if {$predicted <= 0} {
        error "[dict get $entry name] predicted $quantity is $predicted"
    }
    expr {[dict get $entry simulated $quantity] / $predicted}
}

# The worst ratio of a quantity over the devices: the one farthest from one
proc ::munvik::topologies::worst {entries quantity} {
    set worst ""
    foreach entry $entries {
        set ratio [ratio $entry $quantity]
        if {$worst eq "" || abs($ratio - 1) > abs([lindex $worst 1] - 1)} {
            set worst [list [dict get $entry name] $ratio]
        }
    }
    if {$worst eq ""} {
        error "no device to judge"
    }
    return $worst
}

# Devices whose gm, current or gds lie past the tolerance
proc ::munvik::topologies::misses {entries tolerance} {
    set misses {}
    foreach entry $entries {
        foreach quantity {id gm gds} {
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

proc ::munvik::topologies::report {topology entries tolerance} {
    set lines [list [format "%-15s %-5s %-7s %10s %10s %6s  %9s %9s %6s  %9s %9s %6s  %6s %6s" \
        topology device role "ID pred" "ID sim" ratio "gm pred" "gm sim" ratio \
        "gds pred" "gds sim" ratio "VDS pr" "VDS si"]]
    foreach entry $entries {
        set row [list $topology [dict get $entry name] [dict get $entry role]]
        foreach quantity {id gm gds} scale {1e6 1e3 1e6} {
            lappend row [expr {[dict get $entry predicted $quantity] * $scale}] \
                [expr {[dict get $entry simulated $quantity] * $scale}] \
                [ratio $entry $quantity]
        }
        lappend row [dict get $entry predicted vds] [dict get $entry simulated vds]
        lappend lines [format "%-15s %-5s %-7s %8.2fuA %8.2fuA %6.3f  %7.4fmS %7.4fmS %6.3f  %7.3fuS %7.3fuS %6.3f  %6.3f %6.3f" {*}$row]
    }
    foreach quantity {id gm gds} {
        lassign [worst $entries $quantity] name ratio
        lappend lines [format "%-15s worst %-3s ratio %.3f (%s), tolerance %.0f %%" \
                           $topology $quantity $ratio $name [expr {100 * $tolerance}]]
    }
    join $lines \n
}

proc ::munvik::topologies::predict {path folder} {
    set target  [load_target $path]
    set sized   [size $target]
    set entries [simulate $sized $folder]
    set tolerance [tolerance]
    dict create topology [dict get $target topology] entries $entries \
        tolerance $tolerance misses [misses $entries $tolerance] \
        report [report [dict get $target topology] $entries $tolerance]
}

proc ::munvik::topologies::command {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 3} {
        puts stderr "usage: munvik predict TOPOLOGY ?--target FILE?"
        return 2
    }
    set arguments [lassign $arguments topology]
    set path [file join $::munvik::root tests cases topologies $topology.tcl]
    if {[llength $arguments]} {
        lassign $arguments option value
        if {$option ne "--target" || $value eq ""} {
            puts stderr "usage: munvik predict TOPOLOGY ?--target FILE?"
            return 2
        }
        set path $value
    }
    set folder [run_folder $topology]
    set result [predict $path $folder]
    puts [dict get $result report]
    if {[llength [dict get $result misses]]} {
        puts "predict: [dict get $result topology] misses: [join [dict get $result misses] {; }]"
        puts "predict: deck and log kept in $folder"
        return 1
    }
    file delete -force $folder
    puts "predict: [dict get $result topology] within the tolerance"
    return 0
}

# The runner empties its folder first, so each process gets its own.
proc ::munvik::topologies::run_folder {topology} {
    file join $::munvik::root build predict $topology.[pid]
}
