* three-pole loop behind the loop probe
* ==============================================================================
*  three_pole.sp   Loop whose phase passes -180 deg before the crossing
* ==============================================================================

.include benches/levels.inc

Vinp    inp 0 {vin_cm}

* gain of 2000 and the first pole (100 us)
Egain   gain 0 inp inn 2000
Rfirst  gain first 1k
Cfirst  first 0 100n

* second pole (500 ns)
Emiddle middle 0 first 0 1
Rsecond middle second 1k
Csecond second 0 500p

* output resistance and the third pole, loaded by the input resistance
Ebuffer buffer 0 second 0 1
Rout    buffer out 1k
Cout    out 0 1n
Rin     inn 0 1k

* loop probe beside the shift source
Vshift  out fb {vshift}
Vprobe  inn fb dc 0 ac 1
Iprobe  0 inn dc 0 ac 0

.control
set num_threads=1
.include benches/measure/loop.ctl
.endc
.end
