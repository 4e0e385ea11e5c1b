# ==============================================================================
#  noise.tcl   Gate noise decks, tables and their reader
# ==============================================================================

namespace eval ::munvik::noise {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # Bias of every finger
    variable vds       0.9
    variable densities {3e-8 1e-7 3e-7 1e-6 3e-6}    ;# A/um, as the mismatch table
    variable frequency 1e6

    # The density is read at the middle point. A sweep of one point leaves
    # no integrated plot, so setplot previous would then step back to the
    # finger before.
    variable sweep     {lin 3 0.9meg 1.1meg}

    # Largest share by which a finger's current may miss its density
    variable current_tolerance 0.1

    variable columns {corner length id_w gm_id svg}

    # Deck texts formed by the build, by device and process
    variable texts [dict create]
}

# ------------------------------------------------------------------------------
#  Names and paths
# ------------------------------------------------------------------------------

proc ::munvik::noise::path {device} {
    file join $::munvik::tables::folder $device noise.tsv
}

proc ::munvik::noise::run_folder {device process} {
    file join $::munvik::tables::folder runs noise_${device}_$process
}

# Run folder and deck text of one process
proc ::munvik::noise::run_deck {device process} {
    list [run_folder $device $process] [today_deck $device $process]
}

# Fingers of a deck in order, each as {length id_w}
proc ::munvik::noise::fingers {} {
    variable densities
    set result {}
    foreach length $::munvik::tables::lengths {
        foreach density $densities {
            lappend result [list $length $density]
        }
    }
    return $result
}

proc ::munvik::noise::op_file {temperature} {
    return op_[string map {- m} $temperature].txt
}

proc ::munvik::noise::spectrum_file {temperature index} {
    return noise_[string map {- m} $temperature]_$index.txt
}

proc ::munvik::noise::vector {device index} {
    return "@m.xf$index.msky130_fd_pr__${device}\[gm\]"
}

# ------------------------------------------------------------------------------
#  Decks
# ------------------------------------------------------------------------------
# Every finger has a gate source of its own at the VGS that the tables give
# for its density, and a sense source in its drain. A CCVS of 1 ohm turns
# the sensed current into the output of the finger's noise analysis, so the
# input-referred density is the finger's own gate noise. The other fingers'
# noise flows into the shared drain source and is not seen. One deck holds
# the three temperatures of a process, each set with its own gate voltages
# before its operating point, so that the kit's library is read once.

# Control lines that bias every finger for one corner
proc ::munvik::noise::bias_lines {device corner} {
    variable vds
    set sign [::munvik::fingers::sign $device noise]
    set temperature [lindex [::munvik::tables::corner_parts $corner] 1]
    set lines [list [::munvik::tables::temperature_line $temperature]]
    foreach finger [fingers] index [lsearch -all [fingers] *] {
        lassign $finger length density
        set row [::munvik::lookup::at_current $device $length $corner \
                     $density $vds 0]
        set gate [format %.6f [expr {$sign * [dict get $row vgs]}]]
        lappend lines "alter vg$index dc = $gate"
    }
    return $lines
}

