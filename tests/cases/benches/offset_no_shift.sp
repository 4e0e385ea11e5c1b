* input offset from known node voltages, shift not given
* ==============================================================================
*  offset_no_shift.sp   Deck without feedback_shift
* ==============================================================================

Vout    out 0 0.9012
Vinp    inp 0 0.42

.control
set num_threads=1
op
.include benches/measure/offset.ctl
.endc
.end
