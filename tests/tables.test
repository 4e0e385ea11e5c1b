# ==============================================================================
#  tables.test   Characterisation tables against second simulations
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require munvik
cd $root

set work [file join $root build tests tables]
file delete -force $work
file mkdir $work

# The compared point of each device: L = 0.15 um, tt, 27 C, |VGS| = |VDS| =
# 0.9 V and VSB = 0, a grid point of every table.
set point   {length 0.15 corner tt_27 vgs 0.9 vds 0.9 vsb 0.0}
set width   5
set fingers 80

# ------------------------------------------------------------------------------
#  Table rows
# ------------------------------------------------------------------------------

# The stored row of a table at one grid point, read as text so that no
# lookup code stands between the file and the test.
proc stored_row {device} {
    set path [::munvik::tables::path $device [dict get $::point length] \
                  [dict get $::point corner]]
    if {![file readable $path]} {
        error "table $path cannot be read; run make tables"
    }
    set channel [open $path r]
    set names [split [gets $channel] \t]
    gets $channel
    set found ""
    while {[gets $channel line] >= 0} {
        set values [split $line \t]
        if {[lindex $values 0] == [dict get $::point vgs]
            && [lindex $values 1] == [dict get $::point vds]
            && [lindex $values 2] == [dict get $::point vsb]} {
            set found $values
            break
        }
    }
    close $channel
    if {$found eq ""} {
        error "table $path holds no row at the compared point"
    }
    set row [dict create]
    foreach name $names value $found {
        dict set row $name $value
    }
    return $row
}

proc within {reference value tolerance} {
    set difference [expr {abs($value - $reference) / abs($reference)}]
    if {$difference <= $tolerance} {
        return agree
    }
    format "%.3f %% apart" [expr {100 * $difference}]
}

# ------------------------------------------------------------------------------
#  Second simulations
# ------------------------------------------------------------------------------
# Every deck holds one device of one finger at the compared point, with the
# table's diffusion areas. PMOS voltages are negative.

proc sign_of {device} {
    expr {$device eq "pfet_01v8" ? -1 : 1}
}

proc device_line {device name drain gate length} {
    set parameters [join [lmap {key value} $::munvik::tables::finger {
        string cat $key = $value
    }]]
    return "$name $drain $gate 0 0 sky130_fd_pr__$device $parameters l=$length"
}

proc deck_head {title} {
    list "* $title" ".lib \"[::munvik::tables::library]\" tt" ".temp 27" ""
}

proc instance {device} {
    return "@m.xm1.msky130_fd_pr__$device"
}

# Operating point of one finger: current and the instance quantities
proc op_deck {device} {
    set sign [sign_of $device]
    set lines [deck_head "$device operating point"]
    lappend lines [device_line $device Xm1 d g [dict get $::point length]] \
        "Vd d 0 [expr {$sign * [dict get $::point vds]}]" \
        "Vg g 0 [expr {$sign * [dict get $::point vgs]}]" \
        "" .control "set num_threads=1" op \
        "let id_a = abs(i(vd))" \
        "let gm_s = [instance $device]\[gm\]" \
        "let gds_s = [instance $device]\[gds\]" \
        "print id_a gm_s gds_s" .endc .end
    return "[join $lines \n]\n"
}

# Current gain with the gate driven and the drain held: the frequency where
# the drain current's magnitude falls to the gate current's
proc gain_deck {device} {
    set sign [sign_of $device]
    set lines [deck_head "$device current gain"]
    lappend lines [device_line $device Xm1 d g [dict get $::point length]] \
        "Vd d 0 [expr {$sign * [dict get $::point vds]}]" \
        "Vg g 0 [expr {$sign * [dict get $::point vgs]}] ac 1" \
        "" .control "set num_threads=1" "ac dec 100 1e8 1e12" \
        "let gain = abs(i(vd)) / abs(i(vg))" \
        "meas ac unity_hz when gain=1" .endc .end
    return "[join $lines \n]\n"
}

# Drain capacitance with gate, source and bulk held, from an AC run at 1 MHz
proc drain_deck {device} {
    set sign [sign_of $device]
    set lines [deck_head "$device drain capacitance"]
    lappend lines [device_line $device Xm1 d g [dict get $::point length]] \
        "Vd d 0 [expr {$sign * [dict get $::point vds]}] ac 1" \
        "Vg g 0 [expr {$sign * [dict get $::point vgs]}]" \
        "" .control "set num_threads=1" "ac lin 1 1meg 1meg" \
        "let drain_f = abs(imag(i(vd))) / (2 * pi * 1e6)" \
        "print drain_f" .endc .end
    return "[join $lines \n]\n"
}

