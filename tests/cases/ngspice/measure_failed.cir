* RC step whose measure asks for a level never reached
* ==============================================================================
*  measure_failed.cir   Transient with a failing measure
* ==============================================================================
Vin in 0 pulse(0 1 1n 1n 1n 5n 10n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 0.1n 20n
meas tran rise_time when v(out)=3
print v(out)[10]
.endc
.end
