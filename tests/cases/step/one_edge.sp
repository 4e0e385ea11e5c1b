* rising edge alone
* ==============================================================================
*  one_edge.sp   Stepped follower waveforms without a falling edge
* ==============================================================================

* output
Vout   out 0 pwl(0 0.6 3n 0.6 11n 1.0 12n 1.001 32n 1.0 101n 1.0)

* shift, stepped up at 1 ns only
Vshift out inn pwl(0 0.1 1n 0.1 2n 0.5 101n 0.5)

.control
set num_threads=1
tran 10p 101n 0 10p
.include benches/measure/step.ctl
.endc
.end
