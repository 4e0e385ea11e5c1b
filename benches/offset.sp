* input offset of the folded-cascode OTA as a shifted follower
* ==============================================================================
*  offset.sp   Input offset, one mismatch sample a run
* ==============================================================================

.include benches/levels.inc
.csparam feedback_shift = {vshift}

Xdut    vdd vss inp inn out ibias folded_cascode
Vsupply supply 0 {vdd}
Vsense  supply vdd 0
Vground vss 0 0
Iref    supply ibias {iref}
Vinp    inp 0 {vin_cm}
Vshift  out inn {vshift}
CL      out 0 {cload}

.control
set num_threads=1
op
.include benches/measure/offset.ctl
.endc
.end
