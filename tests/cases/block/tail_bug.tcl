# ==============================================================================
#  tail_bug.tcl   Deliberate test bug in the sizing's operating point
# ==============================================================================
# This file is a deliberate test bug, sourced into a child process only. It
# raises the predicted tail current, its gm and gds, the tail branch and the
# supply by a fifth of the tail current, and holds the check to tt 27 C 1.8 V
# so that one deck runs.

rename ::munvik::size::operating ::munvik::size::operating_as_built

proc ::munvik::size::operating {sizing levels condition} {
    set op [::munvik::size::operating_as_built $sizing $levels $condition]
    set extra [expr {0.2 * [dict get $op devices tail current]}]
    foreach key {current gm gds} {
        dict set op devices tail $key [expr {1.2 * [dict get $op devices tail $key]}]
    }
    dict set op branches tail [expr {[dict get $op branches tail] + $extra}]
    dict set op supply [expr {[dict get $op supply] + $extra}]
    return $op
}

set ::munvik::check::block::conditions {tt 27 1.8}
