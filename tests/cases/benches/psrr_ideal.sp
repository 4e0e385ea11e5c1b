* supply rejection of an ideal OTA as a shifted follower
* ==============================================================================
*  psrr_ideal.sp   Ideal OTA of known supply gain
* ==============================================================================
* A = 99 and Add = 0.2 / (1 + jf / 1 MHz). The follower gives
* v(out) / v(vdd) = Add / (1 + A), so at 1 MHz the rejection is
* 100 / (0.2 / sqrt(2)) = 707.107, or 56.990 dB.

.subckt ideal_ota vdd vss inp inn out ibias
Esupply supply_gain vss vdd vss 0.2
Rpole   supply_gain supply_pole 1k
Cpole   supply_pole vss 159.1549431p
Ediff   out sum inp inn 99
Esum    sum vss supply_pole vss 1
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
ac dec 20 100k 10meg
.include benches/measure/psrr.ctl
.endc
.end
