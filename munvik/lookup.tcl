# ==============================================================================
#  lookup.tcl   Table interpolation and gm/ID inverse lookup
# ==============================================================================

namespace eval ::munvik::lookup {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # Below 0.1 uA/um the gm/ID of a row is set by leakage, so such rows take
    # no part in peaks and inverse lookups.
    variable floor 1e-7

    variable axes   {vgs vds vsb}
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # Tables read so far, by normalised path
    variable cache [dict create]
}

# ------------------------------------------------------------------------------
#  Table files
# ------------------------------------------------------------------------------

proc ::munvik::lookup::read_table {path device length corner} {
    set columns $::munvik::tables::columns

    if {![file exists $path]} {
        error "no table $path; build the tables with make tables"
    }
    if {[catch {open $path r} channel]} {
        error "table $path cannot be read"
    }
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    set lines [split [string trimright $text \n] \n]

    # Column names
    set header [split [lindex $lines 0] \t]
    set missing [lmap column $columns {
        if {$column in $header} continue
        set column
    }]
    if {[llength $missing]} {
        error "$path line 1 lacks the column [join $missing {, }]"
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
    foreach {key wanted} [list device $device length $length corner $corner] {
        if {![dict exists $pairs $key]} {
            error "$path line 2 gives no $key"
        }
        set found [dict get $pairs $key]
        if {$key eq "length"} {
            set agrees [expr {[is_number $found] && $found == $wanted}]
        } else {
            set agrees [expr {$found eq $wanted}]
        }
        if {!$agrees} {
            error "$path line 2 gives $key $found where $wanted was asked for"
        }
    }

    # Rows
    set rows {}
    set line_number 2
    foreach line [lrange $lines 2 end] {
        incr line_number
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} {
            error "$path line $line_number holds [llength $fields] fields\
                   where [llength $columns] are expected"
        }

        # A field of other characters than digits, signs, points and exponents
        # fails, since Tcl also takes nan, inf and hexadecimal forms as numbers.
        set plain [expr {![regexp {[^-+.0-9eE\t]} $line]}]
        foreach column $columns field $fields {
            if {![string is double -strict $field]
                || (!$plain && [regexp {[^-+.0-9eE]} $field])} {
                error "$path line $line_number gives $column '$field',\
                       which is not a number"
            }
        }
        lappend rows $fields
    }
    if {![llength $rows]} {
        error "$path holds no rows"
    }

    dict create path $path rows $rows grid [check_grid $path $rows]
}

# The grid is taken from the file. Every combination of the distinct axis
# values must appear once, with vsb outermost and vgs fastest.
proc ::munvik::lookup::check_grid {path rows} {
    variable axes
    set grid [dict create]
    foreach axis $axes position {0 1 2} {
        dict set grid $axis [lsort -real -unique [lmap row $rows {
            lindex $row $position
        }]]
    }
    set gates  [dict get $grid vgs]
    set drains [dict get $grid vds]
    set bodies [dict get $grid vsb]
    set size [expr {[llength $gates] * [llength $drains] * [llength $bodies]}]

    set index 0
    foreach body $bodies {
        foreach drain $drains {
            foreach gate $gates {
                if {$index >= [llength $rows]} {
                    break
                }
                lassign [lindex $rows $index] vgs vds vsb
                if {$vgs != $gate || $vds != $drain || $vsb != $body} {
                    error "$path line [expr {$index + 3}] is at vgs $vgs vds $vds\
                           vsb $vsb where the grid expects vgs $gate vds $drain\
                           vsb $body, so a point is missing or out of order"
                }
                incr index
            }
        }
    }
    if {[llength $rows] != $size} {
        error "$path holds [llength $rows] rows where its grid of\
               [llength $gates] vgs, [llength $drains] vds and\
               [llength $bodies] vsb values needs $size"
    }
    return $grid
}

proc ::munvik::lookup::table {device length corner} {
    variable cache
    set path [file normalize [::munvik::tables::path $device $length $corner]]
    if {![dict exists $cache $path]} {
        dict set cache $path [read_table $path $device $length $corner]
    }
    dict get $cache $path
}

proc ::munvik::lookup::forget {} {
    variable cache
    set cache [dict create]
}

# ------------------------------------------------------------------------------
#  Requests
# ------------------------------------------------------------------------------

proc ::munvik::lookup::is_number {value} {
    variable number
    regexp "^$number\$" $value
}

