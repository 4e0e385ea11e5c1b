* two-pole loop without the measurement lines
* ==============================================================================
*  no_measure.sp   Loop probe deck that prints no figure
* ==============================================================================

.include benches/levels.inc

Vinp    inp 0 {vin_cm}

* gain of 2000 and the first pole (100 us)
Egain   gain 0 inp inn 2000
Rfirst  gain first 1k
Cfirst  first 0 100n

* output resistance and the second pole, loaded by the input resistance
Ebuffer buffer 0 first 0 1
Rout    buffer out 1k
Cout    out 0 100p
Rin     inn 0 1k

* loop probe beside the shift source
Vshift  out fb {vshift}
Vprobe  inn fb dc 0 ac 1
Iprobe  0 inn dc 0 ac 0

.control
set num_threads=1
ac dec 100 1 1g
.endc
.end
