* ==============================================================================
*  levels.inc   Bench levels of the sizing tests
* ==============================================================================

.param vin_cm     = 0.42
.param vshift     = 0.48
.param vout       = 0.90
.param shift_low  = 0.28
.param shift_high = 0.68
.param iref       = 10u
.param cload      = 5p
.param shift_edge = 1n