# Gate capacitance with drain, source and bulk held, from an AC run at 1 MHz
proc gate_deck {device} {
    set sign [sign_of $device]
    set lines [deck_head "$device gate capacitance"]
    lappend lines [device_line $device Xm1 d g [dict get $::point length]] \
        "Vd d 0 [expr {$sign * [dict get $::point vds]}]" \
        "Vg g 0 [expr {$sign * [dict get $::point vgs]}] ac 1" \
        "" .control "set num_threads=1" "ac lin 1 1meg 1meg" \
        "let gate_f = abs(imag(i(vg))) / (2 * pi * 1e6)" \
        "print gate_f" .endc .end
    return "[join $lines \n]\n"
}

# Eighty repeated fingers on one drain source
proc fingers_deck {device} {
    set sign [sign_of $device]
    set lines [deck_head "$device $::fingers fingers"]
    for {set k 1} {$k <= $::fingers} {incr k} {
        lappend lines [device_line $device Xm$k d g [dict get $::point length]]
    }
    lappend lines "Vd d 0 [expr {$sign * [dict get $::point vds]}]" \
        "Vg g 0 [expr {$sign * [dict get $::point vgs]}]" \
        "" .control "set num_threads=1" op "let fingers_a = abs(i(vd))" \
        "print fingers_a" .endc .end
    return "[join $lines \n]\n"
}

# Runs every second simulation once, side by side.
proc simulations {} {
    global simulated
    if {[info exists simulated]} {
        return $simulated
    }
    set runs {}
    foreach device $::munvik::tables::devices {
        foreach {kind values} {op {id_a gm_s gds_s} gain {unity_hz}
                               drain {drain_f} gate {gate_f}
                               fingers {fingers_a}} {
            lappend runs [dict create name [list $device $kind] \
                folder [file join $::work $device $kind] \
                text [${kind}_deck $device] values $values]
        }
    }
    set simulated [::munvik::ngspice::run_all $runs]
    return $simulated
}

proc simulated {device kind name} {
    dict get [simulations] [list $device $kind] $name
}

# ------------------------------------------------------------------------------
#  Files
# ------------------------------------------------------------------------------

test tables-files {every device, corner and length has its table} -body {
    set missing {}
    foreach device $::munvik::tables::devices {
        foreach corner [::munvik::tables::corners] {
            foreach length $::munvik::tables::lengths {
                set path [::munvik::tables::path $device $length $corner]
                if {![file exists $path]} {
                    lappend missing $path
                }
            }
        }
    }
    list [llength [::munvik::tables::corners]] [lrange $missing 0 4]
} -result {15 {}}

test tables-header {a table names its columns and its device} -body {
    set path [::munvik::tables::path pfet_01v8 0.18 ss_m40]
    set channel [open $path r]
    set names [gets $channel]
    set info [string range [gets $channel] 2 end]
    set rows 0
    while {[gets $channel line] >= 0} {
        incr rows
    }
    close $channel
    list [split $names \t] [dict get $info device] [dict get $info length] \
        [dict get $info corner] [dict get $info temperature] $rows
} -result {{vgs vds vsb id_w gm_id gm_gds ft gmb_gm cgg_w cgd_w cdb_w} pfet_01v8 0.18 ss_m40 -40 10512}

test tables-complete {every deck of the built set counts as complete} -body {
    set incomplete {}
    foreach device $::munvik::tables::devices {
        foreach process $::munvik::tables::processes {
            set text [::munvik::tables::deck_text $device $process]
            if {![::munvik::tables::complete $device $process $text]} {
                lappend incomplete "$device $process"
            }
        }
    }
    return $incomplete
} -result {}

test tables-changed-deck {a deck that differs from its stamp is not complete} -body {
    set text [::munvik::tables::deck_text nfet_01v8 tt]
    list [::munvik::tables::complete nfet_01v8 tt $text] \
        [::munvik::tables::complete nfet_01v8 tt "$text* changed\n"]
} -result {1 0}

test tables-second-build {a second build runs no deck, tables, mismatch nor\
        noise} -body {
    exec [info nameofexecutable] [file join $root bin munvik] tables
} -match glob -result {tables: 10 of 10 decks complete, 0 to run on * workers
mismatch: 18 of 18 decks complete, 0 to run
noise: 10 of 10 decks complete, 0 to run}

