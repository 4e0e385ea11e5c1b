* Divider that sets one thread outside its control section
* ==============================================================================
*  thread_outside.cir   Thread setting after .endc
* ==============================================================================
Vin in 0 1
R1 in mid 1k
R2 mid 0 3k
.control
op
print v(mid)
.endc
set num_threads=1
.end
