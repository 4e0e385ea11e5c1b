* loop gain of the folded-cascode OTA as a shifted follower
* ==============================================================================
*  loop.sp   Loop gain, GBW, phase margin and supply current
* ==============================================================================

.include benches/levels.inc

Xdut    vdd vss inp inn out ibias folded_cascode
Vsupply supply 0 {vdd}
Vsense  supply vdd 0
Vground vss 0 0
Iref    supply ibias {iref}
Vinp    inp 0 {vin_cm}
CL      out 0 {cload}

* loop probe beside the shift source
Vshift  out fb {vshift}
Vprobe  inn fb dc 0 ac 1
Iprobe  0 inn dc 0 ac 0

.control
set num_threads=1

* supply current
op
let idd_ua = i(vsense) * 1e6
print idd_ua

.include benches/measure/loop.ctl
.endc
.end