proc ::munvik::lookup::require_number {name value} {
    if {![is_number $value]} {
        error "$name '$value' is not a number"
    }
}

# Each table of the request with its weight. A length between two table
# lengths is read from both.
proc ::munvik::lookup::tables {device length corner} {
    require_number length $length
    if {$device ni $::munvik::tables::devices} {
        error "no device named '$device'; devices are\
               [join $::munvik::tables::devices {, }]"
    }
    ::munvik::tables::corner_parts $corner

    set lengths [lsort -real $::munvik::tables::lengths]
    set shortest [lindex $lengths 0]
    set longest  [lindex $lengths end]
    if {$length < $shortest || $length > $longest} {
        error "length $length um is outside the tables, $shortest to $longest um"
    }
    set index [lsearch -sorted -real -bisect $lengths $length]
    set lower [lindex $lengths $index]
    if {$length == $lower} {
        return [list [table $device $lower $corner] 1.0]
    }
    set upper [lindex $lengths $index+1]
    set fraction [expr {($length - $lower) / ($upper - $lower)}]
    list [table $device $lower $corner] [expr {1.0 - $fraction}] \
        [table $device $upper $corner] $fraction
}

# Grid indices and weights of one axis value, one pair at a grid point
proc ::munvik::lookup::weights {table axis value} {
    set values [dict get $table grid $axis]
    set first [lindex $values 0]
    set last  [lindex $values end]
    if {$value < $first || $value > $last} {
        error "$axis $value V is outside the table [dict get $table path],\
               $first to $last V"
    }
    set index [lsearch -sorted -real -bisect $values $value]
    set lower [lindex $values $index]
    if {$value == $lower} {
        return [list $index 1.0]
    }
    set upper [lindex $values $index+1]
    set fraction [expr {($value - $lower) / ($upper - $lower)}]
    list $index [expr {1.0 - $fraction}] [expr {$index + 1}] $fraction
}

# Every column at one point of one table, trilinear on the grid cell
proc ::munvik::lookup::interpolate {table vgs vds vsb} {
    set gate  [weights $table vgs $vgs]
    set drain [weights $table vds $vds]
    set body  [weights $table vsb $vsb]
    set gate_count  [llength [dict get $table grid vgs]]
    set drain_count [llength [dict get $table grid vds]]
    set rows [dict get $table rows]

    set sums [lrepeat [llength $::munvik::tables::columns] 0.0]
    foreach {k body_weight} $body {
        foreach {j drain_weight} $drain {
            foreach {i gate_weight} $gate {
                set weight [expr {$body_weight * $drain_weight * $gate_weight}]
                set row [lindex $rows [expr {($k * $drain_count + $j)
                                             * $gate_count + $i}]]
                set sums [lmap sum $sums value $row {
                    expr {$sum + $weight * $value}
                }]
            }
        }
    }
    return $sums
}

proc ::munvik::lookup::combine {parts vgs vds vsb} {
    set sums [lrepeat [llength $::munvik::tables::columns] 0.0]
    foreach {table weight} $parts {
        set sums [lmap sum $sums value [interpolate $table $vgs $vds $vsb] {
            expr {$sum + $weight * $value}
        }]
    }
    return $sums
}

proc ::munvik::lookup::value {device length corner column vgs vds vsb} {
    if {$column ni $::munvik::tables::columns} {
        error "no column named '$column'; columns are\
               [join $::munvik::tables::columns {, }]"
    }
    dict get [row $device $length $corner $vgs $vds $vsb] $column
}

proc ::munvik::lookup::row {device length corner vgs vds vsb} {
    variable axes
    foreach name $axes {
        require_number $name [set $name]
    }
    set parts [tables $device $length $corner]
    set values [combine $parts $vgs $vds $vsb]

    set row [dict create]
    foreach column $::munvik::tables::columns value $values {
        if {$column in $axes} {
            set value [expr {double([set $column])}]
        }
        dict set row $column $value
    }
    return $row
}

# ------------------------------------------------------------------------------
#  Curves against VGS
# ------------------------------------------------------------------------------
# A curve is a list of {vgs gm_id id_w} at every gate value that the tables
# of the request hold in common, so it is exactly the piecewise-linear curve
# that the interpolation gives.

