* Divider that leaves the thread count to ngspice
* ==============================================================================
*  no_thread.cir   Divider without a thread setting
* ==============================================================================
Vin in 0 1
R1 in mid 1k
R2 mid 0 3k
.control
op
print v(mid)
.endc
.end
