* output swing of the folded-cascode OTA in an inverting gain of one
* ==============================================================================
*  swing.sp   Output range that holds the dc_gain row's gain
* ==============================================================================

.include benches/levels.inc

* least open-loop gain, the limit of the dc_gain row of the specification
.csparam gain_floor_db = 50

Xdut    vdd vss inp inn out ibias folded_cascode
Vsupply supply 0 {vdd}
Vsense  supply vdd 0
Vground vss 0 0
Iref    supply ibias {iref}
Vinp    inp 0 {vin_cm}
CL      out 0 {cload}

* Inverting gain of one, inn = (drive + out) / 2, from ideal sources that do
* not load the output. The drive carries the output past both rails.
Vdrive  drive 0 pwl(0 -1.3 460u 1.0)
Edrive  inn sum drive 0 0.5
Eout    sum 0 out 0 0.5

* A .dc sweep of this deck solves every point afresh with gmin stepping
* under the kit's ngspice mode and takes minutes. The drive is therefore
* ramped in a transient, at 5 mV/us, slowly enough that the OTA stays at its
* DC operating point. Each 5 mV output step moves the differential input by
* a few microvolts, about the default vntol, so the points are solved far
* below it.
.options reltol=1e-6 vntol=1e-12

.control
set num_threads=1
tran 1u 460u 0 1u
linearize v(out) v(inp) v(inn)
.include benches/measure/swing.ctl
.endc
.end
