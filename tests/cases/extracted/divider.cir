* Divider that prints its supply current
* ==============================================================================
*  divider.cir   Divider deck printing its supply current
* ==============================================================================
Vin in 0 1
R1 in mid 1k
R2 mid 0 1k
.control
set num_threads=1
op
print i(vin)
.endc
.end
