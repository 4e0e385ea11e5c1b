# ==============================================================================
#  routing.tcl   Gate rails, strip rails, spines and via stacks
# ==============================================================================
# Strip nets run on metal2 rails over the diffusion, gate nets on li and
# metal1 rails in the channels, and every net ends on one metal3 spine beside
# the array.

namespace eval ::munvik::layout {}

# ------------------------------------------------------------------------------
#  Gate rails
# ------------------------------------------------------------------------------
# Each run of pads of one net on one side of a row, with no other pad between
# them, is joined by an li rail under a strip of mcon. One metal1 rail over
# all runs of the net runs on to its spine. Dummy gates are tied to a strip of
# the dummy net by an li link instead.

proc ::munvik::layout::gate_rails {row placed sides spines} {
    set gates   [dict get $placed gates]
    set strips  [dict get $placed strips]
    set nets    [dict get $row gates]
    set fingers [dict get $row fingers]
    set last    [expr {[llength $gates] - 1}]

    set pads {}
    for {set k 0} {$k <= $last} {incr k} {
        set centre [lindex $gates $k]
        if {[lindex $fingers $k] eq "dummy"} {
            set box [gate_pad $centre $placed top]
            dummy_link $box [lindex $strips [dummy_strip $fingers $k]] $placed
            lappend pads [list top dummy $box]
            continue
        }
        set net [lindex $nets $k]
        if {![dict exists $sides $net]} {
            error "gate net $net has no channel side"
        }
        set side [dict get $sides $net]
        lappend pads [list $side $net [gate_pad $centre $placed $side]]
    }

    # Runs in finger order
    set runs [dict create]
    foreach side {top bottom} {
        set previous ""
        foreach pad [lsearch -all -inline -index 0 $pads $side] {
            lassign $pad - net box
            if {$net ne "dummy"} {
                if {$net eq $previous} {
                    set list [dict get $runs [list $net $side]]
                    lset list end [concat [lindex $list end] [list $box]]
                    dict set runs [list $net $side] $list
                } else {
                    dict lappend runs [list $net $side] [list $box]
                }
            }
            set previous $net
        }
    }

    dict for {key list} $runs {
        lassign $key net side
        gate_rail $net $side $list $spines
    }
}

# The strip a dummy finger is tied to: the outer strip at a row end, else
# the drain strip of its dummy unit, which lies right of an odd finger.
proc ::munvik::layout::dummy_strip {fingers k} {
    set last [expr {[llength $fingers] - 1}]
    if {$k == 0} {
        return 0
    }
    if {$k == $last} {
        return [expr {$k + 1}]
    }
    return [expr {$k % 2 ? $k + 1 : $k}]
}

proc ::munvik::layout::gate_rail {net side runs spines} {
    set contact [rule contact]
    set first [lindex $runs 0 0]
    lassign $first - y1 - y2
    if {$side eq "top"} {
        set li_y1   $y1
        set li_y2   [expr {$y2 + $contact + [nm 0.14]}]
        set mcon_y1 [expr {$y2 + [nm 0.06]}]
    } else {
        set li_y1   [expr {$y1 - $contact - [nm 0.14]}]
        set li_y2   $y2
        set mcon_y1 [expr {$li_y1 + [nm 0.08]}]
    }
    set mcon_y2 [expr {$mcon_y1 + $contact}]

    foreach run $runs {
        set run_x1 [lindex $run 0 0]
        set run_x2 [lindex $run end 2]
        paint li $run_x1 $li_y1 $run_x2 $li_y2
        paint mcon $run_x1 $mcon_y1 $run_x2 $mcon_y2
    }
    set x1 [min {*}[lmap run $runs {lindex $run 0 0}]]
    set x2 [max {*}[lmap run $runs {lindex $run end 2}]]

    set height [rule gate_rail_height]
    if {$side eq "top"} {
        set metal_y1 [expr {$mcon_y1 - [nm 0.06]}]
        set metal_y2 [expr {$metal_y1 + $height}]
    } else {
        set metal_y2 [expr {$mcon_y2 + [nm 0.06]}]
        set metal_y1 [expr {$metal_y2 - $height}]
    }
    set reach [spine_reach $spines $net [expr {$x1 - [nm 0.06]}] \
                   [expr {$x2 + [nm 0.06]}]]
    paint metal1 [lindex $reach 0] $metal_y1 [lindex $reach 1] $metal_y2
    via_stack metal1 [spine_centre $spines $net] $metal_y1 $metal_y2
}

