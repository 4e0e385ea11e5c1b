# ==============================================================================
#  routing.tcl   Gate rails, drain tracks, source buses and spines
# ==============================================================================
# Drain nets run on metal2 tracks in the upper band of each row, and the
# source on a metal2 rail under a metal3 bus in the lower band, a wide gap
# apart. Gate nets run on li and metal1 rails in the channels. Every net ends
# on a metal3 spine beside the array, the source on one at each side.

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
    set spine [spine_of $spines $net]
    set reach [spine_reach $spine [expr {$x1 - [nm 0.06]}] \
                   [expr {$x2 + [nm 0.06]}]]
    paint metal1 [lindex $reach 0] $metal_y1 [lindex $reach 1] $metal_y2
    via_stack metal1 $spine $metal_y1 $metal_y2 $net 0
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
#  Row bands
# ------------------------------------------------------------------------------
# Track t counts in from the drain edge of the diffusion, which is the top
# edge of a row and the bottom edge of a flipped one. The source rail fills
# the rest, a source gap past the last track, so that drain and source metal
# meet only where strips cross.

proc ::munvik::layout::row_bands {placed tracks flipped} {
    set bottom [dict get $placed y]
    set top    [expr {$bottom + [dict get $placed height]}]
    set height [rule track_height]
    set pitch  [expr {$height + [rule track_space]}]
    set margin [rule rail_margin]

    set bands {}
    for {set t 0} {$t < $tracks} {incr t} {
        set inset [expr {$margin + $t * $pitch}]
        if {$flipped} {
            set y1 [expr {$bottom + $inset}]
            lappend bands [list $y1 [expr {$y1 + $height}]]
        } else {
            set y2 [expr {$top - $inset}]
            lappend bands [list [expr {$y2 - $height}] $y2]
        }
    }
    if {$flipped} {
        set source [list [expr {[lindex $bands end 1] + [rule source_gap]}] \
                        [expr {$top - $margin}]]
    } else {
        set source [list [expr {$bottom + $margin}] \
                        [expr {[lindex $bands end 0] - [rule source_gap]}]]
    }
    if {[lindex $source 1] - [lindex $source 0] < [rule source_least]} {
        error "$tracks drain tracks leave no source rail in a\
               [um [dict get $placed height]] um row"
    }
    dict create tracks $bands source $source
}

# Current through each strip: the fingers on both sides of it.
proc ::munvik::layout::strip_currents {row currents} {
    set fingers [dict get $row fingers]
    set result {}
    for {set i 0} {$i <= [llength $fingers]} {incr i} {
        set sum 0.0
        foreach k [list [expr {$i - 1}] $i] {
            if {$k >= 0 && $k < [llength $fingers]} {
                set name [lindex $fingers $k]
                if {$name ne "dummy"} {
                    set sum [expr {$sum + [dict get $currents $name]}]
                }
            }
        }
        lappend result $sum
    }
    return $result
}

# ------------------------------------------------------------------------------
#  Drain tracks and source bus
# ------------------------------------------------------------------------------
# Drain strips carry metal1 only at their own track, and li alone beyond
# it, which keeps the drain's metal away from the source strips. A track ends
# at the last strip of its net. Source strips carry metal1 over the
# whole diffusion and lift to the bus through via1 and via2 at every strip.

proc ::munvik::layout::row_rails {row placed spines order source currents
                                  flipped} {
    set strips  [dict get $placed strips]
    set nets    [dict get $row strips]
    set flows   [strip_currents $row $currents]
    set bands   [row_bands $placed [llength $order] $flipped]
    set top     [expr {[dict get $placed y] + [dict get $placed height] \
                           - [rule diff_contact_end]}]
    set bottom  [expr {[dict get $placed y] + [rule diff_contact_end]}]
    set strip_via [expr {[rule strip_via_width] / 2}]
    set stitch    [expr {[rule via2_width] / 2}]
    set inset     [nm 0.05]

    # Drain tracks
    foreach net $order band [dict get $bands tracks] {
        lassign $band y1 y2
        set xs {}
        set total 0.0
        foreach x $strips strip_net $nets flow $flows {
            if {$strip_net ne $net} {
                continue
            }
            lappend xs $x
            set total [expr {$total + $flow}]
            strip_metal $x $y1 [expr {$y2 - [rule m1_mcon_end]}]
            set via [list [expr {$x - $strip_via}] [expr {$y1 + $inset}] \
                         [expr {$x + $strip_via}] [expr {$y2 - $inset}]]
            paint via1 {*}$via
            record_via via1 $net $flow {*}$via
        }
        if {![llength $xs]} {
            continue
        }
        set spine [spine_of $spines $net]
        set reach [spine_reach $spine [expr {[lindex $xs 0] - $strip_via}] \
                       [expr {[lindex $xs end] + $strip_via}]]
        paint metal2 [lindex $reach 0] $y1 [lindex $reach 1] $y2
        via_stack metal2 $spine $y1 $y2 $net $total
    }

    # Source rail, stitched to its bus at every strip
    lassign [dict get $bands source] y1 y2
    foreach x $strips strip_net $nets flow $flows {
        if {$strip_net ni $order && $strip_net ne $source} {
            error "strip net $strip_net has no drain track"
        }
        if {$strip_net ne $source} {
            continue
        }
        strip_metal $x [expr {$bottom - [rule m1_mcon_end]}] $top
        set via [list [expr {$x - $strip_via}] [expr {$y1 + $inset}] \
                     [expr {$x + $strip_via}] [expr {$y2 - $inset}]]
        paint via1 {*}$via
        record_via via1 $source $flow {*}$via
        set via [list [expr {$x - $stitch}] [expr {$y1 + $inset}] \
                     [expr {$x + $stitch}] [expr {$y2 - $inset}]]
        paint via2 {*}$via
        record_via via2 $source $flow {*}$via
    }
    set ends [lsearch -all -inline -index 0 $spines $source]
    if {[llength $ends] != 2} {
        error "source net $source needs a spine at each side"
    }
    set x1 [min {*}[lmap spine $ends {lindex $spine 2}]]
    set x2 [max {*}[lmap spine $ends {lindex $spine 3}]]
    paint metal2 $x1 $y1 $x2 $y2
    paint metal3 $x1 $y1 $x2 $y2
}

