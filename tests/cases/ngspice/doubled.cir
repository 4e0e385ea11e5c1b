* Divider printing its mid voltage twice
* ==============================================================================
*  doubled.cir   Divider printing one value twice
* ==============================================================================
Vin in 0 1
R1 in mid 1k
R2 mid 0 3k
.control
set num_threads=1
op
print v(mid)
print v(mid)
.endc
.end
