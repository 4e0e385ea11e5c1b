# ==============================================================================
#  floorplan.tcl   Group cell placement, Magic script and run
# ==============================================================================

namespace eval ::munvik::layout {
    variable plans {
        input_pair {
            kind    pmos_pair
            sides   {inp top  inn bottom}
            left    {inp inn}
            right   {fold_p fold_n tail}
            rings   {{ntap tail} {ptap vss}}
        }
        sink_mirror {
            kind    nmos_group
            sides   {vbn top}
            left    {vbn}
            right   {fold_p fold_n reference vss}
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
                    0 $longest]
    # Gate sides swap from row to row, so each gate net meets both
    # neighbours alike
    set sides [dict get $plan sides]
    foreach row $rows row_placed $placed {
        gate_rails $row $row_placed $sides $spines
        strip_rails $row $row_placed $spines
        set sides [dict map {net side} $sides {
            expr {$side eq "top" ? "bottom" : "top"}
        }]
    }

    # Rings, inner first
    set spans [dict values $spines]
    set x1 [min 0 {*}[lmap span $spans {lindex $span 0}]]
    set x2 [max $longest {*}[lmap span $spans {lindex $span 1}]]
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
        if {[dict exists $spines $net]} {
            ring_strap $outer $spines $net
        }
    }
    foreach port [dict get $description ports] {
        if {[dict exists $spines $port]} {
            lassign [dict get $spines $port] sx1 sx2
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

    return [dict create cell $cell kind [dict get $plan kind] \
                devices_box $devices_box \
                source [common_source $description]]
}

proc ::munvik::layout::grow {box margin} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
                 [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}