proc ::munvik::lookup::curve {device length corner vds vsb} {
    require_number vds $vds
    require_number vsb $vsb
    set parts [tables $device $length $corner]

    set gates {}
    set lowest  -Inf
    set highest Inf
    foreach {table weight} $parts {
        set values [dict get $table grid vgs]
        lappend gates {*}$values
        set lowest  [max $lowest [lindex $values 0]]
        set highest [min $highest [lindex $values end]]
    }
    set gates [lmap gate [lsort -real -unique $gates] {
        if {$gate < $lowest || $gate > $highest} continue
        set gate
    }]

    set gm_id_position [lsearch -exact $::munvik::tables::columns gm_id]
    set id_w_position  [lsearch -exact $::munvik::tables::columns id_w]

    # Tables on one gate grid are summed row by row, two columns only
    set shared 1
    foreach {table weight} $parts {
        if {[dict get $table grid vgs] ne $gates} {
            set shared 0
        }
    }
    if {$shared} {
        set gate_count [llength $gates]
        set sums [lrepeat $gate_count {0.0 0.0}]
        foreach {table table_weight} $parts {
            set drain [weights $table vds $vds]
            set body  [weights $table vsb $vsb]
            set drain_count [llength [dict get $table grid vds]]
            set rows [dict get $table rows]
            foreach {k body_weight} $body {
                foreach {j drain_weight} $drain {
                    set weight [expr {$table_weight * $body_weight * $drain_weight}]
                    set first [expr {($k * $drain_count + $j) * $gate_count}]
                    set block [lrange $rows $first [expr {$first + $gate_count - 1}]]
                    set sums [lmap sum $sums row $block {
                        lassign $sum gm_id id_w
                        list [expr {$gm_id + $weight * [lindex $row $gm_id_position]}] \
                            [expr {$id_w + $weight * [lindex $row $id_w_position]}]
                    }]
                }
            }
        }
        return [lmap gate $gates sum $sums {
            list [expr {double($gate)}] {*}$sum
        }]
    }

    lmap gate $gates {
        set values [combine $parts $gate $vds $vsb]
        list [expr {double($gate)}] [lindex $values $gm_id_position] \
            [lindex $values $id_w_position]
    }
}

proc ::munvik::lookup::describe {device length corner vds vsb} {
    return "$device, L $length um, $corner, VDS $vds V, VSB $vsb V"
}

# Walks down from the top of the sweep and stops at the first local maximum
# of gm/ID or at the last point at or above the floor.
proc ::munvik::lookup::peak_index {points where} {
    variable floor
    set index [expr {[llength $points] - 1}]
    lassign [lindex $points $index] vgs gm_id id_w
    if {$id_w < $floor} {
        error "ID/W $id_w A/um at the top of the sweep, VGS $vgs V, is below\
               the floor of $floor A/um for $where"
    }
    while {$index > 0} {
        lassign [lrange [lindex $points $index-1] 1 2] lower_gm_id lower_id_w
        if {$lower_id_w < $floor || $lower_gm_id < $gm_id} {
            break
        }
        set gm_id $lower_gm_id
        incr index -1
    }
    return $index
}

proc ::munvik::lookup::peak {device length corner vds vsb} {
    set points [curve $device $length $corner $vds $vsb]
    set index [peak_index $points [describe $device $length $corner $vds $vsb]]
    lassign [lindex $points $index] vgs gm_id
    dict create gm_id $gm_id vgs $vgs
}

# ------------------------------------------------------------------------------
#  Inverse lookups
# ------------------------------------------------------------------------------

proc ::munvik::lookup::inverse {device length corner gm_id vds vsb} {
    require_number gm_id $gm_id
    set points [curve $device $length $corner $vds $vsb]
    set where [describe $device $length $corner $vds $vsb]
    set index [peak_index $points $where]

    lassign [lindex $points $index] peak_vgs peak_gm_id
    if {$gm_id > $peak_gm_id} {
        error "wanted gm/ID $gm_id is above the peak $peak_gm_id 1/V at VGS\
               $peak_vgs V of $where"
    }
    lassign [lindex $points end] top_vgs top_gm_id
    if {$gm_id < $top_gm_id} {
        error "wanted gm/ID $gm_id is below $top_gm_id 1/V at the top of the\
               sweep, VGS $top_vgs V, of $where"
    }

    # Above the peak gm/ID never rises with VGS, so the first segment that
    # reaches down to the wanted value holds the crossing.
    set last [expr {[llength $points] - 1}]
    for {} {$index <= $last} {incr index} {
        lassign [lindex $points $index] vgs lower_gm_id
        if {$lower_gm_id == $gm_id} {
            break
        }
        lassign [lindex $points $index+1] upper_vgs upper_gm_id
        if {$upper_gm_id < $gm_id} {
            set fraction [expr {($lower_gm_id - $gm_id)
                                / ($lower_gm_id - $upper_gm_id)}]
            set vgs [expr {$vgs + $fraction * ($upper_vgs - $vgs)}]
            break
        }
    }
    row $device $length $corner $vgs $vds $vsb
}

