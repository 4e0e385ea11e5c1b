* large step of the folded-cascode OTA as a shifted follower
* ==============================================================================
*  step.sp   Slew rate and settling time on both edges
* ==============================================================================

.include benches/levels.inc

Xdut    vdd vss inp inn out ibias folded_cascode
Vsupply supply 0 {vdd}
Vsense  supply vdd 0
Vground vss 0 0
Iref    supply ibias {iref}
Vinp    inp 0 {vin_cm}
CL      out 0 {cload}

* shift stepped up at 1 ns and down at 51 ns
* A half period of 50 ns measures settling up to 40 ns, because the band is
* centred on the mean of its last 10 ns.
Vshift  out inn pwl(0 {shift_low} 1n {shift_low} {1n + shift_edge} {shift_high}
+                   51n {shift_high} {51n + shift_edge} {shift_low})

.control
set num_threads=1

* The band is 400 uV wide, so the tolerance and the largest step are
* tightened past the defaults. KLU only shortens the run.
option reltol=1e-5 klu
save out inn
tran 0.1n 101n 0 20p

.include benches/measure/step.ctl
.endc
.end