# ------------------------------------------------------------------------------
#  Temperatures of one deck
# ------------------------------------------------------------------------------

# Temperature set before each sweep file of a deck, and the count of files
# written at each temperature
test tables-deck-temperatures {a deck sets each temperature before the sweeps\
        whose files carry its name} -body {
    set text [::munvik::tables::deck_text pfet_01v8 ff]
    set current ""
    set counts [dict create]
    set wrong {}
    foreach line [split $text \n] {
        if {[regexp {^option temp=(\S+)$} $line -> current]} {
            dict set counts $current 0
        } elseif {[regexp {^wrdata sweep_(m?)(\d+)_} $line -> minus value]} {
            if {"[expr {$minus eq "m" ? "-" : ""}]$value" ne $current} {
                lappend wrong $line
            } else {
                dict incr counts $current
            }
        }
    }
    list $counts [llength $wrong] [regexp -line {^\.temp} $text]
} -result {{-40 36 27 36 125 36} 0 0}

# Sweep files of a small grid as one deck of tt writes them, with the
# current of each temperature and length its own: 1 uA times the
# temperature's place plus ten times the length's place, so that every
# table's ID/W tells which files it was read from.
proc sweep_files {folder} {
    file delete -force $folder
    file mkdir $folder
    set gates  [::munvik::tables::axis vgs]
    set drains [::munvik::tables::axis vds]
    foreach temperature $::munvik::tables::temperatures place {1 2 3} {
        foreach length $::munvik::tables::lengths index {0 1} {
            set current [expr {-1e-6 * ($place + 10 * $index)}]
            foreach bias [::munvik::tables::axis vsb] vsb_index {0 1} {
                set lines [list "v-sweep [lrepeat 10 value]"]
                foreach drain $drains {
                    foreach gate $gates {
                        lappend lines "$gate $current 1e-4 1e-6 2e-5 4e-15\
                                       -1e-15 3e-15 1e-15 1e-15 2e-15"
                    }
                }
                set path [file join $folder [::munvik::tables::sweep_file \
                              $temperature $index $vsb_index]]
                set channel [open $path w]
                puts $channel [join $lines \n]
                close $channel
            }
        }
    }
}

proc save_grid {} {
    set ::saved_grid {}
    foreach name {folder lengths vgs vds vsb} {
        lappend ::saved_grid $name [set ::munvik::tables::$name]
    }
}

proc restore_grid {} {
    foreach {name value} $::saved_grid {
        set ::munvik::tables::$name $value
    }
}

# ID/W of the first row, the table's temperature and the count of sweep
# files left, for every corner of tt and both lengths
test tables-run-temperatures {a deck that holds three temperatures writes each\
        temperature's tables} -setup {
    save_grid
    set ::munvik::tables::folder [file join $work temperatures]
    set ::munvik::tables::lengths {0.15 0.5}
    set ::munvik::tables::vgs {0.0 0.05 0.025}
    set ::munvik::tables::vds {0.05 0.1 0.05}
    set ::munvik::tables::vsb {0.0 0.2}
    file delete -force $::munvik::tables::folder
} -body {
    set folder [::munvik::tables::run_folder nfet_01v8 tt]
    sweep_files $folder
    ::munvik::tables::finish nfet_01v8 tt
    set result {}
    foreach corner {tt_m40 tt_27 tt_125} {
        foreach length $::munvik::tables::lengths {
            set channel [open [::munvik::tables::path nfet_01v8 $length $corner] r]
            gets $channel
            set info [string range [gets $channel] 2 end]
            set row [split [gets $channel] \t]
            close $channel
            lappend result "$corner L$length [dict get $info temperature]\
                            [lindex $row 3]"
        }
    }
    set text [::munvik::tables::deck_text nfet_01v8 tt]
    lappend result [llength [glob -nocomplain -directory $folder sweep_*]] \
        [::munvik::tables::complete nfet_01v8 tt $text]
    file delete [::munvik::tables::path nfet_01v8 0.5 tt_125]
    lappend result [::munvik::tables::complete nfet_01v8 tt $text]
} -cleanup {
    restore_grid
} -result {{tt_m40 L0.15 -40 2e-07} {tt_m40 L0.5 -40 2.2e-06}\
    {tt_27 L0.15 27 4e-07} {tt_27 L0.5 27 2.4e-06} {tt_125 L0.15 125 6e-07}\
    {tt_125 L0.5 125 2.6e-06} 0 1 0}

