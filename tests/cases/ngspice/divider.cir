* Divider printing its mid voltage and supply current
* ==============================================================================
*  divider.cir   Divider printing two values
* ==============================================================================
Vin in 0 1
R1 in mid 1k
R2 mid 0 3k
.control
set num_threads=1
op
print v(mid)
print i(vin)
.endc
.end
