# ==============================================================================
#  devices.tcl   Painted finger rows of nfet_01v8 and pfet_01v8
# ==============================================================================
# Every length here is in um in the rule dict and in nm everywhere else, so
# that sums stay exact on the 5 nm grid.

namespace eval ::munvik::layout {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    set rules [dict create]

    # Fingers
    dict set rules sd_width          0.50    ;# source or drain strip
    dict set rules contact           0.17    ;# licon and mcon side
    dict set rules diff_contact_end  0.10    ;# diffusion past licon
    dict set rules li_contact_end    0.08    ;# li past licon
    dict set rules m1_width          0.29    ;# metal1 strip over li
    dict set rules m1_mcon_end       0.06    ;# metal1 past mcon
    dict set rules gate_extension    0.15    ;# poly past diffusion

    # Gate contacts
    dict set rules pad_to_diff       0.17    ;# poly pad to diffusion
    dict set rules pad_height        0.33    ;# poly pad around licon
    dict set rules pad_width         0.33
    dict set rules gate_rail_height  0.50    ;# metal1 gate rail
    dict set rules channel           1.10    ;# gate channel above a row
    dict set rules row_gap           0.60    ;# channel to next channel

    # Tracks and rails
    dict set rules rail_margin       0.25    ;# rail to diffusion edge
    dict set rules track_height      0.40    ;# metal2 drain track
    dict set rules track_space       0.80    ;# drain track to track
    dict set rules source_gap        0.80    ;# drain track to source rail
    dict set rules source_least      0.60    ;# narrowest source rail

    # Vias and spines
    dict set rules strip_via_width   0.26    ;# via1 on a strip
    dict set rules via1_width        0.32    ;# via1 box side
    dict set rules via2_width        0.40    ;# via2 box side
    dict set rules via2_metal3_end   0.065   ;# metal3 past via2
    dict set rules spine_width       0.60    ;# metal3 spine
    dict set rules source_spine_width 2.00   ;# metal3 source spine
    dict set rules spine_space       1.40
    dict set rules spine_clearance   0.80    ;# array to first spine

    # Via cuts as Magic writes them: border, cut, space
    dict set rules via1_cut          {0.055 0.15 0.17}
    dict set rules via2_cut          {0.04  0.20 0.20}

    # Average current of one cut at 90 C, from the kit's LEF (A)
    dict set rules via1_rating       0.29e-3
    dict set rules via2_rating       0.48e-3

    # Rings
    dict set rules tap_width         0.50    ;# tap ring diffusion
    dict set rules ring_clearance    0.80    ;# array to inner ring
    dict set rules ring_gap          0.80    ;# ring to ring
    dict set rules well_overlap      0.40    ;# nwell past n-tap ring

    variable script {}
    variable shapes {}
    variable vias   {}
}

# ------------------------------------------------------------------------------
#  Units and painting
# ------------------------------------------------------------------------------

proc ::munvik::layout::rule {name} {
    variable rules
    return [nm [dict get $rules $name]]
}

proc ::munvik::layout::rule_triple {name} {
    variable rules
    lmap value [dict get $rules $name] {nm $value}
}

proc ::munvik::layout::nm {um} {
    set value [expr {round($um * 1000.0)}]
    if {$value % 5 != 0} {
        error "$um um is off the 5 nm grid"
    }
    return $value
}

proc ::munvik::layout::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc ::munvik::layout::reset {} {
    variable script {}
    variable shapes {}
    variable vias   {}
}

proc ::munvik::layout::paint {layer x1 y1 x2 y2} {
    variable script
    variable shapes
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer box $x1 $y1 $x2 $y2"
    }
    foreach value [list $x1 $y1 $x2 $y2] {
        if {$value % 5 != 0} {
            error "$layer box $x1 $y1 $x2 $y2 is off the 5 nm grid"
        }
    }
    lappend script "box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um"
    lappend script "paint $layer"
    lappend shapes [list $layer $x1 $y1 $x2 $y2]
}

# Keeps each via box with its net and the current it carries, so that its
# cuts can be counted against the current in the written GDS.
proc ::munvik::layout::record_via {layer net current x1 y1 x2 y2} {
    variable vias
    lappend vias [list $layer $net $current \
                      [lmap value [list $x1 $y1 $x2 $y2] {um $value}]]
}

