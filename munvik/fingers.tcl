# ==============================================================================
#  fingers.tcl   Decks of many fingers and their small tables
# ==============================================================================

namespace eval ::munvik::fingers {
    # Tables read so far, by kind and normalised path
    variable cache [dict create]
}

proc ::munvik::fingers::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
#  Decks
# ------------------------------------------------------------------------------

proc ::munvik::fingers::sign {device kind} {
    switch -- $device {
        nfet_01v8 { return 1 }
        pfet_01v8 { return -1 }
        default   { error "no $kind decks for device '$device'" }
    }
}

# Instance parameters of one finger
proc ::munvik::fingers::parameters {} {
    join [lmap {key value} $::munvik::tables::finger {
        string cat $key = $value
    }]
}

# Title, model library and the temperature, which a deck of several
# temperatures leaves out and sets in its control lines
proc ::munvik::fingers::opening {title process {temperature ""}} {
    set lines [list $title ".lib \"[::munvik::tables::library]\" $process"]
    if {$temperature ne ""} {
        lappend lines ".temp $temperature"
    }
    lappend lines ""
}

proc ::munvik::fingers::control {} {
    list .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
}

# ------------------------------------------------------------------------------
#  Run output
# ------------------------------------------------------------------------------

proc ::munvik::fingers::read_lines {path kind} {
    if {![file readable $path]} {
        error "$kind $path cannot be read"
    }
    split [string trim [read_text $path]] \n
}

# ------------------------------------------------------------------------------
#  Table files
# ------------------------------------------------------------------------------
# A deck is complete when its run folder holds its rows and a stamp equal to
# today's deck, and the device's table holds all of its rows.

proc ::munvik::fingers::header {columns device info} {
    set info [list device $device width [dict get $::munvik::tables::finger w] \
                  {*}$info ngspice [::munvik::tables::ngspice_version]]
    return "[join $columns \t]\n# $info\n"
}

# Keeps the rows of a finished deck, drops its output files and stamps the
# folder with the deck
proc ::munvik::fingers::store {folder lines outputs text} {
    ::munvik::write_file [file join $folder rows.tsv] "[join $lines \n]\n"
    foreach name $outputs {
        file delete [file join $folder $name]
    }
    ::munvik::write_file [file join $folder tables.cir] $text
}

proc ::munvik::fingers::stamped {folder text} {
    set stamp [file join $folder tables.cir]
    if {![file readable $stamp] || ![file readable [file join $folder rows.tsv]]} {
        return 0
    }
    expr {[read_text $stamp] eq $text}
}

# RUN gives the run folder and deck text of a key. It is called in order
# and only up to the first deck without its stamp, because a noise deck
# that is not held by the build must be formed from the lookup tables.
proc ::munvik::fingers::assemble {path header keys run} {
    set text $header
    foreach key $keys {
        lassign [{*}$run $key] folder deck
        if {![stamped $folder $deck]} {
            return 0
        }
        append text [read_text [file join $folder rows.tsv]]
    }
    file mkdir [file dirname $path]
    ::munvik::write_file $path $text
    return 1
}

# Lengths compare as numbers and corners as names
proc ::munvik::fingers::complete {folder deck path key count} {
    if {![stamped $folder $deck] || ![file readable $path]} {
        return 0
    }
    set numeric [::munvik::lookup::is_number $key]
    set found 0
    foreach line [lrange [split [string trim [read_text $path]] \n] 2 end] {
        set first [lindex [split $line \t] 0]
        if {$numeric && [::munvik::lookup::is_number $first]} {
            set same [expr {$first == $key}]
        } else {
            set same [expr {$first eq $key}]
        }
        incr found $same
    }
    expr {$found == $count}
}

# ------------------------------------------------------------------------------
#  Reader
# ------------------------------------------------------------------------------
# PARSE checks the fields of one line and returns its leading keys, its
# length and its values with id_w first. Rows are held by place, the keys
# and the grid length.

proc ::munvik::fingers::read_rows {path kind columns device parse} {
    set lines [::munvik::tables::small_table $path $kind $columns $device]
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
        lassign [{*}$parse $where $fields] keys length values
        set key [::munvik::tables::grid_length $length]
        if {$key eq ""} {
            error "$where gives length $length, which is not a grid length\
                   ([join $::munvik::tables::lengths {, }] um)"
        }
        set place [list {*}$keys $key]
        set id_w [lindex $values 0]
        if {[dict exists $grid $place]
            && $id_w <= [lindex [dict get $grid $place] end 0]} {
            error "$where gives id_w $id_w, which is not above the id_w of the\
                   row before it at [join [list {*}$keys "length $key"] { and }]"
        }
        dict lappend grid $place $values
    }
    return $grid
}

proc ::munvik::fingers::table {kind device path reader} {
    variable cache
    if {$device ni $::munvik::tables::devices} {
        error "no $kind table for device '$device' ($path);\
               devices are [join $::munvik::tables::devices {, }]"
    }
    set path [file normalize $path]
    if {![dict exists $cache $kind $path]} {
        dict set cache $kind $path [{*}$reader $path $device]
    }
    dict get $cache $kind $path
}

proc ::munvik::fingers::forget {kind} {
    variable cache
    dict unset cache $kind
}

# ------------------------------------------------------------------------------
#  Requests
# ------------------------------------------------------------------------------

proc ::munvik::fingers::grid_key {path length} {
    set lengths $::munvik::tables::lengths
    if {![::munvik::lookup::is_number $length]} {
        error "$path: length '$length' is not a number"
    }
    set key [::munvik::tables::grid_length $length]
    if {$key eq ""} {
        error "$path has no rows for length $length um; lengths are the grid's\
               [lindex $lengths 0] to [lindex $lengths end] um\
               ([join $lengths {, }])"
    }
    return $key
}

# Values at ID/W from the two nearest rows, by log(ID/W). SCALE is linear
# for values that are interpolated as they are and log for their logs. The
# rows are named by WHERE.
proc ::munvik::fingers::interpolate {path rows id_w where scale} {
    if {![::munvik::lookup::is_number $id_w]} {
        error "$path: id_w '$id_w' is not a number"
    }
    set lowest  [lindex $rows 0 0]
    set highest [lindex $rows end 0]
    if {$id_w < $lowest || $id_w > $highest} {
        error "$path: id_w $id_w A/um is outside the rows of $where,\
               $lowest to $highest A/um"
    }

    set index 0
    while {[lindex $rows $index 0] < $id_w} {
        incr index
    }
    set upper [lindex $rows $index]
    if {[lindex $upper 0] == $id_w} {
        return [lrange $upper 1 end]
    }
    set lower [lindex $rows $index-1]
    set fraction [expr {log($id_w / [lindex $lower 0])
                        / log([lindex $upper 0] / [lindex $lower 0])}]
    lmap low [lrange $lower 1 end] high [lrange $upper 1 end] {
        if {$scale eq "log"} {
            expr {exp(log($low) + $fraction * (log($high) - log($low)))}
        } else {
            expr {$low + $fraction * ($high - $low)}
        }
    }
}

proc ::munvik::fingers::check_count {fingers} {
    if {![regexp {^[1-9][0-9]*$} $fingers]} {
        error "fingers '$fingers' is not a positive whole number"
    }
}
