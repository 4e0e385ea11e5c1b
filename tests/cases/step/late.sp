* rising edge that leaves the band in the last 10 ns of its half period
* ==============================================================================
*  late.sp   Stepped follower waveforms that settle too late
* ==============================================================================

* output, with a 1 mV bump at 45 ns
Vout   out 0 pwl(0 0.6 3n 0.6 11n 1.0 12n 1.001 32n 1.0 44n 1.0 45n 1.001
+               46n 1.0 53n 1.0 63n 0.6 64n 0.599 70n 0.6004 80n 0.6 101n 0.6)

* shift, stepped up at 1 ns and down at 51 ns
Vshift out inn pwl(0 0.1 1n 0.1 2n 0.5 51n 0.5 52n 0.1 101n 0.1)

.control
set num_threads=1
tran 10p 101n 0 10p
.include benches/measure/step.ctl
.endc
.end