foreach device $::munvik::tables::devices {
    test tables-$device-op "$device table row agrees with a separate .op" -body {
        set row [stored_row $device]
        set current [simulated $device op id_a]
        set gm [simulated $device op gm_s]
        set gds [simulated $device op gds_s]
        set result {}
        foreach {name table second} [list \
            id_w   [dict get $row id_w]   [expr {$current / $::width}] \
            gm_id  [dict get $row gm_id]  [expr {$gm / $current}] \
            gm_gds [dict get $row gm_gds] [expr {$gm / $gds}]] {
            puts [format "%-9s %-6s table %12.6g  .op %12.6g" $device $name \
                      $table $second]
            lappend result [within $second $table 0.005]
        }
        return $result
    } -result {agree agree agree}

    test tables-$device-ft "$device table ft agrees with the current gain" -body {
        set table [dict get [stored_row $device] ft]
        set unity [simulated $device gain unity_hz]
        puts [format "%-9s ft     table %12.6g  |id/ig| = 1 at %12.6g Hz" \
                  $device $table $unity]
        within $unity $table 0.10
    } -result agree

    test tables-$device-drain "$device table Cdb + Cgd agrees with an AC run" -body {
        set row [stored_row $device]
        set table [expr {([dict get $row cdb_w] + [dict get $row cgd_w]) * $::width}]
        set second [simulated $device drain drain_f]
        puts [format "%-9s drain  table %12.6g  AC %12.6g F" $device $table $second]
        within $second $table 0.10
    } -result agree

    test tables-$device-gate "$device table Cgg agrees with an AC run" -body {
        set table [expr {[dict get [stored_row $device] cgg_w] * $::width}]
        set second [simulated $device gate gate_f]
        puts [format "%-9s gate   table %12.6g  AC %12.6g F" $device $table $second]
        within $second $table 0.03
    } -result agree

    test tables-$device-fingers "$device one finger times $fingers agrees with $fingers fingers" -body {
        set table [expr {[dict get [stored_row $device] id_w] * $::width * $::fingers}]
        set second [simulated $device fingers fingers_a]
        puts [format "%-9s x%d    table %12.6g  .op %12.6g A" $device $::fingers \
                  $table $second]
        within $second $table 0.01
    } -result agree
}

# ------------------------------------------------------------------------------
#  Overlap fault
# ------------------------------------------------------------------------------
# The patch leaves the overlaps out of Cgg, as ngspice's cgg does. Applied to
# a copy of the package, the copy's ft at the compared point must stand more
# than 10% from the current gain, and its Cgg more than 3% from the AC run.

# Table row of the patched copy at the compared point, formed once per device
proc patched_row {device} {
    global patched_rows
    if {[info exists patched_rows($device)]} {
        return $patched_rows($device)
    }
    set copy [file join $::work patched]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $::root munvik] $copy
    set patch [file join $::root tests faults table_overlaps.patch]
    if {[catch {exec patch -p1 -d $copy -i $patch 2>@1} message]} {
        error "patch did not apply: $message"
    }
    set sign [sign_of $device]
    set text [join [concat [deck_head "$device raw quantities"] [list \
        [device_line $device Xm1 d g [dict get $::point length]] \
        "Vsense d dd 0" \
        "Vd dd 0 [expr {$sign * [dict get $::point vds]}]" \
        "Vg g 0 [expr {$sign * [dict get $::point vgs]}]" \
        .control "set num_threads=1" op]] \n]
    set names {}
    foreach quantity [::munvik::tables::quantities] {
        append text "\nlet q_$quantity = [instance $device]\[$quantity\]"
        lappend names q_$quantity
    }
    append text "\nlet q_current = i(vsense)\nprint q_current [join $names]\n.endc\n.end\n"
    set values [::munvik::ngspice::run [dict create name raw \
        folder [file join $::work $device raw] text $text \
        values [concat q_current $names]]]
    set raw [list [dict get $values q_current]]
    foreach name $names {
        lappend raw [dict get $values $name]
    }
    set script [file join $::work patched_row.tcl]
    set channel [open $script w]
    puts $channel [list lappend auto_path $copy]
    puts $channel "package require munvik"
    puts $channel "puts \[::munvik::tables::table_row [list $raw] $::width\]"
    close $channel
    set row [exec [info nameofexecutable] $script]
    if {[llength $row] != 8} {
        error "patched copy gives the row '$row', not 8 values"
    }
    set patched_rows($device) $row
}

