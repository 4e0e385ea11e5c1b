* supply rejection of the folded-cascode OTA as a shifted follower
* ==============================================================================
*  psrr.sp   Supply rejection at 1 MHz
* ==============================================================================

.include benches/levels.inc

Xdut    vdd vss inp inn out ibias folded_cascode
Vsupply supply 0 dc {vdd} ac 1
Vsense  supply vdd 0
Vground vss 0 0
Iref    supply ibias {iref}
Vinp    inp 0 {vin_cm}
Vshift  out inn {vshift}
CL      out 0 {cload}

.control
set num_threads=1
ac dec 20 100k 10meg
.include benches/measure/psrr.ctl
.endc
.end