# ------------------------------------------------------------------------------
#  Spines and via stacks
# ------------------------------------------------------------------------------
# A spine is a list of net, side, x1 and x2, innermost first on each side.
# Its height is painted last, once the rings are known.

proc ::munvik::layout::plan_spines {left right array_x1 array_x2 source} {
    set space [rule spine_space]
    set clear [rule spine_clearance]
    set spines {}
    set edge [expr {$array_x1 - $clear}]
    foreach net $left {
        set width [spine_width $net $source]
        lappend spines [list $net left [expr {$edge - $width}] $edge]
        set edge [expr {$edge - $width - $space}]
    }
    set edge [expr {$array_x2 + $clear}]
    foreach net $right {
        set width [spine_width $net $source]
        lappend spines [list $net right $edge [expr {$edge + $width}]]
        set edge [expr {$edge + $width + $space}]
    }
    return $spines
}

# The source spines carry the whole cell current to the port at their top.
proc ::munvik::layout::spine_width {net source} {
    if {$net eq $source} {
        return [rule source_spine_width]
    }
    return [rule spine_width]
}

# The one spine of a net, or the left one of a source net.
proc ::munvik::layout::spine_of {spines net} {
    set index [lsearch -index 0 $spines $net]
    if {$index < 0} {
        error "net $net has no spine"
    }
    return [lindex $spines $index]
}

proc ::munvik::layout::spine_centre {spine} {
    lassign $spine - - x1 x2
    return [expr {($x1 + $x2) / 2}]
}

proc ::munvik::layout::spine_reach {spine x1 x2} {
    lassign $spine - - spine_x1 spine_x2
    set centre [spine_centre $spine]
    set half   [expr {($spine_x2 - $spine_x1) / 2}]
    return [list [expr {min($x1, $centre - $half)}] \
                 [expr {max($x2, $centre + $half)}]]
}

# Via cuts along a box side of the given length, as Magic's squares-grid
# output places them: border, cut and space from the rule dict.
proc ::munvik::layout::cuts_along {layer length} {
    lassign [rule_triple ${layer}_cut] border cut space
    return [expr {max(0, ($length - 2 * $border + $space) / ($cut + $space))}]
}

# Least cuts for a current, a third of the kit's rating on each.
proc ::munvik::layout::cuts_needed {layer current} {
    variable rules
    set limit [expr {[dict get $rules ${layer}_rating] / 3.0}]
    return [expr {max(1, int(ceil($current / $limit - 1e-9)))}]
}

# Drops from a metal1 or metal2 rail at y1..y2 to a metal3 spine. The via2
# box grows along the spine's width to hold the cuts that the net's current
# needs, and fails where the spine cannot hold them.
proc ::munvik::layout::via_stack {layer spine y1 y2 net current} {
    lassign $spine - - spine_x1 spine_x2
    set x [spine_centre $spine]
    set inner_y1 [expr {$y1 + [nm 0.05]}]
    set inner_y2 [expr {$y2 - [nm 0.05]}]
    set height   [expr {$inner_y2 - $inner_y1}]
    set rows     [cuts_along via2 $height]
    set needed   [cuts_needed via2 $current]
    lassign [rule_triple via2_cut] border cut space
    set columns  [expr {max(1, int(ceil(double($needed) / max($rows, 1))))}]
    set width    [expr {max([rule via2_width], \
                            2 * $border + $columns * $cut \
                                + ($columns - 1) * $space)}]
    set room     [expr {$spine_x2 - $spine_x1 - 2 * [rule via2_metal3_end]}]
    if {$rows < 1 || $width > $room} {
        error "net $net needs $needed via2 cuts for [format %.1f \
               [expr {$current * 1e6}]] uA, more than a spine holds"
    }
    set half2 [expr {$width / 2 / 5 * 5}]
    if {$layer eq "metal1"} {
        set half1 [expr {[rule via1_width] / 2}]
        set via [list [expr {$x - $half1}] $inner_y1 [expr {$x + $half1}] \
                     $inner_y2]
        paint via1 {*}$via
        record_via via1 $net $current {*}$via
        paint metal2 [expr {$x - $half2 - [nm 0.05]}] $y1 \
            [expr {$x + $half2 + [nm 0.05]}] $y2
    }
    set via [list [expr {$x - $half2}] $inner_y1 [expr {$x + $half2}] $inner_y2]
    paint via2 {*}$via
    record_via via2 $net $current {*}$via
}

proc ::munvik::layout::paint_spines {spines y1 y2} {
    foreach spine $spines {
        lassign $spine net side x1 x2
        paint metal3 $x1 $y1 $x2 $y2
    }
}
