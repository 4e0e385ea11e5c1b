# ==============================================================================
#  rings.tcl   Tap guard rings with contacts and metal1
# ==============================================================================

namespace eval ::munvik::layout {}

# Paints a closed tap ring whose inner edge is the box x1 y1 x2 y2, with a
# licon and an mcon strip along each side and li and metal1 over the whole
# ring. Returns the ring's outer box.
proc ::munvik::layout::tap_ring {type x1 y1 x2 y2} {
    switch -- $type {
        ntap    { set tap nsd ; set contact nsc }
        ptap    { set tap psd ; set contact psc }
        default { error "no tap ring of type $type" }
    }
    set width [rule tap_width]
    set outer_x1 [expr {$x1 - $width}]
    set outer_y1 [expr {$y1 - $width}]
    set outer_x2 [expr {$x2 + $width}]
    set outer_y2 [expr {$y2 + $width}]

    foreach layer [list $tap li metal1] {
        ring_sides $layer $outer_x1 $outer_y1 $outer_x2 $outer_y2 $width
    }

    set half   [expr {[rule contact] / 2}]
    set middle [expr {$width / 2}]
    set contact_x1 [expr {$outer_x1 + $middle - $half}]
    set contact_y1 [expr {$outer_y1 + $middle - $half}]
    set contact_x2 [expr {$outer_x2 - $middle + $half}]
    set contact_y2 [expr {$outer_y2 - $middle + $half}]
    foreach layer [list $contact mcon] {
        ring_sides $layer $contact_x1 $contact_y1 $contact_x2 $contact_y2 \
            [rule contact]
    }
    return [list $outer_x1 $outer_y1 $outer_x2 $outer_y2]
}

proc ::munvik::layout::ring_sides {layer x1 y1 x2 y2 width} {
    paint $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    paint $layer $x1 [expr {$y2 - $width}] $x2 $y2
    paint $layer $x1 [expr {$y1 + $width}] [expr {$x1 + $width}] \
        [expr {$y2 - $width}]
    paint $layer [expr {$x2 - $width}] [expr {$y1 + $width}] $x2 \
        [expr {$y2 - $width}]
}

# Ties a ring's bottom side to a metal3 spine that crosses it.
proc ::munvik::layout::ring_strap {ring spine} {
    lassign $ring x1 y1 x2 y2
    set width [rule tap_width]
    via_stack metal1 $spine $y1 [expr {$y1 + $width}] [lindex $spine 0] 0
}
