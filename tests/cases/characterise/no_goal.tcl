# ==============================================================================
#  no_goal.tcl   Targets without a design goal
# ==============================================================================

set targets [dict create]
dict set targets gbw_margin 1.10
