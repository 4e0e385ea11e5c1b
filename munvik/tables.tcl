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

    variable folder [file join $::munvik::root build tables]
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

# The grid's own form of a length, or an empty string off the grid
proc ::munvik::tables::grid_length {length} {
    variable lengths
    foreach grid $lengths {
        if {$grid == $length} {
            return $grid
        }
    }
    return ""
}

# Values of one sweep axis
proc ::munvik::tables::axis {name} {
    variable $name
    set spec [set $name]
    if {$name eq "vsb"} {
        return $spec
    }
    steps $spec
}

# Values from start, stop and step, exact to 1 uV
proc ::munvik::tables::steps {spec} {
    lassign $spec start stop step
    set count [expr {int(round(($stop - $start) / $step)) + 1}]
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values [expr {round(($start + $k * $step) * 1e6) / 1e6}]
    }
    return $values
}

# ------------------------------------------------------------------------------
#  Decks
# ------------------------------------------------------------------------------
# Every length of one device and process sits in one deck as a parallel
# device with a sense source of its own. The model bin is chosen when the
# netlist is read, so an alter of l would keep the wrong bin. The deck sets
# each temperature in turn with the option command, because every ngspice
# start reads the kit's library, which takes 4 to 5 s of CPU (a deck of one
# transistor and an operating point). PMOS devices are driven with negative
# gate and drain voltages and a positive bulk, and every table gives them as
# positive VSG, VSD and VBS.

proc ::munvik::tables::library {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit's models cannot be found"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined \
                  sky130.lib.spice]
    if {![file readable $path]} {
        error "kit model library $path cannot be read"
    }
    return $path
}

# Instance quantities saved for each length
proc ::munvik::tables::quantities {} {
    return {gm gds gmbs cgg cgd cdd cgso cgdo capbd}
}

proc ::munvik::tables::vector {device index quantity} {
    return "@m.xl$index.msky130_fd_pr__${device}\[$quantity\]"
}

proc ::munvik::tables::sweep_file {temperature index vsb_index} {
    return sweep_[string map {- m} $temperature]_l${index}_b${vsb_index}.txt
}

# Control line that sets the temperature of the analyses after it
proc ::munvik::tables::temperature_line {temperature} {
    return "option temp=$temperature"
}