proc ::munvik::layout::label {text layer x1 y1 x2 y2} {
    variable script
    lappend script "box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um"
    lappend script "label $text c $layer"
    lappend script "port make"
}

# ------------------------------------------------------------------------------
#  Finger row
# ------------------------------------------------------------------------------
# A row of n fingers has n + 1 strips. Strip i starts at i * pitch, and gate k
# lies between strips k and k + 1. Returns the x centres of strips and gates.

proc ::munvik::layout::finger_row {model width length fingers y} {
    switch -- $model {
        pfet_01v8 { set diff pdiff ; set contact pdc }
        nfet_01v8 { set diff ndiff ; set contact ndc }
        default   { error "no finger row for model $model" }
    }
    set sd      [rule sd_width]
    set gate    [nm $length]
    set height  [nm $width]
    set pitch   [expr {$sd + $gate}]
    set total   [expr {$fingers * $pitch + $sd}]
    set half    [expr {[rule contact] / 2}]
    set extend  [rule gate_extension]

    paint $diff 0 $y $total [expr {$y + $height}]

    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        set left [expr {$k * $pitch + $sd}]
        paint poly $left [expr {$y - $extend}] \
            [expr {$left + $gate}] [expr {$y + $height + $extend}]
        lappend gates [expr {$left + $gate / 2}]
    }

    set strips {}
    set bottom [expr {$y + [rule diff_contact_end]}]
    set top    [expr {$y + $height - [rule diff_contact_end]}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set centre [expr {$i * $pitch + $sd / 2}]
        paint $contact [expr {$centre - $half}] $bottom \
            [expr {$centre + $half}] $top
        paint li [expr {$centre - $half}] [expr {$bottom - [rule li_contact_end]}] \
            [expr {$centre + $half}] [expr {$top + [rule li_contact_end]}]
        lappend strips $centre
    }
    return [dict create strips $strips gates $gates length $total \
                y $y height $height gate $gate]
}

# Mcon and metal1 over one strip, from y1 up to the top of its contact.
proc ::munvik::layout::strip_metal {centre y1 top} {
    set half       [expr {[rule contact] / 2}]
    set metal_half [expr {[rule m1_width] / 2}]
    set metal_end  [rule m1_mcon_end]

    paint mcon [expr {$centre - $half}] [expr {$y1 + $metal_end}] \
        [expr {$centre + $half}] $top
    paint metal1 [expr {$centre - $metal_half}] $y1 \
        [expr {$centre + $metal_half}] [expr {$top + $metal_end}]
}

# ------------------------------------------------------------------------------
#  Gate contact
# ------------------------------------------------------------------------------
# A poly pad with its licon above (side top) or below (side bottom) the
# diffusion, joined to the gate. Returns the li box over the licon.

proc ::munvik::layout::gate_pad {centre row side} {
    set half        [expr {[rule contact] / 2}]
    set neck        [expr {[dict get $row gate] / 2}]
    set pad_half    [expr {[rule pad_width] / 2}]
    set pad_height  [rule pad_height]
    set offset      [rule pad_to_diff]
    set diff_top    [expr {[dict get $row y] + [dict get $row height]}]
    set diff_bottom [dict get $row y]

    if {$side eq "top"} {
        set y1 [expr {$diff_top + $offset}]
        set y2 [expr {$y1 + $pad_height}]
        paint poly [expr {$centre - $neck}] $diff_top \
            [expr {$centre + $neck}] $y1
    } else {
        set y2 [expr {$diff_bottom - $offset}]
        set y1 [expr {$y2 - $pad_height}]
        paint poly [expr {$centre - $neck}] $y2 \
            [expr {$centre + $neck}] $diff_bottom
    }
    paint poly [expr {$centre - $pad_half}] $y1 [expr {$centre + $pad_half}] $y2
    set middle [expr {($y1 + $y2) / 2}]
    paint pc [expr {$centre - $half}] [expr {$middle - $half}] \
        [expr {$centre + $half}] [expr {$middle + $half}]
    return [list [expr {$centre - $half}] $y1 [expr {$centre + $half}] $y2]
}