proc ::munvik::noise::deck {device process} {
    variable vds
    variable sweep
    set sign [::munvik::fingers::sign $device noise]
    set temperatures $::munvik::tables::temperatures
    set parameters [::munvik::fingers::parameters]
    set lines [::munvik::fingers::opening "* $device gate noise at $process,\
        [join $temperatures {, }] C, VDS $vds V" $process]

    set saved {}
    foreach finger [fingers] index [lsearch -all [fingers] *] {
        lassign $finger length density
        lappend lines \
            "Vsense$index d d$index 0" \
            "Xf$index d$index g$index 0 0 sky130_fd_pr__$device $parameters\
             l=$length" \
            "Vg$index g$index 0 dc 0 ac 1" \
            "H$index o$index 0 Vsense$index 1"
        lappend saved "i(vsense$index)" [vector $device $index]
    }

    lappend lines "" "Vd d 0 [expr {$sign * $vds}]" "" \
        {*}[::munvik::fingers::control]
    foreach temperature $temperatures {
        set corner [::munvik::tables::corner_name $process $temperature]
        lappend lines {*}[bias_lines $device $corner] op \
            "wrdata [op_file $temperature] [join $saved]"
        foreach index [lsearch -all [fingers] *] {
            lappend lines "noise v(o$index) vg$index $sweep" "setplot previous" \
                "wrdata [spectrum_file $temperature $index] inoise_spectrum"
        }
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
#  Run output
# ------------------------------------------------------------------------------

# Current magnitude and gm of every finger at the operating point
proc ::munvik::noise::read_op {path count} {
    set lines [::munvik::fingers::read_lines $path "output file"]
    if {[llength $lines] != 2} {
        error "output file $path holds [expr {[llength $lines] - 1}] rows, not 1"
    }
    set values [lindex $lines 1]
    if {[llength $values] != 2 * $count + 1} {
        error "output file $path holds [llength $values] values, not\
               [expr {2 * $count + 1}]"
    }
    foreach value $values {
        if {![::munvik::lookup::is_number $value]} {
            error "output file $path holds '$value', not a number"
        }
    }
    lmap {current gm} [lrange $values 1 end] {
        list [expr {abs($current)}] $gm
    }
}

# Input-referred density at the middle point of the sweep
proc ::munvik::noise::read_spectrum {path} {
    variable frequency
    set lines [::munvik::fingers::read_lines $path "output file"]
    if {[llength $lines] != 4} {
        error "output file $path holds [expr {[llength $lines] - 1}] rows, not 3"
    }
    set values [lindex $lines 2]
    if {[llength $values] != 2} {
        error "output file $path row 2 holds [llength $values] values, not 2"
    }
    lassign $values at density
    foreach value $values {
        if {![::munvik::lookup::is_number $value]} {
            error "output file $path row 2 holds '$value', not a number"
        }
    }
    if {abs($at - $frequency) > 1e-6 * $frequency} {
        error "output file $path row 2 lies at $at Hz, not at $frequency Hz"
    }
    if {!($density > 0)} {
        error "output file $path gives a density of $density V/rtHz"
    }
    return $density
}

# One row dict for each finger of one corner. A finger whose current misses
# its density fails the deck, since its noise would stand for another density.
proc ::munvik::noise::table_rows {device corner folder} {
    variable current_tolerance
    set temperature [lindex [::munvik::tables::corner_parts $corner] 1]
    set width [dict get $::munvik::tables::finger w]
    set fingers [fingers]
    set points [read_op [file join $folder [op_file $temperature]] \
                    [llength $fingers]]
    set rows {}
    foreach finger $fingers point $points index [lsearch -all $fingers *] {
        lassign $finger length density
        lassign $point current gm
        set where "$device L=$length $corner at ID/W $density A/um"
        set wanted [expr {$density * $width}]
        if {abs($current - $wanted) > $current_tolerance * $wanted} {
            error "$where: the finger carries [format %.4g $current] A, not\
                   [format %.4g $wanted] A within\
                   [expr {100 * $current_tolerance}] %"
        }
        if {!($gm > 0)} {
            error "$where: gm is $gm"
        }
        set svg [read_spectrum [file join $folder \
                                    [spectrum_file $temperature $index]]]
        lappend rows [dict create corner $corner length $length id_w $density \
                          gm_id [expr {$gm / $current}] svg $svg]
    }
    return $rows
}

# ------------------------------------------------------------------------------
#  Table files
# ------------------------------------------------------------------------------

proc ::munvik::noise::header {device} {
    variable columns
    variable vds
    variable frequency
    ::munvik::fingers::header $columns $device \
        [list vds $vds vsb 0 frequency $frequency]
}

proc ::munvik::noise::row_line {row} {
    format "%s\t%s\t%.6g\t%.6g\t%.6g" [dict get $row corner] \
        [dict get $row length] [dict get $row id_w] [dict get $row gm_id] \
        [dict get $row svg]
}

# Writes the rows of one finished deck, corner by corner, into its run
# folder and stamps it. The device's table is written once every process
# has its rows.
proc ::munvik::noise::finish {device process folder} {
    set lines {}
    foreach temperature $::munvik::tables::temperatures {
        set corner [::munvik::tables::corner_name $process $temperature]
        foreach row [table_rows $device $corner $folder] {
            lappend lines [row_line $row]
        }
    }
    ::munvik::fingers::store $folder $lines \
        [glob -nocomplain -directory $folder -tails op_*.txt noise_*.txt] \
        [today_deck $device $process]
    assemble $device
}

proc ::munvik::noise::assemble {device} {
    ::munvik::fingers::assemble [path $device] [header $device] \
        $::munvik::tables::processes [list ::munvik::noise::run_deck $device]
}

# ------------------------------------------------------------------------------
#  Runs of the table build
# ------------------------------------------------------------------------------
# The decks take their gate voltages from the characterisation tables, so
# they are formed and run once those are complete. The lookup tables are
# dropped after each deck is formed, so that the build holds one process's
# tables at a time rather than all of them.

# The deck that the build formed, else one formed now
proc ::munvik::noise::today_deck {device process} {
    variable texts
    set key [list $device $process]
    if {[dict exists $texts $key]} {
        return [dict get $texts $key]
    }
    deck $device $process
}

# Complete once the table holds a row for every finger at every corner of
# the process
proc ::munvik::noise::complete {device process text} {
    foreach temperature $::munvik::tables::temperatures {
        set corner [::munvik::tables::corner_name $process $temperature]
        if {![::munvik::fingers::complete [run_folder $device $process] $text \
                  [path $device] $corner [llength [fingers]]]} {
            return 0
        }
    }
    return 1
}

proc ::munvik::noise::runs {} {
    variable texts
    set runs {}
    set skipped 0
    foreach device $::munvik::tables::devices {
        foreach process $::munvik::tables::processes {
            set text [deck $device $process]
            dict set texts [list $device $process] $text
            ::munvik::lookup::forget
            if {[complete $device $process $text]} {
                incr skipped
                continue
            }
            set files {}
            foreach temperature $::munvik::tables::temperatures {
                lappend files [op_file $temperature]
                foreach index [lsearch -all [fingers] *] {
                    lappend files [spectrum_file $temperature $index]
                }
            }
            lappend runs [dict create name [list noise $device $process] \
                folder [run_folder $device $process] text $text files $files]
        }
    }
    dict create runs $runs skipped $skipped
}

# ------------------------------------------------------------------------------
#  Reader
# ------------------------------------------------------------------------------

proc ::munvik::noise::read_table {path device} {
    variable columns
    dict create path $path rows [::munvik::fingers::read_rows $path \
        "noise table" $columns $device ::munvik::noise::row_values]
}

proc ::munvik::noise::row_values {where fields} {
    variable columns
    lassign $fields corner length id_w gm_id svg
    if {[catch {::munvik::tables::corner_parts $corner}]} {
        error "$where gives corner '$corner', which is not a table corner"
    }
    foreach column [lrange $columns 1 end] {
        set value [set $column]
        if {![::munvik::lookup::is_number $value]} {
            error "$where gives $column '$value', which is not a number"
        }
        if {!($value > 0)} {
            error "$where gives $column $value, which is not above zero"
        }
    }
    list [list $corner] $length [list $id_w $gm_id $svg]
}

proc ::munvik::noise::table {device} {
    ::munvik::fingers::table noise $device [path $device] \
        ::munvik::noise::read_table
}

proc ::munvik::noise::forget {} {
    ::munvik::fingers::forget noise
}

# ------------------------------------------------------------------------------
#  Requests
# ------------------------------------------------------------------------------

# gm/ID and gate noise density of one finger, each linear in log-log against
# ID/W between the two nearest densities of the length
proc ::munvik::noise::density {device length corner id_w} {
    set table [table $device]
    set path [dict get $table path]
    set corners [lsort -unique [lmap place [dict keys [dict get $table rows]] {
        lindex $place 0
    }]]
    if {$corner ni $corners} {
        error "$path has no rows for corner '$corner'"
    }
    set key [::munvik::fingers::grid_key $path $length]
    set place [list $corner $key]
    if {![dict exists $table rows $place]} {
        error "$path has no rows for length $key um at $corner"
    }
    lassign [::munvik::fingers::interpolate $path [dict get $table rows $place] \
                 $id_w "length $key um at $corner" log] gm_id svg
    dict create gm_id $gm_id svg $svg
}

# The same for FINGERS fingers in parallel, whose noise adds in power
proc ::munvik::noise::gate_noise {device length corner id_w fingers} {
    ::munvik::fingers::check_count $fingers
    set result [density $device $length $corner $id_w]
    dict set result svg [expr {[dict get $result svg] / sqrt($fingers)}]
    return $result
}
