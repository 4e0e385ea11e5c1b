* input offset from known node voltages, output low
* ==============================================================================
*  offset_negative.sp   Output 1.2 mV below input plus shift
* ==============================================================================

.csparam feedback_shift = 0.48

Vout    out 0 0.8988
Vinp    inp 0 0.42

.control
set num_threads=1
op
.include benches/measure/offset.ctl
.endc
.end
