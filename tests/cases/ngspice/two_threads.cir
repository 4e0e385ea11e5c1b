* Divider that asks for two threads
* ==============================================================================
*  two_threads.cir   Divider set to two threads
* ==============================================================================
Vin in 0 1
R1 in mid 1k
R2 mid 0 3k
.control
set num_threads=2
op
print v(mid)
.endc
.end
