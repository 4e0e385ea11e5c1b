* input-referred noise of the folded-cascode OTA as a shifted follower
* ==============================================================================
*  noise.sp   Input-referred noise density at 1 MHz
* ==============================================================================

.include benches/levels.inc

Xdut    vdd vss inp inn out ibias folded_cascode
Vsupply supply 0 {vdd}
Vsense  supply vdd 0
Vground vss 0 0
Iref    supply ibias {iref}
Vinp    inp 0 dc {vin_cm} ac 1
Vshift  out inn {vshift}
CL      out 0 {cload}

.control
set num_threads=1

* referred to Vinp, which .noise needs to carry an AC value
noise v(out) vinp dec 20 100k 10meg
.include benches/measure/noise.ctl
.endc
.end
