* input offset from known node voltages, output high
* ==============================================================================
*  offset_positive.sp   Output 1.2 mV above input plus shift
* ==============================================================================

.csparam feedback_shift = 0.48

Vout    out 0 0.9012
Vinp    inp 0 0.42

.control
set num_threads=1
op
.include benches/measure/offset.ctl
.endc
.end
