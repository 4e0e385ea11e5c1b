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

    # Tables read so far, by normalised path
    variable cache [dict create]

    # Deck texts formed by the build, by device and corner
    variable texts [dict create]
}

# ------------------------------------------------------------------------------
#  Names and paths
# ------------------------------------------------------------------------------

proc ::munvik::noise::path {device} {
    file join $::munvik::tables::folder $device noise.tsv
}

proc ::munvik::noise::run_folder {device corner} {
    file join $::munvik::tables::folder runs noise_${device}_$corner
}

proc ::munvik::noise::sign {device} {
    switch -- $device {
        nfet_01v8 { return 1 }
        pfet_01v8 { return -1 }
        default   { error "no noise decks for device '$device'" }
    }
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

proc ::munvik::noise::spectrum_file {index} {
    return noise$index.txt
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
# noise flows into the shared drain source and is not seen.

proc ::munvik::noise::deck {device corner} {
    variable vds
    variable sweep
    set sign [sign $device]
    lassign [::munvik::tables::corner_parts $corner] process temperature
    set parameters [join [lmap {key value} $::munvik::tables::finger {
        string cat $key = $value
    }]]
    set lines [list \
        "* $device gate noise at $process, $temperature C, VDS $vds V" \
        ".lib \"[::munvik::tables::library]\" $process" \
        ".temp $temperature" ""]

    set saved {}
    foreach finger [fingers] index [lsearch -all [fingers] *] {
        lassign $finger length density
        set row [::munvik::lookup::at_current $device $length $corner \
                     $density $vds 0]
        set gate [format %.6f [expr {$sign * [dict get $row vgs]}]]
        lappend lines \
            "Vsense$index d d$index 0" \
            "Xf$index d$index g$index 0 0 sky130_fd_pr__$device $parameters\
             l=$length" \
            "Vg$index g$index 0 dc $gate ac 1" \
            "H$index o$index 0 Vsense$index 1"
        lappend saved "i(vsense$index)" [vector $device $index]
    }

    lappend lines "" "Vd d 0 [expr {$sign * $vds}]" "" .control \
        "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        op "wrdata op.txt [join $saved]"
    foreach index [lsearch -all [fingers] *] {
        lappend lines "noise v(o$index) vg$index $sweep" "setplot previous" \
            "wrdata [spectrum_file $index] inoise_spectrum"
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
#  Run output
# ------------------------------------------------------------------------------

proc ::munvik::noise::read_lines {path} {
    if {![file readable $path]} {
        error "output file $path cannot be read"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

# Current magnitude and gm of every finger at the operating point
proc ::munvik::noise::read_op {path count} {
    set lines [read_lines $path]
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
    set lines [read_lines $path]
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

# One row dict for each finger. A finger whose current misses its density
# fails the deck, since its noise would stand for another density.
proc ::munvik::noise::table_rows {device corner folder} {
    variable current_tolerance
    set width [dict get $::munvik::tables::finger w]
    set fingers [fingers]
    set points [read_op [file join $folder op.txt] [llength $fingers]]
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
        set svg [read_spectrum [file join $folder [spectrum_file $index]]]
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
    set info [list device $device width [dict get $::munvik::tables::finger w] \
                  vds $vds vsb 0 frequency $frequency \
                  ngspice [::munvik::tables::ngspice_version]]
    return "[join $columns \t]\n# $info\n"
}

proc ::munvik::noise::row_line {row} {
    format "%s\t%s\t%.6g\t%.6g\t%.6g" [dict get $row corner] \
        [dict get $row length] [dict get $row id_w] [dict get $row gm_id] \
        [dict get $row svg]
}

# Writes the rows of one finished deck into its run folder and stamps it.
# The device's table is written once every corner has its rows.
proc ::munvik::noise::finish {device corner folder} {
    set lines [lmap row [table_rows $device $corner $folder] {row_line $row}]
    ::munvik::write_file [file join $folder rows.tsv] "[join $lines \n]\n"
    foreach name [glob -nocomplain -directory $folder -tails op.txt noise*.txt] {
        file delete [file join $folder $name]
    }
    ::munvik::write_file [file join $folder tables.cir] \
        [today_deck $device $corner]
    assemble $device
}

proc ::munvik::noise::assemble {device} {
    set text [header $device]
    foreach corner [::munvik::tables::corners] {
        if {![stamped $device $corner [today_deck $device $corner]]} {
            return 0
        }
        set channel [open [file join [run_folder $device $corner] rows.tsv] r]
        append text [read $channel]
        close $channel
    }
    set path [path $device]
    file mkdir [file dirname $path]
    ::munvik::write_file $path $text
    return 1
}

# ------------------------------------------------------------------------------
#  Runs of the table build
# ------------------------------------------------------------------------------
# The decks take their gate voltages from the characterisation tables, so
# they are formed and run once those are complete. A deck is complete when
# its run folder holds its rows and a stamp equal to today's deck, and the
# device's table holds a row for every finger at its corner. The lookup
# tables are dropped after each deck is formed, so that the build holds one
# corner's tables at a time rather than all of them.

# The deck that the build formed, else one formed now
proc ::munvik::noise::today_deck {device corner} {
    variable texts
    set key [list $device $corner]
    if {[dict exists $texts $key]} {
        return [dict get $texts $key]
    }
    deck $device $corner
}

proc ::munvik::noise::stamped {device corner text} {
    set folder [run_folder $device $corner]
    set stamp [file join $folder tables.cir]
    if {![file readable $stamp] || ![file readable [file join $folder rows.tsv]]} {
        return 0
    }
    set channel [open $stamp r]
    set stored [read $channel]
    close $channel
    expr {$stored eq $text}
}

proc ::munvik::noise::complete {device corner text} {
    if {![stamped $device $corner $text]} {
        return 0
    }
    set path [path $device]
    if {![file readable $path]} {
        return 0
    }
    set channel [open $path r]
    set lines [lrange [split [string trim [read $channel]] \n] 2 end]
    close $channel
    set found 0
    foreach line $lines {
        if {[lindex [split $line \t] 0] eq $corner} {
            incr found
        }
    }
    expr {$found == [llength [fingers]]}
}

proc ::munvik::noise::runs {} {
    variable texts
    set runs {}
    set skipped 0
    foreach device $::munvik::tables::devices {
        foreach corner [::munvik::tables::corners] {
            set text [deck $device $corner]
            dict set texts [list $device $corner] $text
            ::munvik::lookup::forget
            if {[complete $device $corner $text]} {
                incr skipped
                continue
            }
            set files [list op.txt]
            foreach index [lsearch -all [fingers] *] {
                lappend files [spectrum_file $index]
            }
            lappend runs [dict create name [list noise $device $corner] \
                folder [run_folder $device $corner] text $text files $files]
        }
    }
    dict create runs $runs skipped $skipped
}

# ------------------------------------------------------------------------------
#  Reader
# ------------------------------------------------------------------------------

proc ::munvik::noise::read_table {path device} {
    variable columns
    set lines [::munvik::tables::small_table $path "noise table" $columns $device]

    # Rows, by corner and grid length
    set grid [dict create]
    set line_number 2
    foreach line [lrange $lines 2 end] {
        incr line_number
        set where "$path line $line_number"
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} {
            error "$where holds [llength $fields] fields where\
                   [llength $columns] are expected"
        }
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
        set key [::munvik::tables::grid_length $length]
        if {$key eq ""} {
            error "$where gives length $length, which is not a grid length\
                   ([join $::munvik::tables::lengths {, }] um)"
        }
        set place [list $corner $key]
        if {[dict exists $grid $place]
            && $id_w <= [lindex [dict get $grid $place] end 0]} {
            error "$where gives id_w $id_w, which is not above the id_w of the\
                   row before it at $corner and length $key"
        }
        dict lappend grid $place [list $id_w $gm_id $svg]
    }
    dict create path $path rows $grid
}

proc ::munvik::noise::table {device} {
    variable cache
    if {$device ni $::munvik::tables::devices} {
        error "no noise table for device '$device' ([path $device]);\
               devices are [join $::munvik::tables::devices {, }]"
    }
    set path [file normalize [path $device]]
    if {![dict exists $cache $path]} {
        dict set cache $path [read_table $path $device]
    }
    dict get $cache $path
}

proc ::munvik::noise::forget {} {
    variable cache
    set cache [dict create]
}

# ------------------------------------------------------------------------------
#  Requests
# ------------------------------------------------------------------------------

# gm/ID and gate noise density of one finger, each linear in log-log against
# ID/W between the two nearest densities of the length
proc ::munvik::noise::density {device length corner id_w} {
    set table [table $device]
    set path [dict get $table path]
    set lengths $::munvik::tables::lengths
    set corners [lsort -unique [lmap place [dict keys [dict get $table rows]] {
        lindex $place 0
    }]]
    if {$corner ni $corners} {
        error "$path has no rows for corner '$corner'"
    }
    if {![::munvik::lookup::is_number $length]} {
        error "$path: length '$length' is not a number"
    }
    set key [::munvik::tables::grid_length $length]
    if {$key eq ""} {
        error "$path has no rows for length $length um; lengths are the grid's\
               [lindex $lengths 0] to [lindex $lengths end] um\
               ([join $lengths {, }])"
    }
    set place [list $corner $key]
    if {![dict exists $table rows $place]} {
        error "$path has no rows for length $key um at $corner"
    }
    if {![::munvik::lookup::is_number $id_w]} {
        error "$path: id_w '$id_w' is not a number"
    }
    set rows [dict get $table rows $place]
    set lowest  [lindex $rows 0 0]
    set highest [lindex $rows end 0]
    if {$id_w < $lowest || $id_w > $highest} {
        error "$path: id_w $id_w A/um is outside the rows of length $key um at\
               $corner, $lowest to $highest A/um"
    }

    set index 0
    while {[lindex $rows $index 0] < $id_w} {
        incr index
    }
    set upper [lindex $rows $index]
    if {[lindex $upper 0] == $id_w} {
        set values [lrange $upper 1 end]
    } else {
        set lower [lindex $rows $index-1]
        set fraction [expr {log($id_w / [lindex $lower 0])
                            / log([lindex $upper 0] / [lindex $lower 0])}]
        set values [lmap low [lrange $lower 1 end] high [lrange $upper 1 end] {
            expr {exp(log($low) + $fraction * (log($high) - log($low)))}
        }]
    }
    lassign $values gm_id svg
    dict create gm_id $gm_id svg $svg
}

# The same for FINGERS fingers in parallel, whose noise adds in power
proc ::munvik::noise::gate_noise {device length corner id_w fingers} {
    if {![regexp {^[1-9][0-9]*$} $fingers]} {
        error "fingers '$fingers' is not a positive whole number"
    }
    set result [density $device $length $corner $id_w]
    dict set result svg [expr {[dict get $result svg] / sqrt($fingers)}]
    return $result
}
