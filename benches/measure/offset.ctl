* ==============================================================================
*  offset.ctl   Input offset at the operating point
* ==============================================================================
* Control lines, included inside a deck's .control section after an
* operating point. The deck gives the feedback shift to the control section
* as feedback_shift (.csparam).

let vos_mv = (v(out) - v(inp) - feedback_shift) * 1e3
print vos_mv
