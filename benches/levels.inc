* ==============================================================================
*  levels.inc   Bench levels of the folded-cascode OTA
* ==============================================================================
* Both inputs sit at vin_cm and the feedback shift source between the output
* and the inverting input holds the output at vout. The large step moves the
* shift between shift_low and shift_high in shift_edge, so the output swings
* from 0.70 V to 1.10 V with the inputs held.

.param vin_cm     = 0.42
.param vshift     = 0.48
.param vout       = 0.90
.param shift_low  = 0.28
.param shift_high = 0.68
.param iref       = 10u
.param cload      = 5p
.param shift_edge = 1n
