* RC transient of 10^12 steps, far longer than any guard of a test
* ==============================================================================
*  long_transient.cir   Transient that outlasts a short guard
* ==============================================================================
Vin in 0 sin(0 1 1meg)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 1p 1 0 1p
print v(out)[1]
.endc
.end