# The row where ID/W reaches the given value. The crossing is sought from
# the top of the sweep down, as ID/W may wander in the leakage rows.
proc ::munvik::lookup::at_current {device length corner id_w vds vsb} {
    set points [curve $device $length $corner $vds $vsb]
    lassign [lindex $points end] top_vgs top_gm_id top_id_w
    if {$id_w > $top_id_w} {
        error "ID/W $id_w A/um is above $top_id_w A/um at the top of the\
               sweep, VGS $top_vgs V, of [describe $device $length $corner\
               $vds $vsb]"
    }
    for {set index [expr {[llength $points] - 1}]} {$index > 0} {incr index -1} {
        lassign [lindex $points $index] upper_vgs - upper_id_w
        if {$upper_id_w == $id_w} {
            return [row $device $length $corner $upper_vgs $vds $vsb]
        }
        lassign [lindex $points $index-1] lower_vgs - lower_id_w
        if {$lower_id_w < $id_w} {
            set fraction [expr {($id_w - $lower_id_w) / ($upper_id_w - $lower_id_w)}]
            set vgs [expr {$lower_vgs + $fraction * ($upper_vgs - $lower_vgs)}]
            return [row $device $length $corner $vgs $vds $vsb]
        }
    }
    lassign [lindex $points 0] bottom_vgs bottom_gm_id bottom_id_w
    if {$bottom_id_w == $id_w} {
        return [row $device $length $corner $bottom_vgs $vds $vsb]
    }
    error "ID/W $id_w A/um is below $bottom_id_w A/um at the bottom of the\
           sweep, VGS $bottom_vgs V, of [describe $device $length $corner\
           $vds $vsb]"
}

# gm/ID where ID/W reaches the given value
proc ::munvik::lookup::gm_id_at_current {device length corner id_w vds vsb} {
    dict get [at_current $device $length $corner $id_w $vds $vsb] gm_id
}

proc ::munvik::lookup::lowest_corner {device length id_w vds vsb} {
    variable floor
    require_number id_w $id_w
    if {$id_w < $floor} {
        error "ID/W $id_w A/um is below the floor of $floor A/um"
    }
    set lowest {}
    foreach corner [::munvik::tables::corners] {
        set gm_id [gm_id_at_current $device $length $corner $id_w $vds $vsb]
        if {![llength $lowest] || $gm_id < [lindex $lowest 1]} {
            set lowest [list $corner $gm_id]
        }
    }
    return $lowest
}

# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

proc ::munvik::lookup::usage {message} {
    puts stderr "munvik lookup: $message"
    puts stderr "usage: munvik lookup --device D --length L --corner C\
                 --vds V --vsb V (--vgs V | --gm_id G)"
    return 2
}

proc ::munvik::lookup::command {arguments} {
    set known {device length corner vds vsb vgs gm_id}
    set values [dict create]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        set key [string range $word 2 end]
        if {![string match --* $word] || $key ni $known} {
            return [usage "unknown option '$word'"]
        }
        if {[dict exists $values $key]} {
            return [usage "option $word is given twice"]
        }
        if {![llength $arguments]} {
            return [usage "option $word has no value"]
        }
        set arguments [lassign $arguments value]
        dict set values $key $value
    }

    foreach key {device length corner vds vsb} {
        if {![dict exists $values $key]} {
            return [usage "option --$key is required"]
        }
    }
    if {[dict exists $values vgs] == [dict exists $values gm_id]} {
        return [usage "give one of --vgs and --gm_id"]
    }
    dict for {key value} $values {
        if {$key ni {device corner} && ![is_number $value]} {
            return [usage "option --$key takes a number, not '$value'"]
        }
    }

    dict with values {}
    if {[info exists vgs]} {
        set row [row $device $length $corner $vgs $vds $vsb]
    } else {
        set row [inverse $device $length $corner $gm_id $vds $vsb]
    }
    dict for {name value} $row {
        puts [format "%-6s %.6g" $name $value]
    }
    return 0
}
