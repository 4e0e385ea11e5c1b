# ==============================================================================
#  goal.tcl   Targets with a design goal of 10 %
# ==============================================================================

set targets [dict create]
dict set targets goal_margin 0.10