proc ::munvik::tables::deck_text {device process} {
    variable lengths
    variable finger
    variable vgs
    variable vds
    variable temperatures
    switch -- $device {
        nfet_01v8 { set sign 1 }
        pfet_01v8 { set sign -1 }
        default   { error "no tables for device '$device'" }
    }
    set lines [list \
        "* $device characterisation at $process, [join $temperatures {, }] C" \
        ".lib \"[library]\" $process" ""]

    set parameters [join [lmap {key value} $finger {string cat $key = $value}]]
    foreach length $lengths index [lsearch -all $lengths *] {
        lappend lines "Vsense$index d d$index 0"
        lappend lines "Xl$index d$index g 0 b sky130_fd_pr__$device\
                       $parameters l=$length"
    }
    lappend lines "" "Vd d 0 [expr {$sign * 0.9}]" "Vg g 0 [expr {$sign * 0.9}]" \
        "Vb b 0 0" "" .control "set num_threads=1" "set wr_singlescale" \
        "set wr_vecnames"

    set saved {}
    foreach index [lsearch -all $lengths *] {
        lappend saved "i(vsense$index)"
        foreach quantity [quantities] {
            lappend saved [vector $device $index $quantity]
        }
    }
    lappend lines "save [join $saved]"

    lassign $vgs gate_start gate_stop gate_step
    lassign $vds drain_start drain_stop drain_step
    set sweep [list dc vg [expr {$sign * $gate_start}] [expr {$sign * $gate_stop}] \
                   [expr {$sign * $gate_step}] vd [expr {$sign * $drain_start}] \
                   [expr {$sign * $drain_stop}] [expr {$sign * $drain_step}]]
    foreach temperature $temperatures {
        lappend lines [temperature_line $temperature]
        foreach bias [axis vsb] vsb_index [lsearch -all [axis vsb] *] {
            lappend lines "alter vb = [expr {-$sign * $bias}]" [join $sweep]
            foreach index [lsearch -all $lengths *] {
                set vectors [list "i(vsense$index)"]
                foreach quantity [quantities] {
                    lappend vectors [vector $device $index $quantity]
                }
                lappend lines "wrdata [sweep_file $temperature $index\
                                   $vsb_index] [join $vectors]"
            }
        }
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
#  Table files
# ------------------------------------------------------------------------------
# The gate capacitances include the overlaps, which ngspice's cgg of these
# models leaves out. The drain capacitance is the drain's own capacitance
# less its gate share, with the junction, so that Cdb + Cgd is what the
# drain node sees with every other terminal held.

proc ::munvik::tables::ngspice_version {} {
    variable version
    if {![info exists version]} {
        if {[catch {exec ngspice --version 2>@1} text]
            || ![regexp {ngspice-(\S+)} $text -> number]} {
            error "ngspice --version names no version: $text"
        }
        set version ngspice-$number
    }
    return $version
}

# Reads one wrdata file of a run into a list of rows of numbers, checking
# its column count and that its scale follows the gate sweep.
proc ::munvik::tables::read_sweep {path sign} {
    if {![file readable $path]} {
        error "sweep file $path cannot be read"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set gates  [axis vgs]
    set drains [axis vds]
    set wanted [expr {[llength $gates] * [llength $drains]}]
    set count  [expr {[llength [quantities]] + 2}]
    set rows [lrange $lines 1 end]
    if {[llength $rows] != $wanted} {
        error "sweep file $path holds [llength $rows] rows, not $wanted"
    }
    set result {}
    foreach line $rows number [lsearch -all $rows *] {
        if {[llength $line] != $count} {
            error "sweep file $path row [expr {$number + 1}] holds\
                   [llength $line] values, not $count"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "sweep file $path row [expr {$number + 1}] holds\
                       '$value', not a number"
            }
        }
        set gate [lindex $gates [expr {$number % [llength $gates]}]]
        if {abs($sign * [lindex $line 0] - $gate) > 1e-6} {
            error "sweep file $path row [expr {$number + 1}] lies at\
                   [lindex $line 0] V, not at the gate sweep's $gate V"
        }
        lappend result [lrange $line 1 end]
    }
    return $result
}

# One table row from the sense current and the saved quantities
proc ::munvik::tables::table_row {values width} {
    lassign $values current gm gds gmbs cgg cgd cdd cgso cgdo capbd
    set current [abs $current]
    foreach {name value} [list current $current gm $gm gds $gds] {
        if {$value <= 0} {
            error "$name is $value, so the row cannot be formed"
        }
    }
    set gate_total [expr {$cgg + $cgso + $cgdo}]
    set gate_drain [expr {[abs $cgd] + $cgdo}]
    set drain_bulk [expr {$cdd - [abs $cgd] + $capbd}]
    list [expr {$current / $width}] [expr {$gm / $current}] \
        [expr {$gm / $gds}] [expr {$gm / (2 * 3.141592653589793 * $gate_total)}] \
        [expr {$gmbs / $gm}] [expr {$gate_total / $width}] \
        [expr {$gate_drain / $width}] [expr {$drain_bulk / $width}]
}

proc ::munvik::tables::header {device length corner} {
    variable columns
    variable finger
    lassign [corner_parts $corner] process temperature
    set info [list device $device length $length width [dict get $finger w] \
                  corner $corner process $process temperature $temperature \
                  ngspice [ngspice_version]]
    return "[join $columns \t]\n# $info\n"
}

# Writes the tables of one corner of a finished run, one file per length.
proc ::munvik::tables::write_run {device corner folder} {
    variable lengths
    variable finger
    set temperature [lindex [corner_parts $corner] 1]
    set sign   [expr {$device eq "pfet_01v8" ? -1 : 1}]
    set width  [dict get $finger w]
    set gates  [axis vgs]
    set drains [axis vds]
    set pattern "%s\t%s\t%s[string repeat \t%.6g 8]"
    foreach length $lengths index [lsearch -all $lengths *] {
        set lines {}
        foreach bias [axis vsb] vsb_index [lsearch -all [axis vsb] *] {
            set path [file join $folder [sweep_file $temperature $index\
                                             $vsb_index]]
            set rows [read_sweep $path $sign]
            foreach values $rows number [lsearch -all $rows *] {
                set gate  [lindex $gates [expr {$number % [llength $gates]}]]
                set drain [lindex $drains [expr {$number / [llength $gates]}]]
                if {[catch {table_row $values $width} row]} {
                    error "$device L=$length $corner at VGS $gate, VDS $drain,\
                           VSB $bias: $row (from $path)"
                }
                lappend lines [format $pattern $gate $drain $bias {*}$row]
            }
        }
        set path [path $device $length $corner]
        file mkdir [file dirname $path]
        ::munvik::write_file $path "[header $device $length $corner][join $lines \n]\n"
    }
}

# ------------------------------------------------------------------------------
#  Small tables
# ------------------------------------------------------------------------------
# The mismatch and noise tables share their form: a line of column names, a
# '#' line of keys and values that names the device, then rows. This reads
# the file and checks the first two lines, and returns every line.

proc ::munvik::tables::small_table {path kind columns device} {
    if {![file exists $path]} {
        error "no $kind $path; build it with make tables"
    }
    if {[catch {open $path r} channel]} {
        error "$kind $path cannot be read"
    }
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    set lines [split [string trimright $text \n] \n]

    # Column names
    set header [split [lindex $lines 0] \t]
    foreach column $columns {
        if {$column ni $header} {
            error "$path line 1 lacks the column $column"
        }
    }
    foreach column $header {
        if {$column ni $columns} {
            error "$path line 1 holds the extra column '$column'"
        }
    }
    if {$header ne $columns} {
        error "$path line 1 reads '[join $header { }]' where\
               '[join $columns { }]' is expected"
    }

    # Description
    if {![regexp {^#\s*(.*)$} [lindex $lines 1] -> pairs]
        || ![string is list $pairs] || [llength $pairs] % 2} {
        error "$path line 2 is not a '#' line of keys and values"
    }
    if {![dict exists $pairs device] || [dict get $pairs device] ne $device} {
        error "$path line 2 does not give the device $device"
    }
    return $lines
}

# ------------------------------------------------------------------------------
#  Table set
# ------------------------------------------------------------------------------
# A deck's tables are complete when the file of every temperature and length
# exists and the deck that wrote them equals the deck of today's grid and
# kit, so a second build runs nothing. A run folder keeps its deck and log,
# and its sweep files are removed once the tables are written.

proc ::munvik::tables::run_folder {device process} {
    variable folder
    file join $folder runs ${device}_$process
}

proc ::munvik::tables::complete {device process text} {
    variable lengths
    variable temperatures
    set stamp [file join [run_folder $device $process] tables.cir]
    if {![file readable $stamp]} {
        return 0
    }
    set channel [open $stamp r]
    set stored [read $channel]
    close $channel
    if {$stored ne $text} {
        return 0
    }
    foreach temperature $temperatures {
        set corner [corner_name $process $temperature]
        foreach length $lengths {
            if {![file exists [path $device $length $corner]]} {
                return 0
            }
        }
    }
    return 1
}

proc ::munvik::tables::build {} {
    variable devices
    variable lengths
    variable processes
    variable temperatures
    set runs {}
    set skipped 0
    foreach device $devices {
        foreach process $processes {
            set text [deck_text $device $process]
            if {[complete $device $process $text]} {
                incr skipped
                continue
            }
            set files {}
            foreach temperature $temperatures {
                foreach index [lsearch -all $lengths *] {
                    foreach vsb_index [lsearch -all [axis vsb] *] {
                        lappend files [sweep_file $temperature $index $vsb_index]
                    }
                }
            }
            lappend runs [dict create name [list $device $process] \
                folder [run_folder $device $process] text $text files $files]
        }
    }
    set total [expr {[llength $runs] + $skipped}]
    puts "tables: $skipped of $total decks complete, [llength $runs] to run\
          on [::munvik::ngspice::jobs] workers"
    flush stdout

    variable finished 0
    variable failures {}
    ::munvik::ngspice::run_pool $runs \
        [list ::munvik::tables::finished [llength $runs]]
    if {[llength $failures]} {
        error "[llength $failures] of [llength $runs] table decks failed:\
               [join $failures {; }]"
    }

    # Mismatch and noise decks, formed from the finished tables
    ::munvik::lookup::forget
    set mismatch [::munvik::mismatch::runs]
    set pairs [dict get $mismatch runs]
    puts "mismatch: [dict get $mismatch skipped] of [expr {[llength $pairs]\
          + [dict get $mismatch skipped]}] decks complete, [llength $pairs] to run"
    set noise [::munvik::noise::runs]
    set fingers [dict get $noise runs]
    puts "noise: [dict get $noise skipped] of [expr {[llength $fingers]\
          + [dict get $noise skipped]}] decks complete, [llength $fingers] to run"
    flush stdout

    set small [concat $pairs $fingers]
    set finished 0
    ::munvik::ngspice::run_pool $small \
        [list ::munvik::tables::finished [llength $small]]
    if {[llength $failures]} {
        error "[llength $failures] of [llength $small] mismatch and noise\
               decks failed: [join $failures {; }]"
    }
    dict create tables [llength $runs] mismatch [llength $pairs] \
        noise [llength $fingers]
}

# Writes the tables of each deck as it ends and prints its progress.
proc ::munvik::tables::finished {count name result} {
    variable finished
    variable failures
    incr finished
    set label [join $name]
    if {[lindex $name 0] in {mismatch noise}} {
        set finish [list ::munvik::[lindex $name 0]::finish \
                        {*}[lrange $name 1 end] [dict get $result folder]]
    } else {
        set finish [list ::munvik::tables::finish {*}$name]
    }
    if {[dict get $result state] ne "ok"} {
        lappend failures "$label: [dict get $result message]"
        puts "tables: $finished of $count  $label FAILED, see\
              [dict get $result log]"
        flush stdout
        return
    }
    if {[catch $finish message]} {
        lappend failures "$label: $message"
        puts "tables: $finished of $count  $label FAILED: $message"
        flush stdout
        return
    }
    puts "tables: $finished of $count  $label"
    flush stdout
}

proc ::munvik::tables::finish {device process} {
    variable temperatures
    set folder [run_folder $device $process]
    foreach temperature $temperatures {
        write_run $device [corner_name $process $temperature] $folder
    }
    foreach path [glob -nocomplain -directory $folder sweep_*.txt] {
        file delete $path
    }
    ::munvik::write_file [file join $folder tables.cir] \
        [deck_text $device $process]
}

# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

# CPU seconds of this process and its finished children, from /proc
proc ::munvik::tables::cpu_seconds {} {
    set channel [open /proc/self/stat r]
    set fields [split [lindex [split [read $channel] )] end]]
    close $channel
    set fields [lsearch -all -inline -not $fields {}]
    # utime, stime, cutime and cstime follow the state and ten other fields
    set ticks 0
    foreach index {11 12 13 14} {
        incr ticks [lindex $fields $index]
    }
    return [expr {$ticks / 100.0}]
}

proc ::munvik::tables::disk_bytes {root} {
    set bytes 0
    foreach entry [glob -nocomplain -directory $root *] {
        if {[file isdirectory $entry]} {
            incr bytes [disk_bytes $entry]
        } else {
            incr bytes [file size $entry]
        }
    }
    return $bytes
}

proc ::munvik::tables::command {arguments} {
    variable folder
    set bench 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --folder {
                if {![llength $arguments]} {
                    puts stderr "munvik tables: --folder needs a value"
                    return 2
                }
                set arguments [lassign $arguments folder]
                set folder [file normalize $folder]
            }
            --bench {
                set bench 1
            }
            default {
                puts stderr "usage: munvik tables ?--folder DIR? ?--bench?"
                return 2
            }
        }
    }
    set wall [clock milliseconds]
    set cpu  [cpu_seconds]
    set ran  [build]
    if {$bench} {
        variable lengths
        variable temperatures
        set wall [expr {([clock milliseconds] - $wall) / 1000.0}]
        set cpu  [expr {[cpu_seconds] - $cpu}]
        set points [expr {[dict get $ran tables] * [llength $temperatures]
                          * [llength $lengths]
                          * [llength [axis vgs]] * [llength [axis vds]]
                          * [llength [axis vsb]]}]
        puts [format "bench: %d table, %d mismatch and %d noise decks on %d\
                      workers, wall %.1f s, CPU %.1f s" [dict get $ran tables] \
                  [dict get $ran mismatch] [dict get $ran noise] \
                  [::munvik::ngspice::jobs] $wall $cpu]
        puts [format "bench: %d table points, %.0f points per CPU second,\
                      %.1f MB on disk" $points [expr {$points / max($cpu, 0.01)}] \
                  [expr {[disk_bytes $folder] / 1e6}]]
    }
    return 0
}
