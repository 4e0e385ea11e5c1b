# ==============================================================================
#  floorplan.tcl   Group cell placement, Magic script and run
# ==============================================================================

namespace eval ::munvik::layout {
    # Spines run innermost first on each side. Drain tracks are listed top
    # down, and the first two swap from row to row.
    variable plans {
        input_pair {
            kind    pmos_pair
            sides   {inp top  inn bottom}
            left    {tail fold_n inp}
            right   {tail fold_p inn}
            tracks  {fold_p fold_n}
            rings   {{ntap tail} {ptap vss}}
        }
        sink_mirror {
            kind    nmos_group
            sides   {vbn top}
            left    {vss fold_n vbn}
            right   {vss fold_p reference}
            tracks  {fold_p fold_n reference}
            rings   {{ptap vss}}
        }
    }
}

# ------------------------------------------------------------------------------
#  Cell
# ------------------------------------------------------------------------------

proc ::munvik::layout::plan {cell} {
    variable plans
    if {![dict exists $plans $cell]} {
        error "no layout plan for cell $cell"
    }
    return [dict get $plans $cell]
}

proc ::munvik::layout::draw {description} {
    reset
    set cell  [dict get $description name]
    set plan  [plan $cell]
    set model [dict get $description dummies model]
    set width [dict get $description dummies width]
    set length [dict get $description dummies length]
    foreach device [dict get $description devices] {
        if {[dict get $device width] != $width
            || [dict get $device length] != $length
            || [dict get $device model] ne $model} {
            error "$cell devices must share model, width and length"
        }
    }

    set rows    [expand_rows $description]
    set height  [nm $width]
    set channel [rule channel]
    set pitch   [expr {$height + 2 * $channel + [rule row_gap]}]
    set count   [llength $rows]
    set source  [common_source $description]
    if {[dict get $description dummies net] ne $source} {
        error "$cell dummies must sit on the source net $source"
    }
    set currents [finger_currents $description]

    # Rows, top row first
    set placed {}
    set longest 0
    for {set r 0} {$r < $count} {incr r} {
        set y [expr {($count - 1 - $r) * $pitch + $channel}]
        set fingers [llength [dict get [lindex $rows $r] fingers]]
        set row [finger_row $model $width $length $fingers $y]
        lappend placed $row
        set longest [expr {max($longest, [dict get $row length])}]
    }
    set devices_box [list 0 $channel $longest \
                         [expr {($count - 1) * $pitch + $channel + $height}]]

    # Routing
    set spines [plan_spines [dict get $plan left] [dict get $plan right] \
                    0 $longest $source]
    # Every other row is flipped, so that two rows face each other with
    # their source rails and each gate side meets a drain edge in one row and
    # a source edge in the next. The first two tracks swap from row to row.
    set sides [dict get $plan sides]
    set order [dict get $plan tracks]
    set flipped 0
    foreach row $rows row_placed $placed {
        gate_rails $row $row_placed $sides $spines
        row_rails $row $row_placed $spines $order $source $currents $flipped
        set order [lreplace $order 0 1 [lindex $order 1] [lindex $order 0]]
        set flipped [expr {!$flipped}]
    }

    # Rings, inner first
    set x1 [min 0 {*}[lmap spine $spines {lindex $spine 2}]]
    set x2 [max $longest {*}[lmap spine $spines {lindex $spine 3}]]
    set clear [rule ring_clearance]
    set box [list [expr {$x1 - $clear}] [expr {0 - $clear}] \
                 [expr {$x2 + $clear}] \
                 [expr {$count * $pitch - [rule row_gap] + $clear}]]
    set inner $box
    set rings {}
    set edge  $box
    foreach ring [dict get $plan rings] {
        lassign $ring type net
        set outer [tap_ring $type {*}$box]
        lappend rings [list $type $net $outer]
        set edge $outer
        set box [grow $outer [rule ring_gap]]
        if {$type eq "ntap"} {
            set edge [grow $outer [rule well_overlap]]
            set box  [grow $edge [rule ring_gap]]
        }
    }

    # The well of a p-device group reaches past its n-tap ring, or halfway
    # to the inner ring where there is none
    if {$model eq "pfet_01v8"} {
        set well [grow $inner [expr {-[rule ring_clearance] / 2}]]
        foreach drawn $rings {
            if {[lindex $drawn 0] eq "ntap"} {
                set well [grow [lindex $drawn 2] [rule well_overlap]]
            }
        }
        paint nwell {*}$well
    }

    # Spines cross every ring to the cell edge
    lassign $edge edge_x1 edge_y1 edge_x2 edge_y2
    paint_spines $spines $edge_y1 $edge_y2

    # Straps and labels
    foreach drawn $rings {
        lassign $drawn type net outer
        foreach spine [lsearch -all -inline -index 0 $spines $net] {
            ring_strap $outer $spine
        }
    }
    foreach port [dict get $description ports] {
        if {[lsearch -index 0 $spines $port] >= 0} {
            lassign [spine_of $spines $port] - - sx1 sx2
            label $port metal3 $sx1 [expr {$edge_y2 - [nm 1.0]}] $sx2 $edge_y2
            continue
        }
        set found 0
        foreach drawn $rings {
            if {[lindex $drawn 1] eq $port} {
                lassign [lindex $drawn 2] rx1 ry1 rx2 ry2
                label $port metal1 [expr {$rx1 + [nm 2.0]}] $ry1 \
                    [expr {$rx1 + [nm 3.0]}] [expr {$ry1 + [rule tap_width]}]
                set found 1
            }
        }
        if {!$found} {
            error "$cell port $port has neither spine nor ring"
        }
    }

    variable vias
    return [dict create cell $cell kind [dict get $plan kind] \
                devices_box $devices_box source $source vias $vias]
}

# Current of one finger of each device, from the size file's drain current.
proc ::munvik::layout::finger_currents {description} {
    set currents [dict create]
    foreach device [dict get $description devices] {
        set name [dict get $device name]
        if {[dict get $device current] eq ""} {
            error "[dict get $description name] $name has no current, and\
                   its vias are sized from it"
        }
        dict set currents $name \
            [expr {double([dict get $device current]) / [dict get $device fingers]}]
    }
    return $currents
}

proc ::munvik::layout::grow {box margin} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
                 [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}
