* supply rejection of an ideal OTA, swept short of 1 MHz
* ==============================================================================
*  psrr_short_sweep.sp   AC sweep that ends at 100 kHz
* ==============================================================================

.subckt ideal_ota vdd vss inp inn out ibias
Ediff   out sum inp inn 99
Esum    sum vss vdd vss 0.1
Rbias   ibias vss 10k
.ends

Xdut    vdd vss inp inn out ibias ideal_ota
Vsupply supply 0 dc 1.8 ac 1
Vsense  supply vdd 0
Vground vss 0 0
Iref    supply ibias 10u
Vinp    inp 0 0.42
Vshift  out inn 0.48
CL      out 0 5p

.control
set num_threads=1
ac dec 20 1k 100k
.include benches/measure/psrr.ctl
.endc
.end