test tables-overlap-fault {ft without the overlaps stands apart from the current gain} -body {
    set result {}
    foreach device $::munvik::tables::devices {
        set patched [lindex [patched_row $device] 3]
        set unity [simulated $device gain unity_hz]
        puts [format "%-9s ft without overlaps %12.6g  |id/ig| = 1 at %12.6g Hz" \
                  $device $patched $unity]
        lappend result [within $unity $patched 0.10]
    }
    lmap verdict $result {expr {$verdict eq "agree" ? "agree" : "told apart"}}
} -result {{told apart} {told apart}}

test tables-overlap-fault-gate {Cgg without the overlaps stands apart from the\
        AC run} -body {
    set result {}
    foreach device $::munvik::tables::devices {
        set patched [expr {[lindex [patched_row $device] 5] * $::width}]
        set second [simulated $device gate gate_f]
        puts [format "%-9s Cgg without overlaps %12.6g  AC %12.6g F" \
                  $device $patched $second]
        lappend result [within $second $patched 0.03]
    }
    lmap verdict $result {expr {$verdict eq "agree" ? "agree" : "told apart"}}
} -result {{told apart} {told apart}}

# ------------------------------------------------------------------------------
#  Sweep files
# ------------------------------------------------------------------------------

proc sweep_case {name lines} {
    set path [file join $::work $name.txt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test tables-sweep-short {a sweep file with a row missing fails} -body {
    ::munvik::tables::read_sweep [sweep_case short {header {0 1 2}}] 1
} -returnCodes error -match glob -result {sweep file */short.txt holds 1 rows, not 2628}

test tables-sweep-missing {a sweep file not written fails} -body {
    ::munvik::tables::read_sweep [file join $work absent.txt] 1
} -returnCodes error -match glob -result {sweep file */absent.txt cannot be read}

test tables-row-zero {a row with no current cannot be formed} -body {
    ::munvik::tables::table_row {0 1e-3 1e-5 1e-4 4e-15 1e-18 1e-18 1e-15 1e-15 2e-15} 5
} -returnCodes error -result {current is 0, so the row cannot be formed}

test tables-row-hand {a table row equals its hand calculation} -body {
    set row [::munvik::tables::table_row \
                 {-1e-4 1e-3 1e-5 2e-4 4e-15 -1e-16 3e-16 1e-15 1e-15 2e-15} 5]
    lmap value $row {format %.6g $value}
} -result {2e-05 10 100 2.65258e+10 0.2 1.2e-15 2.2e-16 4.4e-16}

# ------------------------------------------------------------------------------
#  Bench report
# ------------------------------------------------------------------------------
# The command runs in a child whose build, CPU clock and disk size are
# stand-ins, so that no deck is run:
#   decks     10 tables, 18 mismatch, 10 noise on 3 workers
#   CPU       112.5 - 12.5 = 100.0 s
#   points    10 x 3 x 9 x 73 x 36 x 4 = 2838240, 28382 per CPU second
#   disk      123456789 bytes, 123.5 MB
# The wall time is the child's own and is not compared.

test tables-bench {the bench lines give the decks, CPU time, table points and\
        disk size} -body {
    set folder [file join $work bench]
    set script [file join $work bench.tcl]
    set channel [open $script w]
    puts $channel [list lappend auto_path $root]
    puts $channel "package require munvik"
    puts $channel [list set ::env(MUNVIK_JOBS) 3]
    puts $channel [list proc ::munvik::ngspice::run_pool args \
                       {error "the bench ran ngspice"}]
    puts $channel [list proc ::munvik::tables::build {} \
                       {dict create tables 10 mismatch 18 noise 10}]
    puts $channel [list set ::cpu {12.5 112.5}]
    puts $channel [list proc ::munvik::tables::cpu_seconds {} {
        set ::cpu [lassign $::cpu value]
        return $value
    }]
    puts $channel [list set ::folder $folder]
    puts $channel [list proc ::munvik::tables::disk_bytes {root} {
        if {$root ne $::folder} {
            error "disk size of $root, not of the tables folder"
        }
        return 123456789
    }]
    puts $channel [list set argv [list tables --bench --folder $folder]]
    puts $channel [list source [file join $root bin munvik]]
    close $channel
    set output [exec [info nameofexecutable] $script]
    regsub {wall \d+\.\d s} [lrange [split $output \n] end-1 end] {wall W s}
} -result {{bench: 10 table, 18 mismatch and 10 noise decks on 3 workers, wall W s, CPU 100.0 s} {bench: 2838240 table points, 28382 points per CPU second, 123.5 MB on disk}}

cleanupTests
