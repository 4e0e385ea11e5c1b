* offset of a stand-in OTA for the deck assembly
* ==============================================================================
*  bench.sp   Bench with includes beside it and from the root
* ==============================================================================

.include benches/levels.inc
.include beside.inc
.csparam feedback_shift = {vshift}

Xdut    vdd vss inp inn out ibias folded_cascode
Vsupply supply 0 {vdd}
Vground vss 0 0
Iref    supply ibias {iref}
Vinp    inp 0 {vin_cm}
Vshift  out inn {vshift}

.control
set num_threads=1
op
.include benches/measure/offset.ctl
.endc
.end