proc ::munvik::layout::dummy_link {box strip placed} {
    lassign $box x1 y1 x2 y2
    set half [expr {[rule contact] / 2}]
    set top  [expr {[dict get $placed y] + [dict get $placed height] \
                        - [rule diff_contact_end] + [rule li_contact_end]}]
    set left  [expr {min($x1, $strip - $half)}]
    set right [expr {max($x2, $strip + $half)}]
    paint li $left $y1 $right $y2
    paint li [expr {$strip - $half}] [expr {$top - [nm 0.02]}] \
        [expr {$strip + $half}] $y1
}

# ------------------------------------------------------------------------------
#  Strip rails
# ------------------------------------------------------------------------------
# One metal2 rail for each net of the row's strips, stacked over the
# diffusion. Each strip meets its own rail through via1.

proc ::munvik::layout::strip_rails {row placed spines} {
    set strips [dict get $placed strips]
    set nets   [dict get $row strips]

    set order {}
    foreach net $nets {
        if {$net ni $order} {
            lappend order $net
        }
    }
    set count  [llength $order]
    set margin [rule rail_margin]
    set space  [rule rail_space]
    set usable [expr {[dict get $placed height] - 2 * $margin \
                          - ($count - 1) * $space}]
    set height [expr {$usable / $count / 10 * 10}]
    if {$height < [nm 0.40]} {
        error "[llength $order] rails do not fit a [um [dict get $placed height]] um row"
    }

    set y [expr {[dict get $placed y] + $margin}]
    set via [expr {[rule via1_width] / 2}]
    set strip_via [expr {[rule strip_via_width] / 2}]
    foreach net $order {
        set y2 [expr {$y + $height}]
        set xs {}
        foreach strip $strips strip_net $nets {
            if {$strip_net eq $net} {
                lappend xs $strip
                paint via1 [expr {$strip - $strip_via}] [expr {$y + [nm 0.05]}] \
                    [expr {$strip + $strip_via}] [expr {$y2 - [nm 0.05]}]
            }
        }
        set x1 [expr {[lindex $xs 0] - $via}]
        set x2 [expr {[lindex $xs end] + $via}]
        set reach [spine_reach $spines $net $x1 $x2]
        paint metal2 [lindex $reach 0] $y [lindex $reach 1] $y2
        via_stack metal2 [spine_centre $spines $net] $y $y2
        set y [expr {$y2 + $space}]
    }
}

# ------------------------------------------------------------------------------
#  Spines and via stacks
# ------------------------------------------------------------------------------
# Spines are a dict from net to x span. Their height is painted last, once
# the rings are known.

proc ::munvik::layout::plan_spines {left right array_x1 array_x2} {
    set width [rule spine_width]
    set pitch [expr {$width + [rule spine_space]}]
    set clear [rule spine_clearance]
    set spines [dict create]
    set index 0
    foreach net $left {
        set x2 [expr {$array_x1 - $clear - $index * $pitch}]
        dict set spines $net [list [expr {$x2 - $width}] $x2]
        incr index
    }
    set index 0
    foreach net $right {
        set x1 [expr {$array_x2 + $clear + $index * $pitch}]
        dict set spines $net [list $x1 [expr {$x1 + $width}]]
        incr index
    }
    return $spines
}

proc ::munvik::layout::spine_centre {spines net} {
    if {![dict exists $spines $net]} {
        error "net $net has no spine"
    }
    lassign [dict get $spines $net] x1 x2
    return [expr {($x1 + $x2) / 2}]
}

proc ::munvik::layout::spine_reach {spines net x1 x2} {
    set centre [spine_centre $spines $net]
    set half   [expr {[rule via2_width] / 2 + [nm 0.05]}]
    return [list [expr {min($x1, $centre - $half)}] \
                 [expr {max($x2, $centre + $half)}]]
}

# Drops from a metal1 or metal2 rail at y1..y2 to the metal3 spine at x.
proc ::munvik::layout::via_stack {layer x y1 y2} {
    set half2 [expr {[rule via2_width] / 2}]
    set inner_y1 [expr {$y1 + [nm 0.05]}]
    set inner_y2 [expr {$y2 - [nm 0.05]}]
    if {$layer eq "metal1"} {
        set half1 [expr {[rule via1_width] / 2}]
        paint via1 [expr {$x - $half1}] $inner_y1 [expr {$x + $half1}] $inner_y2
        paint metal2 [expr {$x - $half2 - [nm 0.05]}] $y1 \
            [expr {$x + $half2 + [nm 0.05]}] $y2
    }
    paint via2 [expr {$x - $half2}] $inner_y1 [expr {$x + $half2}] $inner_y2
}

proc ::munvik::layout::paint_spines {spines y1 y2} {
    dict for {net span} $spines {
        lassign $span x1 x2
        paint metal3 $x1 $y1 $x2 $y2
    }
}
